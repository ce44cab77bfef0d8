* srlatch: NAND set-reset latch after the StrongARM (filterforward).
* Active-low inputs: sb low sets q = 1, rb low sets q = 0, both high (comparator precharge) holds.
* Wiring for D = q = 1 when yp > yn: strongarm outn -> sb, outp -> rb (outn falls when inp > inn).
* Each input goes through two small inverters before the NAND pair: a NAND input's capacitance depends
* on the state of its other input (the latch's last decision), and a 1 fF difference between the two
* comparator outputs is worth millivolts of offset that follows the last decision (hysteresis). The
* first inverters are in the same state on both sides at every evaluation (precharge drives both high).
.subckt srlatch sb rb q qb vdd vss
* input isolation inverters: small (about 1.5 fF on each comparator output)
XMpa sbi sb  vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMna sbi sb  vss vss sg13_lv_nmos w=0.3u l=0.13u
XMpb rbi rb  vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMnb rbi rb  vss vss sg13_lv_nmos w=0.3u l=0.13u
* second inverters: restore active-low set/reset, 2x the first to drive the NAND inputs
XMpc sbb sbi vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMnc sbb sbi vss vss sg13_lv_nmos w=0.6u l=0.13u
XMpd rbb rbi vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMnd rbb rbi vss vss sg13_lv_nmos w=0.6u l=0.13u
* q = NAND(sbb, qb): drives dacdrv (two NAND inputs) and the decimator's bs input
XMp1 q  sbb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMp2 q  qb  vdd vdd sg13_lv_pmos w=1u l=0.13u
XMn1 q  qb  n1  vss sg13_lv_nmos w=1u l=0.13u
XMn2 n1 sbb vss vss sg13_lv_nmos w=1u l=0.13u
* qb = NAND(rbb, q), mirror of the above
XMp3 qb rbb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMp4 qb q   vdd vdd sg13_lv_pmos w=1u l=0.13u
XMn3 qb q   n2  vss sg13_lv_nmos w=1u l=0.13u
XMn4 n2 rbb vss vss sg13_lv_nmos w=1u l=0.13u
.ends srlatch
