ota1_boost: return ratio of each gain-boost loop of ota1, broken at its booster's output, both chopper states
* benches/ota1_boost.py runs this deck: it writes ota1_boost_cut, ota1 from signoff's netlist with the
* folding cascodes' gates on ports of their own (gb1g, gb2g), the booster's drain and gb1's wiring left
* on gb1 (the same for gb2). Each break is a Tian probe: a voltage run and a current run, T = (Tv Ti - 1)/
* (Tv + Ti + 2). Two networks: "closed", the OTA closed by sc1 in phase 2 as it integrates (ota1_cm's),
* and "open", the loop broken at the OTA input with the virtual grounds on a copy of its pair (ota1_ac's).
.include ../cells/ota1.sp
.include ../cells/sccmfb.sp
.include ../cells/bias.sp
.include ../cells/tg.sp
.include ../cells/swn.sp
.include ../cells/sc1.sp
.include ../cells/sc2.sp
.include ../cells/adder.sp
.param chs=0

* supplies, references
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Vrp vrefp 0 {vrefp}
Vrn vrefn 0 {vrefn}

* static phase 2, D = 1, no reset; chopper state chs = 0 straight, 1 swapped
Vhi hi 0 {vdd}
Vlo lo 0 0
Vch   ch   0 {vdd*(1-chs)}
Vchb  chb  0 {vdd*chs}
Vchx  chx  0 {vdd*chs}
Vchxb chxb 0 {vdd*(1-chs)}

* ================= closed: the OTA integrating, closed by sc1 =================
* a bias block each, so that one network's probe cannot reach the other
ibc vdd ibc {ibias}
xbc ibc vbpa vbpca vbna vbnca vcmia vdd vss bias
X2 vgna vgpa opa ona cmga vbpa vbpca ch chb chx chxb vdd vss gb1a gb1ga gb2a gb2ga ota1_boost_cut
* Tian probes, load side (the cascode gates) at +
Vbk1a gb1ga gb1a 0
Ibk1a 0 gb1ga dc 0 ac 0
Vbk2a gb2ga gb2a 0
Ibk2a 0 gb2ga dc 0 ac 0
Xcma opa ona cmga vcm vbna lo hi hi lo lo vdd vss sccmfb ws=8u wr=5.7u
* DC path of the CMFB node, 1 GOhm: corner near 300 Hz, CM only
Ecma cmadc 0 vol='v(vbna)+100*(0.5*(v(opa)+v(ona))-v(vcm))'
Rcma cmadc cmga 1e9
Xsc1a vcm vcm vgpa vgna opa ona vrefp vrefn vcm vcmia lo hi lo hi hi lo hi lo lo hi lo hi vdd vss sc1
* x1's other loads in phase 2: sc2 and the adder with their x1 switches open
Xsc2a opa ona vcmia vcmia vcm vcm vcm vcmia lo hi lo hi hi lo hi lo lo hi vdd vss sc2
Xada vcm vcm opa ona vcm vcm ya yna vcm lo hi lo hi hi lo hi lo vdd vss adder
* virtual grounds at vcmi for DC by a differential servo, 10 MOhm, noiseless
Esda sda 0 opa ona 1
Rsva sda sva 1
Csva sva 0 1e6
Evpa vgpax 0 vol='v(vcmia)+0.5*v(sva)'
Evna vgnax 0 vol='v(vcmia)-0.5*v(sva)'
Rvpa vgpa vgpax 1e7 noisy=0
Rvna vgna vgnax 1e7 noisy=0

* ================= open: the loop broken at the OTA input =================
ibo vdd ibo {ibias}
xbo ibo vbpb vbpcb vbnb vbncb vcmib vdd vss bias
X1 inpb innb opb onb cmgb vbpb vbpcb ch chb chx chxb vdd vss gb1b gb1gb gb2b gb2gb ota1_boost_cut
Vbk1b gb1gb gb1b 0
Ibk1b 0 gb1gb dc 0 ac 0
Vbk2b gb2gb gb2b 0
Ibk2b 0 gb2gb dc 0 ac 0
Xcmb opb onb cmgb vcm vbnb lo hi hi lo lo vdd vss sccmfb ws=8u wr=5.7u
Ecmb cmbdc 0 vol='v(vbnb)+100*(0.5*(v(opb)+v(onb))-v(vcm))'
Rcmb cmbdc cmgb 1e9
Xsc1b vcm vcm vgpb vgnb opb onb vrefp vrefn vcm vcmib lo hi lo hi hi lo hi lo lo hi lo hi vdd vss sc1
* the OTA input that the virtual grounds feed: ota1's input chopper, tail and pair, drains to vss
xd1 vgnb dg1 ch vss swn w=4u l=0.3u
xd2 vgpb dg2 ch vss swn w=4u l=0.3u
xd3 vgnb dg2 chx vss swn w=4u l=0.3u
xd4 vgpb dg1 chx vss swn w=4u l=0.3u
XDt  dts vbpb vdd vdd sg13_lv_pmos w=50u l=2u ng=10
XD1  vss dg1 dts dts sg13_lv_pmos w=32u l=0.375u ng=8
XD2  vss dg2 dts dts sg13_lv_pmos w=32u l=0.375u ng=8
Rvgp vgpb vcmib 1e7 noisy=0
Rvgn vgnb vcmib 1e7 noisy=0
Xsc2b opb onb vcmib vcmib vcm vcm vcm vcmib lo hi lo hi hi lo hi lo lo hi vdd vss sc2
Xadb vcm vcm opb onb vcm vcm yb ynb vcm lo hi lo hi hi lo hi lo vdd vss adder
* OTA input held by a DC servo on its output, no AC
Esdb sdb 0 opb onb 1
Rsvb sdb svb 1
Csvb svb 0 1e6
Eipb inpb 0 vol='v(vcmib)-0.5*v(svb)'
Einb innb 0 vol='v(vcmib)+0.5*v(svb)'

.control
set num_threads=1
option gmin=1e-15
foreach st 0 1
  alterparam chs=$st
  reset
  op
  * gb1: voltage run, then current run, both networks at once
  alter vbk1a acmag=1
  alter vbk1b acmag=1
  alter ibk1a acmag=0
  alter ibk1b acmag=0
  alter vbk2a acmag=0
  alter vbk2b acmag=0
  alter ibk2a acmag=0
  alter ibk2b acmag=0
  ac dec 40 10 10g
  let tva = -v(gb1a)/v(gb1ga)
  let tvb = -v(gb1b)/v(gb1gb)
  set pv = $curplot
  alter vbk1a acmag=0
  alter vbk1b acmag=0
  alter ibk1a acmag=1
  alter ibk1b acmag=1
  ac dec 40 10 10g
  let tia = i(vbk1a)/(1 - i(vbk1a))
  let tib = i(vbk1b)/(1 - i(vbk1b))
  let ta = ({$pv}.tva*tia - 1)/({$pv}.tva + tia + 2)
  let tb = ({$pv}.tvb*tib - 1)/({$pv}.tvb + tib + 2)
  set fa = boost_closed_gb1_{$st}.txt
  set fb = boost_open_gb1_{$st}.txt
  wrdata $fa ta
  wrdata $fb tb
  * gb2
  alter ibk1a acmag=0
  alter ibk1b acmag=0
  alter vbk2a acmag=1
  alter vbk2b acmag=1
  ac dec 40 10 10g
  let tva = -v(gb2a)/v(gb2ga)
  let tvb = -v(gb2b)/v(gb2gb)
  set pv = $curplot
  alter vbk2a acmag=0
  alter vbk2b acmag=0
  alter ibk2a acmag=1
  alter ibk2b acmag=1
  ac dec 40 10 10g
  let tia = i(vbk2a)/(1 - i(vbk2a))
  let tib = i(vbk2b)/(1 - i(vbk2b))
  let ta = ({$pv}.tva*tia - 1)/({$pv}.tva + tia + 2)
  let tb = ({$pv}.tvb*tib - 1)/({$pv}.tvb + tib + 2)
  set fa = boost_closed_gb2_{$st}.txt
  set fb = boost_open_gb2_{$st}.txt
  wrdata $fa ta
  wrdata $fb tb
end
.endc
.end
