ota2: OTA2 output swing per side, DC gain and unity-gain frequency under its integration-phase load, on the real cells
* Swing: a DC sweep of the differential output vod = v(outp,outn), held by a high-gain DC feedback
* (vid = 100 (vt - vod)); the incremental gain A_inc = d(vod)/d(vid) is taken along the sweep.
* swing_mv = the smaller of the swings PER SIDE (|vod|/2) where A_inc has fallen to half its value at
* the balanced point (vod = 0), for vod > 0 (swing_pos_mv: outp up, outn down) and vod < 0
* (swing_neg_mv: outp down, outn up). Each limit is whichever of one side's upward and the other
* side's downward swing fails first; the printed ends outp_hi_v / outp_lo_v show which. The outputs' common mode is held at vcm by the SC
* CMFB's steady-state equivalent (cmc - vbn = output CM - vcm).
* Gain/UGF: open-loop A(f) = v(outp,outn)/v(inp,inn), the loop broken between the sc2 and ota2 leaves as
* in benches/ota1_ac.sp: sc2 (cells/sc2.sp) in its static phase-2 state (p2 = p2d = on, p1 = p1d = off,
* rst = 0; Ci2 from out to vg, Cs2 from vg to vcm), its virtual grounds loaded by a second copy of
* ota2's tail and input pair (drains to vss) in place of the OTA input they feed in the modulator; the
* OTA inputs take vcmi, a DC servo and the AC drive. On x2 in phase 2 the adder's bottom plates are at
* vcm (its x2 switches open): cells/adder.sp in its phase-2 state adds those junctions.
* Bias from cells/bias.sp with the bench current {ibias}.
* cm_err_mv = cmc - vbn: the output common-mode error the real SC CMFB would settle to (its steady
* state is output CM - vcm = cmc - vbn; the bench's DC path forces the CM harder).
* Prints swing_mv, swing_pos_mv, swing_neg_mv, swing40_mv (per side, where the incremental gain falls
* to the 40 dB target), gain_db (10 Hz), ugf_mhz, pm_deg, iq_ua.
.include ../cells/ota2.sp
.include ../cells/bias.sp
.include ../cells/tg.sp
.include ../cells/swn.sp
.include ../cells/sc2.sp
.include ../cells/adder.sp

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}

* ---- bias: the product's block from the bench current ----
iib vdd ibias {ibias}
xbias ibias vbp vbpc vbn vbnc vcmi vdd vss bias

* ---- clocks: static phase 2 (integration), no reset ----
Vp1  p1  0 0
Vp1b p1b 0 {vdd}
Vp2  p2  0 {vdd}
Vp2b p2b 0 0
Vrst rst 0 0
Vrstb rstb 0 {vdd}

* ================= AC: X1 with the phase-2 network =================
Vmeas vdd vddo 0
X1 inp inn outp outn vcm vbp vbpc vbn vbnc p1 p1b p2 p2b rst vddo vss ota2
Ecmdc cmdc 0 vol='v(vbn)+100*(0.5*(v(outp)+v(outn))-v(vcm))'
Rcmdc cmdc x1.cmc 1e9
* sc2 in phase 2 (its x1 inputs idle at vcm: p1d is off); p2d = p2
Xsc2 vcm vcm vgp vgn outp outn vcm vcmi p1 p1b p1 p1b p2 p2b p2 p2b rst rstb vdd vss sc2
* the OTA input the virtual grounds feed in the modulator: a copy of ota2's tail and input pair
* (vgp is the OTA's inn, vgn its inp), drains to vss
XDt  dts  vbp  vdd  vdd  sg13_lv_pmos w=20u l=2u ng=4
XD1  vss  vgn  dts  dts  sg13_lv_pmos w=12u l=0.375u ng=3
XD2  vss  vgp  dts  dts  sg13_lv_pmos w=12u l=0.375u ng=3
* virtual grounds: DC at vcmi, noiseless; 10 MOhm against the leakage into vg (see benches/ota1_ac.sp),
* corner far below the UGF, no load on the outputs at 10 Hz (Ci2 is 16 GOhm there)
Rvgp vgp vcmi 1e7 noisy=0
Rvgn vgn vcmi 1e7 noisy=0
* x2's other load in phase 2: the adder with its x2 switches open (bottom and top plates at vcm)
Xadd vcm vcm vcm vcm outp outn yp yn vcm p1 p1b p1 p1b p2 p2b p2 p2b vdd vss adder
* ---- loop break at the OTA input ----
Esd  sd 0 outp outn 1
Rsv  sd sv 1
Csv  sv 0 1e6
Eip  inpx 0 vol='v(vcmi)-0.5*v(sv)'
Ein  innx 0 vol='v(vcmi)+0.5*v(sv)'
Vacp inp inpx dc 0 ac 0.5
Vacn inn innx dc 0 ac -0.5

* ================= DC swing: X2 with a forced differential output =================
X2 inp2 inn2 op2 on2 vcm vbp vbpc vbn vbnc p1 p1b p2 p2b rst vdd vss ota2
Ecm2 cm2dc 0 vol='v(vbn)+100*(0.5*(v(op2)+v(on2))-v(vcm))'
Rcm2 cm2dc x2.cmc 1e9
Vt vt 0 0
Efb vid 0 vol='100*(v(vt)-v(op2,on2))'
Eip2 inp2 0 vol='v(vcmi)+0.5*v(vid)'
Ein2 inn2 0 vol='v(vcmi)-0.5*v(vid)'

.control
set num_threads=1
op
let iq = i(Vmeas)*1e6
echo "iq_ua = $&iq"
let cmerr = 1000*(v(x1.cmc)-v(vbn))
echo "cm_err_mv = $&cmerr"
print v(outp) v(outn) v(x1.f1) v(x1.s1) v(x1.ts) v(x1.cmc) v(vbn) v(vbnc) v(vcmi) v(vgp) v(vgn) v(dts)
* --- swing: two sweeps from the balanced point outwards (a sweep started in saturation fails to converge) ---
dc vt 0 0.8 0.005
let vod = v(op2,on2)
let ainc = deriv(vod)/deriv(v(vid))
let a0 = ainc[1]
let half = a0/2
let vopp = v(op2)
meas dc vhi when ainc=half cross=1
meas dc vhf when ainc=100 cross=1
meas dc outp_hi_v find vopp when ainc=half cross=1
dc vt 0 -0.8 -0.005
let vod = v(op2,on2)
let ainc = deriv(vod)/deriv(v(vid))
let a0n = ainc[1]
let half = a0n/2
let vopp = v(op2)
meas dc vlo when ainc=half cross=1
meas dc vlf when ainc=100 cross=1
meas dc outp_lo_v find vopp when ainc=half cross=1
let swing_neg_mv = -1000*vlo/2
let swing_pos_mv = 1000*dc1.vhi/2
let swing_mv = min(swing_neg_mv, swing_pos_mv)
let swing40_mv = 1000*min(dc1.vhf, -vlf)/2
let a0_db = db(dc1.a0)
echo "a0_dc_db = $&a0_db"
echo "swing_pos_mv = $&swing_pos_mv"
echo "swing_neg_mv = $&swing_neg_mv"
echo "swing_mv = $&swing_mv"
echo "swing40_mv = $&swing40_mv"
* --- gain and UGF ---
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
