* dc: the whole modulator on transistors from reset, DC input din (fraction of full scale).
* inp/inn = vcm +- 0.4 V * din (full scale is 0.8 V differential peak). rst falls in phase 1 of cycle 4.
* The bitstream bs is sampled on ck's rising edges (k T); cycles 11 to 210 (200 samples, after a start-up
* window of 10 cycles) are averaged with triangular weights; the figure is |mean - din| in % of full scale.
* dc_post.py then checks each latched bit against the sign of the adder's output at its decision.
.include ../cells/integ1.sp
.include ../cells/integ2.sp
.include ../cells/filterforward.sp
.include supplies.sp
.include modulator.sp
.param ncrst=4
* figures read back by the control block
vfc nfclk 0 {fclk}
vdi ndin  0 {din}
.save v(bs) v(vdd) v(nfclk) v(ndin) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.yp) v(xdut.yn)
+ v(xdut.cmpclk)
* Start from power-up (uic) with rst high for four cycles: at ss_cold the operating-point search ends in
* NaN on every node once the reference pins carry their 1 pF (design notes, failure 34), as in the loop deck.
.tran {1/fclk} {210.5/fclk} 0 10n uic
* reltol 1e-4 (the kit notes' cure for 'timestep too small' with SG13G2's MOS): at 1e-3 the 230-cycle runs
* stalled at random points, named on the bias pin (design notes, failure 10); after OTA1's fold-node
* overload was fixed (failure 14) two of three still stalled at 1e-3, 9 and 16 ns after ck falls (the
* comparator's decision and the start of phase 2; design notes, Simulation time).
.options reltol=1e-4
.control
set num_threads=1
run
let yd = v(xdut.yp) - v(xdut.yn)
wrdata dcwave.txt yd v(bs) v(vdd) v(xdut.cmpclk)
let x1d = v(xdut.x1p) - v(xdut.x1n)
let x2d = v(xdut.x2p) - v(xdut.x2n)
linearize v(bs) v(vdd) v(nfclk) v(ndin) x1d x2d
* loop states at the ck edges of the window (the integrators' held values, not their switching transients)
let x1w = x1d[11,210]
let x2w = x2d[11,210]
let x1pk = 1000*vecmax(abs(x1w))
let x2pk = 1000*vecmax(abs(x2w))
echo "x1_state_peak_mv = $&x1pk"
echo "x2_state_peak_mv = $&x2pk"
let din = v(ndin)[0]
let b = v(bs)[11,210]
let idx = vector(200)
let w = 100 - abs(idx - 99.5)
let d = 2*(b gt 0.5*v(vdd)[0]) - 1
let m = mean(w*d)/mean(w)
let err = abs(m - din)*100
echo "mean = $&m"
echo "error_pct_fs = $&err"
.endc
.end
