* ota1: chopper-stabilised folded cascode of the first integrator
.subckt ota1 inp inn outp outn cmg vbp vbpc ch chb chx chxb vdd vss

* input chopper: ch straight (inp to g1), chx swapped
xi1 inp g1 ch vss swn w=4u l=0.3u ; 0.8 kOhm at vcmi, ss_cold
xi2 inn g2 ch vss swn w=4u l=0.3u
xi3 inp g2 chx vss swn w=4u l=0.3u
xi4 inn g1 chx vss swn w=4u l=0.3u

* tail
* ng as drawn (layout/ota1.py): each finger is one extracted transistor, and the kit's PMOS need a steeply
* higher |Vgs| above 15 um a finger, its NMOS less above 5 um (design notes, Layout)
xmt ts vbp vdd vdd sg13_lv_pmos w=50u l=2u ng=4 ; 50 uA; 12.5 um fingers carry 3 % less than vbp's 5 um diode

* input pair
* L = 0.375u for |Vgs| headroom at ss_cold; W L = 12 um^2
xm1 f1 g1 ts ts sg13_lv_pmos w=32u l=0.375u ng=2
xm2 f2 g2 ts ts sg13_lv_pmos w=32u l=0.375u ng=2

* sinks, self-cascodes under the CMFB, 55 um in 6 fingers over 27.5 um in 10: as vbn's replica (5 over 2.5 um
* fingers) within 6 mV, where 2 fingers each put the output common mode 42 to 49 mV low (design notes, Layout)
* Each sink carries more than the whole tail (55 against 50 uA): with 40 uA sinks a fully switched pair
* overloaded the fold node at each phase-2 step and stalled the solver (design notes, failure 14).
xu1 f1 cmg m1 vss sg13_lv_nmos w=55u l=1u ng=6
xl1 m1 cmg vss vss sg13_lv_nmos w=27.5u l=4u ng=10
xu2 f2 cmg m2 vss sg13_lv_nmos w=55u l=1u ng=6
xl2 m2 cmg vss vss sg13_lv_nmos w=27.5u l=4u ng=10

* gain-boosted folding cascodes
* The kit's NMOS give gm/gds of 15 to 20 at L = 0.5u, so a plain cascode left 53 dB at ss_hot.
xmc1 on gb1 f1 vss sg13_lv_nmos w=30u l=0.5u ng=2
xmc2 op gb2 f2 vss sg13_lv_nmos w=30u l=0.5u ng=2

* boosters: fold node at their Vgs (0.21 V ff_hot to 0.36 V ss_cold)
xmb1 gb1 f1 vss vss sg13_lv_nmos w=3u l=1u
xmb2 gb2 f2 vss vss sg13_lv_nmos w=3u l=1u
xml1 gb1 vbp vdd vdd sg13_lv_pmos w=2.5u l=2u ; 2.5 uA
xml2 gb2 vbp vdd vdd sg13_lv_pmos w=2.5u l=2u

* PMOS sources and cascodes, 30 uA a branch
xmp1 s1 vbp vdd vdd sg13_lv_pmos w=30u l=2u ng=2
xmp2 s2 vbp vdd vdd sg13_lv_pmos w=30u l=2u ng=2
xmpc1 on vbpc s1 vdd sg13_lv_pmos w=120u l=0.5u ng=8 ; 0.25 uA/um, low Vdsat for the upward swing
xmpc2 op vbpc s2 vdd sg13_lv_pmos w=120u l=0.5u ng=8

* output chopper, transmission gates
xo1 op outp ch chb vdd vss tg wn=8u wp=16u lnm=0.3u lpm=0.3u ; 1.7 kOhm at 0.6 V, ss_cold
xo2 on outn ch chb vdd vss tg wn=8u wp=16u lnm=0.3u lpm=0.3u
xo3 op outn chx chxb vdd vss tg wn=8u wp=16u lnm=0.3u lpm=0.3u
xo4 on outp chx chxb vdd vss tg wn=8u wp=16u lnm=0.3u lpm=0.3u

* load capacitor across x1, outside the chopper
* It sets the sampled noise (kT gamma nf beta / C_L, design notes, failure 13). Inside the output
* switches it would be reversed at each swap.
xcl outp outn cap_cmim w=14u l=14u

.ends ota1
