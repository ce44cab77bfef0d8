ota2: OTA2 output swing per side, DC gain, UGF and phase margin under its integration-phase load
* Swing: X2's differential output is forced by a DC feedback (vid = 100 (vt - vod)) and swept; swing_mv
* is the smaller of swing_pos_mv and swing_neg_mv, the output per side where d(vod)/d(vid) has fallen to
* half its value at vod = 0, swing40_mv where it falls to 40 dB and swing20_mv where it falls to 20 dB
* (the model's clip).
* Gain: X1 with the loop broken between sc2 and ota2, sc2 and the CMFB in phase 2, the adder in its
* phase-2 state on x2, and the virtual grounds loaded by a copy of OTA2's tail and pair.
* cm_err_mv = cmg - vbn, the output common-mode error that the SC CMFB settles to.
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

* static phase 2, no reset
Vp1  p1  0 0
Vp1b p1b 0 {vdd}
Vp2  p2  0 {vdd}
Vp2b p2b 0 0
Vrst rst 0 0
Vrstb rstb 0 {vdd}

* ---- AC: X1 under the phase-2 network ----
Vmeas vdd vddo 0
X1 inp inn outp outn cmg vbp vbn vbnc vddo vss ota2
Xcm outp outn cmg vcm vbn p1 p1b p2 p2b rst vdd vss sccmfb ws=5.7u wr=4.03u
* DC path for the CMFB's control node, open above a few mHz
Ecmdc cmdc 0 vol='v(vbn)+100*(0.5*(v(outp)+v(outn))-v(vcm))'
Rcmdc cmdc cmg 1e9
* sc2 in phase 2, its x1 inputs idle at vcm; p2d = p2
Xsc2 vcm vcm vgp vgn outp outn vcm vcmi p1 p1b p1 p1b p2 p2b p2 p2b rst rstb vdd vss sc2
* the OTA input that vgp and vgn feed in the modulator
XDt  dts  vbp  vdd  vdd  sg13_lv_pmos w=10u l=2u ng=2
XD1  vss  vgn  dts  dts  sg13_lv_pmos w=12u l=0.375u ng=3
XD2  vss  vgp  dts  dts  sg13_lv_pmos w=12u l=0.375u ng=3
* virtual grounds at vcmi for DC; 10 MOhm against the leakage into vg
Rvgp vgp vcmi 1e7 noisy=0
Rvgn vgn vcmi 1e7 noisy=0
* adder in phase 2: x2 switches open
Xadd vcm vcm vcm vcm outp outn yp yn vcm p1 p1b p1 p1b p2 p2b p2 p2b vdd vss adder
* loop break at the OTA input: DC servo and AC drive
Esd  sd 0 outp outn 1
Rsv  sd sv 1
Csv  sv 0 1e6
Eip  inpx 0 vol='v(vcmi)-0.5*v(sv)'
Ein  innx 0 vol='v(vcmi)+0.5*v(sv)'
Vacp inp inpx dc 0 ac 0.5
Vacn inn innx dc 0 ac -0.5

* ---- DC swing: X2 with a forced differential output ----
X2 inp2 inn2 op2 on2 cmg2 vbp vbn vbnc vdd vss ota2
Ecm2 cm2dc 0 vol='v(vbn)+100*(0.5*(v(op2)+v(on2))-v(vcm))'
Rcm2 cm2dc cmg2 1e9
Vt vt 0 0
Efb vid 0 vol='100*(v(vt)-v(op2,on2))'
Eip2 inp2 0 vol='v(vcmi)+0.5*v(vid)'
Ein2 inn2 0 vol='v(vcmi)-0.5*v(vid)'

.control
set num_threads=1
op
let iq = i(Vmeas)*1e6
echo "iq_ua = $&iq"
let cmerr = 1000*(v(cmg)-v(vbn))
echo "cm_err_mv = $&cmerr"
print v(outp) v(outn) v(x1.f1) v(x1.pl) v(x1.ts) v(cmg) v(vbn) v(vbnc) v(vcmi) v(vgp) v(vgn)

* swing: two sweeps from the balanced point outwards (a sweep started in saturation fails to converge)
dc vt 0 1.2 0.005
let vod = v(op2,on2)
let ainc = deriv(vod)/deriv(v(vid))
let a0 = ainc[1]
let half = a0/2
let vopp = v(op2)
meas dc vhi when ainc=half cross=1
meas dc vhf when ainc=100 cross=1
meas dc vh20 when ainc=10 cross=1
meas dc outp_hi_v find vopp when ainc=half cross=1
dc vt 0 -1.2 -0.005
let vod = v(op2,on2)
let ainc = deriv(vod)/deriv(v(vid))
let a0n = ainc[1]
let half = a0n/2
let vopp = v(op2)
meas dc vlo when ainc=half cross=1
meas dc vlf when ainc=100 cross=1
meas dc vl20 when ainc=10 cross=1
meas dc outp_lo_v find vopp when ainc=half cross=1
let swing_neg_mv = -1000*vlo/2
let swing_pos_mv = 1000*dc1.vhi/2
let swing_mv = min(swing_neg_mv, swing_pos_mv)
let swing40_mv = 1000*min(dc1.vhf, -vlf)/2
let swing20_mv = 1000*min(dc1.vh20, -vl20)/2
let a0_db = db(dc1.a0)
echo "a0_dc_db = $&a0_db"
echo "swing_pos_mv = $&swing_pos_mv"
echo "swing_neg_mv = $&swing_neg_mv"
echo "swing_mv = $&swing_mv"
echo "swing40_mv = $&swing40_mv"
echo "swing20_mv = $&swing20_mv"

* gain, UGF and phase margin
ac dec 40 1 1g
let a = v(outp,outn)/v(inp,inn)
let adb = db(a)
let aph = 180/pi*cph(a)
meas ac gain_db find adb at=10
meas ac ugf when adb=0 cross=1
meas ac ph_u find aph when adb=0 cross=1
let ugf_mhz = ugf/1e6
let pm_deg = 180 + ph_u
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
