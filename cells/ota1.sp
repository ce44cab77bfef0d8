* ota1: first-integrator OTA. Fully differential folded cascode: PMOS input pair, gain-boosted NMOS folding
* cascodes, self-cascoded NMOS sinks, cascoded PMOS current sources on top, switched-capacitor CMFB on the sinks.
* Currents (tt): tail 50 uA, pair 25 uA each, each folding branch 30 uA, each sink 55 uA (all under the
* CMFB), boosters 2 x 2.5 uA: about 115 uA from vdd (ota1_ac bench: 126 uA with the bias copies).
* Each sink carries more than the whole tail (55 against 50 uA), so a fully switched pair never starves a
* folding cascode: with 40 uA sinks the fold node rose to 0.9 V at each phase-2 step, the booster's output
* fell to 0 V, and its recovery stopped the transient solver (design notes, failure 14).
* Gain: the kit's long NMOS have VA ~2 V whatever L, so a plain L=2u sink under a plain L=0.5u cascode
* capped the gain near 47 dB; with self-cascoded sinks and the boosters: 62 to 67 dB (ota1_ac).
* Noise/offset (tt, estimates scaled from the 40 uA design by current): gm pair 0.43 mS, sink (bottom
* device) about 0.36 mS, PMOS source about 0.22 mS: noise factor about 2.3; offset sigma about 1.0 mV
* (pair 0.64 mV/device, sinks 0.37 x 0.84, sources 0.28 x 0.5).
* Polarity: inn is inverting towards outp, inp towards outn (A = v(outp,outn)/v(inp,inn) > 0), so the
* integrator puts vgp on inn with Ci1p between vgp and outp.
* Bias contract (cells/bias.sp):
*   vbn : gate of one diode-connected sink unit (top w=5u l=1u over bottom w=2.5u l=4u, both gates tied,
*         top drain to gate) carrying 5 uA (tt: about 0.45 V). Used only as the CMFB reference level:
*         the sinks (8 units per side) sit at cmg = vbn + (output CM - vcm).
*   vbp : gate of a diode-connected sg13_lv_pmos w=5u l=2u (5 um fingers, source vdd) at 5 uA, 1 uA/um.
*   vbnc: not used by ota1 (the boosters set the fold nodes); kept for the common port list.
*   vbpc: vbpc = vdd - 0.15 V - |Vgs| of a diode-connected PMOS w=10u l=0.5u at 5 uA (0.5 uA/um);
*         tt: about vdd - 0.60 V.
* All current-source devices use the same finger width as their references (narrow-width effect).
* SC CMFB: sense caps Csp/Csn (outp/outn to cmc); refresh caps Crp/Crn are charged to vcm - vbn in p2
* and JOIN the sense caps (out to cmc) in p1, so the integration phase (p2) carries only the sense caps.
* In steady state cmc - vbn = (output common mode) - vcm. Vbrk (0 V, cmg to cmc) is the CM bench's break point.
.subckt ota1 inp inn outp outn vcm vbp vbpc vbn vbnc p1 p1b p2 p2b rst vdd vss
* tail: 50 uA at 1 uA/um, L=2u, 5 um fingers
XMt   ts   vbp  vdd  vdd  sg13_lv_pmos w=50u l=2u ng=10
* input pair: 25 uA each, moderate inversion (gm ~0.4 mS); W L = 12 um^2 -> 0.64 mV/device; L=0.375u
* for low |Vgs| (headroom at ss_cold) while keeping the UGF (33.5 to 45 MHz with the load capacitor) below
* the booster/fold-node doublet (PM >= 70 deg at ff_hot); bulk to the common source (own n-well)
XM1   f1   inp  ts   ts   sg13_lv_pmos w=32u l=0.375u ng=8
XM2   f2   inn  ts   ts   sg13_lv_pmos w=32u l=0.375u ng=8
* sinks: 11 self-cascode units per side (55 uA), ALL under the CMFB (gate cmg): a sink part at vbn would
* have to stay below the total at every bias error, and in weak inversion at ss_cold +30 mV on vbn (or vbp)
* is a factor 3 in current, which broke a 30/10 split. vbn is now only the SC reference level:
* output CM - vcm = cmg - vbn (about the bias error). Bottom devices set the current (W L = 110 um^2 per
* side); top devices cascode them (in the 40 uA design: gds ~6 uS with the drain at 0.30 V, ~9 uS at 0.25 V).
XU1   f1   cmg  m1   vss  sg13_lv_nmos w=55u l=1u ng=11
XL1   m1   cmg  vss  vss  sg13_lv_nmos w=27.5u l=4u ng=11
XU2   f2   cmg  m2   vss  sg13_lv_nmos w=55u l=1u ng=11
XL2   m2   cmg  vss  vss  sg13_lv_nmos w=27.5u l=4u ng=11
* NMOS folding cascodes: 30 uA at 1 uA/um, L=0.5u (fold-node pole well above the UGF); f1 feeds outn.
* Gain-boosted: the kit's NMOS give gm/gds ~15-20 at L=0.5u, so a plain cascode left 53 dB at ss_hot.
XMc1  outn gb1  f1   vss  sg13_lv_nmos w=30u l=0.5u ng=6
XMc2  outp gb2  f2   vss  sg13_lv_nmos w=30u l=0.5u ng=6
* boosters: common-source NMOS sensing the fold node (which then sits at its Vgs, 0.21 V at ff_hot to
* 0.36 V at ss_cold; smaller Vgs leaves the sink tops in triode and costs PM at ff_hot),
* ~2.5 uA from an L=2u PMOS at vbp; gain ~30 (tt), unity gain ~100 MHz, between the closed-loop bandwidth
* (~40 MHz) and the fold-node pole
XMb1  gb1  f1   vss  vss  sg13_lv_nmos w=3u l=1u
XMb2  gb2  f2   vss  vss  sg13_lv_nmos w=3u l=1u
XMbl1 gb1  vbp  vdd  vdd  sg13_lv_pmos w=2.5u l=2u
XMbl2 gb2  vbp  vdd  vdd  sg13_lv_pmos w=2.5u l=2u
* PMOS sources: 30 uA at 1 uA/um, W L = 60 um^2 (0.28 mV/device)
XMp1  s1   vbp  vdd  vdd  sg13_lv_pmos w=30u l=2u ng=6
XMp2  s2   vbp  vdd  vdd  sg13_lv_pmos w=30u l=2u ng=6
* PMOS cascodes: 30 uA at 0.25 uA/um (low Vdsat: the upward swing at 1.08 V is the tight one), L=0.5u;
* at half the reference density their |Vgs| is ~30 mV lower, so the source drains sit ~0.18 V below vdd
XMpc1 outn vbpc s1   vdd  sg13_lv_pmos w=120u l=0.5u ng=24
XMpc2 outp vbpc s2   vdd  sg13_lv_pmos w=120u l=0.5u ng=24
* load capacitor, differential: about 0.3 pF (w=l=14u), 0.6 pF more on each output's differential-mode
* load. The virtual ground's sampled noise is about kT gamma nf beta / C_L whatever the OTA's gm, so the load
* sets it (design notes, failure 13): input-referred noise 17.5 to 21.1 uV against 25 uV, UGF 33.5 to
* 45 MHz (ss_hot lowest, target 30 MHz), PM 83 deg or more. w=l=20u gave 16.9 uV but 24.8 MHz at ss_hot.
XCl   outp outn cap_cmim w=14u l=14u
* --- SC CMFB ---
* loop-break point for the CM bench (0 V): sense node cmc drives the CMFB sink gates cmg
Vbrk  cmg  cmc  0
* reset preset: while rst is high the control node sits at vbn and sc1/sc2 hold the outputs at vcm, so the
* sense caps start at their steady-state charge (vcm - vbn) when rst falls. Without it the control node
* starts wherever power-up left it, and the refresh caps (about 5% of the node's capacitance, most of it
* the sinks' gates) pull it in by about 5% a cycle: the outputs sat at vdd through a 2-cycle reset and
* took about 15 cycles to come down, dragging the input common mode 0.25 V below vcmi (design notes).
XSrc  cmc  rst  vbn  vss  sg13_lv_nmos w=1u l=0.3u
* sense caps 100 fF (w=l=8u): bottom plate on the driven output, top plate on cmc
XCsp  cmc  outp cap_cmim w=8u l=8u
XCsn  cmc  outn cap_cmim w=8u l=8u
* refresh caps 50 fF (w=l=5.7u): top plates rp/rn, bottom plates bp/bn
XCrp  rp   bp   cap_cmim w=5.7u l=5.7u
XCrn  rn   bn   cap_cmim w=5.7u l=5.7u
* refresh switches, transmission gates 0.5u/0.13u (their charge injection is common mode);
* p2: rp,rn to vbn and bp,bn to vcm; p1: rp,rn to cmc, bp to outp, bn to outn
XS1n  rp   p2   vbn  vss  sg13_lv_nmos w=0.5u l=0.13u
XS1p  rp   p2b  vbn  vdd  sg13_lv_pmos w=0.5u l=0.13u
XS2n  rn   p2   vbn  vss  sg13_lv_nmos w=0.5u l=0.13u
XS2p  rn   p2b  vbn  vdd  sg13_lv_pmos w=0.5u l=0.13u
XS3n  bp   p2   vcm  vss  sg13_lv_nmos w=0.5u l=0.13u
XS3p  bp   p2b  vcm  vdd  sg13_lv_pmos w=0.5u l=0.13u
XS4n  bn   p2   vcm  vss  sg13_lv_nmos w=0.5u l=0.13u
XS4p  bn   p2b  vcm  vdd  sg13_lv_pmos w=0.5u l=0.13u
XS5n  rp   p1   cmc  vss  sg13_lv_nmos w=0.5u l=0.13u
XS5p  rp   p1b  cmc  vdd  sg13_lv_pmos w=0.5u l=0.13u
XS6n  rn   p1   cmc  vss  sg13_lv_nmos w=0.5u l=0.13u
XS6p  rn   p1b  cmc  vdd  sg13_lv_pmos w=0.5u l=0.13u
XS7n  bp   p1   outp vss  sg13_lv_nmos w=0.5u l=0.13u
XS7p  bp   p1b  outp vdd  sg13_lv_pmos w=0.5u l=0.13u
XS8n  bn   p1   outn vss  sg13_lv_nmos w=0.5u l=0.13u
XS8p  bn   p1b  outn vdd  sg13_lv_pmos w=0.5u l=0.13u
* wire estimate
Cwop  outp vss 20f
* wire estimate
Cwon  outn vss 20f
* wire estimate
Cwf1  f1   vss 10f
* wire estimate
Cwf2  f2   vss 10f
* wire estimate
Cwcm  cmc  vss 5f
* wire estimate
Cwb1  gb1  vss 2f
* wire estimate
Cwb2  gb2  vss 2f
.ends ota1
