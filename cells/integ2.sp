* integ2: the second integrator, sc2 around ota2 with its SC CMFB. Wiring only.
.subckt integ2 inp inn outp outn vcm vcmi vbp vbpc vbn vbnc p1 p1b p1d p1db p2 p2b p2d p2db
+ rst rstb vdd vss
xsc  inp inn vgp vgn outp outn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdd vss sc2
xota vgn vgp outp outn cmg vbp vbn vbnc vdd vss ota2
* sense caps 50 fF, refresh caps 25 fF
xcm  outp outn cmg vcm vbn p1 p1b p2 p2b rst vdd vss sccmfb ws=5.7u wr=4.03u
* wire estimate: integ1's drawn sccmfb extracts 23 fF on its control node
cwcm cmg vss 23f
.ends integ2
