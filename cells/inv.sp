* inv: static inverter for the level signals (rstb, the DAC data's complement)
.subckt inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends inv
