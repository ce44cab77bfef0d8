* integ_fixture.sp: integ1 among its real neighbours (bias, clkgen, integ2, adder), for settle and offset
* the bench bias source's output resistance: it keeps the pin bounded while the solver starts (6 nA,
* 0.06 % of the bias current)
rib   vdd   ibias 100meg
xbias ibias vbp vbpc vbn vbnc vcmi vdd vss bias
xclk  ck rst p1 p1b p1d p1db p2 p2b p2d p2db cmpclk ch chb chx chxb vdd vss clkgen
xrstb rst rstb vdd vss inv
xqb   q qb vdd vss inv
xdac  q qb p2d dp dpb dn dnb vdd vss dacdrv
xi1   inp inn x1p x1n vrefp vrefn vcm vcmi vbp vbpc vbn vbnc p1 p1b p1d p1db p2 p2b dp dpb dn dnb
+     rst rstb ch chb chx chxb vdd vss integ1
xi2   x1p x1n x2p x2n vcm vcmi vbp vbpc vbn vbnc p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdd vss integ2
xadd  inp inn x1p x1n x2p x2n yp yn vcm p1 p1b p1d p1db p2 p2b p2d p2db vdd vss adder
