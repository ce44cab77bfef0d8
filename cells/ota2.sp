* ota2: second-integrator OTA, PMOS-input folded cascode with plain PMOS loads (inn inverts towards outp)
.subckt ota2 inp inn outp outn cmg vbp vbn vbnc vdd vss

* tail: 10 uA at vbp's density (11 uA at tt)
XMt   ts   vbp  vdd  vdd  sg13_lv_pmos w=10u l=2u ng=2

* input pair: 5 uA each, weak inversion; offset and noise are shaped by the first integrator
XM1   f1   inp  ts   ts   sg13_lv_pmos w=12u l=0.375u ng=3
XM2   f2   inn  ts   ts   sg13_lv_pmos w=12u l=0.375u ng=3

* sinks: 3 self-cascode vbn units a side, 15 uA, all under the CMFB
* Each sink carries half the tail plus its load current, 1.4 times the whole tail, so a pair switched
* fully by a p2d step leaves the folding cascode 4 uA or more (under a 20 uA tail the 15 uA sinks let
* it cut off, and the fold node jumped 150 mV at each step: design review F2).
XU1   f1   cmg  m1   vss  sg13_lv_nmos w=15u l=1u ng=3
XL1   m1   cmg  vss  vss  sg13_lv_nmos w=7.5u l=4u ng=3
XU2   f2   cmg  m2   vss  sg13_lv_nmos w=15u l=1u ng=3
XL2   m2   cmg  vss  vss  sg13_lv_nmos w=7.5u l=4u ng=3

* NMOS folding cascodes: 10 uA at half the vbnc replica's density, low Vdsat for the downward swing
XMc1  outn vbnc f1   vss  sg13_lv_nmos w=20u l=0.5u ng=4
XMc2  outp vbnc f2   vss  sg13_lv_nmos w=20u l=0.5u ng=4

* load reference: two vbn diode copies in series, 2.6 to 3.2 uA over the corners
XNr1  pl   vbn  nr   vss  sg13_lv_nmos w=2.5u l=5u
XNr2  nr   vbn  vss  vss  sg13_lv_nmos w=2.5u l=5u
XPd   pl   pl   vdd  vdd  sg13_lv_pmos w=20u l=6u ng=4

* PMOS loads: 3.5 copies of XPd, 9 to 11 uA each at 0.15 uA/um
* Not cascoded, and not at vbp: at 1.08 V and 85 C a source at vbp (Vdsat 0.24 V) under a cascode at
* vbpc left 157 mV per side to half gain. Vdsat here is 0.16 to 0.18 V; L = 6u for gain.
XMp1  outn pl   vdd  vdd  sg13_lv_pmos w=70u l=6u ng=14
XMp2  outp pl   vdd  vdd  sg13_lv_pmos w=70u l=6u ng=14

* wire estimates
Cwop  outp vss 15f
Cwon  outn vss 15f
Cwf1  f1   vss 5f
Cwf2  f2   vss 5f
.ends ota2
