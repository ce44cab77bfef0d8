ota1_cm: common-mode (CMFB) loop gain of ota1 in both clock phases
* Two copies of ota1: X2 in the phase-2 (integration) state, X1 in the phase-1 state, each with that
* phase's load and its CMFB capacitors in that phase's connection (p1: refresh caps across the sense
* caps; p2: sense caps only). The loop is broken at the CMFB sink gates (cell's 0 V source Vbrk from
* cmg to cmc) and measured by Tian's method (a voltage and a current injection there, two AC runs):
*   Tv = -v(cmc)/v(cmg) (voltage run), Ti = i(Vbrk)/(1 - i(Vbrk)) (current run, 1 A into cmg),
*   T  = (Tv Ti - 1)/(Tv + Ti + 2).
* Prints ugf_p1_mhz, pm_p1_deg, ugf_p2_mhz, pm_p2_deg and pm_deg = the smaller phase margin.
.include ../cells/ota1.sp
.param dbn=0 dbp=0 dbnc=0 dbpc=0 dcmi=0

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}

* ---- bias emulation (ideal 5 uA into contract devices; the lead swaps this block for cells/bias.sp) ----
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

* ---- clocks (static) ----
Vhi hi 0 {vdd}
Vlo lo 0 0

* ================= phase 2 (integration): X2 =================
X2 vgn2 vgp2 op2 on2 vcm vbp vbpc vbn vbnc lo hi hi lo 0 vdd vss ota1
Ecm2 cm2dc 0 vol='v(vbn)+100*(0.5*(v(op2)+v(on2))-v(vcm))'
Rcm2 cm2dc x2.cmc 1e9
* sc1 in phase 2: Ci1 out -> vg, Cs1 vg -> DAC reference (AC ground), OTA input on vg
Ci1p2 op2 vgp2 4p
Ci1n2 on2 vgn2 4p
Cs1p2 vgp2 0 1p
Cs1n2 vgn2 0 1p
* wire estimate
Cwvp2 vgp2 0 20f
* wire estimate
Cwvn2 vgn2 0 20f
* wire estimate
Cwop2 op2 0 20f
* wire estimate
Cwon2 on2 0 20f
* switch parasitics, estimate
Cswp2 vgp2 0 10f
Cswn2 vgn2 0 10f
* DC only: virtual grounds held at vcmi by a differential servo (the OTA input inn is vgp); 100 MOhm
* against the input pair's gate leakage (~10 pA), corner near 1.6 kHz
Esd2 sd2 0 op2 on2 1
Rsv2 sd2 sv2 1
Csv2 sv2 0 1e6
Evp2 vgp2x 0 vol='v(vcmi)+0.5*v(sv2)'
Evn2 vgn2x 0 vol='v(vcmi)-0.5*v(sv2)'
Rvp2 vgp2 vgp2x 1e8
Rvn2 vgn2 vgn2x 1e8
Iinj2 0 x2.cmg dc 0 ac 0

* ================= phase 1 (sampling): X1 =================
X1 vgn1 vgp1 op1 on1 vcm vbp vbpc vbn vbnc hi lo lo hi 0 vdd vss ota1
Ecm1 cm1dc 0 vol='v(vbn)+100*(0.5*(v(op1)+v(on1))-v(vcm))'
Rcm1 cm1dc x1.cmc 1e9
* sc1 in phase 1: Ci1 out -> vg, vg carries only the OTA input and switch parasitics
Ci1p1 op1 vgp1 4p
Ci1n1 on1 vgn1 4p
* wire estimate
Cwvp1 vgp1 0 20f
* wire estimate
Cwvn1 vgn1 0 20f
* wire estimate
Cwop1 op1 0 20f
* wire estimate
Cwon1 on1 0 20f
Cswp1 vgp1 0 10f
Cswn1 vgn1 0 10f
* sc2 sampling x1: Cs2 = 0.25 pF to OTA2's input side (AC ground); adder C1 = 0.2 pF (AC ground)
Cs2p1 op1 0 0.25p
Cs2n1 on1 0 0.25p
C1p1 op1 0 0.2p
C1n1 on1 0 0.2p
Esd1 sd1 0 op1 on1 1
Rsv1 sd1 sv1 1
Csv1 sv1 0 1e6
Evp1 vgp1x 0 vol='v(vcmi)+0.5*v(sv1)'
Evn1 vgn1x 0 vol='v(vcmi)-0.5*v(sv1)'
Rvp1 vgp1 vgp1x 1e8
Rvn1 vgn1 vgn1x 1e8
Iinj1 0 x1.cmg dc 0 ac 0

.control
set num_threads=1
op
print v(op1) v(on1) v(x1.cmc) v(op2) v(on2) v(x2.cmc) v(vgp1) v(vgp2)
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
