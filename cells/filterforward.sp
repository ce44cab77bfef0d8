* filterforward: the whole second-order single-bit fully differential SC delta-sigma modulator with an
* input-feedforward loop filter (top level; all blocks below are their own files).
*   x1[n+1] = x1[n] + k1 (u[n] - v[n]);  x2[n+1] = x2[n] + k2 x1[n];  y[n] = u + 8 x1 + 16 x2
*   D = 1 when yp > yn; bs = D. k1 = k2 = 0.25; adder 1 : 8 : 16 (25 : 200 : 400 fF).
* Ports: inp inn (analog input, 0.2 to 1.0 V per side about vcm), vrefp vrefn vcm (bench references),
* ibias (10 uA sourced into the pin), ck (2.56 MHz, high = phase 1), rst (high: reset), bs (bitstream,
* D of the cycle, valid at ck's rising edge), vdd vss.
.subckt filterforward inp inn vrefp vrefn vcm ibias ck rst bs vdd vss
xbias ibias vbp vbpc vbn vbnc vcmi vdd vss bias
xclk  ck p1 p1b p1d p1db p2 p2b p2d p2db cmpclk vdd vss clkgen
xrstb rst rstb vdd vss inv
xi1   inp inn x1p x1n vrefp vrefn vcm vcmi vbp vbpc vbn vbnc p1 p1b p1d p1db p2 p2b dp dpb dn dnb
+     rst rstb vdd vss integ1
xi2   x1p x1n x2p x2n vcm vcmi vbp vbpc vbn vbnc p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdd vss integ2
xadd  inp inn x1p x1n x2p x2n yp yn vcm p1 p1b p1d p1db p2 p2b p2d p2db vdd vss adder
xcmp  yp yn cmpclk cop con vdd vss strongarm
* StrongARM: outn falls when yp > yn, so outn sets the latch (q = D = 1)
xsr   con cop bs db vdd vss srlatch
xdac  bs db p2d dp dpb dn dnb vdd vss dacdrv
.ends filterforward
