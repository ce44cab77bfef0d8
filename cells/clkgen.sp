* clkgen: non-overlapping phases, delayed bottom-plate phases, comparator clock and chopper phases
* Measured (benches/comp.sp): gap 6.1 ns tt, 7.2 ss_cold, 9.1 ss_hot, 5.7 ff_hot; p1 to p1d 1.2 to 2.0 ns.
* slow inverters of the delays: L = 1 um, PMOS 4x NMOS W for equal edges, loaded by MOS caps
* gap2: two stages, about 2.3 ns each at tt and 3.6 ns at ss_hot
.subckt gap2 a y vdd vss
XMg1p m a vdd vdd sg13_lv_pmos w=1.2u l=1u
XMg1n m a vss vss sg13_lv_nmos w=0.3u l=1u
XCg1n vss m vss vss sg13_lv_nmos w=2.5u l=2u
XCg1p vdd m vdd vdd sg13_lv_pmos w=2.5u l=2u
XMg2p y m vdd vdd sg13_lv_pmos w=1.2u l=1u
XMg2n y m vss vss sg13_lv_nmos w=0.3u l=1u
XCg2n vss y vss vss sg13_lv_nmos w=2.5u l=2u
XCg2p vdd y vdd vdd sg13_lv_pmos w=2.5u l=2u
.ends gap2

* dly2: two lighter stages
.subckt dly2 a y vdd vss
XMd1p m a vdd vdd sg13_lv_pmos w=1.2u l=1u
XMd1n m a vss vss sg13_lv_nmos w=0.3u l=1u
XCd1n vss m vss vss sg13_lv_nmos w=0.7u l=1u
XMd2p y m vdd vdd sg13_lv_pmos w=1.2u l=1u
XMd2n y m vss vss sg13_lv_nmos w=0.3u l=1u
XCd2n vss y vss vss sg13_lv_nmos w=0.7u l=1u
.ends dly2

