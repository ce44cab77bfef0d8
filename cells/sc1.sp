* sc1: switches and capacitors of the first integrator (delaying, bottom-plate sampling), per side
* Cs1 = 1.0 pF (4 units) and Ci1 = 4.0 pF (16 units) of a 250 fF cap_cmim (w = l = 12.86 um:
* 1.5 fF/um^2 x 165.4 um^2 + 40 aF/um x 51.4 um = 250 fF), so k1 = Cs1/Ci1 = 0.25. Each unit is its own
* instance: the array is drawn common-centroid and units mismatch independently.
* MIM orientation: PLUS (top plate, the small parasitic) on the virtual-ground side for Cs1 and Ci1;
* MINUS (bottom plate, the large parasitic to substrate) on the driven side (input/DAC, OTA output).
* Phase 1: Cs1 bottom to inp/inn (p1d), top to vcmi (p1). Phase 2: top to vgp/vgn (p2), bottom to vrefp or
* vrefn by the DAC (dp: Cs1p to vrefp, Cs1n to vrefn; dn: the reverse). Charge injection: p1 opens before
* p1d, and p2 before p2d (dp/dn), so only the top-plate switches inject, at a fixed node voltage (vcmi):
* a signal-independent charge, equal on both sides, cancelled differentially.
* rst (rstb) ties vgp and vgn to vcmi and outp, outn to vcm (the OTA presets its CMFB control node to vbn
* meanwhile, so its sense caps start at their steady-state charge); it does not short Ci1, which keeps
* vcm - vcmi.
* Convention: vgp goes to OTA1's inverting input (inn), vgn to its inp; outp/outn are the OTA outputs.
* Switch types: TG for every node that swings over 0.2 to 1.0 V (input, DAC, outputs to vcm); NMOS-only
* (swn) for nodes at vcmi (top plates, virtual grounds).
.subckt sc1 inp inn vgp vgn outp outn vrefp vrefn vcm vcmi p1 p1b p1d p1db p2 p2b dp dpb dn dnb rst rstb
+ vdd vss
* --- phase 1, bottom plates to the input (TG: 0.2 to 1.0 V; 2.4 kOhm worst at ss_cold, tau 2.4 ns
* against 185 ns of phase; opens last (p1d), so its charge is not sampled)
xsinp inp bp p1d p1db vdd vss tg wn=6u wp=12u lnm=0.3u lpm=0.3u ; Cs1 path: ron_max by benches/switch.sp
xsinn inn bn p1d p1db vdd vss tg wn=6u wp=12u lnm=0.3u lpm=0.3u ; same as xsinp (symmetry)
* --- phase 1, top plates to vcmi (NMOS: node at 0.33 V)
xs1p tp vcmi p1 vss swn w=4u l=0.3u ; 0.6 kOhm at ss_cold; opens first and sets the sampled charge
xs1n tn vcmi p1 vss swn w=4u l=0.3u ; same as xs1p
* --- phase 2, top plates to the virtual grounds (NMOS: node at vcmi, kicked to about 0.5 V by a DAC step)
xs2p tp vgp p2 vss swn w=4u l=0.3u ; 1.9 kOhm at 0.5 V ss_cold: tau 2 ns, small against the OTA's 1/(beta wu)
xs2n tn vgn p2 vss swn w=4u l=0.3u ; same as xs2p
* --- phase 2, DAC: TG like the input switch, so the Cs1 bottom node sees equal parasitics on both sides
* and one switch size covers the whole Cs1 path; at vrefp the PMOS conducts, at vrefn the NMOS
xdpp bp vrefp dp dpb vdd vss tg wn=6u wp=12u lnm=0.3u lpm=0.3u ; D = 1: Cs1p to vrefp
xdpn bn vrefn dp dpb vdd vss tg wn=6u wp=12u lnm=0.3u lpm=0.3u ; D = 1: Cs1n to vrefn
xdnp bp vrefn dn dnb vdd vss tg wn=6u wp=12u lnm=0.3u lpm=0.3u ; D = 0: Cs1p to vrefn
xdnn bn vrefp dn dnb vdd vss tg wn=6u wp=12u lnm=0.3u lpm=0.3u ; D = 0: Cs1n to vrefp
* --- reset: virtual grounds to vcmi, outputs to vcm (Ci1 not shorted: the PMOS pair stays at vcmi)
xrvp vgp vcmi rst vss swn w=1u l=0.3u ; reset only, many cycles: 2.8 kOhm at 0.33 V is plenty; small W keeps vg clean
xrvn vgn vcmi rst vss swn w=1u l=0.3u ; same as xrvp
xrop outp vcm rst rstb vdd vss tg wn=2u wp=4u lnm=0.3u lpm=0.3u ; reset: output to vcm (mid-rail): L = 0.3u, about 7 kOhm at ss_cold, ample for reset
xron outn vcm rst rstb vdd vss tg wn=2u wp=4u lnm=0.3u lpm=0.3u ; same as xrop
* --- capacitors: Cs1p/Cs1n 4 units each (PLUS top plate on tp/tn), Ci1p/Ci1n 16 units each (PLUS on vg)
xcs1p_0 tp bp cap_cmim w=12.86u l=12.86u ; Cs1 unit, 250 fF: 4 per side = 1.0 pF (kT/C noise budget)
xcs1p_1 tp bp cap_cmim w=12.86u l=12.86u ; Cs1 unit, 250 fF: 4 per side = 1.0 pF (kT/C noise budget)
xcs1p_2 tp bp cap_cmim w=12.86u l=12.86u ; Cs1 unit, 250 fF: 4 per side = 1.0 pF (kT/C noise budget)
xcs1p_3 tp bp cap_cmim w=12.86u l=12.86u ; Cs1 unit, 250 fF: 4 per side = 1.0 pF (kT/C noise budget)
xcs1n_0 tn bn cap_cmim w=12.86u l=12.86u ; Cs1 unit, 250 fF: 4 per side = 1.0 pF (kT/C noise budget)
xcs1n_1 tn bn cap_cmim w=12.86u l=12.86u ; Cs1 unit, 250 fF: 4 per side = 1.0 pF (kT/C noise budget)
xcs1n_2 tn bn cap_cmim w=12.86u l=12.86u ; Cs1 unit, 250 fF: 4 per side = 1.0 pF (kT/C noise budget)
xcs1n_3 tn bn cap_cmim w=12.86u l=12.86u ; Cs1 unit, 250 fF: 4 per side = 1.0 pF (kT/C noise budget)
xci1p_0 vgp outp cap_cmim w=12.86u l=12.86u ; Ci1 unit, 250 fF: 16 per side = 4.0 pF, k1 = 4/16
xci1p_1 vgp outp cap_cmim w=12.86u l=12.86u ; Ci1 unit, 250 fF: 16 per side = 4.0 pF, k1 = 4/16
xci1p_2 vgp outp cap_cmim w=12.86u l=12.86u ; Ci1 unit, 250 fF: 16 per side = 4.0 pF, k1 = 4/16
xci1p_3 vgp outp cap_cmim w=12.86u l=12.86u ; Ci1 unit, 250 fF: 16 per side = 4.0 pF, k1 = 4/16
xci1p_4 vgp outp cap_cmim w=12.86u l=12.86u ; Ci1 unit, 250 fF: 16 per side = 4.0 pF, k1 = 4/16
xci1p_5 vgp outp cap_cmim w=12.86u l=12.86u ; Ci1 unit, 250 fF: 16 per side = 4.0 pF, k1 = 4/16
xci1p_6 vgp outp cap_cmim w=12.86u l=12.86u ; Ci1 unit, 250 fF: 16 per side = 4.0 pF, k1 = 4/16
xci1p_7 vgp outp cap_cmim w=12.86u l=12.86u ; Ci1 unit, 250 fF: 16 per side = 4.0 pF, k1 = 4/16
xci1p_8 vgp outp cap_cmim w=12.86u l=12.86u ; Ci1 unit, 250 fF: 16 per side = 4.0 pF, k1 = 4/16
xci1p_9 vgp outp cap_cmim w=12.86u l=12.86u ; Ci1 unit, 250 fF: 16 per side = 4.0 pF, k1 = 4/16
xci1p_10 vgp outp cap_cmim w=12.86u l=12.86u ; Ci1 unit, 250 fF: 16 per side = 4.0 pF, k1 = 4/16
xci1p_11 vgp outp cap_cmim w=12.86u l=12.86u ; Ci1 unit, 250 fF: 16 per side = 4.0 pF, k1 = 4/16
xci1p_12 vgp outp cap_cmim w=12.86u l=12.86u ; Ci1 unit, 250 fF: 16 per side = 4.0 pF, k1 = 4/16
xci1p_13 vgp outp cap_cmim w=12.86u l=12.86u ; Ci1 unit, 250 fF: 16 per side = 4.0 pF, k1 = 4/16
xci1p_14 vgp outp cap_cmim w=12.86u l=12.86u ; Ci1 unit, 250 fF: 16 per side = 4.0 pF, k1 = 4/16
xci1p_15 vgp outp cap_cmim w=12.86u l=12.86u ; Ci1 unit, 250 fF: 16 per side = 4.0 pF, k1 = 4/16
xci1n_0 vgn outn cap_cmim w=12.86u l=12.86u ; Ci1 unit, 250 fF: 16 per side = 4.0 pF, k1 = 4/16
xci1n_1 vgn outn cap_cmim w=12.86u l=12.86u ; Ci1 unit, 250 fF: 16 per side = 4.0 pF, k1 = 4/16
xci1n_2 vgn outn cap_cmim w=12.86u l=12.86u ; Ci1 unit, 250 fF: 16 per side = 4.0 pF, k1 = 4/16
xci1n_3 vgn outn cap_cmim w=12.86u l=12.86u ; Ci1 unit, 250 fF: 16 per side = 4.0 pF, k1 = 4/16
xci1n_4 vgn outn cap_cmim w=12.86u l=12.86u ; Ci1 unit, 250 fF: 16 per side = 4.0 pF, k1 = 4/16
xci1n_5 vgn outn cap_cmim w=12.86u l=12.86u ; Ci1 unit, 250 fF: 16 per side = 4.0 pF, k1 = 4/16
xci1n_6 vgn outn cap_cmim w=12.86u l=12.86u ; Ci1 unit, 250 fF: 16 per side = 4.0 pF, k1 = 4/16
xci1n_7 vgn outn cap_cmim w=12.86u l=12.86u ; Ci1 unit, 250 fF: 16 per side = 4.0 pF, k1 = 4/16
xci1n_8 vgn outn cap_cmim w=12.86u l=12.86u ; Ci1 unit, 250 fF: 16 per side = 4.0 pF, k1 = 4/16
xci1n_9 vgn outn cap_cmim w=12.86u l=12.86u ; Ci1 unit, 250 fF: 16 per side = 4.0 pF, k1 = 4/16
xci1n_10 vgn outn cap_cmim w=12.86u l=12.86u ; Ci1 unit, 250 fF: 16 per side = 4.0 pF, k1 = 4/16
xci1n_11 vgn outn cap_cmim w=12.86u l=12.86u ; Ci1 unit, 250 fF: 16 per side = 4.0 pF, k1 = 4/16
xci1n_12 vgn outn cap_cmim w=12.86u l=12.86u ; Ci1 unit, 250 fF: 16 per side = 4.0 pF, k1 = 4/16
xci1n_13 vgn outn cap_cmim w=12.86u l=12.86u ; Ci1 unit, 250 fF: 16 per side = 4.0 pF, k1 = 4/16
xci1n_14 vgn outn cap_cmim w=12.86u l=12.86u ; Ci1 unit, 250 fF: 16 per side = 4.0 pF, k1 = 4/16
xci1n_15 vgn outn cap_cmim w=12.86u l=12.86u ; Ci1 unit, 250 fF: 16 per side = 4.0 pF, k1 = 4/16
* --- wire estimates (removed once drawn)
cwvgp vgp vss 20f ; wire estimate: virtual ground, Ci1 array to OTA input
cwvgn vgn vss 20f ; wire estimate
cwop outp vss 40f ; wire estimate: OTA output across the Ci1 array to Cs2, adder and CMFB
cwon outn vss 40f ; wire estimate
cwtp tp vss 10f ; wire estimate: Cs1 top-plate bus
cwtn tn vss 10f ; wire estimate
.ends sc1
