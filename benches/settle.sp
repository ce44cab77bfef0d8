* settle: first-integrator settling after a full-scale step, at the end of both phases.
* integ1 with its phase-1 loads (integ_fixture.sp). After reset the DAC alternates 1,0,1,0 with zero
* input, so x1 returns to its start every two cycles; in cycle N the input steps to +full scale
* (inp/inn = vcm +- 0.4 V) and the DAC gives -full scale (q = 0), so x1 steps by k1 (0.8 + 0.8) V.
* Three runs of the same sequence: as clocked; with phase 2 of cycle N stretched 20 times; with phase 1 of
* cycle N+1 stretched 20 times (ck held, so clkgen's own phases stretch). The error of each phase end is
* the difference of x1 (differential) from the stretched run's value at that phase end, as a share of the
* step. Each run stops about a tenth of a cycle after its last measured phase end. Also printed: the
* first OTA's input common mode against vcmi when the window opens (cycle N start).
* The run starts from power-up (uic: every node at 0 V, the supplies and references on at t = 0) with
* rst high for four cycles: for some ss_cold mismatch samples ngspice's operating-point search ends in NaN
* on every node (design notes), and a power-up is the start the chip sees anyway.
.include ../cells/integ1.sp
.include ../cells/integ2.sp
.include supplies.sp
.include integ_fixture.sp
.param ncrst=4 nstep=8 icm=0
* clock: as clocked until ts1, held high until ts2 (phase-1 stretch), then the delayed clock ckb
.param ts1=1 ts2=1 tdb=1
vcka cka 0 PULSE(0 {vdd} 0 0.5n 0.5n {0.5/fclk-0.5n} {1/fclk})
vckb ckb 0 PULSE(0 {vdd} {tdb} 0.5n 0.5n {0.5/fclk-0.5n} {1/fclk})
bck  cks 0 V = time < ts1 ? v(cka) : (time < ts2 ? v(vdd) : v(ckb))
rck  cks ck 50
* DAC data: 1 in even cycles, 0 in odd ones, 0 from cycle N on; q moves a quarter period into phase 1,
* while the DAC switches are off (phase 2 runs on past ck's rising edge by the clock generator's delay)
vqa  qa 0 PULSE(0 {vdd} {0.25/fclk} 0.2n 0.2n {1/fclk-0.2n} {2/fclk})
bq   qs 0 V = time < {(nstep+0.25)/fclk} ? v(qa) : 0
* a logic gate's output resistance
rq   qs q 1k
* input: zero, then +full scale from 2 ns into cycle N
vstp s 0 PWL(0 0 {nstep/fclk+2n} 0 {nstep/fclk+3n} 1)
* icm shifts the input's common mode from vcm (the allowed range is vcm +- 50 mV, see the README)
bip  inps 0 V = {vcm} + {icm} + 0.4*v(s)
rip  inps inp 100
bin  inns 0 V = {vcm} + {icm} - 0.4*v(s)
rin  inns inn 100
vfc  nfclk 0 {fclk}
vnst nnst  0 {nstep}
.save v(x1p) v(x1n) v(p1) v(p2) v(vcmi) v(xi1.vgp) v(xi1.vgn) v(vdd) v(nfclk) v(nnst)
.tran 0.1n {(nstep+11.1)/fclk} 0 5n uic
.csparam tstopa = {(nstep+1.6)/fclk}
.csparam tstopb = {(nstep+10.6)/fclk}
.csparam tstopc = {(nstep+11.1)/fclk}
.control
set num_threads=1
* run A, as clocked (ts1 beyond the run)
alterparam ts1=1
alterparam ts2=1
reset
tran 0.1n $&tstopa 0 5n uic
let tclk = 1/v(nfclk)[0]
let nst = v(nnst)[0]
let hv = 0.5*v(vdd)[0]
let x1d = v(x1p) - v(x1n)
let vic = 0.5*(v(xi1.vgp) + v(xi1.vgn)) - v(vcmi)
let tw = nst*tclk
meas tran cmst find vic at=$&tw
let tf = nst*tclk
meas tran ta0 when v(p1)=$&hv fall=1 from=$&tf
let tm = ta0 - 0.3n
meas tran xa0 find x1d at=$&tm
let tf = (nst+0.5)*tclk
meas tran ta2 when v(p2)=$&hv fall=1 from=$&tf
let tm = ta2 - 0.3n
meas tran xa2 find x1d at=$&tm
let tf = (nst+1)*tclk
meas tran ta1 when v(p1)=$&hv fall=1 from=$&tf
let tm = ta1 - 0.3n
meas tran xa1 find x1d at=$&tm
set vxa0 = "$&xa0"
set vxa2 = "$&xa2"
set vxa1 = "$&xa1"
set vcmst = "$&cmst"
set vtclk = "$&tclk"
set vnst = "$&nst"
set vhv = "$&hv"
* run B: phase 2 of cycle N stretched 20 times (ck low for 10 T)
let vts = (nst+0.75)*tclk
let vtd = (nst+10.5)*tclk
alterparam ts1=$&vts
alterparam ts2=$&vts
alterparam tdb=$&vtd
reset
tran 0.1n $&tstopb 0 5n uic
let tclk = $vtclk
let nst = $vnst
let hv = $vhv
let x1d = v(x1p) - v(x1n)
let tf = (nst+0.5)*tclk
meas tran tb2 when v(p2)=$&hv fall=1 from=$&tf
let tm = tb2 - 0.3n
meas tran xb2 find x1d at=$&tm
set vxb2 = "$&xb2"
* run C: phase 1 of cycle N+1 stretched 20 times (ck high for 10 T)
let vts1 = (nst+1.25)*tclk
let vtd = (nst+10.5)*tclk
let vts2 = (nst+10.75)*tclk
alterparam ts1=$&vts1
alterparam ts2=$&vts2
alterparam tdb=$&vtd
reset
tran 0.1n $&tstopc 0 5n uic
let tclk = $vtclk
let nst = $vnst
let hv = $vhv
let x1d = v(x1p) - v(x1n)
let tf = (nst+1)*tclk
meas tran tc1 when v(p1)=$&hv fall=1 from=$&tf
let tm = tc1 - 0.3n
meas tran xc1 find x1d at=$&tm
let step = $vxb2 - $vxa0
let e2 = 100*abs($vxa2 - $vxb2)/abs(step)
let e1 = 100*abs($vxa1 - xc1)/abs(step)
let emax = max(e1, e2)
let stepmv = 1000*step
let cmmv = 1000*abs($vcmst)
echo "step_mv = $&stepmv"
echo "error_int_pct = $&e2"
echo "error_samp_pct = $&e1"
echo "error_pct = $&emax"
echo "start_cm_mv = $&cmmv"
.endc
.end
