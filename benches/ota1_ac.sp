ota1_ac: open-loop response and swing of ota1 under its integration-phase network, both chopper states
* Loop broken at the OTA input: sc1 held in phase 2 with D = 1, its virtual grounds loaded by a copy of
* ota1's input chopper and pair. A(f) = v(outp,outn)/v(inp,inn); swing per side where the incremental
* gain of a second copy (output forced by a DC loop) falls to half, to 55 dB and to 20 dB (swing20_mv,
* the model's clip). Each figure is the worse state's.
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

* static phase 2, D = 1, no reset
Vp1  p1  0 0
Vp1b p1b 0 {vdd}
Vp2  p2  0 {vdd}
Vp2b p2b 0 0
Vdp  dp  0 {vdd}
Vdpb dpb 0 0
Vdn  dn  0 0
Vdnb dnb 0 {vdd}
Vrst rst 0 0
Vrstb rstb 0 {vdd}

* chopper state: chs = 0 straight, 1 swapped
Vch   ch   0 {vdd*(1-chs)}
Vchb  chb  0 {vdd*chs}
Vchx  chx  0 {vdd*chs}
Vchxb chxb 0 {vdd*(1-chs)}

* OTA under test with its CMFB
Vmeas vdd vddo 0
X1 inp inn outp outn cmg vbp vbpc ch chb chx chxb vddo vss ota1
Xcm outp outn cmg vcm vbn p1 p1b p2 p2b rst vdd vss sccmfb ws=8u wr=5.7u
* DC path of the CMFB node, 1 GOhm: corner near 300 Hz, CM only
Ecmdc cmdc 0 vol='v(vbn)+100*(0.5*(v(outp)+v(outn))-v(vcm))'
Rcmdc cmdc cmg 1e9

* integration-phase network: sc1 in phase 2
Xsc1 vcm vcm vgp vgn outp outn vrefp vrefn vcm vcmi p1 p1b p1 p1b p2 p2b dp dpb dn dnb rst rstb vdd vss sc1
* the OTA input that the virtual grounds feed: ota1's input chopper, tail and pair, drains to vss
xd1 vgn dg1 ch vss swn w=4u l=0.3u
xd2 vgp dg2 ch vss swn w=4u l=0.3u
xd3 vgn dg2 chx vss swn w=4u l=0.3u
xd4 vgp dg1 chx vss swn w=4u l=0.3u
XDt  dts vbp vdd vdd sg13_lv_pmos w=50u l=2u ng=10
XD1  vss dg1 dts dts sg13_lv_pmos w=32u l=0.375u ng=8
XD2  vss dg2 dts dts sg13_lv_pmos w=32u l=0.375u ng=8
* virtual grounds at vcmi for DC, noiseless
* 10 MOhm holds vg within about 10 mV of vcmi against the leakage into it (1 nA at ff_hot); the
* corner, about 13 kHz, is far below the UGF.
Rvgp vgp vcmi 1e7 noisy=0
Rvgn vgn vcmi 1e7 noisy=0
* x1's other loads in phase 2: sc2 and the adder with their x1 switches open
Xsc2 outp outn s2vp s2vn s2op s2on vcm vcmi p1 p1b p1 p1b p2 p2b p2 p2b rst rstb vdd vss sc2
Vs2vp s2vp vcmi 0
Vs2vn s2vn vcmi 0
Vs2op s2op vcm 0
Vs2on s2on vcm 0
Xadd vcm vcm outp outn vcm vcm yp yn vcm p1 p1b p1 p1b p2 p2b p2 p2b vdd vss adder

* loop break at the OTA input, DC servo
Esd  sd 0 outp outn 1
Rsv  sd sv 1
Csv  sv 0 1e6
Eip  inpx 0 vol='v(vcmi)-0.5*v(sv)'
Ein  innx 0 vol='v(vcmi)+0.5*v(sv)'
Vacp inp inpx dc 0 ac 0.5
Vacn inn innx dc 0 ac -0.5

* swing copy, output forced by a DC loop
X2 inp2 inn2 op2 on2 cmg2 vbp vbpc ch chb chx chxb vdd vss ota1
Ecm2 cm2dc 0 vol='v(vbn)+100*(0.5*(v(op2)+v(on2))-v(vcm))'
Rcm2 cm2dc cmg2 1e9
Vt vt 0 0
Efb vid 0 vol='100*(v(vt)-v(op2,on2))'
Eip2 inp2 0 vol='v(vcmi)+0.5*v(vid)'
Ein2 inn2 0 vol='v(vcmi)-0.5*v(vid)'

.control
set num_threads=1
option gmin=1e-15
foreach st 0 1
  alterparam chs=$st
  reset
  op
  if $st = 0
    let iq = i(Vmeas)*1e6
    echo "iq_ua = $&iq"
  end
  let cmerr = 1000*(v(cmg)-v(vbn))
  echo "cm_err_mv_$st = $&cmerr"
  * swing: two sweeps from the balanced point outwards
  dc vt 0 1.2 0.005
  let vod = v(op2,on2)
  let ainc = deriv(vod)/deriv(v(vid))
  let half = ainc[1]/2
  meas dc vhi when ainc=half cross=1
  meas dc vhf when ainc=562.3 cross=1
  meas dc vh20 when ainc=10 cross=1
  set vvhi = "$&vhi"
  set vvhf = "$&vhf"
  set vvh20 = "$&vh20"
  dc vt 0 -1.2 -0.005
  let vod = v(op2,on2)
  let ainc = deriv(vod)/deriv(v(vid))
  let half = ainc[1]/2
  meas dc vlo when ainc=half cross=1
  meas dc vlf when ainc=562.3 cross=1
  meas dc vl20 when ainc=10 cross=1
  let swp = 500*$vvhi
  let swn = -500*vlo
  let sw = min(swp, swn)
  let sw55 = 500*min($vvhf, -vlf)
  let sw20 = 500*min($vvh20, -vl20)
  echo "swing_pos_mv_$st = $&swp"
  echo "swing_neg_mv_$st = $&swn"
  set s$st = "$&sw"
  set f$st = "$&sw55"
  set t$st = "$&sw20"
  * open-loop response
  ac dec 40 1 1g
  let a = v(outp,outn)/v(inp,inn)
  let adb = db(a)
  let aph = 180/pi*cph(a)
  * the response for the datasheet's plot
  set response = ota1_ac_{$st}.txt
  wrdata $response adb aph
  meas ac g10 find adb at=10
  meas ac ugf when adb=0 cross=1
  meas ac phu find aph when adb=0 cross=1
  let ugfm = ugf/1e6
  let pm = 180 + phu
  echo "gain_db_$st = $&g10"
  echo "ugf_mhz_$st = $&ugfm"
  echo "pm_deg_$st = $&pm"
  set g$st = "$&g10"
  set u$st = "$&ugfm"
  set m$st = "$&pm"
end
let gain_db = min($g0, $g1)
let ugf_mhz = min($u0, $u1)
let pm_deg = min($m0, $m1)
let swing_mv = min($s0, $s1)
let swing55_mv = min($f0, $f1)
let swing20_mv = min($t0, $t1)
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
echo "swing_mv = $&swing_mv"
echo "swing55_mv = $&swing55_mv"
echo "swing20_mv = $&swing20_mv"
.endc
.end
