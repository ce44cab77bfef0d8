* integ_fixture.sp: the first integrator with its real surroundings, for the settle and offset decks
* (included by them). bias, clkgen, integ1, integ2 and the adder are the product's cells, so integ1 sees its
* phase-1 loads (Cs2 through sc2 and ota2, the adder's C1, its CMFB) and the real clock phases; the DAC
* data q/qb are forced by the including deck (nodes q, qb), as are the inputs inp/inn. No comparator.
* the bench bias source's output resistance: it keeps the pin bounded while the solver starts (6 nA,
* 0.06 % of the bias current)
rib   vdd   ibias 100meg
xbias ibias vbp vbpc vbn vbnc vcmi vdd vss bias
xclk  ck p1 p1b p1d p1db p2 p2b p2d p2db cmpclk vdd vss clkgen
xrstb rst rstb vdd vss inv
xqb   q qb vdd vss inv
xdac  q qb p2d dp dpb dn dnb vdd vss dacdrv
xi1   inp inn x1p x1n vrefp vrefn vcm vcmi vbp vbpc vbn vbnc p1 p1b p1d p1db p2 p2b dp dpb dn dnb
+     rst rstb vdd vss integ1
xi2   x1p x1n x2p x2n vcm vcmi vbp vbpc vbn vbnc p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdd vss integ2
xadd  inp inn x1p x1n x2p x2n yp yn vcm p1 p1b p1d p1db p2 p2b p2d p2db vdd vss adder
