* Clock and reset: ck high (phase 1) first, rst low a quarter period into cycle 1
Vck cks 0 PULSE(0 {vdd} 0 0.5n 0.5n {0.5/fclk-0.5n} {1/fclk})
Rck cks ck 50
Vrst rsts 0 PWL(0 {vdd} {1.25/fclk} {vdd} {1.25/fclk+1n} 0)
Rrst rsts rst 1k
Xcg ck rst p1 p1b p1d p1db p2 p2b p2d p2db cmpclk ch chb chx chxb vddc 0 clkgen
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
