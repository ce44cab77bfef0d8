* clkgen: NAND non-overlapping two-phase clock generator with delayed bottom-plate phases (filterforward).
* ck high = phase 1. Each phase: NAND(ck or ckb, the other phase's delayed complement) -> two slow
* inverters (gap delay) -> p1/p1b buffers -> two lighter slow inverters (p1 -> p1d delay) -> p1d/p1db
* buffers. The feedback into the other phase's NAND is taken from the p1db/p2db buffer outputs, so a phase
* rises only after the other phase's delayed clock has really fallen at its load.
* Slow inverters use L = 1 um devices into L = 2 um MOS capacitors: their delay varies little over corners
* (ss_hot slowest). Measured (benches/comp.sp): gap 6.1 ns tt, 7.2 ss_cold, 9.1 ss_hot, 5.7 ff_hot;
* p1 -> p1d 1.3, 1.5, 2.0, 1.2 ns; each phase high for 184 ns (ss_hot) to 188 ns.
* cmpclk = NOR(ck, p1d delayed, p2d) logically: it rises 1.3 ns (ff_hot) to 2.2 ns (ss_hot) after p1d falls
* at the end of phase 1 (comparator evaluates; benches/comp.sp), and falls when p2d rises (comparator
* precharges while p2 holds the adder's top plates at vcm, so its precharge kick is absorbed there),
* staying low through phase 1.
* Loads assumed: 200 fF on p1, p1b, p2, p2b; 300 fF on p1d, p1db, p2d, p2db; one StrongARM on cmpclk.
.subckt clkgen ck p1 p1b p1d p1db p2 p2b p2d p2db cmpclk vdd vss
* ck input inverter (phase-2 NAND and cmpclk gate input); ck itself drives the phase-1 NAND
XMi1p ckb ck vdd vdd sg13_lv_pmos w=1u l=0.13u
XMi1n ckb ck vss vss sg13_lv_nmos w=0.5u l=0.13u
* ---- phase 1: a1 = NAND(ck, p2db) ----
* entry NAND: minimum-ish, drives one slow inverter
XMap_1 a1 ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMaq_1 a1 p2db vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMan_1 a1 p2db ax_1 vss sg13_lv_nmos w=0.6u l=0.13u
XMao_1 ax_1 ck vss vss sg13_lv_nmos w=0.6u l=0.13u
* gap delay: two slow inverters, L = 1 um, PMOS 4x NMOS W for equal edges, loaded by MOS caps
* (about 2.3 ns each at tt, 3.6 ns at ss_hot: most of the gap)
XMg1p_1 g1_1 a1 vdd vdd sg13_lv_pmos w=1.2u l=1u
XMg1n_1 g1_1 a1 vss vss sg13_lv_nmos w=0.3u l=1u
XCg1n_1 vss g1_1 vss vss sg13_lv_nmos w=2.5u l=2u
XCg1p_1 vdd g1_1 vdd vdd sg13_lv_pmos w=2.5u l=2u
XMg2p_1 g2_1 g1_1 vdd vdd sg13_lv_pmos w=1.2u l=1u
XMg2n_1 g2_1 g1_1 vss vss sg13_lv_nmos w=0.3u l=1u
XCg2n_1 vss g2_1 vss vss sg13_lv_nmos w=2.5u l=2u
XCg2p_1 vdd g2_1 vdd vdd sg13_lv_pmos w=2.5u l=2u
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
* p -> pd delay: two lighter slow inverters (p1 -> p1d 1.3 ns at tt, 2.0 ns at ss_hot)
XMd1p_1 d1_1 g4_1 vdd vdd sg13_lv_pmos w=1.2u l=1u
XMd1n_1 d1_1 g4_1 vss vss sg13_lv_nmos w=0.3u l=1u
XCd1n_1 vss d1_1 vss vss sg13_lv_nmos w=0.7u l=1u
XMd2p_1 d2_1 d1_1 vdd vdd sg13_lv_pmos w=1.2u l=1u
XMd2n_1 d2_1 d1_1 vss vss sg13_lv_nmos w=0.3u l=1u
XCd2n_1 vss d2_1 vss vss sg13_lv_nmos w=0.7u l=1u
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
XMg1p_2 g1_2 a2 vdd vdd sg13_lv_pmos w=1.2u l=1u
XMg1n_2 g1_2 a2 vss vss sg13_lv_nmos w=0.3u l=1u
XCg1n_2 vss g1_2 vss vss sg13_lv_nmos w=2.5u l=2u
XCg1p_2 vdd g1_2 vdd vdd sg13_lv_pmos w=2.5u l=2u
XMg2p_2 g2_2 g1_2 vdd vdd sg13_lv_pmos w=1.2u l=1u
XMg2n_2 g2_2 g1_2 vss vss sg13_lv_nmos w=0.3u l=1u
XCg2n_2 vss g2_2 vss vss sg13_lv_nmos w=2.5u l=2u
XCg2p_2 vdd g2_2 vdd vdd sg13_lv_pmos w=2.5u l=2u
XMs1p_2 g3_2 g2_2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMs1n_2 g3_2 g2_2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMs2p_2 g4_2 g3_2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMs2n_2 g4_2 g3_2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMbp1_2 p2 g4_2 vdd vdd sg13_lv_pmos w=3u l=0.13u
XMbn1_2 p2 g4_2 vss vss sg13_lv_nmos w=1.5u l=0.13u
XMbp2_2 p2b g3_2 vdd vdd sg13_lv_pmos w=3u l=0.13u
XMbn2_2 p2b g3_2 vss vss sg13_lv_nmos w=1.5u l=0.13u
XMd1p_2 d1_2 g4_2 vdd vdd sg13_lv_pmos w=1.2u l=1u
XMd1n_2 d1_2 g4_2 vss vss sg13_lv_nmos w=0.3u l=1u
XCd1n_2 vss d1_2 vss vss sg13_lv_nmos w=0.7u l=1u
XMd2p_2 d2_2 d1_2 vdd vdd sg13_lv_pmos w=1.2u l=1u
XMd2n_2 d2_2 d1_2 vss vss sg13_lv_nmos w=0.3u l=1u
XCd2n_2 vss d2_2 vss vss sg13_lv_nmos w=0.7u l=1u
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
* from p2d falling to p1d rising). p1dl is p1d through two slow inverters (the d1/d2 stages' devices): the
* comparator evaluates after the OTA outputs (the adder's bottom plates) have recovered from the kick of
* the phase-1 switches opening at p1 and p1d (a 3 mV dip of y at tt flipped a 2.4 mV decision: design notes).
XMl1p p1dx p1d vdd vdd sg13_lv_pmos w=1.2u l=1u
XMl1n p1dx p1d vss vss sg13_lv_nmos w=0.3u l=1u
XCl1n vss p1dx vss vss sg13_lv_nmos w=0.7u l=1u
XMl2p p1dl p1dx vdd vdd sg13_lv_pmos w=1.2u l=1u
XMl2n p1dl p1dx vss vss sg13_lv_nmos w=0.3u l=1u
XCl2n vss p1dl vss vss sg13_lv_nmos w=0.7u l=1u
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
.ends clkgen
