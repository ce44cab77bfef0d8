* dacdrv: DAC switch enables for the first integrator's Cs1 bottom plates (filterforward).
* dp = p2d AND q, dn = p2d AND qb; dpb, dnb their complements; each output drives about 100 fF.
* q changes only while p2d is low (the decision falls in the gap before p2, p2d rises later still), so
* dp and dn are never high together; both are low whenever p2d is low.
* Each path: NAND(p2d, q) -> dp buffer; NAND -> small inverter -> dpb buffer (dpb lags by one small stage).
.subckt dacdrv q qb p2d dp dpb dn dnb vdd vss
* dp path: NAND(p2d, q), small (loads q and p2d lightly)
XMp1 np p2d vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMp2 np q   vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMn1 np q   xp  vss sg13_lv_nmos w=0.6u l=0.13u
XMn2 xp p2d vss vss sg13_lv_nmos w=0.6u l=0.13u
* dp buffer: 100 fF in about 0.2 ns at tt
XMp3 dp np vdd vdd sg13_lv_pmos w=2u l=0.13u
XMn3 dp np vss vss sg13_lv_nmos w=1u l=0.13u
* and (p2d AND q) for the complement
XMp4 ap np vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMn4 ap np vss vss sg13_lv_nmos w=0.3u l=0.13u
* dpb buffer: 100 fF
XMp5 dpb ap vdd vdd sg13_lv_pmos w=2u l=0.13u
XMn5 dpb ap vss vss sg13_lv_nmos w=1u l=0.13u
* dn path: same devices with qb
XMp6 nn p2d vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMp7 nn qb  vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMn6 nn qb  xn  vss sg13_lv_nmos w=0.6u l=0.13u
XMn7 xn p2d vss vss sg13_lv_nmos w=0.6u l=0.13u
XMp8 dn nn vdd vdd sg13_lv_pmos w=2u l=0.13u
XMn8 dn nn vss vss sg13_lv_nmos w=1u l=0.13u
XMp9 an nn vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMn9 an nn vss vss sg13_lv_nmos w=0.3u l=0.13u
XMp10 dnb an vdd vdd sg13_lv_pmos w=2u l=0.13u
XMn10 dnb an vss vss sg13_lv_nmos w=1u l=0.13u
.ends dacdrv
