ota1_ac: open-loop differential response of ota1 under its integration-phase (p2) network, on the real cells
* A(f) = v(outp,outn)/v(inp,inn), the loop broken between the sc1 and ota1 leaves: sc1 (cells/sc1.sp) is
* held in the static phase-2 state with D = 1 (p2 = p2b' = on, p1 = p1d = 0, dp = vdd, dn = 0, rst = 0), its
* outputs on the OTA outputs, its virtual grounds vgp/vgn loaded by a second copy of the OTA's input pair
* (tail and pair as in cells/ota1.sp, drains to vss: the gate load of the real input, Cgs, Cgd and
* overlaps, at the same bias) instead of the OTA input they feed in the modulator. The OTA inputs take
* vcmi, a DC servo (corner 0.16 uHz, closes the loop at DC only) and the differential AC drive.
* Loads on x1 in phase 2: the adder's bottom plates are at vcm (its x1 switches open) and Cs2 is on
* OTA2's side (sc2's x1 switches open), so x1 carries only sc1's Ci1 path (Ci1 in series with Cs1 + the
* pair's input), the CMFB sense caps and wiring, plus the open switches' junctions: sc2 (cells/sc2.sp)
* and the adder (cells/adder.sp) are instantiated in their phase-2 state for those junctions.
* Bias from cells/bias.sp with the bench current {ibias}.
* cm_err_mv = cmc - vbn: the output common-mode error the real SC CMFB would settle to (its steady
* state is output CM - vcm = cmc - vbn; the bench's DC path forces the CM harder).
* Prints gain_db (|A| at 10 Hz), ugf_mhz (|A| = 1), pm_deg (180 + phase of A there), and the loop gain
* T = v(vgp,vgn)/v(inp,inn) (the feedback goes to inn) figures lg_ugf_mhz, lg_pm_deg for information (T is
* taken at its last downward 0 dB crossing: below the vg DC path's corner, about 13 kHz, T also rises through 0 dB).
* Also swing_mv (per side, where the incremental gain has fallen to half its balanced value; method as
* in benches/ota2.sp, on a second copy X2 with its output forced by a DC feedback), swing55_mv (per side,
* where the incremental gain falls to the 55 dB limit) and iq_ua.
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

* ---- clocks: static phase 2 (integration), D = 1, no reset ----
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

* ---- the OTA ----
Vmeas vdd vddo 0
X1 inp inn outp outn vcm vbp vbpc vbn vbnc p1 p1b p2 p2b rst vddo vss ota1

* ---- SC CMFB control node: DC path only (the SC steady state cmc - vbn = vcm_out - vcm, gain 100 against leakage), 1 GOhm: pole near 300 Hz, CM only ----
Ecmdc cmdc 0 vol='v(vbn)+100*(0.5*(v(outp)+v(outn))-v(vcm))'
Rcmdc cmdc x1.cmc 1e9

* ---- integration-phase network: sc1 in phase 2 (its inputs idle at vcm: p1d is off) ----
Xsc1 vcm vcm vgp vgn outp outn vrefp vrefn vcm vcmi p1 p1b p1 p1b p2 p2b dp dpb dn dnb rst rstb vdd vss sc1
* the OTA input the virtual grounds feed in the modulator: a copy of ota1's tail and input pair
* (vgp is the OTA's inn, vgn its inp), drains to vss
XDt  dts  vbp  vdd  vdd  sg13_lv_pmos w=50u l=2u ng=10
XD1  vss  vgn  dts  dts  sg13_lv_pmos w=32u l=0.375u ng=8
XD2  vss  vgp  dts  dts  sg13_lv_pmos w=32u l=0.375u ng=8
* virtual grounds: DC at vcmi (reset sets them there), noiseless. 10 MOhm, not 1 TOhm: the leakage into
* vg (Cs1's top-plate side and the load pair's gates: about 1 pA at tt, about 1 nA at ff_hot) through
* 1 TOhm lifted vg to 0.73 V at tt, which starved the NMOS top-plate switch (Cs1 then hung off vg through
* its Ron: a false zero, UGF 212 MHz) and shut the load pair off; 100 MOhm still left vg 90 mV above vcmi
* at ff_hot. At 10 MOhm vg stays within about 10 mV of vcmi; the corner (about 13 kHz with Cs1 + Cin) is
* far below the UGF, and in series with Ci1 (4 GOhm at 10 Hz) it does not load the outputs at 10 Hz.
Rvgp vgp vcmi 1e7 noisy=0
Rvgn vgn vcmi 1e7 noisy=0
* x1's other loads in phase 2: sc2 with its x1 switches open (p1d = 0), its far side at vcmi / vcm;
* the adder with its x1 switches open (p2d on: bottom plates at vcm, top plates at vcm)
Xsc2 outp outn s2vp s2vn s2op s2on vcm vcmi p1 p1b p1 p1b p2 p2b p2 p2b rst rstb vdd vss sc2
Vs2vp s2vp vcmi 0
Vs2vn s2vn vcmi 0
Vs2op s2op vcm 0
Vs2on s2on vcm 0
Xadd vcm vcm outp outn vcm vcm yp yn vcm p1 p1b p1 p1b p2 p2b p2 p2b vdd vss adder

* ---- loop break at the OTA input ----
Esd  sd 0 outp outn 1
Rsv  sd sv 1
Csv  sv 0 1e6
Eip  inpx 0 vol='v(vcmi)-0.5*v(sv)'
Ein  innx 0 vol='v(vcmi)+0.5*v(sv)'
Vacp inp inpx dc 0 ac 0.5
Vacn inn innx dc 0 ac -0.5

* ================= DC swing: X2 with a forced differential output =================
X2 inp2 inn2 op2 on2 vcm vbp vbpc vbn vbnc p1 p1b p2 p2b rst vdd vss ota1
Ecm2 cm2dc 0 vol='v(vbn)+100*(0.5*(v(op2)+v(on2))-v(vcm))'
Rcm2 cm2dc x2.cmc 1e9
Vt vt 0 0
Efb vid 0 vol='100*(v(vt)-v(op2,on2))'
Eip2 inp2 0 vol='v(vcmi)+0.5*v(vid)'
Ein2 inn2 0 vol='v(vcmi)-0.5*v(vid)'

.control
set num_threads=1
option gmin=1e-15
op
let iq = i(Vmeas)*1e6
echo "iq_ua = $&iq"
let cmerr = 1000*(v(x1.cmc)-v(vbn))
echo "cm_err_mv = $&cmerr"
print v(outp) v(outn) v(x1.cmc) v(x1.cmg) v(cmdc) v(vbn) v(vbp) v(vbnc) v(vbpc) v(vcmi) v(x1.f1) v(x1.s1) v(x1.ts) v(vgp) v(vgn) v(inp) v(inn) v(dts)
* --- swing: two sweeps from the balanced point outwards (a sweep started in saturation fails to converge) ---
dc vt 0 0.8 0.005
let vod = v(op2,on2)
let ainc = deriv(vod)/deriv(v(vid))
let a0 = ainc[1]
let half = a0/2
let vopp = v(op2)
meas dc vhi when ainc=half cross=1
meas dc vhf when ainc=562.3 cross=1
meas dc outp_hi_v find vopp when ainc=half cross=1
dc vt 0 -0.8 -0.005
let vod = v(op2,on2)
let ainc = deriv(vod)/deriv(v(vid))
let a0n = ainc[1]
let half = a0n/2
let vopp = v(op2)
meas dc vlo when ainc=half cross=1
meas dc vlf when ainc=562.3 cross=1
meas dc outp_lo_v find vopp when ainc=half cross=1
let swing_neg_mv = -1000*vlo/2
let swing_pos_mv = 1000*dc1.vhi/2
let swing_mv = min(swing_neg_mv, swing_pos_mv)
let swing55_mv = 1000*min(dc1.vhf, -vlf)/2
echo "swing_pos_mv = $&swing_pos_mv"
echo "swing_neg_mv = $&swing_neg_mv"
echo "swing_mv = $&swing_mv"
echo "swing55_mv = $&swing55_mv"
ac dec 40 1 1g
let a = v(outp,outn)/v(inp,inn)
let t = v(vgp,vgn)/v(inp,inn)
let adb = db(a)
let tdb = db(t)
let aph = 180/pi*cph(a)
let tph = 180/pi*cph(t)
meas ac gain_db find adb at=10
meas ac ugf when adb=0 cross=1
meas ac ph_u find aph when adb=0 cross=1
meas ac lgu when tdb=0 fall=last
meas ac lph_u find tph when tdb=0 fall=last
let ugf_mhz = ugf/1e6
let pm_deg = 180 + ph_u
let lg_ugf_mhz = lgu/1e6
let lg_pm_deg = 180 + lph_u
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
echo "lg_ugf_mhz = $&lg_ugf_mhz"
echo "lg_pm_deg = $&lg_pm_deg"
.endc
.end
