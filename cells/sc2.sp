* sc2: switches and capacitors of the second integrator (delaying, bottom-plate sampling), per side
* Cs2 = 0.25 pF (1 unit) and Ci2 = 1.0 pF (4 units) of a 250 fF cap_cmim (w = l = 12.86 um), so
* k2 = 0.25. Each unit is its own instance. PLUS (top plate) on the virtual-ground side.
* Input is x1 (OTA1 output, 0.6 V +- 0.25 V per side, 0.35 to 0.85 V). No DAC: in phase 2 both bottom
* plates go to vcm (p2d). Phase 1: bottom to inp/inn (p1d), top to vcmi (p1). Phase 2: top to vgp/vgn (p2).
* p1 opens before p1d and p2 before p2d: only the top-plate switches inject, at vcmi, a signal-independent
* charge cancelled differentially. Reset as sc1: vg to vcmi, outputs to vcm, Ci2 not shorted.
* Switch types: TG for the bottom plates (0.35 to 0.85 V, and vcm = 0.6 V at mid-rail) and the outputs'
* reset to vcm; NMOS-only (swn) at vcmi.
.subckt sc2 inp inn vgp vgn outp outn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdd vss
* --- phase 1, bottom plates to x1 (TG, half the Cs1 switch for a quarter of the capacitor: about 4.8 kOhm
* worst at ss_cold, tau 1.2 ns; the OTA1 output it loads settles much slower than that)
xsinp inp bp p1d p1db vdd vss tg wn=3u wp=6u lnm=0.3u lpm=0.3u ; see above
xsinn inn bn p1d p1db vdd vss tg wn=3u wp=6u lnm=0.3u lpm=0.3u ; same as xsinp
* --- phase 1, top plates to vcmi (NMOS)
xs1p tp vcmi p1 vss swn w=2u l=0.3u ; 1.3 kOhm at 0.33 V ss_cold, tau 0.3 ns
xs1n tn vcmi p1 vss swn w=2u l=0.3u ; same as xs1p
* --- phase 2, top plates to the virtual grounds (NMOS)
xs2p tp vgp p2 vss swn w=2u l=0.3u ; 4.4 kOhm at 0.5 V ss_cold: tau 1.1 ns, small against OTA2's settling
xs2n tn vgn p2 vss swn w=2u l=0.3u ; same as xs2p
* --- phase 2, bottom plates to vcm (TG at mid-rail: L = 0.3 um)
xs2bp bp vcm p2d p2db vdd vss tg wn=3u wp=6u lnm=0.3u lpm=0.3u ; same size as the input switch: equal bottom-node parasitics
xs2bn bn vcm p2d p2db vdd vss tg wn=3u wp=6u lnm=0.3u lpm=0.3u ; same as xs2bp
* --- reset
xrvp vgp vcmi rst vss swn w=1u l=0.3u ; reset only
xrvn vgn vcmi rst vss swn w=1u l=0.3u ; same as xrvp
xrop outp vcm rst rstb vdd vss tg wn=2u wp=4u lnm=0.3u lpm=0.3u ; reset: output to vcm (mid-rail): L = 0.3u, about 7 kOhm at ss_cold, ample for reset
xron outn vcm rst rstb vdd vss tg wn=2u wp=4u lnm=0.3u lpm=0.3u ; same as xrop
* --- capacitors: Cs2 1 unit per side, Ci2 4 units per side
xcs2p_0 tp bp cap_cmim w=12.86u l=12.86u ; Cs2 unit, 250 fF: 1 per side = 0.25 pF
xcs2n_0 tn bn cap_cmim w=12.86u l=12.86u ; Cs2 unit, 250 fF: 1 per side = 0.25 pF
xci2p_0 vgp outp cap_cmim w=12.86u l=12.86u ; Ci2 unit, 250 fF: 4 per side = 1.0 pF, k2 = 1/4
xci2p_1 vgp outp cap_cmim w=12.86u l=12.86u ; Ci2 unit, 250 fF: 4 per side = 1.0 pF, k2 = 1/4
xci2p_2 vgp outp cap_cmim w=12.86u l=12.86u ; Ci2 unit, 250 fF: 4 per side = 1.0 pF, k2 = 1/4
xci2p_3 vgp outp cap_cmim w=12.86u l=12.86u ; Ci2 unit, 250 fF: 4 per side = 1.0 pF, k2 = 1/4
xci2n_0 vgn outn cap_cmim w=12.86u l=12.86u ; Ci2 unit, 250 fF: 4 per side = 1.0 pF, k2 = 1/4
xci2n_1 vgn outn cap_cmim w=12.86u l=12.86u ; Ci2 unit, 250 fF: 4 per side = 1.0 pF, k2 = 1/4
xci2n_2 vgn outn cap_cmim w=12.86u l=12.86u ; Ci2 unit, 250 fF: 4 per side = 1.0 pF, k2 = 1/4
xci2n_3 vgn outn cap_cmim w=12.86u l=12.86u ; Ci2 unit, 250 fF: 4 per side = 1.0 pF, k2 = 1/4
* --- wire estimates (removed once drawn)
cwvgp vgp vss 10f ; wire estimate: virtual ground
cwvgn vgn vss 10f ; wire estimate
cwop outp vss 30f ; wire estimate: OTA2 output to Ci2, adder C2 and CMFB
cwon outn vss 30f ; wire estimate
.ends sc2
