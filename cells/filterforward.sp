* filterforward: second-order input-feedforward SC delta-sigma modulator, top level
.subckt filterforward inp inn vrefp vrefn vcm ibias ck rst bs vdd vss
xbias ibias vbp vbpc vbn vbnc vcmi vdd vss bias
xclk  ck rst p1 p1b p1d p1db p2 p2b p2d p2db cmpclk ch chb chx chxb vdd vss clkgen
xrstb rst rstb vdd vss inv
xi1   inp inn x1p x1n vrefp vrefn vcm vcmi vbp vbpc vbn vbnc p1 p1b p1d p1db p2 p2b dp dpb dn dnb
+     rst rstb ch chb chx chxb vdd vss integ1
xi2   x1p x1n x2p x2n vcm vcmi vbp vbpc vbn vbnc p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdd vss integ2
xadd  inp inn x1p x1n x2p x2n yp yn vcm p1 p1b p1d p1db p2 p2b p2d p2db vdd vss adder
xcmp  yp yn cmpclk cop con vdd vss strongarm
* outn of the StrongARM falls when yp > yn, so it sets the latch (D = 1)
xsr   con cop bs db vdd vss srlatch
xdac  bs db p2d dp dpb dn dnb vdd vss dacdrv
.ends filterforward
