* Loads of the switches outside this bench (estimates): sc1, sc2 and the CMFB on the phases, OTA1's
* chopper switches on ch and chx
Cl1 p1 0 200f
Cl2 p1b 0 200f
Cl3 p2 0 200f
Cl4 p2b 0 200f
Cl5 p1d 0 300f
Cl6 p1db 0 300f
Cl7 p2d 0 300f
Cl8 p2db 0 300f
Cl9 ch 0 50f
Cl10 chb 0 50f
Cl11 chx 0 50f
Cl12 chxb 0 50f
