* comp: the decision path (adder, StrongARM, SR latch, DAC drivers) on the real clock generator
* Every input of the adder steps by +-0.5 mV about vcm in phase 2, so y is +-1 mV (about 0.97 mV after
* the sum node's parasitics) at the next decision, the sign alternating cycle to cycle.

* Include
.include ../cells/clkgen.sp
.include ../cells/adder.sp
.include ../cells/strongarm.sp
.include ../cells/srlatch.sp
.include ../cells/dacdrv.sp
.options method=gear reltol=1e-4

* Supplies, one a block
Vddc vddc 0 {vdd}
Vdda vdda 0 {vdd}
Vdds vdds 0 {vdd}
Vddd vddd 0 {vdd}
Vcm cms 0 {vcm}
Rcm cms vcm 50
Cpcm vcm 0 1p

.include clock_fixture.sp

* Adder inputs: +1 mV for decisions of even cycles, -1 mV for odd ones, stepping 30 ns into phase 2.
* u comes through 100 Ohm as at the input pins; x1 and x2 through 2 kOhm with 0.5 pF to vss, an
* estimate of an OTA's closed-loop output and its load.
Vsp sp 0 PULSE({vcm-0.5m} {vcm+0.5m} {1.5/fclk+30n} 1n 1n {1/fclk-1n} {2/fclk})
Vsn sn 0 PULSE({vcm+0.5m} {vcm-0.5m} {1.5/fclk+30n} 1n 1n {1/fclk-1n} {2/fclk})
Rup sp up 100
Run sn un 100
Rx1p sp x1p 2k
Rx1n sn x1n 2k
Rx2p sp x2p 2k
Rx2n sn x2n 2k
Cx1p x1p 0 0.5p
Cx1n x1n 0 0.5p
Cx2p x2p 0 0.5p
Cx2n x2n 0 0.5p
Xadd up un x1p x1n x2p x2n yp yn vcm p1 p1b p1d p1db p2 p2b p2d p2db vdda 0 adder

* Decision path
Xsa yp yn cmpclk outp outn vdds 0 strongarm
* outn falls when yp > yn: outn to sb gives q = D = 1 for yp > yn
Xsr outn outp q qb vdds 0 srlatch
Xdd q qb p2d dp dpb dn dnb vddd 0 dacdrv
* decimator input on q and DAC switch gates (estimates)
Cbs q 0 5f
Cd1 dp 0 100f
Cd2 dpb 0 100f
Cd3 dn 0 100f
Cd4 dnb 0 100f

.save v(ck) v(p1) v(p1d) v(p2) v(p2d) v(cmpclk) v(q) v(qb) v(dp) v(dn) v(vddc) v(yp) v(yn)
+ i(Vddc) i(Vdds) i(Vddd)

.tran 0.1n {10/fclk}

.control
set num_threads=1
run
* supply and clock period from the waveforms
meas tran vsup find v(vddc) at=1n
let h = vsup/2
* y as the comparator clock passes 20 % of vdd, before the StrongARM's kickback
let h20 = vsup/5
let yd = v(yp) - v(yn)
meas tran tck1 when v(ck)=$&h rise=1
meas tran tck2 when v(ck)=$&h rise=2
let per = tck2 - tck1
let worst_dec = 0
let worst_gap = 1e9
let worst_fp = 0
let errors = 0
let fails = 0
let ymin = 1
let k = 2
while k lt 9
  let tr0 = tck1 + k*per
  let tf0 = tr0 + per/2
  let tr1 = tr0 + per
  let td0 = tf0 - 1n
  let td1 = tr1 - 1n
  * expected decision: 1 (q high) for even k
  let expq = 1 - (k - 2*floor(k/2))
  let tcr = -1
  let tp1df = -1
  let tp2r = -1
  let tp2df = -1
  let tp1r = -1
  let tqx = -1
  let tqbx = -1
  meas tran tcr when v(cmpclk)=$&h rise=1 td=$&td0
  meas tran tp1df when v(p1d)=$&h fall=1 td=$&td0
  meas tran tp2r when v(p2)=$&h rise=1 td=$&td0
  meas tran tp2df when v(p2d)=$&h fall=1 td=$&td1
  meas tran tp1r when v(p1)=$&h rise=1 td=$&td1
  meas tran tqx when v(q)=$&h cross=1 td=$&tcr
  meas tran tqbx when v(qb)=$&h cross=1 td=$&tcr
  meas tran qend find v(q) at=$&td1
  meas tran tc20 when v(cmpclk)=$&h20 rise=1 td=$&td0
  meas tran ydec find yd at=$&tc20
  let tdr = tr0 - 1n
  meas tran tp1ra when v(p1)=$&h rise=1 td=$&tdr
  meas tran tp1f when v(p1)=$&h fall=1 td=$&td0
  meas tran tp2f when v(p2)=$&h fall=1 td=$&td1
  if (tcr lt 0) or (tp1df lt 0) or (tp2r lt 0) or (tp2df lt 0) or (tp1r lt 0)
    let fails = fails + 1
  end
  * q at the end of the cycle (where the decimator samples) against the input's sign
  let qbit = qend gt h
  let bad = qbit ne expq
  * the decision settles when the later of q and qb has crossed 50 %; a decision later than the cycle
  * (or none) is an error and counts as the whole phase (one error per cycle at most)
  let tset = tqx
  if tqbx gt tqx
    let tset = tqbx
  end
  if (tqx lt 0) or (tqbx lt 0) or (tset gt tr1)
    let bad = 1
    let tset = tr1
  end
  let errors = errors + bad
  let dec = (tset - tcr)*1e9
  let g12 = (tp2r - tp1df)*1e9
  let g21 = (tp1r - tp2df)*1e9
  let gmin = g12
  if g21 lt g12
    let gmin = g21
  end
  let fromp1d = (tset - tp1df)*1e9
  let ydec_mv = ydec*1e3
  echo "cycle $&k: expect q=$&expq got $&qbit with y $&ydec_mv mV; decision $&dec ns (from p1d $&fromp1d ns), gaps $&g12 $&g21 ns"
  if dec gt worst_dec
    let worst_dec = dec
  end
  if gmin lt worst_gap
    let worst_gap = gmin
  end
  if fromp1d gt worst_fp
    let worst_fp = fromp1d
  end
  if abs(ydec) lt ymin
    let ymin = abs(ydec)
  end
  let k = k + 1
end
let margin = worst_gap/2 - worst_fp
* phase timing of the last cycle: p1 to p1d fall delay, high time of each phase
let p1_p1d_ns = (tp1df - tp1f)*1e9
let p1_high_ns = (tp1f - tp1ra)*1e9
let p2_high_ns = (tp2f - tp2r)*1e9
* dp and dn overlap: 1 if both are ever above 50 % at the same time
let ovl = vecmax((v(dp) gt h) * (v(dn) gt h))
* average supply currents over cycles 2 to 8 (whole periods)
let ta = tck1 + 2*per
let tb = tck1 + 9*per
meas tran icg avg i(Vddc) from=$&ta to=$&tb
meas tran isa avg i(Vdds) from=$&ta to=$&tb
meas tran idr avg i(Vddd) from=$&ta to=$&tb
let icg_ua = -icg*1e6
let isa_ua = -isa*1e6
let idr_ua = -idr*1e6
let p_uw = (icg_ua + isa_ua + idr_ua)*vsup
let errors = errors + fails
let ymin_mv = ymin*1e3
echo "decision_ns = $&worst_dec"
echo "gap_ns = $&worst_gap"
echo "margin_ns = $&margin"
echo "errors = $&errors"
echo "input_min_mv = $&ymin_mv"
echo "p1_p1d_ns = $&p1_p1d_ns"
echo "p1_high_ns = $&p1_high_ns"
echo "p2_high_ns = $&p2_high_ns"
echo "dp_dn_overlap = $&ovl"
echo "idd_clkgen_ua = $&icg_ua"
echo "idd_cmp_latch_ua = $&isa_ua"
echo "idd_dacdrv_ua = $&idr_ua"
echo "power_uw = $&p_uw"
.endc
.end
