ota1_cm: common-mode (CMFB) loop gain of ota1 in both clock phases, on the real cells
* Two copies of ota1, each closed by its integrator's real network in one static phase (cells/sc1.sp with
* the OTA's inputs on its virtual grounds: vgp = inn, vgn = inp) and with the real loads on x1 in that phase:
*   X2, phase 2 (integration; p2 = p2d = on, D = 1: dp = on, dn = off): sc1 in phase 2 (Cs1 from the
*     DAC references to vg, Ci1 from vg to out) as in benches/ota1_ac.sp; the adder's bottom plates are at
*     vcm and Cs2 is on OTA2's side, so sc2 (cells/sc2.sp) and the adder (cells/adder.sp), both in their
*     phase-2 state, add only their open switches' junctions on x1.
*   X1, phase 1 (sampling; p1 = p1d = on, p2 = p2d = off, dp = dn = off): sc1 in phase 1 (Cs1 off vg: vg
*     carries Ci1, the OTA input and the switch junctions), sc2 in phase 1 (Cs2 from x1 through its input TG
*     to its top plate at vcmi), the adder in phase 1 (C1 from x1 into the floating sum node, in series
*     with Cu, C2 and the node's parasitics).
* Each OTA's CMFB capacitors are in that phase's connection inside the cell (p1: refresh caps across the
* sense caps; p2: sense caps only). The CM loop is broken at the cell's 0 V source Vbrk (cmg to cmc):
* the break point must move into this bench when the cell is drawn. Tian's method (a voltage and a
* current injection there, two AC runs):
*   Tv = -v(cmc)/v(cmg) (voltage run), Ti = i(Vbrk)/(1 - i(Vbrk)) (current run, 1 A into cmg),
*   T  = (Tv Ti - 1)/(Tv + Ti + 2).
* Bias from cells/bias.sp with the bench current {ibias}.
* Prints ugf_p1_mhz, pm_p1_deg, ugf_p2_mhz, pm_p2_deg and pm_deg = the smaller phase margin.
.include ../cells/ota1.sp
.include ../cells/bias.sp
.include ../cells/tg.sp
.include ../cells/swn.sp
.include ../cells/sc1.sp
.include ../cells/sc2.sp
.include ../cells/adder.sp

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Vrp vrefp 0 {vrefp}
Vrn vrefn 0 {vrefn}

* ---- bias: the product's block from the bench current ----
iib vdd ibias {ibias}
xbias ibias vbp vbpc vbn vbnc vcmi vdd vss bias

* ---- clocks (static) ----
Vhi hi 0 {vdd}
Vlo lo 0 0

* ================= phase 2 (integration): X2 =================
*  ota1 ports: inp inn outp outn vcm vbp vbpc vbn vbnc p1 p1b p2 p2b rst vdd vss
X2 vgn2 vgp2 op2 on2 vcm vbp vbpc vbn vbnc lo hi hi lo lo vdd vss ota1
Ecm2 cm2dc 0 vol='v(vbn)+100*(0.5*(v(op2)+v(on2))-v(vcm))'
Rcm2 cm2dc x2.cmc 1e9
* sc1 phase 2, D = 1: p1 p1b p1d p1db = lo hi lo hi, p2 p2b = hi lo, dp dpb dn dnb = hi lo lo hi, rst rstb = lo hi
Xsc1b vcm vcm vgp2 vgn2 op2 on2 vrefp vrefn vcm vcmi lo hi lo hi hi lo hi lo lo hi lo hi vdd vss sc1
* sc2 phase 2 (x1 switches open; its vg and out belong to OTA2: held at vcmi / vcm)
Xsc2b op2 on2 vcmi vcmi vcm vcm vcm vcmi lo hi lo hi hi lo hi lo lo hi vdd vss sc2
* adder phase 2 (x1 switches open, bottom and top plates at vcm)
Xadb vcm vcm op2 on2 vcm vcm yb ybn vcm lo hi lo hi hi lo hi lo vdd vss adder
* DC only: virtual grounds held at vcmi by a differential servo (the OTA input inn is vgp); 10 MOhm
* against the leakage into vg (about 1 nA at ff_hot: 100 MOhm left vg 90 mV high), corner near 13 kHz,
* far below the CM loop's UGF; noiseless
Esd2 sd2 0 op2 on2 1
Rsv2 sd2 sv2 1
Csv2 sv2 0 1e6
Evp2 vgp2x 0 vol='v(vcmi)+0.5*v(sv2)'
Evn2 vgn2x 0 vol='v(vcmi)-0.5*v(sv2)'
Rvp2 vgp2 vgp2x 1e7 noisy=0
Rvn2 vgn2 vgn2x 1e7 noisy=0
Iinj2 0 x2.cmg dc 0 ac 0

