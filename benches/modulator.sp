* modulator.sp: the whole modulator with its bench sources, for the dc, power and speed decks
* ck through 50 Ohm with 0.5 ns edges, high (phase 1) first; each input through 100 Ohm
vck cks 0 PULSE(0 {vdd} 0 0.5n 0.5n {0.5/fclk-0.5n} {1/fclk})
rck cks ck 50
.param ncrst=2
.param din=0
vip inps 0 {vcm+0.4*din}
rip inps inp 100
vin inns 0 {vcm-0.4*din}
rin inns inn 100
xdut inp inn vrefp vrefn vcm ibias ck rst bs vdd vss filterforward
