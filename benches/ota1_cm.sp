ota1_cm: common-mode loop gain of ota1 and its CMFB in both clock phases and both chopper states
* Each OTA is closed by sc1 in one static phase with that phase's loads on x1; the loop is broken
* between sccmfb's output and the OTA's sink gates (Tian: a voltage and a current run, T = (Tv Ti - 1)/
* (Tv + Ti + 2)). pm_deg is the smallest margin of both phases and both chopper states.
.include ../cells/ota1.sp
.include ../cells/sccmfb.sp
.include ../cells/bias.sp
.include ../cells/tg.sp
.include ../cells/swn.sp
.include ../cells/sc1.sp
.include ../cells/sc2.sp
.include ../cells/adder.sp
.param chs=0

* supplies, references, bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Vrp vrefp 0 {vrefp}
Vrn vrefn 0 {vrefn}
iib vdd ibias {ibias}
xbias ibias vbp vbpc vbn vbnc vcmi vdd vss bias

* static levels; chopper state chs = 0 straight, 1 swapped
Vhi hi 0 {vdd}
Vlo lo 0 0
Vch   ch   0 {vdd*(1-chs)}
Vchb  chb  0 {vdd*chs}
Vchx  chx  0 {vdd*chs}
Vchxb chxb 0 {vdd*(1-chs)}

* ================= phase 2 (integration), D = 1 =================
X2 vgn2 vgp2 op2 on2 cmg2 vbp vbpc ch chb chx chxb vdd vss ota1
Xcm2 op2 on2 cmc2 vcm vbn lo hi hi lo lo vdd vss sccmfb ws=8u wr=5.7u
Vbrk2 cmg2 cmc2 0
Iinj2 0 cmg2 dc 0 ac 0
Ecm2 cm2dc 0 vol='v(vbn)+100*(0.5*(v(op2)+v(on2))-v(vcm))'
Rcm2 cm2dc cmc2 1e9
Xsc1b vcm vcm vgp2 vgn2 op2 on2 vrefp vrefn vcm vcmi lo hi lo hi hi lo hi lo lo hi lo hi vdd vss sc1
Xsc2b op2 on2 vcmi vcmi vcm vcm vcm vcmi lo hi lo hi hi lo hi lo lo hi vdd vss sc2
Xadb vcm vcm op2 on2 vcm vcm yb ybn vcm lo hi lo hi hi lo hi lo vdd vss adder
* virtual grounds at vcmi for DC by a differential servo, 10 MOhm, noiseless
Esd2 sd2 0 op2 on2 1
Rsv2 sd2 sv2 1
Csv2 sv2 0 1e6
Evp2 vgp2x 0 vol='v(vcmi)+0.5*v(sv2)'
Evn2 vgn2x 0 vol='v(vcmi)-0.5*v(sv2)'
Rvp2 vgp2 vgp2x 1e7 noisy=0
Rvn2 vgn2 vgn2x 1e7 noisy=0

* ================= phase 1 (sampling), input at vcm =================
X1 vgn1 vgp1 op1 on1 cmg1 vbp vbpc ch chb chx chxb vdd vss ota1
Xcm1 op1 on1 cmc1 vcm vbn hi lo lo hi lo vdd vss sccmfb ws=8u wr=5.7u
Vbrk1 cmg1 cmc1 0
Iinj1 0 cmg1 dc 0 ac 0
Ecm1 cm1dc 0 vol='v(vbn)+100*(0.5*(v(op1)+v(on1))-v(vcm))'
Rcm1 cm1dc cmc1 1e9
Xsc1a vcm vcm vgp1 vgn1 op1 on1 vrefp vrefn vcm vcmi hi lo hi lo lo hi lo hi lo hi lo hi vdd vss sc1
Xsc2a op1 on1 vcmi vcmi vcm vcm vcm vcmi hi lo hi lo lo hi lo hi lo hi vdd vss sc2
Xada vcm vcm op1 on1 vcm vcm ya yan vcm hi lo hi lo lo hi lo hi vdd vss adder
* the adder's floating sum nodes: DC path only
Rya  ya  vcm 1e9 noisy=0
Ryan yan vcm 1e9 noisy=0
Esd1 sd1 0 op1 on1 1
Rsv1 sd1 sv1 1
Csv1 sv1 0 1e6
Evp1 vgp1x 0 vol='v(vcmi)+0.5*v(sv1)'
Evn1 vgn1x 0 vol='v(vcmi)-0.5*v(sv1)'
Rvp1 vgp1 vgp1x 1e7 noisy=0
Rvn1 vgn1 vgn1x 1e7 noisy=0

.control
set num_threads=1
foreach st 0 1
  alterparam chs=$st
  reset
  op
  * voltage injection
  alter vbrk1 acmag=1
  alter vbrk2 acmag=1
  alter iinj1 acmag=0
  alter iinj2 acmag=0
  ac dec 40 1k 1g
  let tv1 = -v(cmc1)/v(cmg1)
  let tv2 = -v(cmc2)/v(cmg2)
  set pv = $curplot
  * current injection
  alter vbrk1 acmag=0
  alter vbrk2 acmag=0
  alter iinj1 acmag=1
  alter iinj2 acmag=1
  ac dec 40 1k 1g
  let ti1 = i(vbrk1)/(1 - i(vbrk1))
  let ti2 = i(vbrk2)/(1 - i(vbrk2))
  let t1 = ({$pv}.tv1*ti1 - 1)/({$pv}.tv1 + ti1 + 2)
  let t2 = ({$pv}.tv2*ti2 - 1)/({$pv}.tv2 + ti2 + 2)
  let t1db = db(t1)
  let t2db = db(t2)
  let t1ph = 180/pi*cph(t1)
  let t2ph = 180/pi*cph(t2)
  meas ac u1 when t1db=0 cross=1
  meas ac ph1 find t1ph when t1db=0 cross=1
  meas ac u2 when t2db=0 cross=1
  meas ac ph2 find t2ph when t2db=0 cross=1
  let ugf_p1_mhz = u1/1e6
  let ugf_p2_mhz = u2/1e6
  let pm_p1_deg = 180 + ph1
  let pm_p2_deg = 180 + ph2
  echo "ugf_p1_mhz_$st = $&ugf_p1_mhz"
  echo "pm_p1_deg_$st = $&pm_p1_deg"
  echo "ugf_p2_mhz_$st = $&ugf_p2_mhz"
  echo "pm_p2_deg_$st = $&pm_p2_deg"
  let pmm = min(pm_p1_deg, pm_p2_deg)
  set m$st = "$&pmm"
end
let pm_deg = min($m0, $m1)
echo "pm_deg = $&pm_deg"
.endc
.end