* ================= phase 1 (sampling): X1 =================
X1 vgn1 vgp1 op1 on1 vcm vbp vbpc vbn vbnc hi lo lo hi lo vdd vss ota1
Ecm1 cm1dc 0 vol='v(vbn)+100*(0.5*(v(op1)+v(on1))-v(vcm))'
Rcm1 cm1dc x1.cmc 1e9
* sc1 phase 1 (input at mid-scale: vcm): p1 p1b p1d p1db = hi lo hi lo, p2 p2b = lo hi, dp dpb dn dnb = lo hi lo hi
Xsc1a vcm vcm vgp1 vgn1 op1 on1 vrefp vrefn vcm vcmi hi lo hi lo lo hi lo hi lo hi lo hi vdd vss sc1
* sc2 phase 1: Cs2 samples x1 (bottom plate to x1 by p1d, top plate to vcmi by p1); its vg/out at vcmi / vcm
Xsc2a op1 on1 vcmi vcmi vcm vcm vcm vcmi hi lo hi lo lo hi lo hi lo hi vdd vss sc2
* adder phase 1 (p2 = p2d = off): bottom plates on u (vcm here), x1, x2 (vcm here); top plates float
Xada vcm vcm op1 on1 vcm vcm ya yan vcm hi lo hi lo lo hi lo hi vdd vss adder
* the floating sum nodes: a DC path only (1 GOhm, noiseless; corner under 1 kHz)
Rya  ya  vcm 1e9 noisy=0
Ryan yan vcm 1e9 noisy=0
Esd1 sd1 0 op1 on1 1
Rsv1 sd1 sv1 1
Csv1 sv1 0 1e6
Evp1 vgp1x 0 vol='v(vcmi)+0.5*v(sv1)'
Evn1 vgn1x 0 vol='v(vcmi)-0.5*v(sv1)'
Rvp1 vgp1 vgp1x 1e7 noisy=0
Rvn1 vgn1 vgn1x 1e7 noisy=0
Iinj1 0 x1.cmg dc 0 ac 0

.control
set num_threads=1
op
print v(op1) v(on1) v(x1.cmc) v(op2) v(on2) v(x2.cmc) v(vgp1) v(vgp2) v(vcmi) v(ya) v(x1.f1) v(x2.f1)
* voltage injection
alter v.x1.vbrk acmag=1
alter v.x2.vbrk acmag=1
ac dec 40 1k 1g
let tv1 = -v(x1.cmc)/v(x1.cmg)
let tv2 = -v(x2.cmc)/v(x2.cmg)
* current injection
alter v.x1.vbrk acmag=0
alter v.x2.vbrk acmag=0
alter iinj1 acmag=1
alter iinj2 acmag=1
ac dec 40 1k 1g
let ti1 = i(v.x1.vbrk)/(1 - i(v.x1.vbrk))
let ti2 = i(v.x2.vbrk)/(1 - i(v.x2.vbrk))
let t1 = (ac1.tv1*ti1 - 1)/(ac1.tv1 + ti1 + 2)
let t2 = (ac1.tv2*ti2 - 1)/(ac1.tv2 + ti2 + 2)
let t1db = db(t1)
let t2db = db(t2)
let t1ph = 180/pi*cph(t1)
let t2ph = 180/pi*cph(t2)
* cm_gain_p1_db / cm_gain_p2_db at 1 kHz are for information: 1 kHz is below the vg DC path's corner
* (about 13 kHz), so there the bench's servo, not Ci1, sets the OTA input common mode
meas ac dc1_db find t1db at=1e3
meas ac dc2_db find t2db at=1e3
meas ac u1 when t1db=0 cross=1
meas ac ph1 find t1ph when t1db=0 cross=1
meas ac u2 when t2db=0 cross=1
meas ac ph2 find t2ph when t2db=0 cross=1
let ugf_p1_mhz = u1/1e6
let ugf_p2_mhz = u2/1e6
let pm_p1_deg = 180 + ph1
let pm_p2_deg = 180 + ph2
let pm_deg = min(pm_p1_deg, pm_p2_deg)
echo "cm_gain_p1_db = $&dc1_db"
echo "cm_gain_p2_db = $&dc2_db"
echo "ugf_p1_mhz = $&ugf_p1_mhz"
echo "pm_p1_deg = $&pm_p1_deg"
echo "ugf_p2_mhz = $&ugf_p2_mhz"
echo "pm_p2_deg = $&pm_p2_deg"
echo "pm_deg = $&pm_deg"
.endc
.end
