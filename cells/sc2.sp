* sc2: second-integrator switches and Cs2/Ci2, bottom-plate sampling of x1; no DAC (Cs2 returns to vcm)
* p1 opens before p1d and p2 before p2d, so only the top-plate switches inject, at vcmi, a
* signal-independent charge that cancels differentially. Reset holds vg at vcmi and the outputs at vcm.
.subckt sc2 inp inn vgp vgn outp outn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdd vss
* phase 1, bottom plates to x1: half the Cs1 switch for a quarter of its capacitor (4.8 kOhm at ss_cold)
xsinp inp bp p1d p1db vdd vss tg wn=3u wp=6u lnm=0.3u lpm=0.3u
xsinn inn bn p1d p1db vdd vss tg wn=3u wp=6u lnm=0.3u lpm=0.3u
* phase 1, top plates to vcmi
xs1p tp vcmi p1 vss swn w=2u l=0.3u ; 1.3 kOhm at 0.33 V ss_cold, tau 0.3 ns
xs1n tn vcmi p1 vss swn w=2u l=0.3u ; same as xs1p
* phase 2, top plates to the virtual grounds
xs2p tp vgp p2 vss swn w=2u l=0.3u ; 4.4 kOhm at 0.5 V ss_cold: tau 1.1 ns, small against OTA2's settling
xs2n tn vgn p2 vss swn w=2u l=0.3u ; same as xs2p
* phase 2, bottom plates to vcm; sized as the input switch for equal bottom-node parasitics
xs2bp bp vcm p2d p2db vdd vss tg wn=3u wp=6u lnm=0.3u lpm=0.3u
xs2bn bn vcm p2d p2db vdd vss tg wn=3u wp=6u lnm=0.3u lpm=0.3u ; same as xs2bp
* reset
xrvp vgp vcmi rst vss swn w=1u l=0.3u ; reset only
xrvn vgn vcmi rst vss swn w=1u l=0.3u ; same as xrvp
xrop outp vcm rst rstb vdd vss tg wn=2u wp=4u lnm=0.3u lpm=0.3u ; about 7 kOhm at ss_cold
xron outn vcm rst rstb vdd vss tg wn=2u wp=4u lnm=0.3u lpm=0.3u ; same as xrop
* Cs2: 1 unit a side, 0.25 pF
xcs2p_0 tp bp cap_cmim w=12.86u l=12.86u
xcs2n_0 tn bn cap_cmim w=12.86u l=12.86u
* Ci2: 4 units a side, 1.0 pF (k2 = 1/4)
xci2p_0 vgp outp cap_cmim w=12.86u l=12.86u
xci2p_1 vgp outp cap_cmim w=12.86u l=12.86u
xci2p_2 vgp outp cap_cmim w=12.86u l=12.86u
xci2p_3 vgp outp cap_cmim w=12.86u l=12.86u
xci2n_0 vgn outn cap_cmim w=12.86u l=12.86u
xci2n_1 vgn outn cap_cmim w=12.86u l=12.86u
xci2n_2 vgn outn cap_cmim w=12.86u l=12.86u
xci2n_3 vgn outn cap_cmim w=12.86u l=12.86u
* wire estimates: virtual grounds; OTA2 outputs to Ci2, adder C2 and CMFB
cwvgp vgp vss 10f
cwvgn vgn vss 10f
cwop outp vss 30f
cwon outn vss 30f
.ends sc2
