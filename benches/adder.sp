* adder: the passive adder's weights on the real clock generator
* One input at a time steps by 100 mV differential in phase 2 (cycles 3 to 5: u, x1, x2), the others
* held at vcm; y at each decision, less the mean of the zero-input cycles 2 and 6, gives each weight, and
* w1 = y(x1)/y(u), w2 = y(x2)/y(u) against the design's 8 and 16.

* Include
.include ../cells/clkgen.sp
.include ../cells/adder.sp
.options method=gear reltol=1e-4

* Supplies, one a block
Vddc vddc 0 {vdd}
Vdda vdda 0 {vdd}
Vcm cms 0 {vcm}
Rcm cms vcm 50

.include clock_fixture.sp

* Adder inputs: each steps up a quarter period before its cycle (in phase 2) and back a period later; u
* through 100 Ohm as at the input pins, x1 and x2 through 2 kOhm with 0.5 pF to vss (an OTA's
* closed-loop output and its load)
.param dv=0.1
Vu  du 0 PWL(0 0 {2.75/fclk} 0 {2.75/fclk+1n} {dv} {3.75/fclk} {dv} {3.75/fclk+1n} 0)
Vx1 d1 0 PWL(0 0 {3.75/fclk} 0 {3.75/fclk+1n} {dv} {4.75/fclk} {dv} {4.75/fclk+1n} 0)
Vx2 d2 0 PWL(0 0 {4.75/fclk} 0 {4.75/fclk+1n} {dv} {5.75/fclk} {dv} {5.75/fclk+1n} 0)
Bup sup 0 V = v(vcm) + 0.5*v(du)
Bun sun 0 V = v(vcm) - 0.5*v(du)
Bx1p s1p 0 V = v(vcm) + 0.5*v(d1)
Bx1n s1n 0 V = v(vcm) - 0.5*v(d1)
Bx2p s2p 0 V = v(vcm) + 0.5*v(d2)
Bx2n s2n 0 V = v(vcm) - 0.5*v(d2)
Rup sup up 100
Run sun un 100
Rx1p s1p x1p 2k
Rx1n s1n x1n 2k
Rx2p s2p x2p 2k
Rx2n s2n x2n 2k
Cx1p x1p 0 0.5p
Cx1n x1n 0 0.5p
Cx2p x2p 0 0.5p
Cx2n x2n 0 0.5p
Xadd up un x1p x1n x2p x2n yp yn vcm p1 p1b p1d p1db p2 p2b p2d p2db vdda 0 adder
* the StrongARM's gates on the sum nodes (estimate: 4u x 0.5u, two fingers)
Cgp yp 0 8f
Cgn yn 0 8f

.save v(ck) v(cmpclk) v(vddc) v(yp) v(yn)
.tran 0.1n {6.9/fclk}
.csparam tper = {1/fclk}

.control
set num_threads=1
run
meas tran vsup find v(vddc) at=1n
* y as the comparator clock passes 20 % of vdd, as the loop bench reads it
let h20 = vsup/5
let yd = v(yp) - v(yn)
* the decision of cycle k: cmpclk's first rise after k T
let t2 = 2*tper
let t3 = 3*tper
let t4 = 4*tper
let t5 = 5*tper
let t6 = 6*tper
meas tran tc2 when v(cmpclk)=$&h20 rise=1 td=$&t2
meas tran tc3 when v(cmpclk)=$&h20 rise=1 td=$&t3
meas tran tc4 when v(cmpclk)=$&h20 rise=1 td=$&t4
meas tran tc5 when v(cmpclk)=$&h20 rise=1 td=$&t5
meas tran tc6 when v(cmpclk)=$&h20 rise=1 td=$&t6
meas tran y2 find yd at=$&tc2
meas tran y3 find yd at=$&tc3
meas tran y4 find yd at=$&tc4
meas tran y5 find yd at=$&tc5
meas tran y6 find yd at=$&tc6
let y0 = (y2 + y6)/2
let yu = y3 - y0
let w1 = (y4 - y0)/yu
let w2 = (y5 - y0)/yu
let w1e = 100*abs(w1/8 - 1)
let w2e = 100*abs(w2/16 - 1)
let yumv = 1000*yu
let y0mv = 1000*y0
echo "yu_mv = $&yumv"
echo "y0_mv = $&y0mv"
echo "w1 = $&w1"
echo "w2 = $&w2"
echo "w1_err_pct = $&w1e"
echo "w2_err_pct = $&w2e"
.endc
.end
