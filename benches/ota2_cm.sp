ota2_cm: common-mode (CMFB) loop gain of ota2 in both clock phases, on the real cells
* Two copies, each closed by integ2's own network in one static phase, the loop broken between sccmfb and
* ota2 by a 0 V source (Vbrk, cmg to cmc). Tian's method: Tv = -v(cmc)/v(cmg) from a voltage run,
* Ti = i(Vbrk)/(1 - i(Vbrk)) from a current run (1 A into cmg), T = (Tv Ti - 1)/(Tv + Ti + 2).
.include ../cells/ota2.sp
.include ../cells/bias.sp
.include ../cells/tg.sp
.include ../cells/swn.sp
.include ../cells/sc2.sp
.include ../cells/adder.sp
.include ../cells/sccmfb.sp

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}

* bias
iib vdd ibias {ibias}
xbias ibias vbp vbpc vbn vbnc vcmi vdd vss bias

* static clocks
Vhi hi 0 {vdd}
Vlo lo 0 0

* ---- phase 2 (integration): X2 ----
X2 vgn2 vgp2 op2 on2 cmg2 vbp vbn vbnc vdd vss ota2
Vbrk2 cmg2 cmc2 0
Xcm2 op2 on2 cmc2 vcm vbn lo hi hi lo lo vdd vss sccmfb ws=5.7u wr=4.03u
* sc2 in phase 2: Cs2 from vcm to vg, Ci2 from vg to out; its x1 inputs idle at vcm
Xsc2b vcm vcm vgp2 vgn2 op2 on2 vcm vcmi lo hi lo hi hi lo hi lo lo hi vdd vss sc2
* adder in phase 2: x2 switches open
Xadb vcm vcm vcm vcm op2 on2 yb ybn vcm lo hi lo hi hi lo hi lo vdd vss adder
* DC paths: the CMFB's control node, and the virtual grounds held at vcmi by a differential servo
Ecm2 cm2dc 0 vol='v(vbn)+100*(0.5*(v(op2)+v(on2))-v(vcm))'
Rcm2 cm2dc cmc2 1e9
Esd2 sd2 0 op2 on2 1
Rsv2 sd2 sv2 1
Csv2 sv2 0 1e6
Evp2 vgp2x 0 vol='v(vcmi)+0.5*v(sv2)'
Evn2 vgn2x 0 vol='v(vcmi)-0.5*v(sv2)'
Rvp2 vgp2 vgp2x 1e7 noisy=0
Rvn2 vgn2 vgn2x 1e7 noisy=0
Iinj2 0 cmg2 dc 0 ac 0

* ---- phase 1 (sampling): X1 ----
X1 vgn1 vgp1 op1 on1 cmg1 vbp vbn vbnc vdd vss ota2
Vbrk1 cmg1 cmc1 0
Xcm1 op1 on1 cmc1 vcm vbn hi lo lo hi lo vdd vss sccmfb ws=5.7u wr=4.03u
* sc2 in phase 1: Cs2 samples x1 (idle at vcm) against vcmi, vg carries Ci2 and the OTA input
Xsc2a vcm vcm vgp1 vgn1 op1 on1 vcm vcmi hi lo hi lo lo hi lo hi lo hi vdd vss sc2
* adder in phase 1: C2 from x2 into the floating sum node
Xada vcm vcm vcm vcm op1 on1 ya yan vcm hi lo hi lo lo hi lo hi vdd vss adder
Rya  ya  vcm 1e9 noisy=0
Ryan yan vcm 1e9 noisy=0
Ecm1 cm1dc 0 vol='v(vbn)+100*(0.5*(v(op1)+v(on1))-v(vcm))'
Rcm1 cm1dc cmc1 1e9
Esd1 sd1 0 op1 on1 1
Rsv1 sd1 sv1 1
Csv1 sv1 0 1e6
Evp1 vgp1x 0 vol='v(vcmi)+0.5*v(sv1)'
Evn1 vgn1x 0 vol='v(vcmi)-0.5*v(sv1)'
Rvp1 vgp1 vgp1x 1e7 noisy=0
Rvn1 vgn1 vgn1x 1e7 noisy=0
Iinj1 0 cmg1 dc 0 ac 0

.control
set num_threads=1
op
print v(op1) v(on1) v(cmc1) v(op2) v(on2) v(cmc2) v(vgp1) v(vgp2) v(vcmi) v(ya) v(x1.f1) v(x2.f1)

* voltage injection
alter vbrk1 acmag=1
alter vbrk2 acmag=1
ac dec 40 1k 1g
let tv1 = -v(cmc1)/v(cmg1)
let tv2 = -v(cmc2)/v(cmg2)

* current injection
alter vbrk1 acmag=0
alter vbrk2 acmag=0
alter iinj1 acmag=1
alter iinj2 acmag=1
ac dec 40 1k 1g
let ti1 = i(vbrk1)/(1 - i(vbrk1))
let ti2 = i(vbrk2)/(1 - i(vbrk2))
let t1 = (ac1.tv1*ti1 - 1)/(ac1.tv1 + ti1 + 2)
let t2 = (ac1.tv2*ti2 - 1)/(ac1.tv2 + ti2 + 2)
let t1db = db(t1)
let t2db = db(t2)
let t1ph = 180/pi*cph(t1)
let t2ph = 180/pi*cph(t2)

* 1 kHz lies below the vg servo's corner (about 13 kHz): for information only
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
