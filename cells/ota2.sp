* ota2: second-integrator OTA. Same topology as ota1 without the gain boosters (40 dB is enough here:
* its errors are shaped by the first integrator): PMOS input pair, NMOS folding cascodes at vbnc,
* self-cascoded NMOS sinks, cascoded PMOS sources, switched-capacitor CMFB on the sinks.
* Currents (tt): tail 20 uA, pair 10 uA each, folding branches 5 uA, sinks 15 uA each (all under the
* CMFB): 30 uA from vdd (36 uW at 1.2 V). Polarity as ota1: inn is inverting towards outp.
* Bias contract (cells/bias.sp), the same as ota1's:
*   vbn : gate of one diode-connected sink unit (top w=5u l=1u over bottom w=2.5u l=4u, gates tied) at 5 uA;
*         the CMFB reference level only (output CM - vcm = cmg - vbn).
*   vbp : gate of a diode-connected sg13_lv_pmos w=5u l=2u (source vdd) at 5 uA.
*   vbnc: fold nodes at 0.25 V: vbnc = 0.25 V + Vgs of an NMOS w=5u l=0.5u at 5 uA (about 0.57 V at tt);
*         0.30 V gave 53 dB but only 176 mV swing at ss_hot, 0.20 V gives 226 mV but 41.6 dB.
*   vbpc: vbpc = vdd - 0.15 V - |Vgs| of a diode-connected PMOS w=10u l=0.5u at 5 uA (as ota1).
* SC CMFB: sense caps 50 fF, refresh caps 25 fF, charged to vcm - vbn in p2, joining the sense caps in p1.
* Vbrk (0 V, cmg to cmc) is a loop-break point for benches.
.subckt ota2 inp inn outp outn vcm vbp vbpc vbn vbnc p1 p1b p2 p2b rst vdd vss
* tail: 20 uA at 1 uA/um, L=2u, 5 um fingers
XMt   ts   vbp  vdd  vdd  sg13_lv_pmos w=20u l=2u ng=4
* input pair: 10 uA each, gm ~0.17 mS; W L = 4.5 um^2 (offset shaped by the first integrator)
XM1   f1   inp  ts   ts   sg13_lv_pmos w=12u l=0.375u ng=3
XM2   f2   inn  ts   ts   sg13_lv_pmos w=12u l=0.375u ng=3
* sinks: 3 self-cascode units per side (15 uA), all under the CMFB (as ota1: robust to bias errors)
XU1   f1   cmg  m1   vss  sg13_lv_nmos w=15u l=1u ng=3
XL1   m1   cmg  vss  vss  sg13_lv_nmos w=7.5u l=4u ng=3
XU2   f2   cmg  m2   vss  sg13_lv_nmos w=15u l=1u ng=3
XL2   m2   cmg  vss  vss  sg13_lv_nmos w=7.5u l=4u ng=3
* NMOS folding cascodes: 5 uA at 1 uA/um, L=0.5u (the vbnc reference device); f1 feeds outn
XMc1  outn vbnc f1   vss  sg13_lv_nmos w=5u l=0.5u
XMc2  outp vbnc f2   vss  sg13_lv_nmos w=5u l=0.5u
* PMOS sources: 5 uA at 1 uA/um
XMp1  s1   vbp  vdd  vdd  sg13_lv_pmos w=5u l=2u
XMp2  s2   vbp  vdd  vdd  sg13_lv_pmos w=5u l=2u
* PMOS cascodes: 5 uA at 0.25 uA/um (half the vbpc reference density: the source drains sit ~0.18 V
* below vdd), low Vdsat for the upward swing
XMpc1 outn vbpc s1   vdd  sg13_lv_pmos w=20u l=0.5u ng=4
XMpc2 outp vbpc s2   vdd  sg13_lv_pmos w=20u l=0.5u ng=4
* --- SC CMFB ---
Vbrk  cmg  cmc  0
* reset preset: while rst is high the control node sits at vbn and sc1/sc2 hold the outputs at vcm, so the
* sense caps start at their steady-state charge (vcm - vbn) when rst falls. Without it the control node
* starts wherever power-up left it, and the refresh caps (about 5% of the node's capacitance, most of it
* the sinks' gates) pull it in by about 5% a cycle: the outputs sat at vdd through a 2-cycle reset and
* took about 15 cycles to come down, dragging the input common mode 0.25 V below vcmi (design notes).
XSrc  cmc  rst  vbn  vss  sg13_lv_nmos w=1u l=0.3u
* sense caps 50 fF (w=l=5.7u): bottom plate on the output
XCsp  cmc  outp cap_cmim w=5.7u l=5.7u
XCsn  cmc  outn cap_cmim w=5.7u l=5.7u
* refresh caps 25 fF (w=l=4.03u)
XCrp  rp   bp   cap_cmim w=4.03u l=4.03u
XCrn  rn   bn   cap_cmim w=4.03u l=4.03u
* refresh switches, transmission gates 0.5u/0.13u; p2: rp,rn to vbn, bp,bn to vcm; p1: across the sense caps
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
Cwop  outp vss 15f
* wire estimate
Cwon  outn vss 15f
* wire estimate
Cwf1  f1   vss 5f
* wire estimate
Cwf2  f2   vss 5f
* wire estimate
Cwcm  cmc  vss 3f
.ends ota2
