* noise: input-referred in-band thermal noise of the first integrator (the plan's sampled-noise method).
* Each phase's network is held static (switches of that phase on, OTA1 in its loop) and its .noise is
* integrated from 1 Hz to 10 GHz, far past the phase's bandwidth, which gives the variance sampled when the
* phase ends:
*   phase 1: the voltage across Cs1 (top minus bottom plate, p side minus n side): kT/C of the sampling
*            switches and whatever the input and vcmi nodes add; it enters the loop as the input does;
*   phase 2: x1 (differential) with Cs1 on the DAC references and OTA1 integrating into Ci1; referred to
*            the input by k1, measured here as |x1 / vref| at 1 kHz (the charge gain Cs1/Ci1).
* A sample at fs spreads its variance over 0 to fs/2, so the in-band share is 1/OSR. The OTA's direct
* in-band share (phase-2 x1 noise from 1 Hz to 10 kHz, over k1^2) is added. Thermal only.
*   vin = sqrt((var1 + var2/k1^2)/OSR + direct/k1^2), OSR = 128.
* Floor: 4kT/(Cs1 OSR), with Cs1 measured on the same netlist from the phase-1 input admittance at 1 kHz
* (a capacitance, not a noise); the deck stops with an error if its estimate lies below the floor.
* The virtual grounds and the CMFB control node get DC paths that neither load nor add noise (noisy=0).
.include ../cells/integ1.sp
.param ph1=1
vdd   vdd   0 {vdd}
vss   vss   0 0
vrp   vrefp 0 {vrefp} ac 0.5
vrn   vrefn 0 {vrefn} ac -0.5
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
xi1   inp inn x1p x1n vrefp vrefn vcm vcmi vbp vbpc vbn vbnc p1 p1b p1d p1db p2 p2b dp dpb dn dnb
+     rst rstb vdd vss integ1
* DC paths: virtual grounds to vcmi, CMFB control node to its switched-capacitor steady state
rdcp  xi1.vgp vcmi 1e12 noisy=0
rdcn  xi1.vgn vcmi 1e12 noisy=0
ecm   cmdc 0 vol='v(xi1.xota.vbn)+100*(0.5*(v(x1p)+v(x1n))-v(vcm))'
rcm   cmdc xi1.xota.cmc 1e9 noisy=0
* probes (noiseless): the voltage across Cs1, p minus n; the circuit temperature
ecsp  csp 0 xi1.xsc.tp xi1.xsc.bp 1
ecsn  csn 0 xi1.xsc.tn xi1.xsc.bn 1
btmp  ntmp 0 V = temper
.control
set num_threads=1
let osr = 128
let kb = 1.380649e-23
* phase 1
alterparam ph1=1
reset
op
let tk = v(ntmp) + 273.15
ac lin 1 1k 1k
let cs1 = abs(i(vip))/(2*pi*1e3*1.0)
set vcs1 = "$&cs1"
set vtk = "$&tk"
noise v(csp,csn) vip dec 20 1 10g
setplot noise2
let var1 = onoise_total^2
set vvar1 = "$&var1"
setplot noise1
* phase 2
alterparam ph1=0
reset
op
ac lin 1 1k 1k
let k1 = abs(v(x1p,x1n))/1.0
set vk1 = "$&k1"
noise v(x1p,x1n) vip dec 20 1 10g
setplot noise4
let var2 = onoise_total^2
set vvar2 = "$&var2"
noise v(x1p,x1n) vip dec 20 1 10k
setplot noise6
let vard = onoise_total^2
let var1 = $vvar1
let var2 = $vvar2
let k1 = $vk1
let cs1 = $vcs1
let tk = $vtk
let osr = 128
let kb = 1.380649e-23
let vin = sqrt((var1 + var2/k1^2)/osr + vard/k1^2)
let floor = sqrt(4*kb*tk/(cs1*osr))
let p1uv = 1e6*sqrt(var1/osr)
let p2uv = 1e6*sqrt(var2/osr)/k1
let dduv = 1e6*sqrt(vard)/k1
let vinuv = 1e6*vin
let flooruv = 1e6*floor
let cs1pf = 1e12*cs1
echo "cs1_pf = $&cs1pf"
echo "k1 = $&k1"
echo "phase1_uv = $&p1uv"
echo "phase2_uv = $&p2uv"
echo "direct_uv = $&dduv"
echo "floor_uv = $&flooruv"
echo "vin_uv = $&vinuv"
if vin < floor
  echo "noise: the estimate lies below the kT/C floor: refused"
  quit 1
end
.endc
.end
