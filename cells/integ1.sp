* integ1: the first integrator, sc1 around ota1 with its CMFB
.subckt integ1 inp inn outp outn vrefp vrefn vcm vcmi vbp vbpc vbn vbnc p1 p1b p1d p1db p2 p2b
+ dp dpb dn dnb rst rstb ch chb chx chxb vdd vss
xsc  inp inn vgp vgn outp outn vrefp vrefn vcm vcmi p1 p1b p1d p1db p2 p2b dp dpb dn dnb rst rstb
+    vdd vss sc1
* vgp is the OTA's inverting input: Ci1p lies between vgp and outp
xota vgn vgp outp outn cmg vbp vbpc ch chb chx chxb vdd vss ota1
* CMFB on x1, outside the output chopper
xcm  outp outn cmg vcm vbn p1 p1b p2 p2b rst vdd vss sccmfb ws=8u wr=5.7u
.ends integ1
