* loop: the whole modulator on transistors under a slow input ramp, its states saved for loop_post.py
* The ramp runs from din = -0.5 to +0.5 over cycles 6 to 46, so the input's weight is told from an offset
* and no stretch of cycles sits at din = 0, where the ideal loop returns to y = 0 every fourth cycle.

* Include
.include ../cells/integ1.sp
.include ../cells/integ2.sp
.include ../cells/filterforward.sp
.include supplies.sp

* Clock and inputs
vck cks 0 PULSE(0 {vdd} 0 0.5n 0.5n {0.5/fclk-0.5n} {1/fclk})
rck cks ck 50
.param ncrst=4
.param dfrom=-0.5 dto=0.5 nramp0=6 nramp1=46 ncycles=48
vip inps 0 PWL(0 {vcm+0.4*dfrom} {nramp0/fclk} {vcm+0.4*dfrom} {nramp1/fclk} {vcm+0.4*dto})
rip inps inp 100
vin inns 0 PWL(0 {vcm-0.4*dfrom} {nramp0/fclk} {vcm-0.4*dfrom} {nramp1/fclk} {vcm-0.4*dto})
rin inns inn 100

* DUT
xdut inp inn vrefp vrefn vcm ibias ck rst bs vdd vss filterforward

* Figures read back by loop_post.py (clock frequency, DAC level, reset release cycle)
vfc nfclk 0 {fclk}
vdr ndac 0 {vrefp-vrefn}
vnr nrst 0 {ncrst}

.save v(inp) v(inn) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.yp) v(xdut.yn) v(bs)
+ v(xdut.cmpclk) v(vdd) v(nfclk) v(ndac) v(nrst)
* Start from power-up (uic) with rst high for four cycles: at ss_cold the operating-point search ends in
* NaN on every node, as in the settle deck.
.tran {1/fclk} {ncycles/fclk} 0 10n uic
* reltol 1e-4: at 1e-3 the solver resolves the StrongARM's regeneration only to about 3 mV (a +2.8 mV
* input was decided 0 at tt, and decided 1 at 1e-4)
.options reltol=1e-4

.control
set num_threads=1
run
let u = v(inp) - v(inn)
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
let y = v(xdut.yp) - v(xdut.yn)
set wr_singlescale
set wr_vecnames
wrdata loopwave.txt u x1 x2 y v(bs) v(xdut.cmpclk) v(vdd) v(nfclk) v(ndac) v(nrst)
.endc
.end
