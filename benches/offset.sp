* offset: untrimmed input-referred offset from the first integrator's drift (the plan's zero-DAC method).
* integ1 with its phase-1 loads (integ_fixture.sp) and the locked references; after reset the DAC is
* forced 1,0,1,0 (its charge sums to zero over an even count) with zero input. The window opens at the
* start of cycle N (the first OTA's input common mode against vcmi is printed there) and spans 16 cycles:
* dx1 = x1(end of phase 2 of cycle N+15) - x1(end of phase 2 of cycle N-1), differential.
* k1 is measured in the same run: the next 4 cycles take a known input u0 = 40 mV differential (applied in
* phase 2 of cycle N+15, while the input switches are off), k1 = (dx1(u0) - dx1(0)/4) / (4 u0); 4 cycles
* move x1 by about 40 mV, so the drift's share of that is small and is taken out anyway.
* offset = |dx1(0)| / (16 k1).
* The run starts from power-up (uic: every node at 0 V, the supplies and references on at t = 0) with
* rst high for four cycles: for some ss_cold mismatch samples ngspice's operating-point search ends in NaN
* on every node (design notes), and a power-up is the start the chip sees anyway.
.include ../cells/integ1.sp
.include ../cells/integ2.sp
.include supplies.sp
.include integ_fixture.sp
.param ncrst=4 nwin=8
vck  cks 0 PULSE(0 {vdd} 0 0.5n 0.5n {0.5/fclk-0.5n} {1/fclk})
rck  cks ck 50
* DAC data: 1 in even cycles, 0 in odd ones; q moves a quarter period into phase 1, while the DAC
* switches are off (phase 2 of the cycle before runs on past ck's rising edge by the clock generator's delay)
vq   qs 0 PULSE(0 {vdd} {0.25/fclk} 0.2n 0.2n {1/fclk-0.2n} {2/fclk})
* a logic gate's output resistance
rq   qs q 1k
* input: zero, then u0 = 40 mV differential from phase 2 of cycle N+15
vu   u  0 PWL(0 0 {(nwin+15.75)/fclk} 0 {(nwin+15.75)/fclk+1n} 0.04)
bip  inps 0 V = {vcm} + 0.5*v(u)
rip  inps inp 100
bin  inns 0 V = {vcm} - 0.5*v(u)
rin  inns inn 100
vfc  nfclk 0 {fclk}
vnw  nnw   0 {nwin}
.save v(x1p) v(x1n) v(p2) v(vcmi) v(xi1.vgp) v(xi1.vgn) v(vdd) v(nfclk) v(nnw) v(u)
* 2 ns steps at most: after 10 ns steps through a quiet phase one mismatch sample of the planted fault
* stopped as p2 fell ("timestep too small", design notes)
.tran 0.1n {(nwin+20.2)/fclk} 0 2n uic
* reltol 1e-4, as the dc deck: at 1e-3 the ss_hot run stopped with 'timestep too small' as p2 fell in
* cycle 5 once the reference pins carried their 1 pF (design notes, failures 21 and 33)
.options reltol=1e-4
.control
set num_threads=1
run
let tclk = 1/v(nfclk)[0]
let nw = v(nnw)[0]
let hv = 0.5*v(vdd)[0]
let x1d = v(x1p) - v(x1n)
let vic = 0.5*(v(xi1.vgp) + v(xi1.vgn)) - v(vcmi)
let tw = nw*tclk
meas tran cmst find vic at=$&tw
* x1 at the end of phase 2 of cycles N-1, N+15 and N+19
let tf = (nw-0.5)*tclk
meas tran t0 when v(p2)=$&hv fall=1 from=$&tf
let tm = t0 - 0.3n
meas tran xa find x1d at=$&tm
let tf = (nw+15.5)*tclk
meas tran t1 when v(p2)=$&hv fall=1 from=$&tf
let tm = t1 - 0.3n
meas tran xb find x1d at=$&tm
let tf = (nw+19.5)*tclk
meas tran t2 when v(p2)=$&hv fall=1 from=$&tf
let tm = t2 - 0.3n
meas tran xc find x1d at=$&tm
let u0 = 0.04
let dx0 = xb - xa
let dxu = xc - xb
let k1 = (dxu - dx0/4)/(4*u0)
let offmv = 1000*abs(dx0)/(16*k1)
let cmmv = 1000*abs(cmst)
echo "k1 = $&k1"
echo "abs_mv = $&offmv"
echo "start_cm_mv = $&cmmv"
.endc
.end
