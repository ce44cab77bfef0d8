* sc1: switches and the Cs1/Ci1 array of the first integrator, bottom-plate sampling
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
* --- Cs1 (4 units a side, 1.0 pF) and Ci1 (16 units, 4.0 pF): k1 = 0.25
* Unit 250 fF (w = l = 12.86u), each its own instance so that units mismatch independently; top plate
* (the first terminal, the small parasitic) on the virtual-ground side.
xcs1p_0 tp bp cap_cmim w=12.86u l=12.86u
xcs1p_1 tp bp cap_cmim w=12.86u l=12.86u
xcs1p_2 tp bp cap_cmim w=12.86u l=12.86u
xcs1p_3 tp bp cap_cmim w=12.86u l=12.86u
xcs1n_0 tn bn cap_cmim w=12.86u l=12.86u
xcs1n_1 tn bn cap_cmim w=12.86u l=12.86u
xcs1n_2 tn bn cap_cmim w=12.86u l=12.86u
xcs1n_3 tn bn cap_cmim w=12.86u l=12.86u
xci1p_0 vgp outp cap_cmim w=12.86u l=12.86u
xci1p_1 vgp outp cap_cmim w=12.86u l=12.86u
xci1p_2 vgp outp cap_cmim w=12.86u l=12.86u
xci1p_3 vgp outp cap_cmim w=12.86u l=12.86u
xci1p_4 vgp outp cap_cmim w=12.86u l=12.86u
xci1p_5 vgp outp cap_cmim w=12.86u l=12.86u
xci1p_6 vgp outp cap_cmim w=12.86u l=12.86u
xci1p_7 vgp outp cap_cmim w=12.86u l=12.86u
xci1p_8 vgp outp cap_cmim w=12.86u l=12.86u
xci1p_9 vgp outp cap_cmim w=12.86u l=12.86u
xci1p_10 vgp outp cap_cmim w=12.86u l=12.86u
xci1p_11 vgp outp cap_cmim w=12.86u l=12.86u
xci1p_12 vgp outp cap_cmim w=12.86u l=12.86u
xci1p_13 vgp outp cap_cmim w=12.86u l=12.86u
xci1p_14 vgp outp cap_cmim w=12.86u l=12.86u
xci1p_15 vgp outp cap_cmim w=12.86u l=12.86u
xci1n_0 vgn outn cap_cmim w=12.86u l=12.86u
xci1n_1 vgn outn cap_cmim w=12.86u l=12.86u
xci1n_2 vgn outn cap_cmim w=12.86u l=12.86u
xci1n_3 vgn outn cap_cmim w=12.86u l=12.86u
xci1n_4 vgn outn cap_cmim w=12.86u l=12.86u
xci1n_5 vgn outn cap_cmim w=12.86u l=12.86u
xci1n_6 vgn outn cap_cmim w=12.86u l=12.86u
xci1n_7 vgn outn cap_cmim w=12.86u l=12.86u
xci1n_8 vgn outn cap_cmim w=12.86u l=12.86u
xci1n_9 vgn outn cap_cmim w=12.86u l=12.86u
xci1n_10 vgn outn cap_cmim w=12.86u l=12.86u
xci1n_11 vgn outn cap_cmim w=12.86u l=12.86u
xci1n_12 vgn outn cap_cmim w=12.86u l=12.86u
xci1n_13 vgn outn cap_cmim w=12.86u l=12.86u
xci1n_14 vgn outn cap_cmim w=12.86u l=12.86u
xci1n_15 vgn outn cap_cmim w=12.86u l=12.86u
.ends sc1
