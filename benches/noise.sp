* noise: input-referred in-band thermal noise of the first integrator (the plan's sampled-noise method).
* Each phase's network is held static (that phase's switches on, OTA1 in its loop) and its .noise output is
* integrated far past the phase's bandwidth, which gives the variance sampled when the phase ends:
*   phase 1: the voltage across Cs1 (top minus bottom plate, p side minus n side): the sampling switches'
*            kT/C and whatever the input and vcmi nodes add; it enters the loop as the input does;
*   phase 2: the virtual grounds (vgp - vgn) with Cs1 on the DAC references and OTA1 integrating into Ci1:
*            the charge that Cs1 leaves on the virtual ground when phase 2 ends is Cs1 times this voltage,
*            so it is input-referred as it stands (not the output's noise over k1, which counts the OTA's
*            noise gain 1/beta that is not stored).
* Thermal only: the kit's MOS models carry flicker noise, whose corner here lies near 1 MHz, so each
* integral is taken as S(fw) fw + (integral of S from fw to 10 GHz), with fw = 10 MHz: thermal noise is
* flat below the loop's bandwidth (40 to 60 MHz), flicker is not counted.
* A sample at fs spreads its variance over 0 to fs/2, so the in-band share is 1/OSR. The direct in-band
* share of phase 2 (its thermal density over the 10 kHz band) is added.
*   vin = sqrt((var1 + var2)/OSR + S2(fw) 10 kHz), OSR = 128.
* Floor: 4kT/(Cs1 OSR), Cs1 from the phase-1 input admittance at 1 kHz (it includes the bottom plate's
* parasitics, so the floor it gives is a little low, never high); the deck stops with an error if its
* estimate lies below the floor.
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
xi1   inp inn x1p x1n vrefp vrefn vcm vcmi vbp vbpc vbn vbnc p1 p1b p1d p1db p2 p2b dp dpb dn dnb
+     rst rstb vdd vss integ1
* DC paths: each virtual ground to vcmi and to its output (10 MOhm each: the loop then has a DC gain of 1
* and the leakage into the virtual grounds, up to about 1.4 nA at ff_hot, moves them by millivolts only);
* corner 1/(2 pi 10 MOhm 4 pF) = 4 kHz, far below the phase bandwidths that the estimate integrates.
* The CMFB control node gets its switched-capacitor steady state through 1 GOhm. All noiseless.
rdcp  xi1.vgp vcmi 10meg noisy=0
rdcn  xi1.vgn vcmi 10meg noisy=0
rfbp  x1p xi1.vgp 10meg noisy=0
rfbn  x1n xi1.vgn 10meg noisy=0
ecm   cmdc 0 vol='v(vbn)+100*(0.5*(v(x1p)+v(x1n))-v(vcm))'
rcm   cmdc xi1.xota.cmc 1e9 noisy=0
* probes (noiseless): the voltage across Cs1, p minus n; the circuit temperature
ecsp  csp 0 xi1.xsc.tp xi1.xsc.bp 1
ecsn  csn 0 xi1.xsc.tn xi1.xsc.bn 1
btmp  ntmp 0 V = temper
.control
set num_threads=1
let osr = 128
let kb = 1.380649e-23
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
set vs1 = "$&s1"
* phase 2
alterparam ph1=0
reset
op
noise v(xi1.vgp,xi1.vgn) vip dec 20 10meg 10g
setplot noise4
let var2h = onoise_total^2
set vvar2h = "$&var2h"
setplot noise3
let s2 = onoise_spectrum[0]^2
let var1 = $vvar1h + $vs1*fw
let var2 = $vvar2h + s2*fw
let vard = s2*10e3
let cs1 = $vcs1
let tk = $vtk
let osr = 128
let kb = 1.380649e-23
let vin = sqrt((var1 + var2)/osr + vard)
let floor = sqrt(4*kb*tk/(cs1*osr))
let p1uv = 1e6*sqrt(var1/osr)
let p2uv = 1e6*sqrt(var2/osr)
let dduv = 1e6*sqrt(vard)
let vinuv = 1e6*vin
let flooruv = 1e6*floor
let cs1pf = 1e12*cs1
echo "cs1_pf = $&cs1pf"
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
