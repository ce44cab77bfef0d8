* offset: untrimmed input-referred offset from the first integrator's drift (the plan's zero-DAC method).
* integ1 with its phase-1 loads (integ_fixture.sp) and the locked references; after reset the DAC is
* forced 1,0,1,0 (its charge sums to zero over an even count) with zero input. The window opens at the
* start of cycle N (the first OTA's input common mode against vcmi is printed there) and spans 16 cycles:
* dx1 = x1(end of phase 2 of cycle N+15) - x1(end of phase 2 of cycle N-1), differential.
* k1 is measured on the same circuit by a second run with a known input u0 = 40 mV differential:
* k1 = (dx1(u0) - dx1(0)) / (16 u0). offset = |dx1(0)| / (16 k1).
.include ../cells/integ1.sp
.include ../cells/integ2.sp
.include supplies.sp
.include integ_fixture.sp
.param ncrst=2 nwin=10 u0=0
vck  ck 0 PULSE(0 {vdd} 0 0.5n 0.5n {0.5/fclk-0.5n} {1/fclk})
* DAC data: 1 in even cycles, 0 in odd ones
vq   q  0 PULSE(0 {vdd} 0 0.2n 0.2n {1/fclk-0.2n} {2/fclk})
bqb  qb 0 V = v(vdd) - v(q)
vip  inp 0 {vcm+0.5*u0}
vin  inn 0 {vcm-0.5*u0}
vfc  nfclk 0 {fclk}
vnw  nnw   0 {nwin}
.save v(x1p) v(x1n) v(p2) v(vcmi) v(xi1.vgp) v(xi1.vgn) v(vdd) v(nfclk) v(nnw)
.tran 0.1n {(nwin+17)/fclk} 0 2n
.control
set num_threads=1
let du = 0.04
alterparam u0=0
reset
run
let tclk = 1/v(nfclk)[0]
let nw = v(nnw)[0]
let hv = 0.5*v(vdd)[0]
let x1d = v(x1p) - v(x1n)
let vic = 0.5*(v(xi1.vgp) + v(xi1.vgn)) - v(vcmi)
let tw = nw*tclk
meas tran cmst find vic at=$&tw
let tf = (nw-0.5)*tclk
meas tran t0 when v(p2)=$&hv fall=1 from=$&tf
let tm = t0 - 0.3n
meas tran xs0 find x1d at=$&tm
let tf = (nw+15.5)*tclk
meas tran t1 when v(p2)=$&hv fall=1 from=$&tf
let tm = t1 - 0.3n
meas tran xe0 find x1d at=$&tm
set vdx0 = "$&xe0"
set vxs0 = "$&xs0"
set vcmst = "$&cmst"
set vtclk = "$&tclk"
set vnw = "$&nw"
set vhv = "$&hv"
alterparam u0=$&du
reset
run
let tclk = $vtclk
let nw = $vnw
let hv = $vhv
let x1d = v(x1p) - v(x1n)
let tf = (nw-0.5)*tclk
meas tran t2 when v(p2)=$&hv fall=1 from=$&tf
let tm = t2 - 0.3n
meas tran xs1 find x1d at=$&tm
let tf = (nw+15.5)*tclk
meas tran t3 when v(p2)=$&hv fall=1 from=$&tf
let tm = t3 - 0.3n
meas tran xe1 find x1d at=$&tm
let dx0 = $vdx0 - $vxs0
let dx1 = xe1 - xs1
let k1 = (dx1 - dx0)/(16*du)
let offmv = 1000*abs(dx0)/(16*k1)
let cmmv = 1000*abs($vcmst)
echo "k1 = $&k1"
echo "abs_mv = $&offmv"
echo "start_cm_mv = $&cmmv"
.endc
.end
