* integ2: the second integrator, sc2 (switches, Cs2/Ci2, reset) around ota2. Wiring only.
* Same polarity as integ1, with vcm in place of the DAC: outp - vcm gains k2 (x1p - vcm) each cycle.
.subckt integ2 inp inn outp outn vcm vcmi vbp vbpc vbn vbnc p1 p1b p1d p1db p2 p2b p2d p2db
+ rst rstb vdd vss
xsc  inp inn vgp vgn outp outn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdd vss sc2
xota vgn vgp outp outn vcm vbp vbpc vbn vbnc p1 p1b p2 p2b rst vdd vss ota2
.ends integ2
