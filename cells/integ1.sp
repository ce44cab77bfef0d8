* integ1: the first integrator, sc1 (switches, Cs1/Ci1, DAC, reset) around ota1. Wiring only.
* Cs1p's top plate reaches the virtual ground vgp, which is OTA1's inverting input (inn); Ci1p lies between
* vgp and outp. So outp - vcm gains k1 (u_p - vref_p) each cycle, and the DAC's vrefp on Cs1p (D = 1)
* pulls x1 down: negative feedback through the comparator.
.subckt integ1 inp inn outp outn vrefp vrefn vcm vcmi vbp vbpc vbn vbnc p1 p1b p1d p1db p2 p2b
+ dp dpb dn dnb rst rstb vdd vss
xsc  inp inn vgp vgn outp outn vrefp vrefn vcm vcmi p1 p1b p1d p1db p2 p2b dp dpb dn dnb rst rstb
+    vdd vss sc1
xota vgn vgp outp outn vcm vbp vbpc vbn vbnc p1 p1b p2 p2b rst vdd vss ota1
.ends integ1
