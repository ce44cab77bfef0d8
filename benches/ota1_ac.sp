ota1_ac: open-loop differential response of ota1 under its integration-phase (p2) network
* A(f) = v(outp,outn)/v(inp,inn), the loop broken at the OTA input: the OTA inputs take vcmi, a DC servo
* (corner 0.16 uHz, closes the loop at DC only) and the differential AC drive; the sc1 network of phase 2
* sits on the outputs with its virtual grounds vgp/vgn loaded as the OTA input would load them.
* cm_err_mv = cmc - vbn: the output common-mode error the real SC CMFB would settle to (its steady
* state is output CM - vcm = cmc - vbn; the bench's DC path forces the CM harder).
* Prints gain_db (|A| at 10 Hz), ugf_mhz (|A| = 1), pm_deg (180 + phase of A there), and the loop gain
* T = v(vgp,vgn)/v(inp,inn) (the feedback goes to inn) figures lg_ugf_mhz, lg_pm_deg for information.
* Also swing_mv (per side, where the incremental gain has fallen to half its balanced value; method as
* in benches/ota2.sp, on a second copy X2 with its output forced by a DC feedback), swing55_mv (per side,
* where the incremental gain falls to the 55 dB limit) and iq_ua.
.include ../cells/ota1.sp
.param dbn=0 dbp=0 dbnc=0 dbpc=0 dcmi=0

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}

* ---- bias emulation (ideal 5 uA into contract devices, 5 um fingers; the lead swaps this block for cells/bias.sp) ----
Ibn  vdd bnd 5u
XBnu bnd bnd bnm vss sg13_lv_nmos w=5u l=1u
XBnl bnm bnd vss vss sg13_lv_nmos w=2.5u l=4u
Ibp  bpd vss 5u
XBp  bpd bpd vdd vdd sg13_lv_pmos w=5u l=2u
Vnx  nx vss 0.25
Ibnc vdd bncd 5u
XBnc bncd bncd nx vss sg13_lv_nmos w=5u l=0.5u
Vpx  vdd px 0.15
Ibpc bpcd vss 5u
XBpc bpcd bpcd px vdd sg13_lv_pmos w=10u l=0.5u
Ebn  vbn  0 vol='v(bnd)+dbn'
Ebp  vbp  0 vol='v(bpd)+dbp'
Ebnc vbnc 0 vol='v(bncd)+dbnc'
Ebpc vbpc 0 vol='v(bpcd)+dbpc'
* vcmi: the bias block's OTA input common mode, about 0.33 V at tt, 0.38 V at ss_cold (stand-in)
Icmi vdd cmid 5u
XBcmi cmid cmid vss vss sg13_lv_nmos w=5u l=2u
Ecmi vcmi 0 vol='v(cmid)+0.02+dcmi'

* ---- clocks: static phase 2 (integration) ----
Vp1  p1  0 0
Vp1b p1b 0 {vdd}
Vp2  p2  0 {vdd}
Vp2b p2b 0 0

* ---- the OTA ----
Vmeas vdd vddo 0
X1 inp inn outp outn vcm vbp vbpc vbn vbnc p1 p1b p2 p2b 0 vddo vss ota1

* ---- SC CMFB control node: DC path only (the SC steady state cmc - vbn = vcm_out - vcm, gain 100 against leakage), 1 GOhm: pole near 300 Hz, CM only ----
Ecmdc cmdc 0 vol='v(vbn)+100*(0.5*(v(outp)+v(outn))-v(vcm))'
Rcmdc cmdc x1.cmc 1e9

* ---- integration-phase network (sc1 in phase 2; swap for the sc1 cell later) ----
Ci1p outp vgp 4p
Ci1n outn vgn 4p
* Cs1 bottom plate at the DAC reference: AC ground
Cs1p vgp 0 1p
Cs1n vgn 0 1p
* OTA input capacitance on the virtual ground (estimate, as the broken loop takes the real input away)
Cinp vgp 0 40f
Cinn vgn 0 40f
* wire estimate
Cwvp vgp 0 20f
* wire estimate
Cwvn vgn 0 20f
* wire estimate
Cwop outp 0 20f
* wire estimate
Cwon outn 0 20f
* switch parasitics (top-plate switches on vg, bottom-plate on out), estimate
Cswvp vgp 0 10f
Cswvn vgn 0 10f
* virtual grounds: DC at vcmi (reset sets them there)
Rvgp vgp vcmi 1e12
Rvgn vgn vcmi 1e12

* ---- loop break at the OTA input ----
Esd  sd 0 outp outn 1
Rsv  sd sv 1
Csv  sv 0 1e6
Eip  inpx 0 vol='v(vcmi)-0.5*v(sv)'
Ein  innx 0 vol='v(vcmi)+0.5*v(sv)'
Vacp inp inpx dc 0 ac 0.5
Vacn inn innx dc 0 ac -0.5

* ================= DC swing: X2 with a forced differential output =================
X2 inp2 inn2 op2 on2 vcm vbp vbpc vbn vbnc p1 p1b p2 p2b 0 vdd vss ota1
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
print v(outp) v(outn) v(x1.cmc) v(x1.cmg) v(cmdc) v(vbn) v(vbp) v(vbnc) v(vbpc) v(vcmi) v(x1.f1) v(x1.s1) v(x1.ts)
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
meas ac lgu when tdb=0 cross=1
meas ac lph_u find tph when tdb=0 cross=1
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
