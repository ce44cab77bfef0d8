switch: on-resistance of the Cs1-path switches (input and DAC) of sc1 over 0.2 to 1.0 V
* Measured through the sc1 cell itself. Each side's path is input switch -> Cs1 bottom node -> DAC switch,
* both ends at the swept level v(sw), the input end 1 mV higher: the current and the bottom-node voltage
* give each switch's resistance on its own. Instance xa has dp on (xsinp+xdpp, xsinn+xdpn), xb has dn on
* (xsinp+xdnp, xsinn+xdnn), so all eight Cs1-path switches are measured.
* Prints ron_max_kohm: the largest of them over 0.2 to 1.0 V (target 5 kOhm at ss_cold).
.include ../cells/tg.sp
.include ../cells/swn.sp
.include ../cells/sc1.sp

vdd vdd 0 {vdd}
vss vss 0 0
vhi hi 0 {vdd}
vlo lo 0 0
vcm vcm 0 {vcm}
vcmi vcmi 0 0.33
vsw sw 0 0.6
* input ends 1 mV above the swept level, one source per side and instance for its current
vipa inpa sw 1m
vina inna sw 1m
vipb inpb sw 1m
vinb innb sw 1m
* ports: p1 on (top plates to vcmi, a DC path for them), p1d on (input switches), p2 off, rst off;
* virtual grounds at vcmi and outputs at vcm (the OTA's job; here a DC path)
xa inpa inna vcmi vcmi vcm vcm sw sw vcm vcmi hi lo hi lo lo hi hi lo lo hi lo hi vdd vss sc1
xb inpb innb vcmi vcmi vcm vcm sw sw vcm vcmi hi lo hi lo lo hi lo hi hi lo lo hi vdd vss sc1

.control
set num_threads=1
dc vsw 0.2 1.0 0.01
* input switches: 1 mV less the drop of the DAC switch, over the current
let rinpa = (v(inpa) - v(xa.bp)) / abs(i(vipa))
let rinna = (v(inna) - v(xa.bn)) / abs(i(vina))
let rinpb = (v(inpb) - v(xb.bp)) / abs(i(vipb))
let rinnb = (v(innb) - v(xb.bn)) / abs(i(vinb))
* DAC switches
let rdpp = (v(xa.bp) - v(sw)) / abs(i(vipa))
let rdpn = (v(xa.bn) - v(sw)) / abs(i(vina))
let rdnp = (v(xb.bp) - v(sw)) / abs(i(vipb))
let rdnn = (v(xb.bn) - v(sw)) / abs(i(vinb))
let rin = vecmax(rinpa)
if vecmax(rinna) > rin
  let rin = vecmax(rinna)
end
if vecmax(rinpb) > rin
  let rin = vecmax(rinpb)
end
if vecmax(rinnb) > rin
  let rin = vecmax(rinnb)
end
let rdac = vecmax(rdpp)
if vecmax(rdpn) > rdac
  let rdac = vecmax(rdpn)
end
if vecmax(rdnp) > rdac
  let rdac = vecmax(rdnp)
end
if vecmax(rdnn) > rdac
  let rdac = vecmax(rdnn)
end
let rmax = rin
if rdac > rmax
  let rmax = rdac
end
let ron_in_max_kohm = rin / 1e3
let ron_dac_max_kohm = rdac / 1e3
let ron_max_kohm = rmax / 1e3
let ron_at_0v2_kohm = rinpa[0] / 1e3
let ron_at_1v0_kohm = rinpa[80] / 1e3
echo "ron_in_max_kohm = $&ron_in_max_kohm"
echo "ron_dac_max_kohm = $&ron_dac_max_kohm"
echo "ron_at_0v2_kohm = $&ron_at_0v2_kohm"
echo "ron_at_1v0_kohm = $&ron_at_1v0_kohm"
echo "ron_max_kohm = $&ron_max_kohm"
.endc
.end
