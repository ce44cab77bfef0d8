* adder: passive capacitive sum feeding the comparator, per side Cu = 25 fF (1 unit), C1 = 200 fF
* (8 units), C2 = 400 fF (16 units) of a 25 fF cap_cmim (w = l = 4.03 um: 1.5 fF/um^2 x 16.2 um^2 +
* 40 aF/um x 16.1 um = 25 fF); weights 1 : 8 : 16. Each unit is its own instance.
* PLUS (top plate, small parasitic) on yp/yn, the floating sum node; MINUS on the driven bottom plates.
* Phase 2: top plates to vcm (p2), bottom plates to vcm (p2d). Phase 1 and both gaps: top plates float;
* bottom plates to up/un, x1p/x1n, x2p/x2n. yp - vcm = (Cu (up - vcm) + C1 (x1p - vcm) + C2 (x2p - vcm)) /
* (Cu + C1 + C2 + Cpar). The top-plate charge is fixed when p2 opens (its switch injects at vcm, a
* signal-independent charge: common mode). Errors at the quantiser input are shaped by the loop.
* Timing choice: the input switches are driven by p2db/p2d (on whenever p2d is off), not by p1d. The
* comparator decides when p1d falls; if the bottom plates were released then, the whole network would
* float (top and bottom) and the switches' charge would kick yp/yn by tens of mV (measured with p1d:
* 12 mV differential for a 15 mV signal at tt, 38 mV common mode) just as the comparator evaluates.
* Held by p2db, the bottom plates stay driven through the decision and the gap; they go to vcm only
* when p2d rises (with p2, after the decision is latched). The complementary p2d/p2db edges overlap for a
* fraction of the 0.5 ns edge: a few fC from x1/x2/u into vcm, while the top plates are either being reset
* (p2 on) or already isolated (p2 opened 1 to 2 ns before p2d falls), so it does not reach yp/yn.
* p1, p1b, p1d, p1db are unused (kept for the port list).
* Switches: all TG (bottom nodes swing 0.2 to 1.0 V; vcm is at mid-rail), L = 0.3 um for the ss_cold
* dead zone; W scaled with the capacitor each one drives (RC about 3 ns or less at ss_cold).
.subckt adder up un x1p x1n x2p x2n yp yn vcm p1 p1b p1d p1db p2 p2b p2d p2db vdd vss
* --- bottom plates to the inputs whenever p2d is off (phase 1 and both gaps)
xsup up bup p2db p2d vdd vss tg wn=0.5u wp=1u lnm=0.3u lpm=0.3u ; 25 fF: about 28 kOhm worst at ss_cold, tau 0.7 ns
xsun un bun p2db p2d vdd vss tg wn=0.5u wp=1u lnm=0.3u lpm=0.3u ; same as xsup
xs1p x1p b1p p2db p2d vdd vss tg wn=1u wp=2u lnm=0.3u lpm=0.3u ; 200 fF: about 14 kOhm worst, tau 2.8 ns
xs1n x1n b1n p2db p2d vdd vss tg wn=1u wp=2u lnm=0.3u lpm=0.3u ; same as xs1p
xs2p x2p b2p p2db p2d vdd vss tg wn=2u wp=4u lnm=0.3u lpm=0.3u ; 400 fF: about 7 kOhm worst, tau 2.8 ns
xs2n x2n b2n p2db p2d vdd vss tg wn=2u wp=4u lnm=0.3u lpm=0.3u ; same as xs2p
* --- phase 2, bottom plates to vcm (same sizes as the phase-1 switch on the same node)
xrup bup vcm p2d p2db vdd vss tg wn=0.5u wp=1u lnm=0.3u lpm=0.3u ; see xsup
xrun bun vcm p2d p2db vdd vss tg wn=0.5u wp=1u lnm=0.3u lpm=0.3u ; see xsun
xr1p b1p vcm p2d p2db vdd vss tg wn=1u wp=2u lnm=0.3u lpm=0.3u ; see xs1p
xr1n b1n vcm p2d p2db vdd vss tg wn=1u wp=2u lnm=0.3u lpm=0.3u ; see xs1n
xr2p b2p vcm p2d p2db vdd vss tg wn=2u wp=4u lnm=0.3u lpm=0.3u ; see xs2p
xr2n b2n vcm p2d p2db vdd vss tg wn=2u wp=4u lnm=0.3u lpm=0.3u ; see xs2n
* --- phase 2, top plates to vcm: the only switch on the sum node, kept small (its junctions and the
* wire attenuate the sum; its charge is injected at vcm: common mode)
xrtp yp vcm p2 p2b vdd vss tg wn=1u wp=2u lnm=0.3u lpm=0.3u ; 625 fF: about 14 kOhm at ss_cold, tau 9 ns in a 185 ns phase
xrtn yn vcm p2 p2b vdd vss tg wn=1u wp=2u lnm=0.3u lpm=0.3u ; same as xrtp
* --- capacitors (PLUS on y)
xcup_0 yp bup cap_cmim w=4.03u l=4.03u ; Cu, one 25 fF unit: weight 1
xcun_0 yn bun cap_cmim w=4.03u l=4.03u ; Cu, one 25 fF unit: weight 1
xc1p_0 yp b1p cap_cmim w=4.03u l=4.03u ; C1 unit, 25 fF: 8 per side = 200 fF, weight 8
xc1p_1 yp b1p cap_cmim w=4.03u l=4.03u ; C1 unit, 25 fF: 8 per side = 200 fF, weight 8
xc1p_2 yp b1p cap_cmim w=4.03u l=4.03u ; C1 unit, 25 fF: 8 per side = 200 fF, weight 8
xc1p_3 yp b1p cap_cmim w=4.03u l=4.03u ; C1 unit, 25 fF: 8 per side = 200 fF, weight 8
xc1p_4 yp b1p cap_cmim w=4.03u l=4.03u ; C1 unit, 25 fF: 8 per side = 200 fF, weight 8
xc1p_5 yp b1p cap_cmim w=4.03u l=4.03u ; C1 unit, 25 fF: 8 per side = 200 fF, weight 8
xc1p_6 yp b1p cap_cmim w=4.03u l=4.03u ; C1 unit, 25 fF: 8 per side = 200 fF, weight 8
xc1p_7 yp b1p cap_cmim w=4.03u l=4.03u ; C1 unit, 25 fF: 8 per side = 200 fF, weight 8
xc1n_0 yn b1n cap_cmim w=4.03u l=4.03u ; C1 unit, 25 fF: 8 per side = 200 fF, weight 8
xc1n_1 yn b1n cap_cmim w=4.03u l=4.03u ; C1 unit, 25 fF: 8 per side = 200 fF, weight 8
xc1n_2 yn b1n cap_cmim w=4.03u l=4.03u ; C1 unit, 25 fF: 8 per side = 200 fF, weight 8
xc1n_3 yn b1n cap_cmim w=4.03u l=4.03u ; C1 unit, 25 fF: 8 per side = 200 fF, weight 8
xc1n_4 yn b1n cap_cmim w=4.03u l=4.03u ; C1 unit, 25 fF: 8 per side = 200 fF, weight 8
xc1n_5 yn b1n cap_cmim w=4.03u l=4.03u ; C1 unit, 25 fF: 8 per side = 200 fF, weight 8
xc1n_6 yn b1n cap_cmim w=4.03u l=4.03u ; C1 unit, 25 fF: 8 per side = 200 fF, weight 8
xc1n_7 yn b1n cap_cmim w=4.03u l=4.03u ; C1 unit, 25 fF: 8 per side = 200 fF, weight 8
xc2p_0 yp b2p cap_cmim w=4.03u l=4.03u ; C2 unit, 25 fF: 16 per side = 400 fF, weight 16
xc2p_1 yp b2p cap_cmim w=4.03u l=4.03u ; C2 unit, 25 fF: 16 per side = 400 fF, weight 16
xc2p_2 yp b2p cap_cmim w=4.03u l=4.03u ; C2 unit, 25 fF: 16 per side = 400 fF, weight 16
xc2p_3 yp b2p cap_cmim w=4.03u l=4.03u ; C2 unit, 25 fF: 16 per side = 400 fF, weight 16
xc2p_4 yp b2p cap_cmim w=4.03u l=4.03u ; C2 unit, 25 fF: 16 per side = 400 fF, weight 16
xc2p_5 yp b2p cap_cmim w=4.03u l=4.03u ; C2 unit, 25 fF: 16 per side = 400 fF, weight 16
xc2p_6 yp b2p cap_cmim w=4.03u l=4.03u ; C2 unit, 25 fF: 16 per side = 400 fF, weight 16
xc2p_7 yp b2p cap_cmim w=4.03u l=4.03u ; C2 unit, 25 fF: 16 per side = 400 fF, weight 16
xc2p_8 yp b2p cap_cmim w=4.03u l=4.03u ; C2 unit, 25 fF: 16 per side = 400 fF, weight 16
xc2p_9 yp b2p cap_cmim w=4.03u l=4.03u ; C2 unit, 25 fF: 16 per side = 400 fF, weight 16
xc2p_10 yp b2p cap_cmim w=4.03u l=4.03u ; C2 unit, 25 fF: 16 per side = 400 fF, weight 16
xc2p_11 yp b2p cap_cmim w=4.03u l=4.03u ; C2 unit, 25 fF: 16 per side = 400 fF, weight 16
xc2p_12 yp b2p cap_cmim w=4.03u l=4.03u ; C2 unit, 25 fF: 16 per side = 400 fF, weight 16
xc2p_13 yp b2p cap_cmim w=4.03u l=4.03u ; C2 unit, 25 fF: 16 per side = 400 fF, weight 16
xc2p_14 yp b2p cap_cmim w=4.03u l=4.03u ; C2 unit, 25 fF: 16 per side = 400 fF, weight 16
xc2p_15 yp b2p cap_cmim w=4.03u l=4.03u ; C2 unit, 25 fF: 16 per side = 400 fF, weight 16
xc2n_0 yn b2n cap_cmim w=4.03u l=4.03u ; C2 unit, 25 fF: 16 per side = 400 fF, weight 16
xc2n_1 yn b2n cap_cmim w=4.03u l=4.03u ; C2 unit, 25 fF: 16 per side = 400 fF, weight 16
xc2n_2 yn b2n cap_cmim w=4.03u l=4.03u ; C2 unit, 25 fF: 16 per side = 400 fF, weight 16
xc2n_3 yn b2n cap_cmim w=4.03u l=4.03u ; C2 unit, 25 fF: 16 per side = 400 fF, weight 16
xc2n_4 yn b2n cap_cmim w=4.03u l=4.03u ; C2 unit, 25 fF: 16 per side = 400 fF, weight 16
xc2n_5 yn b2n cap_cmim w=4.03u l=4.03u ; C2 unit, 25 fF: 16 per side = 400 fF, weight 16
xc2n_6 yn b2n cap_cmim w=4.03u l=4.03u ; C2 unit, 25 fF: 16 per side = 400 fF, weight 16
xc2n_7 yn b2n cap_cmim w=4.03u l=4.03u ; C2 unit, 25 fF: 16 per side = 400 fF, weight 16
xc2n_8 yn b2n cap_cmim w=4.03u l=4.03u ; C2 unit, 25 fF: 16 per side = 400 fF, weight 16
xc2n_9 yn b2n cap_cmim w=4.03u l=4.03u ; C2 unit, 25 fF: 16 per side = 400 fF, weight 16
xc2n_10 yn b2n cap_cmim w=4.03u l=4.03u ; C2 unit, 25 fF: 16 per side = 400 fF, weight 16
xc2n_11 yn b2n cap_cmim w=4.03u l=4.03u ; C2 unit, 25 fF: 16 per side = 400 fF, weight 16
xc2n_12 yn b2n cap_cmim w=4.03u l=4.03u ; C2 unit, 25 fF: 16 per side = 400 fF, weight 16
xc2n_13 yn b2n cap_cmim w=4.03u l=4.03u ; C2 unit, 25 fF: 16 per side = 400 fF, weight 16
xc2n_14 yn b2n cap_cmim w=4.03u l=4.03u ; C2 unit, 25 fF: 16 per side = 400 fF, weight 16
xc2n_15 yn b2n cap_cmim w=4.03u l=4.03u ; C2 unit, 25 fF: 16 per side = 400 fF, weight 16
* --- wire estimates (removed once drawn)
cwyp yp vss 10f ; wire estimate: sum node to the comparator input
cwyn yn vss 10f ; wire estimate
.ends adder
