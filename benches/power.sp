* power: the whole modulator on transistors at zero input, average power delivered by every bench source
* (supply with the bias current, both references, vcm and the two inputs) over 40 cycles after reset.
.include ../cells/integ1.sp
.include ../cells/integ2.sp
.include ../cells/filterforward.sp
.include supplies.sp
.include modulator.sp
vfc nfclk 0 {fclk}
.save v(vdd) v(vrefps) v(vrefns) v(vcms) v(inps) v(inns) i(vdd) i(vrp) i(vrn) i(vcm) i(vip) i(vin) v(nfclk)
.tran 1n {50.5/fclk} 0 2n
* reltol 1e-4, as the dc deck (its comment there says why).
.options reltol=1e-4
.control
set num_threads=1
run
let tclk = 1/v(nfclk)[0]
let t0 = 10*tclk
let t1 = 50*tclk
* a source delivers -V*I (ngspice's current flows into the + terminal); a source that takes power back
* on average is counted as zero, not as a credit
let pdd = -v(vdd)*i(vdd)
let prp = -v(vrefps)*i(vrp)
let prn = -v(vrefns)*i(vrn)
let pcm = -v(vcms)*i(vcm)
let pin = -v(inps)*i(vip) - v(inns)*i(vin)
meas tran pvdd avg pdd from=$&t0 to=$&t1
meas tran pvrp avg prp from=$&t0 to=$&t1
meas tran pvrn avg prn from=$&t0 to=$&t1
meas tran pvcm avg pcm from=$&t0 to=$&t1
meas tran pvin avg pin from=$&t0 to=$&t1
let ptot = 1e6*(max(pvdd,0) + max(pvrp,0) + max(pvrn,0) + max(pvcm,0) + max(pvin,0))
let pdd_uw = 1e6*pvdd
let pref_uw = 1e6*(max(pvrp,0) + max(pvrn,0) + max(pvcm,0))
echo "vdd_uw = $&pdd_uw"
echo "refs_uw = $&pref_uw"
echo "total_uw = $&ptot"
.endc
.end
