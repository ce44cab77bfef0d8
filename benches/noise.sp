* noise: input-referred in-band noise of the first integrator, thermal and chopped flicker
* Thermal (the plan's sampled-noise method): each phase's static network integrated far past its bandwidth,
* vin = sqrt((var1 + var2)/OSR + S2(fw) 10 kHz), each integral S(fw) fw + the integral from fw = 10 MHz up.
* Flicker: OTA1's chopper turns the virtual grounds' excess density dS = S2 - S2(fw) into a sequence sampled
* once a cycle and multiplied by (-1)^n, so the band 20 Hz to 10 kHz receives dS from both sidebands of
* every odd multiple k fs/2 below fw, each with weight 1 (flicker_uv); flicker_cw_uv weights them by
* (2/(k pi))^2 as a continuous-time chopper would, for comparison. total_uv = sqrt(vin^2 + flicker^2).
.include ../cells/integ1.sp
.param ph1=1
vdd   vdd   0 {vdd}
vss   vss   0 0
vrp   vrefp 0 {vrefp}
vrn   vrefn 0 {vrefn}
vcm   vcm   0 {vcm}
iib   vdd   ibias {ibias}
vip   inp   0 {vcm} ac 0.5
vin   inn   0 {vcm} ac -0.5
* static phases: ph1 = 1 holds phase 1, ph1 = 0 holds phase 2 with D = 1 (dp on)
vp1   p1   0 {vdd*ph1}
vp1b  p1b  0 {vdd*(1-ph1)}
vp1d  p1d  0 {vdd*ph1}
vp1db p1db 0 {vdd*(1-ph1)}
vp2   p2   0 {vdd*(1-ph1)}
vp2b  p2b  0 {vdd*ph1}
vdp   dp   0 {vdd*(1-ph1)}
vdpb  dpb  0 {vdd*ph1}
vdn   dn   0 0
vdnb  dnb  0 {vdd}
vrst  rst  0 0
vrstb rstb 0 {vdd}
xbias ibias vbp vbpc vbn vbnc vcmi vdd vss bias
* chopper held straight
vch   ch   0 {vdd}
vchb  chb  0 0
vchx  chx  0 0
vchxb chxb 0 {vdd}
vfc   nfclk 0 {fclk}
xi1   inp inn x1p x1n vrefp vrefn vcm vcmi vbp vbpc vbn vbnc p1 p1b p1d p1db p2 p2b dp dpb dn dnb
+     rst rstb ch chb chx chxb vdd vss integ1
* DC paths: each virtual ground to vcmi and to its output (10 MOhm each: the loop then has a DC gain of 1
* and the leakage into the virtual grounds, up to about 1.4 nA at ff_hot, moves them by millivolts only);
* corner 1/(2 pi 10 MOhm 4 pF) = 4 kHz, far below the phase bandwidths that the estimate integrates.
* The CMFB control node gets its switched-capacitor steady state through 1 GOhm. All noiseless.
rdcp  xi1.vgp vcmi 10meg noisy=0
rdcn  xi1.vgn vcmi 10meg noisy=0
rfbp  x1p xi1.vgp 10meg noisy=0
rfbn  x1n xi1.vgn 10meg noisy=0
ecm   cmdc 0 vol='v(vbn)+100*(0.5*(v(x1p)+v(x1n))-v(vcm))'
rcm   cmdc xi1.cmg 1e9 noisy=0
* probes (noiseless): the voltage across Cs1, p minus n; the circuit temperature
ecsp  csp 0 xi1.xsc.tp xi1.xsc.bp 1
ecsn  csn 0 xi1.xsc.tn xi1.xsc.bn 1
btmp  ntmp 0 V = temper
.control
set num_threads=1
let fw = 10e6
* phase 1
alterparam ph1=1
reset
op
let tk = v(ntmp) + 273.15
set vtk = "$&tk"
ac lin 1 1k 1k
let cs1 = abs(i(vip))/(2*pi*1e3*0.5)
set vcs1 = "$&cs1"
noise v(csp,csn) vip dec 20 10meg 10g
setplot noise2
let var1h = onoise_total^2
set vvar1h = "$&var1h"
setplot noise1
let s1 = onoise_spectrum[0]^2
let var1 = $vvar1h + s1*fw
set vvar1 = "$&var1"
* phase 2
alterparam ph1=0
reset
op
let f0 = 0.5*v(nfclk)
set vf0 = "$&f0"
noise v(xi1.vgp,xi1.vgn) vip dec 20 10meg 10g
setplot noise4
let var2h = onoise_total^2
set vvar2h = "$&var2h"
setplot noise3
let s2 = onoise_spectrum[0]^2
set vs2 = "$&s2"
let var2 = $vvar2h + s2*fw
set vvar2 = "$&var2"
* flicker: the excess density in band (unchopped, for information) and around each odd k fs/2 below fw
noise v(xi1.vgp,xi1.vgn) vip lin 101 20 10e3
setplot previous
let ds = onoise_spectrum^2 - $vs2
let ds = ds*(ds gt 0)
let fbb = mean(ds)*(10e3 - 20)
set vfbb = "$&fbb"
set vfsm = "0"
set vfcw = "0"
foreach k 1 3 5 7
  let fa = $k*$vf0 - 10e3
  let fb = $k*$vf0 + 10e3
  noise v(xi1.vgp,xi1.vgn) vip lin 41 $&fa $&fb
  setplot previous
  let ds = onoise_spectrum^2 - $vs2
  let ds = ds*(ds gt 0)
  let vk = 2*mean(ds)*(10e3 - 20)
  let fsm = $vfsm + vk
  let fcw = $vfcw + vk*(2/($k*pi))^2
  set vfsm = "$&fsm"
  set vfcw = "$&fcw"
end
let osr = 128
let kb = 1.380649e-23
let vin = sqrt(($vvar1 + $vvar2)/osr + $vs2*10e3)
let floor = sqrt(4*kb*$vtk/($vcs1*osr))
let cs1pf = 1e12*$vcs1
let p1uv = 1e6*sqrt($vvar1/osr)
let p2uv = 1e6*sqrt($vvar2/osr)
let dduv = 1e6*sqrt($vs2*10e3)
let vinuv = 1e6*vin
let flooruv = 1e6*floor
let fbbuv = 1e6*sqrt($vfbb)
let fluv = 1e6*sqrt($vfsm)
let fcwuv = 1e6*sqrt($vfcw)
let totuv = sqrt(vinuv^2 + fluv^2)
echo "cs1_pf = $&cs1pf"
echo "phase1_uv = $&p1uv"
echo "phase2_uv = $&p2uv"
echo "direct_uv = $&dduv"
echo "floor_uv = $&flooruv"
echo "vin_uv = $&vinuv"
echo "flicker_unchopped_uv = $&fbbuv"
echo "flicker_cw_uv = $&fcwuv"
echo "flicker_uv = $&fluv"
echo "total_uv = $&totuv"
if vin < floor
  echo "noise: the estimate lies below the kT/C floor: refused"
  quit 1
end
.endc
.end