.subckt clkgen ck rst p1 p1b p1d p1db p2 p2b p2d p2db cmpclk ch chb chx chxb vdd vss
* ck input inverter (phase-2 NAND and cmpclk gate input); ck itself drives the phase-1 NAND
XMi1p ckb ck vdd vdd sg13_lv_pmos w=1u l=0.13u
XMi1n ckb ck vss vss sg13_lv_nmos w=0.5u l=0.13u
* ---- phase 1: a1 = NAND(ck, p2db) ----
* entry NAND: minimum-ish, drives one slow inverter
XMap_1 a1 ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMaq_1 a1 p2db vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMan_1 a1 p2db ax_1 vss sg13_lv_nmos w=0.6u l=0.13u
XMao_1 ax_1 ck vss vss sg13_lv_nmos w=0.6u l=0.13u
* gap delay: most of the gap
xg_1 a1 g2_1 vdd vss gap2
* sharpen the slow edge, then true and complement taps (g3 active high, g4 active low)
XMs1p_1 g3_1 g2_1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMs1n_1 g3_1 g2_1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMs2p_1 g4_1 g3_1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMs2n_1 g4_1 g3_1 vss vss sg13_lv_nmos w=0.5u l=0.13u
* p buffer (200 fF): p = not g4; pb buffer (200 fF): pb = not g3 (one small stage earlier)
XMbp1_1 p1 g4_1 vdd vdd sg13_lv_pmos w=3u l=0.13u
XMbn1_1 p1 g4_1 vss vss sg13_lv_nmos w=1.5u l=0.13u
XMbp2_1 p1b g3_1 vdd vdd sg13_lv_pmos w=3u l=0.13u
XMbn2_1 p1b g3_1 vss vss sg13_lv_nmos w=1.5u l=0.13u
* p -> pd delay (p1 -> p1d 1.3 ns at tt, 2.0 ns at ss_hot)
xd_1 g4_1 d2_1 vdd vss dly2
* sharpen: d3 active high, nd active low
XMs3p_1 d3_1 d2_1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMs3n_1 d3_1 d2_1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMs4p_1 n1d d3_1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMs4n_1 n1d d3_1 vss vss sg13_lv_nmos w=0.8u l=0.13u
* pd buffer (300 fF): pd = not nd; pdb buffer (300 fF): pdb = not d3
XMbp3_1 p1d n1d vdd vdd sg13_lv_pmos w=4u l=0.13u
XMbn3_1 p1d n1d vss vss sg13_lv_nmos w=2u l=0.13u
XMbp4_1 p1db d3_1 vdd vdd sg13_lv_pmos w=4u l=0.13u
XMbn4_1 p1db d3_1 vss vss sg13_lv_nmos w=2u l=0.13u
* ---- phase 2: a2 = NAND(ckb, p1db), same devices ----
XMap_2 a2 ckb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMaq_2 a2 p1db vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMan_2 a2 p1db ax_2 vss sg13_lv_nmos w=0.6u l=0.13u
XMao_2 ax_2 ckb vss vss sg13_lv_nmos w=0.6u l=0.13u
xg_2 a2 g2_2 vdd vss gap2
XMs1p_2 g3_2 g2_2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMs1n_2 g3_2 g2_2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMs2p_2 g4_2 g3_2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMs2n_2 g4_2 g3_2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMbp1_2 p2 g4_2 vdd vdd sg13_lv_pmos w=3u l=0.13u
XMbn1_2 p2 g4_2 vss vss sg13_lv_nmos w=1.5u l=0.13u
XMbp2_2 p2b g3_2 vdd vdd sg13_lv_pmos w=3u l=0.13u
XMbn2_2 p2b g3_2 vss vss sg13_lv_nmos w=1.5u l=0.13u
xd_2 g4_2 d2_2 vdd vss dly2
XMs3p_2 d3_2 d2_2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMs3n_2 d3_2 d2_2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMs4p_2 n2d d3_2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMs4n_2 n2d d3_2 vss vss sg13_lv_nmos w=0.8u l=0.13u
XMbp3_2 p2d n2d vdd vdd sg13_lv_pmos w=4u l=0.13u
XMbn3_2 p2d n2d vss vss sg13_lv_nmos w=2u l=0.13u
XMbp4_2 p2db d3_2 vdd vdd sg13_lv_pmos w=4u l=0.13u
XMbn4_2 p2db d3_2 vss vss sg13_lv_nmos w=2u l=0.13u
* cmpclk from the delayed phases at their loads, so that it can only rise after p1d has fallen and only
* fall after p2d has risen: x = NOR(p1dl, p2d); cmpclk = x AND ckb (ckb keeps it low in the other gap,
* from p2d falling to p1d rising). p1dl is p1d through a dly2 (the p -> pd delay's stages): the
* comparator evaluates after the OTA outputs (the adder's bottom plates) have recovered from the kick of
* the phase-1 switches opening at p1 and p1d (a 3 mV dip of y at tt flipped a 2.4 mV decision: design notes).
xl p1d p1dl vdd vss dly2
XMxp1 xo  p1dl vdd vdd sg13_lv_pmos w=1u l=0.13u
XMxp2 xnr p2d xo  vdd sg13_lv_pmos w=1u l=0.13u
XMxn1 xnr p1dl vss vss sg13_lv_nmos w=0.3u l=0.13u
XMxn2 xnr p2d vss vss sg13_lv_nmos w=0.3u l=0.13u
XMcp1 cn xnr vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMcp2 cn ckb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMcn1 cn xnr cx  vss sg13_lv_nmos w=0.6u l=0.13u
XMcn2 cx ckb vss vss sg13_lv_nmos w=0.6u l=0.13u
* cmpclk inverter: StrongARM clock load about 12 fF (tail gate 4u x 0.13u plus four 0.6u precharge gates)
XMcbp cmpclk cn vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMcbn cmpclk cn vss vss sg13_lv_nmos w=0.8u l=0.13u

* ---- chopper: divide-by-two on p2 falling, reset to ch ----
* Clocked by p2 falling, not by ck: a ck edge swaps OTA1 inside a phase, 6 to 9 ns away from the
* phase edges. The master follows q while p2 and p2d are high, the slave opens when both are low: the
* swap comes with p2d falling, in the gap after Cs1 has left the virtual ground, and the latches never
* open together (with p2 and p2b alone the slave still passed as p2b fell, and q toggled twice).
XMr1p rsi rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMr1n rsi rst vss vss sg13_lv_nmos w=0.3u l=0.13u
* latch enables: me = p2 AND p2d, se = NOR(p2, p2d), and complements
XMe1p men p2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMe2p men p2d vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMe1n men p2 ex vss sg13_lv_nmos w=0.6u l=0.13u
XMe2n ex p2d vss vss sg13_lv_nmos w=0.6u l=0.13u
XMe3p me men vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMe3n me men vss vss sg13_lv_nmos w=0.3u l=0.13u
XMf1p fx p2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMf2p se p2d fx vdd sg13_lv_pmos w=1.2u l=0.13u
XMf1n se p2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMf2n se p2d vss vss sg13_lv_nmos w=0.3u l=0.13u
XMf3p seb se vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMf3n seb se vss vss sg13_lv_nmos w=0.3u l=0.13u
* master: ma = q, mb = NAND(ma, rsi)
XMm1n q me ma vss sg13_lv_nmos w=0.3u l=0.13u
XMm1p q men ma vdd sg13_lv_pmos w=0.6u l=0.13u
XMm2p mb ma vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMm3p mb rsi vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMm2n mb ma mx vss sg13_lv_nmos w=0.6u l=0.13u
XMm3n mx rsi vss vss sg13_lv_nmos w=0.6u l=0.13u
XMm4p mf mb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMm4n mf mb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMm5n mf men ma vss sg13_lv_nmos w=0.3u l=0.13u
XMm5p mf me ma vdd sg13_lv_pmos w=0.6u l=0.13u
* slave: sa = mb, qb = NOR(sa, rst), q = not qb
XMv1n mb se sa vss sg13_lv_nmos w=0.3u l=0.13u
XMv1p mb seb sa vdd sg13_lv_pmos w=0.6u l=0.13u
XMv2p qx sa vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMv3p qb rst qx vdd sg13_lv_pmos w=1.2u l=0.13u
XMv2n qb sa vss vss sg13_lv_nmos w=0.3u l=0.13u
XMv3n qb rst vss vss sg13_lv_nmos w=0.3u l=0.13u
XMv4p q qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMv4n q qb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMv5n q seb sa vss sg13_lv_nmos w=0.3u l=0.13u
XMv5p q se sa vdd sg13_lv_pmos w=0.6u l=0.13u
* latch state capacitors, about 20 fF each
* A latch node swings only about 2.6 fC, under ngspice's charge tolerance (chgtol, 10 fC), so the step
* control never saw it: a 0.3 ns step at ff_hot landed the static latches in their other state before
* p2 fell (design notes, failure 23). These make the swing 26 fC.
xcma ma vss cap_cmim w=3.5u l=3.5u
xcsa sa vss cap_cmim w=3.5u l=3.5u
xcq q vss cap_cmim w=3.5u l=3.5u
xcqb qb vss cap_cmim w=3.5u l=3.5u
* non-overlap: each phase's NOR waits for the other phase's buffered output to fall
XMh1p hx1 qb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMh2p hch chx hx1 vdd sg13_lv_pmos w=2u l=0.13u
XMh1n hch qb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMh2n hch chx vss vss sg13_lv_nmos w=0.5u l=0.13u
XMk1p kx1 q vdd vdd sg13_lv_pmos w=2u l=0.13u
XMk2p hchx ch kx1 vdd sg13_lv_pmos w=2u l=0.13u
XMk1n hchx q vss vss sg13_lv_nmos w=0.5u l=0.13u
XMk2n hchx ch vss vss sg13_lv_nmos w=0.5u l=0.13u
* buffers: about 100 fF on chb/chxb (output TG PMOS) and 70 fF on ch/chx
XMb1p chb hch vdd vdd sg13_lv_pmos w=3u l=0.13u
XMb1n chb hch vss vss sg13_lv_nmos w=1.5u l=0.13u
XMb2p ch chb vdd vdd sg13_lv_pmos w=3u l=0.13u
XMb2n ch chb vss vss sg13_lv_nmos w=1.5u l=0.13u
XMb3p chxb hchx vdd vdd sg13_lv_pmos w=3u l=0.13u
XMb3n chxb hchx vss vss sg13_lv_nmos w=1.5u l=0.13u
XMb4p chx chxb vdd vdd sg13_lv_pmos w=3u l=0.13u
XMb4n chx chxb vss vss sg13_lv_nmos w=1.5u l=0.13u
.ends clkgen
