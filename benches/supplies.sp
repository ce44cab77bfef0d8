* supplies.sp: bench sources shared by the whole-modulator and integrator decks
* The references and vcm come from the bench's buffers through 50 Ohm each, with 1 pF of pad, ESD and
* package at the pin, rst through 1 kOhm with a 1 ns edge; the decks drive ck (50 Ohm, 0.5 ns edges) and the inputs (100 Ohm each) themselves. The bias
* current is drawn from vdd, so the supply source counts it. rst falls a quarter period into phase 1 of
* cycle {ncrst}.
vdd   vdd   0 {vdd}
vss   vss   0 0
vrp   vrefps 0 {vrefp}
rrp   vrefps vrefp 50
vrn   vrefns 0 {vrefn}
rrn   vrefns vrefn 50
vcm   vcms  0 {vcm}
rcm   vcms  vcm 50
* pad, ESD and package at each reference pin
cprp  vrefp 0 1p
cprn  vrefn 0 1p
cpcm  vcm   0 1p
iib   vdd   ibias {ibias}
vrst  rsts  0 PWL(0 {vdd} {(ncrst+0.25)/fclk} {vdd} {(ncrst+0.25)/fclk+1n} 0)
rrst  rsts  rst 1k
