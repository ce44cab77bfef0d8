# filterforward: design notes

Each design failure met while building the circuit, with its cause and fix, then the changes made to the
plan, the simulation time, the corners at their crossings, the layout and the figures still open. Runs are
named by their command and time (on 2026-12-20, and on 2026-12-21 from 00:00, on this project's 8-core
machine); "signoff sim BENCH" means `signoff sim signoff/filterforward.toml BENCH`, or the same deck run
by hand from the folder it writes. Failures 1 to 14 belong to the first cut, 15 to 25 to the chopped
circuit and the first layouts, 26 and 27 to the real-number model (section Model), 29 and 30 to the
gain-boost bench (section Gain-boost loops), 31 and 32 to the merged extracted netlists (section Layout),
33 and 34 to the run-cost issue (section Simulation time).
Figures are on the schematic unless a view is named.

## Failures, causes and fixes

**1. Mirrors off by up to 50 % (kit).** At a fixed Vgs the current per um of an sg13_lv device grows with
finger width: NMOS L = 2u at 0.31 V, tt: 0.79 uA/um at W = 1u, 1.04 at 5u, 1.30 at 10u, 1.64 at 20u
(ng = 1); W = 20u drawn as ng = 4 equals 5u (hand-run deck, 16:20). A 10 um-finger mirror of a 1 um
reference ran 50 % high in the OTA's first trial. Fix: every mirrored device uses the finger width of its
reference (5 um for PMOS sources and sink-unit tops, 2.5 um for the sink-unit bottoms); the bias block
copies the OTAs' own unit devices.

**2. Folded cascode short of gain.** A plain folded cascode gave 47 dB at tt: the kit's long NMOS have an
Early voltage near 2 V whatever L, and an L = 0.5u cascode reaches gm/gds of 15 to 20. Self-cascoded sinks
gave 53 dB at ss_hot, still under 55. Fix: gain-boosted NMOS folding cascodes in OTA1 (one common-source
NMOS per side, 2.5 uA); 66 to 73 dB over the four corners (helper's ota1_ac runs, 17:50, with the real
bias and sc1).

**3. A split CMFB sink broke with bias errors.** With 30 uA of each sink at vbn and 10 uA under the CMFB,
+30 mV on vbn at ss_cold (weak inversion: a factor 3 in current) pulled the output common mode to 0.19 V.
Fix: the whole sink is under the CMFB; vbn is only its reference level (output CM - vcm = control - vbn).

**4. Bias network stalled the solver.** The first bias block fed vbn from the ibias pin through an rppd
RC filter; the 230-cycle transient stopped with "timestep too small, trouble with node ibias" (hand-run
dc deck, 16:50). Fix: vbn comes from its own diode-connected unit fed from the PMOS reference (5 uA more),
and the ibias pin carries a 0.5 pF MIM capacitor.

**5. Reset left the OTAs at the rail.** The plan's reset shorts the OTA outputs together and relies on the
SC CMFB to hold them at vcm. But the CMFB's control node starts wherever power-up leaves it, and the
refresh capacitors (about 5 % of that node's capacitance, most of it the sinks' gates) pull it in by
about 5 % a cycle. Through a 2-cycle reset both OTAs' outputs sat at vdd; after release they took about 15
cycles to come down and dragged OTA1's input common mode 0.25 V below vcmi (0.085 V against 0.33 V),
exactly the starvation that design review R1 warns of, from another cause (hand-run dc deck, 40 cycles,
16:45). Fix: rst ties each OTA's outputs to vcm (two switches in sc1/sc2 instead of one across the
outputs) and presets each OTA's CMFB control node to vbn (a new rst port on ota1/ota2), so the sense
capacitors start at their steady-state charge. After it the outputs sit at 0.599 V through reset and the
input common mode is within 1 mV of vcmi from the first cycle (same deck, 17:00).

**6. The solver stepped over the comparator's regeneration.** To speed up the 230-cycle run, trtol = 20
was tried. The StrongARM's outputs then stalled at 0.58 V for 5 ns on a 30 mV input, decided late on
the collapsing input, and the loop ran away to the rails (hand-run dc deck, 16:55). Gear's method with a
loose truncation-error bound damps a growing mode when the step is long. Fix: default trtol; the dc bench
now checks every latched bit against the sign of the comparator's input (dc_post.py, row dc_decisions).

**7. DAC data changed during integration (bench).** The settle and offset decks first moved the forced
DAC data q on ck's rising edge, but phase 2 runs on past that edge by the clock generator's delay, so the
DAC switched in the middle of an integration and x1 jumped by 0.7 V (hand-run offset deck, 17:30). Fix: q
moves a quarter period into phase 1, while dp and dn are low.

**8. Noise referred by the wrong gain (bench).** The first noise deck referred phase 2's output noise to
the input by k1. That counts the OTA's noise gain 1/beta, which is not stored: the charge that Cs1 leaves
on the virtual ground at the end of phase 2 is Cs1 times the virtual ground's voltage, so the virtual
ground's noise is already input-referred. It also integrated the kit's flicker noise, whose corner lies
near 1 MHz. Fix: phase 2 is read at the virtual grounds; each integral is S(10 MHz) 10 MHz plus the
integral from 10 MHz to 10 GHz (thermal noise is flat below the 40 to 60 MHz loop bandwidth).

**9. Operating point lost in mismatch samples.** In the first whole sign-off run (18:00) some ss_cold
mismatch samples of the settle deck stopped before the transient: ngspice's operating-point search (gmin
and source stepping) ended with NaN on every node, "trouble with node ibias". The same deck converged with
either the MOS or the capacitor mismatch models alone. A 100 MOhm output resistance on the bench's bias
current source (the pin can no longer be pushed without bound) cured two of four failing samples, not
the others. Fix: the settle and offset decks start from power-up (uic: every node at 0 V, supplies on at
t = 0) with rst high for four cycles instead of two; the bench source keeps its 100 MOhm. Even so one
sample (offset deck with the planted fault, seed 14) stopped at 3.37 us with "timestep too small, trouble
with node ibias". The pin's diode was a self-cascode unit pair (matching the OTAs' sinks); as a plain
L = 2u diode the same sample ran through (hand run, 18:45). The pin diode and its two 5 uA copies are now
plain L = 2u devices; the copies sit at a higher drain voltage than the diode, so the OTAs' currents read
+10 % (tt) to +17 % (ff_hot) above the contract and +0 to +2 % at ss (hand-run bias deck, 18:48). vbn
keeps its own self-cascode unit diode, fed from the PMOS reference.

**10. The vbn diode stalled the whole-modulator runs.** The first CI run on a clean clone (19:00 to 19:20,
stopped early) lost the dc run at din = +0.5 at 23.2 us ("timestep too small, trouble with node
xdut.xbias.ne", the inner node of vbn's self-cascode unit diode) and the power run at 8.0 us ("trouble with
node xdut.vbn"). The power deck cut to 9 us failed the same way by hand and ran through with any of: a plain
diode at vbn, 50 fF on the inner node, or `.option rshunt=1e12` (hand runs, 19:22). Two failures (9 and
10) now point at the same cause: a diode-connected self-cascode pair, whose inner node has almost no
capacitance and sits in deep triode, is stiff for ngspice's PSP devices. Fix: vbn is a plain w=2.5u l=5u
diode, which gives the unit diode's voltage within -9 to +5 mV over the four corners (hand-run deck,
19:23); no diode-connected self-cascode pair is left in the design. The OTAs' sinks stay self-cascoded
(their gates are driven, not diode-connected).
The second clean-clone CI run (19:24 to 19:50, stopped) then lost two of the three dc runs, at 37 us and
50 us, with "timestep too small, trouble with node ibias": the plain diode at the pin, fed by the ideal
bench source. So the stall moves with the structure. Next attempt, on the solver: `.options rshunt=1e12`
in the dc and power decks (it had cured the power deck's stall by hand). It made it worse: both dc runs
at +-0.5 stopped at the same instant, 15.84 us, on node ibias (signoff sim dc, 19:51). Reading the runs
again: every dc run before 18:00 (six) ran through, and five of nine after it stalled; at 18:00 the
bench's bias source had gained a 100 MOhm output resistance (failure 9). That resistor is now only in the
settle and offset decks (which ran their 30 samples each through with it, CI run of 19:24). Without it the
dc run at +0.5 still stopped, at 50.2029 us on node ibias (signoff sim dc, 20:05): the same instant as the
din = -0.5 run of the 19:24 CI run, so the stall does not depend on the input and the resistor was not its
cause. Last attempt, the kit notes' cure: the dc and power decks set reltol 1e-4 (twice the run time). The
cause is not understood: the bias block alone, with the same source, runs 30 us through; the stall needs
the whole modulator. Result: the three dc runs at reltol 1e-4 ran through in 35 min each, four runs at
once (20:18 to 20:52): dc_error 0.00 % at all three inputs; one wrong decision of 196 at din +0.5 (row
dc_decisions, pending). power ran through (204 uW). At this tolerance CI's whole run will be longer than
the 75 min measured before.

**11. The planted fault's reruns stalled: first a wrong cause.** CI's run of the submission above
(clean machine, 3249 s) ran every spec bench through, but the planted offset fault's rerun lost 5 of 30
ss_cold samples of the offset deck ("timestep too small, trouble with node ibias"), so the fault check
could not judge and failed. The fault's deck reproduced here: samples 6 and 7 stopped at 8.40 us and
10.36 us (signoff sim offset --samples 8 on a patched copy, 21:50). On sample 6's deck, by hand (21:58 to
22:02): itl4 = 100 stopped at the same instant; reltol 1e-4 ran through at twice the time; so did each
of: the pin's cap_cmim (a subcircuit with 55 mOhm in series) replaced by an ideal 0.5 pF, removed, or
replaced by an NMOS gate capacitor; sample 7 ran through with the MOS capacitor too. Taken as the cause,
the pin got the MOS capacitor (w=10u l=10u, 1.1 pF at 0.5 V; kept, as the usual bias decoupler). It was
not the cause: with it, the next circuit stalled on the same node in 3 of about 56 ss_cold samples
(offset and fault decks, 30 samples each, stopped at 22:50). Each change of the netlist had only moved
the draws. Reading the failures again: every one stopped at 0.516 T or 0.628 T of its cycle (about 6 and
50 ns after ck falls), whatever the sample; and ibias is the first node in the deck's order that no
source fixes, so it is probably the node the solver names whenever the whole step fails. A run saved up
to the failure (sample 14 of the fault's deck, every node, hand run, 22:55) showed the cause: failure 14.

**12. One wrong decision at din = +0.5: the comparator evaluated in the switches' kick.** In the dc run
at +0.5 (signoff sim dc, 20:18 to 20:52) cycle 181 latched 0 with y = +2.42 mV held on the adder. The
saved waveform shows why: p1 and p1d falling (about 6.2 and 7.8 ns after ck falls) open the phase-1
switches and kick the integrators' outputs; through the adder's 8 and 16 weights y moves by -1.2 mV and
then -2.9 mV, for about 1 ns each (read from y: x1 and x2 are y's only inputs that move then, since u is
the bench's ideal source and the adder's own switches do not switch); cmpclk rose 0.2 ns after p1d, so the
StrongARM integrated y while it was at -0.5 to +1 mV and decided 0. y was back within 0.5 mV of its held
value 1.2 ns after p1d fell. Fix: cmpclk's rising edge follows p1d through two slow inverters (L = 1u),
so the comparator evaluates 1.3 ns (ff_hot) to 2.2 ns (ss_hot) after p1d. The comparator's deadline margin
(half the clock gap less the decision) falls from 2.31 to 0.94 ns at its worst corner, ss_cold (signoff
sim comp at four corners, 22:03 to 22:05); the 1 mV decision times (0.35 to 0.88 ns) and the error
count (0) are as before.

**13. Noise over its limit: the OTA's sampled share was set by too small a load.** The noise row read
26.9 to 29.8 uV against 25 uV (CI run of the last submission), the phase-2 (virtual ground) share 28.2 uV
at ff_hot against the kT/C share's 9.6 uV. The virtual ground's sampled variance is about
kT gamma nf beta / C_L: the OTA's gm cancels (its noise density falls as its bandwidth rises), so neither
more current nor a quieter pair at the same load helps much; OTA1 ran at 58 to 75 MHz where 20 MHz is
the limit and 30 MHz the target. Fix (attempt 1): a differential load capacitor between OTA1's outputs.
At w=l=20u (0.6 pF) the noise fell to 16.9 uV at ff_hot but the UGF to 24.8 MHz at ss_hot (signoff sim
noise at ff_hot and ota1_ac at ss_hot on a working copy, 22:15); at w=l=14u (0.3 pF), taken: noise 16.8
to 20.4 uV at the four corners (85 C), UGF 34.6 to 47.8 MHz, PM 84 to 94 deg, gain 65.7 to 72.6 dB, CMFB
PM 93 deg or more in both phases (signoff sim ota1_ac ota1_cm noise, working copy, 22:16 to 22:19). The
phase-2 share fell from 28.2 to 18.0 uV at ff_hot, by more than the UGF's ratio suggests; why was not
analysed further.

**14. OTA1's fold node overloaded at every phase-2 step.** In that run, phase 2 opened with the
virtual grounds stepping by 174 mV differential (vgn fell 234 mV): the PMOS pair switched fully, 50 uA
into one fold node whose sink carried 40 uA. The folding cascode turned off, the fold node rose to 0.88 to
0.91 V for 30 ns, the booster's output fell to 3 mV, and the solver stopped as the booster came out of
saturation, 50 ns into phase 2. The settling benches still met their rows (the OTA recovered within the
phase), so only the solver showed it. Cause: a folded cascode needs each sink above the whole tail
current (sink = pair share + folding branch, so the folding branch must exceed the pair's share); here the
branch was 15 uA against 25. Fix: folding branches 30 uA (PMOS sources and both cascodes doubled in
width at the same densities), sinks 55 uA (11 units a side), tail unchanged; about 32 uA more from vdd.
On the same sample's deck the fold node then peaked at 0.45 V and the booster's output stayed above
0.29 V (hand run to 6 us, 23:00). OTA1 rows on the new currents (signoff sim ota1_ac ota1_cm noise and
settle at ss_cold, working copy, 22:57 to 23:00): gain 62.1 to 67.3 dB, UGF 33.5 to 45.3 MHz, PM 82.7 deg
or more, CMFB PM 94.2 deg or more, noise 17.5 to 21.1 uV, settling 0.0028 % at ss_cold (0.0035 % at the
input common-mode edges). Since then 60 offset samples at ss_cold (30 with the planted fault) ran through
(signoff sim offset, 23:01 to 23:43), and so did every mismatch sample of the CI runs C3 and C4. The dc
deck still stalls at reltol 1e-3 (Simulation time): a second cause, not found yet.

**15. OTA2's fold node overloaded at each p2d step (design review F2).** OTA2 had a 20 uA tail over
15 uA sinks and 5 uA folding branches. At each p2d step Cs2's bottom plates jump from x1 to vcm, the
weakly inverted pair splits far past a sink's share, and the folding cascode cut off: in a 20-cycle
scratch copy of the power deck (tt, reltol 1e-4, 05:14) the fold nodes rose by 152 mV, to 0.415 V, at
each such step. Fix: a 10 uA tail under 15 uA sinks, so each sink carries about 1.4 times the whole tail
and the folding branches (9 to 11 uA) keep 4 to 5 uA in the cascode when the pair switches fully. The
same deck (05:10) shows the fold nodes at 0.268 to 0.271 V, moving 19 mV at most across a p2d step.

**16. OTA2 short of swing (design review R5): attempts 1 to 4.** Attempt 1, on the first cut (ota2 deck
at ss_hot by hand, 2026-12-20, 22:12 to 22:20): 174.8 mV per side; lowering the fold node reached 196 and
212 mV only by losing centre gain (48.4 and 44.3 dB), so it was not taken. Attempts 2 to 4 ran on a
scratch swing deck, the ota2 bench's forced-output copy, 05:03 to 05:08. Attempt 2 (the new currents only, sources at vbp under cascodes at
vbpc): 258, 228, 157 and 208 mV per side at tt, ss_cold, ss_hot and ff_hot. At ss_hot a source at vbp's
density needs 0.24 V and has 0.22 V, so it sits in triode at balance; with ideal loads the NMOS side
alone reaches 213 mV, with an ideal NMOS side the PMOS stack alone 99 mV. Wider cascodes, a source
without its cascode and a self-cascoded source all stayed at 152 to 192 mV. Attempt 3 (uncascoded L = 4u
loads at a quarter of vbp's density, from a local reference): 278, 303, 227, 224 mV, but 43.5 to 45.3 dB
and 40 dB only out to 200 mV at ss_hot, at 45 uW. Attempt 4, taken: uncascoded loads w=70u l=6u
mirroring a local reference (two vbn-unit copies in series into a w=20u l=6u diode, 2.6 to 3.2 uA) at
a ratio of 3.5, NMOS folding cascodes w=20u, vbnc's triode device 0.7u: the row is met at every corner
and crossing (Results). The swing bench holds the output common mode at vcm; the real CMFB leaves it
off by cm_err, up to -14.9 mV at ff_hot and 1.08 V, so about 205 mV of the downward swing is real
margin.

**17. The chopper's divider toggled twice.** The master and slave latches were first enabled by p2 and
p2b; p2b leads p2 by a stage, so both latches were open at once and the divider toggled twice at the
first p2 rise after reset (tt hand run). Fix: the master is enabled by p2 AND p2d, the slave by
NOR(p2, p2d); the phases swap at p2d falling, 1.5 to 2 ns after p2 falls and before p1 rises.

**18. OTA1 short of swing (design review F5): three attempts, row unmet.** As built, 123.6 mV per side
at ss_hot and 118.5 mV at ff_hot and 1.08 V against 200 mV (signoff sim ota1_ac, 06:12 and 06:16). Scratch
swing deck, 05:15 to 05:30. Attempt 1, PMOS sources from their own reference at 0.125 uA/um: 159 mV at
ss_hot and 4 to 7 dB more gain, but the noise rose to 25.5 uV at ff_hot, over the noise row's 25 uV.
Attempt 2, boosters w=6u l=2u to lower the fold nodes: 198 to 212 mV at ss_cold, 2 mV more at ss_hot,
noise 23.5 uV. Attempt 3, a local cascode gate that squeezes the sources to 0.11 V: 201 mV at ss_hot but
57 dB, a weaker OTA (as OTA2's attempt 1). At 1.08 V a PMOS source at vbp's density needs 0.24 V and its
cascode 0.14 V above the output, against 0.28 V available; meeting the row needs a lower-density vbp
with vbpc about 0.05 V nearer vdd, whose noise cost attempt 1 shows. Not taken; the row stays pending
with its best figure.

Attempt 4, on the chopped circuit, schematic only (scratch copies of bias, ota1, integ1 and the ota1_ac
and noise decks; `signoff sim ... --schematic` at the four corners, 23:11 to 23:20 on 2026-12-21, runs
SW0 to SWE). The base reads 125.3 mV at ss_hot, 63.2 dB there and a thermal noise of 21.03 uV at
ff_hot on the schematic (21.12 uV with flicker), against 16.21 uV extracted (C8). Three changes, one
after another: (A) the vbpc replica's triode device w = 4u to 12u, so the cascodes' sources sit nearer
vdd: 189.6 mV, but 56.2 dB, the sources squeezed; (B) the PMOS sources at 0.125 uA/um from a reference
of their own (w = 240u l = 2u in 16 fingers under a 5 uA diode of w = 40u, a sixth bias branch): 195.8 mV,
60.9 dB worst (ff_hot); (C) B with the triode device at w = 24u: 209.9 mV at ss_hot and 213.7 mV at
ss_cold, so the row is met at every corner, with 58.0 dB worst (ss_hot; the gain row's limit is 55 dB,
the plan's target 62), UGF 31.0 MHz at ss_hot as the base and PM 81.9 deg worst (ff_hot), OTA1
2.5 uA more at ss_hot plus the 5 uA branch, and the thermal noise 22.13 uV at ff_hot (22.21 uV with
flicker, against 23 uV), 1.1 uV over the base's schematic figure. (E) C with the sources at 0.25 uA/um:
209.3 mV, 56.3 dB, 21.49 uV. So the row can be met, at about 5 dB of gain at ss_hot (63.2 to 58.0 dB on
the schematic) and some noise; taking C means a new bias output for OTA1, its PMOS sources redrawn eight
times wider, and every OTA1 and loop row run again extracted.
Not taken in this change: the next step for ota1_swing.

**19. The loop fit read y inside the comparator's kickback.** The first loop fit read y as the
comparator clock crossed 50 %. Within 0.3 ns of that instant y moves by up to 7 mV and its common mode by
-46 mV (tt), and the ratios came out 8.52 and 17.24 with 1.4 mV rms of residual. Fix: the coefficients
are fitted on the values held as ck falls (ratios 8.000 and 16.000), and the decisions are judged as
the comparator clock passes 20 % of vdd, before the kickback. dc_post.py now reads y at the same instant
(it read y 1 ns after ck fell).

**20. Wrong decisions at reltol 1e-3: the solver's steps in the regeneration.** The loop bench at
reltol 1e-3 decided +2.8 mV as 0 (tt) and +1.9 mV at ss_cold; at 1e-4 the same cycles were right. A
scratch comparator deck on the real adder and clock generator (06:04 to 06:50) found the smallest input
decided right: 1.48 mV at 1e-3 (wrong at 0.89 and 0.95 mV), 0.49 mV at 1e-4. A tighter truncation
bound (trtol 0.7) fixed it at the cost of 1e-4; twelve bench breakpoints 50 ps apart around the
comparator clock's edge fixed it for 7 % more time, but their timing must be set per corner. The loop
and dc decks keep reltol 1e-4.

**21. Stalls at reltol 1e-3 at the DAC edges (not found).** On the chopped circuit, 60-cycle copies of
the dc deck at reltol 1e-3 stalled at din = -0.5 (2.94 us) and 0 (14.27 us) and ran through at +0.5 and
-0.25 (06:04 to 06:50). Each stall is 14.8 ns after ck falls, 0.2 ns before p2d crosses mid-rail, where
p2d, the DAC drivers, the chopper divider's master latch, the comparator clock's fall and the SR latch all
switch within 0.5 ns; it is deterministic (the same instant and counts with itl4 = 100), and no analog
node is overloaded there (OTA1's fold nodes at 0.29 V, OTA2's at 0.27 V). The node named, vrefp, is the
first free node in the equation order, as ibias was before the references gained their source
resistance. The planted offset fault's reruns stall the same way, as p2 falls, in about one ss_cold
sample in three at 1e-3; no clean sample stopped in eight. The cause is not found; the dc, power and
loop decks run at 1e-4. Later traced (Simulation time, the run-cost issue): a Newton retry from a
rejected solution, with no voltage limiting in the PSP model, runs to kilovolts and NaN; three attempts
on the circuit did not remove it. In the clean-clone CI run C5 the same stall voided one clean offset sample
(ss_cold sample 11, 14.07 us, reltol 1e-3), so offset_mismatch and its planted fault are pending.

**22. The loop bench had no operating point at ss_cold.** As failure 9: the search ended in NaN on every
node. Fix: the loop deck starts from power-up with rst high for four cycles, as the settle and offset
decks do.

**23. The chopper divider's latch flipped in one solver step (ff_hot).** The integ1 configuration's run
(signoff run signoff/integ1.toml, 07:08 to 07:23) read integ1_settling 35.6 % at ff_hot. The stretched
run of the settle bench (phase 2 held for 10 T) showed the chopper swapping 1 ns before p2 fell and
again at p2d: the static master-slave latch had landed in its other state in one 0.33 ns step
(every latch node flipped between two time points, no input moved; hand run of the same deck, 07:31).
A latch node of minimum devices swings about 2.6 fC, under ngspice's charge tolerance chgtol of 10 fC, so
the truncation-error check never saw the jump. Fix: 20 fF MIM capacitors on the latch's four state
nodes (26 fC swing). The same deck then read 0.0168 % (07:41).

**24. Floating dummy capacitors made the AC benches' operating point singular.** With sc1 extracted,
ota1_ac's .op stopped on "singular matrix: check node xsc1.net_11_4_112_6_m5", a dummy unit's shorted
plates, fell back to a transient operating point and read 47.6 dB at tt (signoff sim ota1_ac, 07:44).
The transient benches start from power-up and never showed it. Fix: the dummy ring is tied to vss by
TopMetal1 straps; ota1_ac then read 67.27 dB (07:52).

**25. OTA1's first layout (helper runs, 06:46 to 07:49).** Contacts of an l = 0.375 um gate were off the
5 nm grid (centred at l/2; now rounded). P+ regions of the long source units were more than 20 um from an
ntap (LU.a; an ntap every two to four units). Full-length Metal3 tracks put the chopper clock ch beside
g2 (22.8 fF against 1 fF for ch to g1); the tracks now end at their last riser, with the clocks between
the supply tracks (0.3 fF). With the input chopper's switches side by side each gate riser sat beside the
next switch's clock riser, which gave 1.00 mV of extracted offset at ss_cold against 0.34 mV on the
schematic; a vss tap between the switches brought it to 0.43 mV. Mirroring the track order still left
the fold nodes at 81.6 and 92.9 fF; both nets of each pair on adjacent tracks between quiet ones gave 85
and 86 fF.

## Changes to the plan

- **Adder timing.** The plan drives the adder's bottom plates by p1d. When p1d falls the network floats,
  top and bottom, just as the comparator evaluates, and the switches' charge kicked y by 12 mV
  differential for a 15 mV signal (38 mV common mode). The bottom plates are now driven by p2db: they
  stay on u, x1, x2 through phase 1, the decision and the gap, and go to vcm with p2d.
- **Reset.** As failure 5: outputs tied to vcm, CMFB control node preset to vbn (now inside sccmfb, which
  takes rst).
- **Bias.** vbn is the CMFB reference level of both OTAs; OTA1 does not use vbnc (its boosters set the
  fold nodes). vcmi comes out at 0.33 V (tt), 0.39 V (ss_cold), 0.35 V (ss_hot), 0.27 V (ff_hot).
- **Comparator clock.** cmpclk = NOR(ck, p1d delayed, p2d): it evaluates from 1.3 to 2.2 ns after p1d
  falls (failure 12) until p2d rises, so the comparator precharges while p2 holds the adder's top plates
  at vcm.
- **Clock gap.** The gap is 5.7 ns (ff_hot) to 9.1 ns (ss_hot), set by long-channel delay stages that vary
  little over corners; the plan's 3 ns at ff_hot is not needed.
- **Input common mode.** The input must be driven balanced about vcm: Cs1 samples against vcmi and is
  returned against references whose common mode is vcm, so the virtual grounds sit at
  vcmi + vcm - (input common mode). The allowed input common mode is vcm +- 50 mV (README), and the
  settling row is run at both edges at ss_cold (row settling_input_cm).
- **Offset bench.** k1 is measured in the same run (a second 16-cycle window with 40 mV input) rather than
  read from the netlist, so the offset is referred through the circuit's own gain.
- **Noise floor.** Cs1 for the kT/C floor is measured from the phase-1 input admittance at 1 kHz; it
  includes the bottom plate's parasitics (1.11 pF against 1.00 pF drawn), so the floor is a little low.
- **OTA1's currents.** Each sink carries more than the tail (55 against 50 uA; folding branches 30 uA),
  so that a fully switched pair never starves a fold node (failure 14). OTA1 draws about 140 uW at tt
  against the plan's 100 uW target; the power row is checked by the power bench.
- **OTA1's load.** A 0.3 pF differential capacitor between OTA1's outputs sets the sampled noise
  (failure 13); the UGF falls to 33.5 to 45 MHz, above the plan's 30 MHz target.

- **Chopper.** OTA1 is chopper-stabilised at fs/2 (design review F1): NMOS input switches (w=4u l=0.3u)
  and transmission-gate output switches (8u/16u, 1.7 kOhm at 0.6 V at ss_cold); the divide-by-two swaps
  at p2d falling and is held by rst with ch high (review C1); the load capacitor and the CMFB's sense
  capacitors sit across x1, outside the output switches (review C2). The in-band flicker that reaches the
  input falls from 34.7 to 35.6 uV unchopped to 2.2 to 2.8 uV (noise bench, flicker_uv;
  1.9 to 2.4 uV with sc1 on its schematic). The noise bench
  folds the virtual grounds' excess density at k fs/2 (k = 1, 3, 5, 7) into the band with unit weight,
  since the charge is sampled once a cycle and multiplied by (-1)^n; the continuous-time weighting
  (2/(k pi))^2 is printed beside it as flicker_cw_uv (1.0 to 1.2 uV).
- **CMFB as its own cell.** The switched-capacitor CMFB is cells/sccmfb.sp, placed by integ1 and integ2
  on x1 and x2; the OTAs take its output on a port cmg, so the common-mode benches break the loop in the
  bench and no 0 V source stays in a product cell.
- **OTA2.** A 10 uA tail under 15 uA sinks (failure 15) and uncascoded L = 6u PMOS loads from a local
  reference (failure 16); it draws 34.5 uA at tt (41.4 uW against the plan's 40 uW).
- **Bench sources.** The references and vcm come through 50 Ohm, rst through 1 kOhm with a 1 ns edge, ck
  through 50 Ohm with 0.5 ns edges and each input through 100 Ohm (benches/supplies.sp and
  benches/modulator.sp); the fixtures take rstb and the DAC data's complement from the product's
  inverter (cells/inv.sp).
- **Comparator bench.** benches/comp.sp drives the real adder from the real clock generator (inputs
  through 100 Ohm, x1 and x2 through 2 kOhm with 0.5 pF); the worst 1 mV decision moved from 0.88 to
  0.96 ns and the worst margin from 0.94 to 0.86 ns (ss_cold).
- **Loop bench.** benches/loop.sp runs the whole modulator for 48 cycles under an input ramp from -0.5 to
  +0.5 of full scale; benches/loop_post.py fits k1 (with a term at fs/2 and a constant), k2 and the
  adder's ratios w1/wu and w2/wu, refuses a fit whose condition number exceeds 10, and checks each
  decision outside a 1 mV dead band (the comparator bench decides 1 mV right at every corner).
- **dc window.** The dc deck averages cycles 11 to 210 (a 10-cycle start-up window), and dc_post.py judges
  y at the comparator clock's edge.

## Layout

sc1 (layout/sc1.py) is drawn: 40 Cs1/Ci1 units of 250 fF in a common-centroid array (each of the four
kinds point-symmetric about the centre) inside a ring of 30 dummies tied to vss, routed on Metal4 lanes
between the rows with TopMetal1 and Metal5 stubs, and a row of its 22 switches under Metal3 tracks. It is
about 180 um square (32,561 um^2), clean in the kit's DRC deck and matched in LVS (signoff run
signoff/integ1.toml), and every row that uses sc1 runs on its extracted netlist. Extraction moved OTA1's
UGF from 30.8 to 24.7 MHz at ss_hot (limit 20) and the noise bench's measured Cs1 path from 1.1 to
1.3 to 1.4 pF (bottom-plate wiring and switch junctions; run C5). OTA1 (layout/ota1.py) was drawn first
with one extracted transistor a finger (176 against the schematic's 29, about 40 % more time in each
whole-modulator run), and is now redrawn in wide fingers (below), with which it is in both sign-off
configurations: every ota1 row runs on its extracted netlist.

**OTA1 redrawn in wide fingers (layout/ota1.py, 11:50 to 12:40).** Two rows about one channel of 33
Metal3 tracks (the first cut's order): the NMOS hang from it with gate, source and drain contacted at
their top, the PMOS stand on it contacted at their bottom, with full-height tap columns every few units
(LU.a, LU.b). Input pair 2 x 16 um a side in ABBA between 16 um shorted dummies in its own ts well, the
four input switches under it with vss taps between them, tail 4 x 12.5 um, sources 2 x 15 um a side ABBA,
PMOS cascodes 8 x 15 um a side ABBA x 4, NMOS cascodes 2 x 15 um a side ABBA, sinks 6 x 9.17 um a side
(ABBA x 3) over two five-finger units of 2.75 um a side (ABBA), boosters, loads and the output TGs single
fingers; 241 x 70 um, 82 MOS instances extracted. Since commit 8641af8 a tap column stands on both sides
of each 22 um five-finger unit as well, so that every part of every diffusion lies within 20 um of a tap
(design review G1), and the cell is 247 x 70 um. The schematic's ng now equals the drawn fingers and
its wire estimates are gone. Two model facts set the finger widths, from diode sweeps at fixed current
density (signoff sim on scratch decks, 11:49 to 12:05):
- The kit's PMOS need a steeply higher |Vgs| above 15 um a finger: at l = 0.5u, +4 mV at 15 um, +33 mV
  at 20 um, +125 mV at 30 um against 5 um fingers (tt; l = 2u: +5, +17, +87 mV). The 30 um cascode
  fingers first proposed would have pushed s1/s2 into the sources' triode region; no PMOS finger here
  is wider than 16 um (the pair: +8 mV against its former 4 um fingers).
- The NMOS carry smoothly more current per um as fingers widen (l = 1u: Vgs 40 mV lower at 27.5 um than at
  5 um, tt). Sinks of 2 fingers a side (27.5 and 13.75 um, 58 instances in all) ran 25 to 52 % above
  bias's vbn replica (5 and 2.5 um fingers), so the CMFB held cmg 42 to 49 mV under vbn, that is the
  output common mode as far under vcm (ota1_ac on that layout, 11:53 to 11:56): the settle bench then read
  0.151 % at tt (limit 0.1) and start_cm 16.4 mV (limit 10; 12:10), and the schematic with its common
  mode 45 mV low lost 27 % of its ss_hot swing (123.6 to 89.6 mV). 6 over 10 fingers a side keep the
  sinks within 6 mV of the replica; with the 3 to 4 % that the wider tail and source fingers lose, cmg sits
  10 to 11 mV under the first cut's schematic (the new schematic, ng as drawn, reads the same cm_err).

| bench, hand runs on build/scratch.toml (perf/speed.toml with ota1's layout and four benches), sc1 extracted | first cut's schematic, 11:56 to 12:31 | redrawn, extracted, 12:14 to 12:37 |
|---|---|---|
| ota1_ac ss_hot: gain, UGF, PM, cm_err | 63.17 dB, 24.68 MHz, 88.7 deg, -0.4 mV | 63.17 dB, 22.80 MHz, 87.6 deg, -11.6 mV |
| ota1_ac ff_hot | 61.97 dB, 31.54 MHz, 84.0 deg, +2.3 mV | 62.31 dB, 28.97 MHz, 83.1 deg, -9.1 mV |
| ota1_cm, worst of four corners | 93.2 deg (ff_hot) | 93.4 deg (ff_hot) |
| noise ff_hot, 85 C: vin_uv, total_uv | 16.76, 16.91 uV | 16.21, 16.37 uV |
| settle ss_cold, tt: error, start_cm | 0.0137 %, 2.9 mV; 0.0140 %, 0.4 mV | 0.0108 %, 6.4 mV; 0.0115 %, 1.3 mV |
| settle ss_cold at icm -50 and +50 mV | | 0.0374 %, 0.0127 % |
| settle ss_hot, ff_hot | 0.0152 %, 0.1 mV; 0.0950 %, 4.5 mV | 0.0070 %, 1.3 mV; 0.0850 %, 2.2 mV |

The UGF falls by 7 to 8 % (wiring, and the tail's 3 % less current); every ota1 row holds. DRC: the kit's
deck by hand in one thread (run_drc.py --mp=1 --no_density, main and maximal sets, LU.a included), no
violation (12:34:01 to 12:34:39). LVS: signoff extract build/scratch.toml ota1, match (12:34:42); 82 MOS
instances in build/extracted/ota1.spice (46 NMOS, 36 PMOS) against 176 before. Short of the 50 aimed
at: fewer would take PMOS fingers past 16 um or sink fingers past the replica's density. The speed deck
(30 cycles at tt, din = 0, one run on each circuit, the three at once at a load of 9 to 15, 12:37 to 12:49)
took 15.6 s a cycle with OTA1 on the first cut's schematic, 17.5 s on this layout and 23.1 s on the first
cut's layout, each at about 19,200 accepted points.

integ1 (layout/integ1.py) is drawn, 251 x 325 um (267 x 323 um since commit 8641af8): sccmfb, ota1 and
sc1 stacked from the bottom, read from their GDS and joined by straight Metal3 stubs to Metal4 columns in a channel on their left. The script finds
each part's pins by their labels (and stops where a stub would pass another net's Metal3), so a redrawn
ota1 drops in. vgp/vgn and outp/outn each run on two columns between vss shields, with one Metal3/Metal5
twist in a gap between the parts where that evens the lengths: 122.1 um for each of vgp and vgn, 179.1 um
for each of outp and outn. sccmfb (layout/sccmfb.py, 57 x 35 um) has its MIMs in one row mirrored about the
centre (refresh, sense, sense, refresh), its switches and reset NMOS in a row under its tracks, and cmc's
track between vbn and vcm. Extracted wiring: vgp 228.1 fF and vgn 223.8 fF (sc1 alone 193.7 and 191.0),
outp 318.5 and outn 311.3 fF, cmc 23.3 fF in sccmfb against its 5 fF estimate. Runs: DRC zero errors on
integ1 (the kit's deck, one thread, 12:02 to 12:03) and on sccmfb (12:01); `signoff extract
signoff/integ1.toml integ1` matched (12:03). The lvs check of `signoff run signoff/integ1.toml --only lvs`
failed at first (12:03): the schematic held ideal elements, ota1.sp's ten wire estimates and sccmfb.sp's
cwcm. sccmfb's estimate moved to integ2 (23 fF, integ1's extracted figure), and ota1's went with its
redrawn layout. Settling on the
extracted integ1 with OTA1's first layout (`signoff sim signoff/integ1.toml settle --samples 0 -j 1`): 0.0920 % at ff_hot
(integration phase; 0.0073 % at the sampling phase's end), against 0.095 % on the schematic (C5), and
0.0092 % at ss_cold (12:02 to 12:10); 0.0150 % at tt and 0.0105 % at ss_hot (12:15 to 12:23). Without the filterforward configuration's solver options (gear, reltol 1e-3) the
ff_hot run stopped at 3.13 us, "timestep too small" at vrefp (11:57).

**Parallel fingers merged (design review N5; layout/merge_fingers.py, runs of 2026-12-22).** Magic
writes one transistor a finger: 82 in ota1 against the schematic's 29, and 28 in sc1 against 22 (its six
12 um TG PMOS are two-finger PCells). `make layout` now takes Magic's netlists of both leaves (through
layout/extract.toml) and merge_fingers.py writes build/merged/ota1.spice and sc1.spice, where fingers
with the same model, gate, bulk, pair of diffusion nets in either order and every parameter but the
junctions are one instance: 30 in ota1 (the schematic's 29 and the pair's two shorted dummies, which LVS
drops) and 22 in sc1; capacitors and every other line are kept as Magic wrote them. Every configuration
that simulates ota1 or sc1 extracted points its [[cell]] at these with `extracted`. The whole-modulator
deck holds 345 PSP instances instead of 403.

**31. Fingers merged with ng moved the extracted OTA1 by 0.5 % (kit).** The plan was one instance of
w = n w_f and ng = n. The kit's models give the outer fringe capacitance per finger as cfrw = 2e-16/ng
(NMOS) and 1e-16/ng (PMOS) F/um (sg13g2_moslv_parm.lib), so an instance of ng fingers carries one
finger's fringe, not n. The sinks' ten 2.75 um fingers at tt showed 23.16 fF at the drain and 854.1 fF at
the gate, one instance with ng = 10 18.22 and 844.2 fF (hand decks under the run folder, 06:22 to 06:28),
and ota1_ac read a UGF of 29.015 MHz and a PM of 88.16 deg at tt against 28.873 MHz and 87.86 deg
unmerged (22.911 against 22.801 MHz at ss_hot; signoff sim on a scratch configuration, 06:39 to 06:40).
Fix: one instance of m = n copies of the finger as drawn (w per finger, so failure 1's current density
holds), each with the fingers' mean as, ad, ps and pd. PSP multiplies every finger quantity by m, and its
junction charge is linear in area and perimeter at one voltage, so the sum is kept; the same hand deck
then read the fingers' figures to every printed digit. A finger written source-first gives its ad to the
net on the merged instance's source side. A finger given as = 0 (the second shorted dummy of the pair,
whose diffusion Magic gave to the first) is counted with the four values the kit computes for it, which
is what the unmerged netlist simulated.

**32. `signoff extract` needs the netlist it is to feed.** With `extracted` on ota1, `signoff extract
signoff/filterforward.toml ota1` stopped with "there is no file build/merged/ota1.spice" (06:24). Fix:
layout/extract.toml, the drawn leaves without `extracted`, whose Magic netlist is the sign-off
configuration's, byte for byte. `signoff extract` also writes nothing and exits 1 where a layout does not
match; `make layout` then goes on without that leaf's merged netlist, so that signoff's lvs judges the
mismatch and every simulation of the leaf fails for the missing file. On a copy patched with
tests/faults/sc1_lane_typo.patch, `make layout` and `signoff run signoff/integ1.toml --only lvs` failed lvs
for sc1 and integ1 on the joined top plates (06:58), as the planted fault asks.

Merged against unmerged (`signoff sim signoff/filterforward.toml BENCH --corner C --samples 0 -j 1`
beside the same on a scratch copy of the configuration without `extracted`, two at once, 06:30 to 06:38;
sc1 and ota1 extracted, the other blocks schematics):

| bench, corner | merged | unmerged |
|---|---|---|
| ota1_ac tt: gain, UGF, PM, swing, cm_err | 67.263 dB, 28.873 MHz, 87.855 deg, 241.15 mV, -11.688 mV | the same |
| ota1_ac ss_hot | 63.169 dB, 22.801 MHz, 87.562 deg, 125.29 mV, -11.64 mV | the same, swing 125.28 mV |
| ota1_cm tt, ss_hot | 95.735 deg, 104.36 deg | the same |
| noise tt, ss_hot (85 C): vin_uv, total_uv | 14.982, 15.178; 14.785, 15.063 uV | the same |
| settle tt: error_pct, start_cm_mv | 0.011464 %, 1.299 mV | 0.011713 %, 1.2937 mV |
| settle tt at icm -50 mV, +50 mV | 0.010961 %, 0.011968 % | 0.011459 %, 0.011968 % |

Every figure of the three AC benches is the same to the printed digit but the ss_hot swing, whose
half-gain points lie within 1.6 uV of each other (vhi, vlo in the logs; 125.286 against 125.285 mV, 8
parts in 1e6). The settle deck hands its measures from one transient to the next as six-digit strings, so its error
moves in steps of 1 uV of the 401 mV step (0.00025 %). From the full-precision measures in its logs the
integration-phase error is 46.2 uV in both at icm 0 and 48.2 uV in both at +50 mV; at -50 mV it is 44.2
against 46.4 uV, and the unmerged netlist with its instance lines in reverse order gives 44.2 uV and the
merged figure 0.010961 % (06:39 to 06:45): the step history at reltol 1e-3. At reltol 1e-4 (scratch
configurations, 06:45 to 06:56) the three read 50.2, 48.6 and 51.8 uV merged and 50.2, 48.5 and 51.8 uV
unmerged, and start_cm 1.128 against 1.127 mV (1.299 against 1.294 mV at 1e-3). The sampling-phase
error, 0.0058 % at 1e-3 and 0.0006 % at 1e-4 in both, is mostly the solver's at 1e-3. `signoff run signoff/integ1.toml --only lvs,pex` on the merged netlists (06:45:36 to 06:45:38):
lvs and pex pass, ota1 30 devices and 13 ports, sc1 62 devices and 24 ports, integ1 113 devices.

Speed: `make speed RUNS=1` in two scratch clones at once, this branch and cb0b10c (06:59 to 07:03, the
machine's load under 1 before): 6.12 s a cycle merged against 7.41 s unmerged, 17 % less, at 19,292 and
8,047 accepted and rejected points against 19,110 and 7,971 and 102,434 iterations against 101,657 (1.79
against 2.19 ms an iteration). The settle runs above took 271 against 322 s at 1e-3 and 523 against 634 s
at 1e-4. Mismatch is not the same draw by draw: the kit gives an instance of m copies one threshold and
mobility draw with the spread of m independent fingers, but also one width and length draw (4 and 2 nm)
for all copies instead of one each, slightly pessimistic; offset_mismatch was not run again. integ1's own
flat netlist, which its settle bench in signoff/integ1.toml simulates, is merged the same way (127
fingers as 69 instances, commit 49f0d80; lvs and pex pass).

The model's sndr at ss_hot moved from 82.14 to 81.44 dB with the merged netlists (the clean-clone run C11
against the model bench at ss_hot on commit e7504db, run M5, 16:48 to 16:50), the worst corner moving
from ff_hot (81.65 dB) to ss_hot. Every parameter the model takes was the same but OTA1's half-gain swing
at ss_hot, 125.286 against 125.285 mV, and with it the fall exponent of its gain curve (5.45003 against
5.44998). So a change of one part in 1e5 in one parameter changes the model's bitstream and its in-band
noise (24.02 against 22.16 uV in the bench's one 2^18-cycle record): a spread of the single record, as
failure 26 saw between the quarters of a record (81.4 to 83.0 dB), not a change of the circuit. The row
keeps 3.4 dB of margin.


## Simulation time (design review R7, F6, C4)

The benchmark is `make speed`: 30 cycles of the dc deck's circuit at tt, several copies at once, printing
seconds a cycle, accepted and rejected time points and Newton iterations from ngspice's rusage.

| run | circuit, tolerance | load | s a cycle | points a cycle (accepted / rejected) | iterations a point |
|---|---|---|---|---|---|
| make speed RUNS=2, 05:05 to 05:10 | first cut, 1e-4 | two copies beside three helpers' runs | 9.0 to 9.8 | 590 / 240 | 3.8 |
| hand copy, 60 cycles, 05:10 to 05:14 | first cut, 1e-3 | about 13 processes on 8 cores | 4.35 | 229 / 90 | 4.7 |
| hand copies, 20 to 60 cycles, 06:04 to 06:50 | chopped circuit, 1e-3 | load 4 to 6 | 8.5 to 9.05 | 243 / 94 | 7.4 |
| signoff sim dc, three inputs at once, 07:02 to 07:59 | chopped circuit, 1e-4, 210 cycles | about 8 to 13 processes | 16 (56.8 min a run) | | |

The chopped circuit has 344 transistors against 281 (the clock generator alone 136) and needs about
twice the Newton iterations a point. Where the time goes at 1e-3, per cycle: the four clock edges and
their switch events take about 180 of the 243 accepted points (6 to 10 ns after ck rises: p2, p2d, the
DAC and the chopper swap, 45 points; 200 to 212 ns: the decision, p2, p2d and the DAC, 73 points); the
rest of the cycle runs at the 10 ns step limit. A 40 ns step limit saved 4 to 9 %, MIM capacitors in
place of the clock generator's MOS capacitors nothing measurable. The bar of 10 min for a 210-cycle run
with eight at once needs about 2.9 s a cycle; it is not met. At 1e-3 the runs stall at the DAC edges
(failure 21) and misjudge decisions under 1.5 mV (failure 20), so the dc, power and loop decks stay at
1e-4 and a dc run takes about 57 min among parallel runs. The twelve agreement runs of the model's issue
will not fit in CI until the stall's cause is found. In the clean-clone CI run C5 (started 08:06, eight
runs at once) each dc run took about an hour, each offset sample 5.2 min (tmax 2 ns) and each settle
sample about 4.5 min; the filterforward configuration alone needs about 800 core-minutes, 100 min on 8
cores and over 6 h on 2, past the 120 min limit there. The 2-core projection is the next issue's first
problem: the offset deck's 2 ns step limit (failure 21's stalls) doubles its cost, and the planted
offset fault repeats its 30 samples.

### Attempt 3 at the speed bar, and what the time is

Scratch copies of the speed deck, 12 cycles at tt, din = -0.5, eight copies at once (signoff sim on a
scratch configuration, 11:38 to 11:45):

| copy | settings | s a cycle | points a cycle (accepted / rejected) | iterations a tried point |
|---|---|---|---|---|
| a | gear, reltol 1e-4 (the dc deck's) | 18.6 | 655 / 274 | 3.7 |
| b | gear, reltol 1e-3 | 11.1 | 259 / 99 | 5.3 |
| e | b with itl4 = 50 | 11.1 | the same counts, to the point | |
| g | b with gmin = 1e-15 | 11.0 | 260 / 100 | 5.3 |
| h | b with abstol = 1e-10, vntol = 1e-5 | 10.5 | 258 / 98 | 5.0 |
| d | b with chgtol = 1e-16 | 20.6 | 779 / 318 | 3.4 |
| c | b with maxord = 1 (backward Euler) | 24.1 | 776 / 501 | 3.6 |
| f | b with method = trap | stalled at 4.11 us | | |

itl4 = 50 changing nothing to the point says that no time point ever needed ten Newton iterations: the
rejected points are the truncation-error test's, not failed iterations. perf on one copy of b alone (4.5
cycles, 12:00): 57.8 % of the time in the PSP model's code, 15.9 % in libm under it, 21.4 % in ngspice's
own (matrix and bookkeeping). The time is device evaluations: 344 PSP instances at about 12 us each, 5.3
iterations a tried point and about 360 tried points a cycle at 1e-3. The bar (2.9 s a cycle at eight at
once) needs about a quarter of that at 1e-3: half the instances (the clock generator holds 136 of 344)
and half the points times iterations; no solver setting found gives more than 5 %. The dc deck at 1e-3
with failure 20's twelve breakpoints at the decision stalled again at din = +0.5 after five cycles
(1.959 us, as p2 falls, "trouble with node vrefp"; signoff sim dc, 11:46 to 11:51), so reltol 1e-3 is not
safe for a 210-cycle run and the dc, power and loop decks stay at 1e-4. Three attempts are recorded: reltol
1e-3 (stalls, failure 21; decisions, failure 20), a 40 ns step limit and MIM capacitors in the clock
generator (4 to 9 %), and the solver settings above. The row stays unmet, pending: out of reach for this
circuit on this simulator without a leaner clock generator.

What CI runs was cut instead, no row changed: the offset deck takes k1 from 4 cycles of its known input
instead of 16 (28 cycles a run instead of 40), the settle deck's three runs stop about a tenth of a cycle
after their last measured phase end (run A after 9.6 cycles instead of 21; all three stop times are the
deck's .csparam values, and run S1, signoff sim settle at tt, 23:01 to 23:05, read C8's figures to the
last digit with them), and the planted offset fault
is judged on the project row offset_corners (four runs, no mismatch) instead of the 30 samples of
offset_mismatch.

The clean-clone CI run C6 (commit 616442c, OTA1 extracted, 12:51 to 14:40, 109 min) on this machine's 8
cores: each dc run about 72 min at reltol 1e-4 (OTA1's 82 extracted instances against 29 cost about
12 %), each settle sample 3.3 to 4.3 min and each offset sample about 4.5 min, five or six at once while
the dc runs held three cores; the settle and offset samples ended about 14:04, the loop runs (20 min
each) at 14:23, and the faults took the last 15 min, most of it the planted adder fault's four loop runs. The adder fault is now
judged on the adder bench (four runs of about 3 min), and the clean-clone run C7 of commit 97c6e6d (14:40 to 16:01, the machine otherwise
idle) took 80 min, faults 4 min, SIGNOFF OPEN for both configurations. That is nearly twice the
issue's 45 min (ci-time in signoff/pending); on 2 cores the
same work (about 740 core-minutes) would take about 6 h.

### Attempt 4: looser truncation tolerances

Most accepted points at reltol 1e-4 are set by the truncation test on small charges, where ngspice's
tolerance is reltol times the larger of the charge and chgtol (10 fC). Scratch copies of the speed deck,
12.5 cycles at tt, din = -0.5, five at once (signoff sim on a scratch configuration, 17:20 to 17:27),
compared with copy a at the ck edges:

| copy | settings | analysis time | points (accepted / rejected) | states against a |
|---|---|---|---|---|
| a | reltol 1e-4 (the dc deck's) | 161 s | 7781 / 3235 | |
| b | a with chgtol = 1e-13 | 96 s | 3406 / 1203 | bits equal, x1 and x2 within 0.04 mV |
| d | a with trtol = 20 | 117 s | 5285 / 2062 | bits equal, within 0.02 mV |
| e | reltol 3e-4 | 118 s | 5194 / 2060 | bits equal, within 0.02 mV |
| h | a with chgtol = 3e-13 | 82 s | 2027 / 621 | wrong decisions |
| c | a with chgtol = 1e-12 | 53 s | 1282 / 197 | wrong decisions |
| f, g, j | b with trtol 20, or reltol 2e-4 to 3e-4 | 78 to 88 s | | wrong decisions |

The wrong decisions have one cause, read on a 4.5-cycle copy of c with the comparator's nodes saved
(17:28): the solver crossed the StrongARM's whole discharge in one 1.5 ns step and then held both outputs
at 0.585 V for 5 ns with y = -15 mV, so the latch took whichever side the next kick gave. Gear's
backward differences damp a regenerating mode once a step is longer than its time constant, so a looser
charge tolerance turns the comparator's positive feedback into a stable numerical state. Copy b was the
only useful setting, and it failed in its own way: the loop deck with chgtol = 1e-13 gave the same
figures as C7 at ff_hot (k2 0.660 % against 0.670 %, 0 wrong decisions) in 8.8 min against 13.6, but at
ss_hot it stalled at 8.21 us, 9.4 ns after ck rose as p1 closed, with "trouble with node vrefp" (signoff
sim loop, 17:30 to 17:39), the stall of failure 21. So the stalls come with longer steps, not with the
Newton tolerance, and no tolerance setting is both safe and faster. The decks keep reltol 1e-4 and the
default chgtol; the speed bar stays unmet.

### Attempt 5: what fewer instances can give (analysis, no new circuit)

The dc deck's netlist as CI ran it (C8, tt, din = 0) holds 403 MOS instances, counted through its
subcircuits: clkgen 136, integ1 127 (ota1's extracted 82, sc1 28, sccmfb 17), integ2 49, the adder 28,
dacdrv 20, srlatch 16, bias 14, strongarm 11 and inv 2. The time follows the instance count: OTA1's
extracted netlist added 53 instances to the schematic's 29, about 15 % more, and cost about 12 % (C6,
above). A leaner clock generator, the step named in attempt 3, therefore cannot reach the bar: with no
clock generator at all the dc deck would run at most 1.5 times faster (267 of 403 instances), 12.3 s a
cycle at reltol 1e-4 and 7.3 s at 1e-3, against the 2.9 s the bar needs with eight runs at once. The rest
has to come from fewer time points or iterations, and attempts 3 and 4 found none that keeps the
comparator's decisions right (failure 20) and the runs from stalling (failure 21). The speed bar stays
unmet, out of reach for this circuit on ngspice with the kit's PSP model; its pending row says so.

The same numbers bound CI. Its three dc runs at tt take 51 to 73 min each (K1, C7, C8; 56 min in C9 on
an otherwise idle machine), and signoff runs the planted faults (8.5 min in C9 and 11 min in C8, the
model bench's four corners among them) after the specification's rows, so a CI run on 8 cores takes at
least about 60 min whatever else is cut: over the model issue's 60 min and the corners issue's 45 min.
With the twelve agreement runs it would carry fifteen runs of 51 to 73 min, at least 1.6 h of all 8 cores. ci-time stays pending with this
bound; what can still shrink is the rest (settle and offset, 332 core-minutes in C8).

### What CI runs now

(Until the run-cost issue; the agree bench has run in CI since, below.)

The model's issue adds twelve agreement runs, each a 210-cycle dc run of about an hour among others (run
K1's took 51 min each, six at once). Beside the 580 core-minutes that C7 needed they would take CI to
about 160 min on 8 cores, past its time limit, so the agree bench stands in perf/agree.toml (`make
agree`) and model_agreement and dc_error_corners are pending in CI, with their figures from runs K1 and
A1. CI gains the model bench (about 1.5 min a corner alone, 3 min among others), its planted fault at
four corners, the decimator's bench and fault (under a minute each) and the flow (6 min on 2 cores),
about 40 core-minutes. The clean-clone CI run C8 (commit f76b63b, 19:30 to 21:14) took 104 min on 8
cores: dc runs of up to 73 min, settle 173 and offset 159 core-minutes, loop 61, the model 15, the flow
9 min on 2 cores, and the faults 11 min (four runs of the model bench among them); about 720
core-minutes, so about 6 h on 2 cores, against 120 min. Its per-run times were 10 to 18 % longer than
C7's on the same decks. The clean-clone CI run C9 (commit 39680a5, 23:23 to 00:42, the machine otherwise
idle) took 80 min: the dc runs 56 min, settle and offset until 00:21, the loop runs until 00:34 and the
faults 8.5 min, with every figure of C8 unchanged to the last digit but no_overload (failure 28). C10
(commit e7504db, 00:47 to 02:01 on 2026-12-22, idle) took 74 min with every figure of C9 unchanged: the
dc runs 53 min, the faults 7 min.

### The run-cost issue: a clock generator for the simulator, the stalls, merged fingers

Runs of 2026-12-22 from 03:00 to 07:20 were made in the helpers' and the lead's scratch folders, which
were not kept; their figures are as recorded at the time. Runs from 14:55 are in the lead's run folder.

**Attempt 6 at the speed bar: an RC-delay clock generator (not taken).** A helper redesigned clkgen for
the simulator: each phase a gate of ck and one of three delayed copies of it, the delays an rppd resistor
into a MIM capacitor in place of gap2's long-channel stages, so that each phase is two or three stages
from ck. On its own it met what the issue asks of a generator: comp_deadline, comp_decision and
comp_errors at the four corners (decision 0.36 to 0.96 ns, gap 5.93 ns at ff_hot to 10.51 ns at
ss_cold, deadline margin at least 1.307 ns, no wrong decision) and at the nine crossings (margin at least
1.238 ns, no wrong decision); p1 before p1d by 0.95 to 1.92 ns and p2 before p2d by 1.11 to 2.23 ns; the
chopper dividing by two and swapping 1.5 to 4.5 ns after p2 falls, after p2d; 8 to 11 uA from vdd (the
present generator 9.8 uA at tt). Speed, side by side: the speed deck for 30 cycles at tt, reltol 1e-4,
merged netlists, took 110.9 s against the present generator's 168.0 s (13,978 / 5,179 points and 77,331
iterations against 19,287 / 8,012 and 101,651), 1.51 times faster; 20 cycles at reltol 1e-3, three at
once, took 60.8 s against 76.8 s, with ideal pulses for the phases 35.0 s, so 1.74 times the ideal-pulse
time against the issue's target of 1.3. It was not taken: at reltol 1e-3 seven of eight 60.5-cycle copies
of the speed deck stalled (the present generator: one of five), and the settle deck stalled at ss_cold
(both at icm 0 and at -50 mV, about 3 us) where the present generator runs through. A generator that
makes the solver stall more often cannot serve the 1e-3 decks, and at 1e-4 it would have had every
settle, offset, loop and dc row run again on a circuit whose stall rate is seven in eight at 1e-3. The
clock generator stays as built; its target of 1.3 times the ideal-pulse time is not met.

**Where the solution fails at reltol 1e-3 (failure 21, its mechanism).** Four tools were used:
`set ngdebug`; a floating-point trap wrapper around ngspice; perf/newton_watch.c (`make watch`), which
patches the PSP model's OSDI evaluation and counts the time points whose Newton iterates put any node
beyond +-5 V or at NaN; and single-device decks.
- The operating point's NaN is not the stall. Its first Newton iteration starts from all zeros, where
  PSP's internal noise node (NOI, swign = 1) of an off device has a conductance of nearly zero, so the
  matrix is singular there; gmin stepping cures it, and `noopiter` avoids it. A single PSP device at
  +-1000 V on every terminal evaluates finite.
- The stall, traced with the trap wrapper on the ss_hot, din = +0.5 copy (reltol 1e-3, stopped at
  13.8891 us): the point at 13889.060 ns is accepted; the next, a 0.46 ns step across p2d's rise,
  cmpclk's fall, the DAC drivers, the SR latch, the divider's enables and the adder's plates all at once,
  needs 27 Newton iterations whose iterates leave the rails by volts, converges, and is rejected by the
  truncation test. ngspice retries a shorter step starting from that rejected solution: the OSDI models
  read the previous iterate with no predictor and no voltage limiting, so the first retry's iterates
  run to -8.56 kV on one node and -5.1 kV on a DAC driver's internal node, then 1e28 and 1e93 V and
  NaN in 1083 of 1526 unknowns. Every later retry, down to a step of 1.25e-20 s, starts from that NaN
  vector, and ngspice stops with "timestep too small" at vrefp, the first unknown not pinned by a
  source. No floating-point exception is raised inside PSP before its inputs are already kilovolts; the
  kit's PSP has swigate, swgidl and swimpact set, whose currents grow without bound there.
- How often iterates leave the rails (make watch's counts, the speed deck at ss_hot, din = +0.5, 20.5
  cycles, reltol 1e-3): 178 time points with the present generator (1,668 rejected points, 87 s), 2 with
  ideal phase pulses (371 rejected, 26 s), 231 with the RC-delay generator (50 s). The wild nodes are the
  comparator's internals, the SR latch, the DAC drivers' stacks and the clock generator's stack nodes.

So the trap is a Newton iteration on the full switching event, started from a rejected solution with no
limiting in the model. Three attempts on the circuit to keep the iterates on the rails, each on the
RC-delay generator, counted by make watch as above:
1. ideal pulses for cmpclk alone: 165 wild points against 231;
2. a slower cmpclk edge: 112 wild points, and the run still stalled;
3. 2 fF of wiring capacitance on every internal node of the StrongARM, the SR latch and the DAC
   drivers: 195 wild points.
None removed the trap, and no circuit of the modulator's own is found whose switching event keeps a
limitless model's Newton iterates bounded; the cure needs voltage limiting in the model or a predictor in
the simulator, neither of which this project may change. As the issue allows after three attempts, the
dc, power and loop decks keep reltol 1e-4 (and the offset deck moves to it, failure 33).

**33. The offset deck stalled at ss_hot with the reference pins' capacitance.** The CI run of the
previous stop (2026-12-22, failed after 2,084 s) failed its spec stage, and the planted sc1 fault could
catch nothing: offset_corners had no value. `signoff sim offset` at the four corners (run O1, 14:56 to
15:00) stopped at ss_hot with "timestep too small" at vrefp, 1.962 us, as p2 fell at the start of cycle
5, once the bench's reference pins carried 1 pF of pad, ESD and package (design review N6). The same
run at reltol 1e-4 (run O2, by hand from O1's folder, 15:09 to 15:12, 153 s alone) read 1.006 mV and a
start common mode of 1.06 mV. Fix: the offset deck runs at reltol 1e-4 as the dc deck does (failure
21's trap; the settle deck at 1e-3 ran through at every corner in run T1, 15:01 to 15:05, with C10's
figures: 0.084999 % at ff_hot).

**34. The dc deck had no operating point at ss_cold.** In the clean-clone CI run C11, the first with
the agree bench in CI, the three ss_cold runs stopped in under a minute: gmin and source stepping and the
transient operating point all failed, "timestep too small; initial timepoint" at vrefp. The same deck
cut to 2 ns (run P1, by hand from C11's folder, 16:00 to 16:02) failed the same way as built and found
its operating point by dynamic gmin stepping with the three 1 pF pin capacitors of design review N6
taken out, so the pins' capacitance is what moved the search into failure 9's NaN. K1's runs at ss_cold
(without them) had found it. Fix: the dc deck starts from power-up (uic) with rst high for four cycles,
as the loop, settle and offset decks do (failures 9 and 22); the window still starts at cycle 11.

**The agree bench in CI.** With the merged netlists a 210-cycle dc run at tt took 21 min among eight
runs at once (run D1, `signoff sim dc` at tt, 15:00 to 15:22; 51 to 73 min in C7 to C10), so the agree
bench moved from perf/agree.toml into signoff/filterforward.toml, as the run-cost issue allows once CI
with it stays within 75 min on 8 cores. It makes the twelve transistor runs of model_agreement,
dc_error (tt) and dc_error_corners, and dc_decisions now reads its runs at every corner; the dc bench and
its project row dc_error_tt left CI with it, and `make sim` runs the agree bench at tt. The first
clean-clone run with it, C11 (commit bc7516e, 15:25 to 16:43), lost its three ss_cold runs to
failure 34; C12 (commit 723e415, `bash .ci/run` on a clean clone with an empty HOME, 16:48:31 to
18:03:02, the machine otherwise idle but for one model-bench run of 2 min) took 74.5 min and gave
SIGNOFF OPEN for both configurations: every row met but ota1_swing (125.286 mV at ss_hot) and
integ1_settling (fixture undrawn), the stretch rows as before, and all five planted faults caught.
dc_error 0.10 % at tt, dc_error_corners 0.14 % and model_agreement 0.12 % (both ff_hot, din = -0.5),
none of 2,327 judged decisions wrong. The aim of 60 min is not met.

Why a dc run now takes 21 to 30 min against C10's 53 min is only partly explained: the merged fingers
give 17 % (make speed, failure 31), and the pins' 1 pF gives nothing measurable (`make speed RUNS=1` in
scratch clones beside C11, 15:27 to 15:31: 11.69 s a cycle with them, 11.34 s on commit 330e5ec without,
19,287 against 19,292 accepted points). The rest has not been analysed (the speed deck's 30 cycles
hold the start-up, whose cost a cycle against the long run's was not measured).

OTA1's tap columns of design review G1 (commit 8641af8) add no instance and move its extracted wiring by
under 1 fF a signal net: `make speed RUNS=1` in two scratch clones at once, 6d612fc and 3cd5766 (06:53
to 06:57 on 2026-12-24, the machine idle before), read 6.21 s a cycle against 6.15 s, 19,299 and 8,018
accepted and rejected points against 19,287 and 8,012, and 101,741 iterations against 101,651.

Core-minutes per bench in C12, from its run folders (each run's start and end; the flow uses 2 cores):

| bench or fault | runs | core-minutes | from, to |
|---|---|---|---|
| agree (12 transistor runs, 23 to 30 min each, with their model runs) | 12 | 314.6 | 16:49 to 17:41 |
| offset (4 corners, 30 ss_cold samples, reltol 1e-4) | 34 | 106.1 | 17:33 to 17:52 |
| settle (4 corners, 2 input common modes, 30 samples) | 36 | 61.2 | 17:19 to 17:50 |
| loop | 4 | 18.8 | 17:52 to 17:57 |
| integ1's settle (integ1 configuration) | 4 | 11.5 | 16:49 to 16:52 |
| comp, power, model, adder, flow | 14 | 22.8 | 17:16 to 17:54 |
| ota1_ac, ota1_boost, ota1_cm, ota2, ota2_cm, noise, decim, switch | 29 | 5.0 | 17:17 to 17:52 |
| planted faults (sc1_topplate_width 10.4, adder 3.6, sc2 2.5, decimator 0.1, integ1's lane typo) | 14 | 16.7 | 17:57 to 18:03 |
| total | | about 557 | |

The spec stage took 4,076 s and the faults 335 s after it. On 2 cores the same work would take about
4.6 h against 120 min; the twelve agreement runs alone need about 2.6 h there, so the 2-core budget
(S1: 240 core-minutes with the fault tail) cannot hold the specification's agreement rows at this cost
a run, and ci-time stays pending, out of reach.
## Model

The real-number model (model/filterforward_rnm.sv) is the loop filter written out. Each integrator is
H(z) = g z^-1 / (1 - p z^-1) with p = (1 + 1/A)/(1 + (1 + k)/A) and g = k (1 - exp(-beta 2 pi f_u t_s)) /
(1 + (1 + k)/A), where k is the capacitor ratio, A the OTA's gain at its present output and t_s the
phase less 10 ns of gaps and delayed edges. A falls with the output as A0 / (1 + (|x| / 2 s)^n), s being
the swing per side to half gain, and n is set so that the curve also passes the point where the deck
finds the gain down to 20 dB. Each state clips at twice that 20 dB swing, differential, and counts its
clips (failure 27 says why the clip is not at 2 s). The
comparator takes the sign of Cu u + C1 x1 + C2 x2 (its parasitic only scales the sum) when ck falls, and
bs follows 10 ns later. The input gets one Gaussian draw a sample of sigma = v_n sqrt(OSR), v_n being
the noise bench's thermal figure and chopped flicker residual in quadrature, from $dist_normal with a
seed parameter. rst zeroes both states and holds bs low.

benches/model_params.py makes the parameters. At signoff's corner it runs ota1_ac, ota2 and noise
through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the decks unchanged, their cell includes replaced by the
netlist; two ngspice runs at a time), and reads every capacitor from the netlist: the cap_cmim units
between each pair of nodes (area and edge, both sides averaged) and the plain capacitors on the sum node
and the virtual grounds. The feedback factors add an estimate of each OTA's input capacitance (0.10 and
0.04 pF from W L Cox, since no bench measures it); they only enter the settling term, which is below
1e-8 at every corner. `params(os.environ, folder)["model"]` gives the parameters, `run_dc(model, din,
folder)` the bits read at ck's rising edges 1 to 210 from a reset released in cycle 2 as in the dc deck,
and `weighted_mean(bits)` the dc deck's figure. The agreement with the transistors is in "Agreement with
the transistors" below.

Parameters as the model bench found them (run M2: `signoff sim signoff/filterforward.toml model` at the
four corners, 18:28 to 18:31 on 2026-12-21, the circuit of commit 95c980a with the decks' 20 dB points;
sc1 and ota1 extracted, the rest schematic). Each OTA's entry is its gain, swing to half gain, swing to
20 dB (the clip), n and UGF. The capacitors are the same at every corner: Cs1 1.005 pF,
Ci1 4.024 pF (k1 0.2498), Cs2 0.2501 pF, Ci2 1.0005 pF (k2 0.2500), Cu 25.0 fF, C1 200.0 fF, C2 400.1 fF,
10 fF on the sum node; beta1 0.760 and beta2 0.769.

| corner | OTA1 | OTA2 | noise: thermal, flicker (own temperature) |
|---|---|---|---|
| tt | 67.3 dB, 241 mV, 396 mV, 11.0, 28.9 MHz | 48.5 dB, 280 mV, 402 mV, 9.0, 45.3 MHz | 13.2 uV, 2.0 uV |
| ss_cold | 64.8 dB, 191 mV, 356 mV, 8.3, 29.4 MHz | 48.7 dB, 290 mV, 379 mV, 12.2, 51.7 MHz | 12.4 uV, 2.1 uV |
| ss_hot | 63.2 dB, 125 mV, 311 mV, 5.4, 22.8 MHz | 46.5 dB, 222 mV, 330 mV, 7.6, 35.4 MHz | 14.8 uV, 2.9 uV |
| ff_hot | 62.3 dB, 297 mV, 410 mV, 15.1, 29.0 MHz | 47.5 dB, 226 mV, 365 mV, 6.5, 44.1 MHz | 16.2 uV, 2.3 uV |

The model bench (benches/model.py) then runs the model in Icarus three ways. A -6 dBFS tone over 2^18
samples after 1024 cycles of start-up gives sndr_db from a Blackman-Harris spectrum in 10 kHz. Tones
stepped from -12 to 0 dBFS in 0.5 dB, 2^14 cycles each, give overload_dbfs, the largest step at and
below which no state passed its OTA's swing: twice the swing per side to half gain, differential, the
plan's swing and the row's "past its swing" (failure 28; the clip at the 20 dB point shapes the loop
only). A zero-input run of 2^20 samples gives noise_err_db (below).

| corner | sndr_db | overload_dbfs (M4) | noise_err_db (model, bench) | x1, x2 peak at -6 dBFS | bench time |
|---|---|---|---|---|---|
| tt | 83.15 | -1.0 (x2 0.62 V at -0.5) | 0.118 (13.20, 13.38 uV) | 0.365, 0.160 V | 181 s |
| ss_cold | 82.23 | -0.5 (x2 0.76 V at 0) | 0.119 (12.37, 12.54 uV) | 0.355, 0.157 V | 189 s |
| ss_hot | 82.14 | -12.5 (x1 0.34 V at -12) | 0.231 (14.67, 15.06 uV) | 0.369, 0.157 V | 187 s |
| ff_hot | 81.65 | -1.0 (x2 0.62 V at -0.5) | 0.123 (16.14, 16.37 uV) | 0.352, 0.158 V | 167 s |

(run M2, four corners at once beside seven other simulations; a corner alone took about 85 s. The
overload column is run M4: `signoff sim signoff/filterforward.toml model` at the four corners, 22:51 to
22:53 on 2026-12-21, with failure 28's criterion; its sndr_db and noise_err_db equal M2's to the last
digit, and the parenthesis names the first state past its swing and the step where it passed.) sndr
holds at every corner, 81.65 dB worst (ff_hot, where the thermal noise is largest); sndr_typical (84 dB,
stretch) is missed at tt by 0.85 dB; no_overload (-2 dBFS, stretch) is met at tt, ss_cold and ff_hot
and missed at ss_hot, where x1 passes OTA1's 0.25 V differential half-gain swing at every step from
-12 dBFS (the idle loop's x1 reaches 0.33 V), the ota1_swing miss seen from the loop.

**26. The model's SNDR fell as its record grew (measurement).** At ss_cold the same run read 83.6 dB on
2^16 points and 81.5 dB on 2^18, and a clean 1.1 kHz sine read 93 and 88 dB. A tone between bins leaks
past the window's main lobe, the more the further it falls from a bin's centre (0.16 of a bin on 2^16
points, 0.36 on 2^18). Fix: the tone is
moved to 1103.5 Hz, 113 whole periods in 2^18 samples, where a clean tone reads above 150 dB (tests); the
four 2^16 quarters of the ss_cold record now read 81.4 to 83.0 dB around the whole record's 83.2 dB.

**27. The model fails sndr at ss_hot: x1 clips at OTA1's half-gain swing.** OTA1 swings 125 mV per
side to half gain at ss_hot (row ota1_swing, pending), so the model clips x1 at 0.25 V differential. The
loop moves x1 by k1 (u - v), 0.2 V a cycle at zero input, and x1 reaches 0.33 V at zero input and
0.35 V at -6 dBFS. Clipped, the first integrator loses charge on most peaks: 41.2 dB at -6 dBFS, a
state clipped at every amplitude from -80 dBFS up, and a zero-input loop locked into a pattern. The clip
rule is pessimistic against the transistors. In the loop bench at ss_hot (C6) x1 reached 0.47 V
differential, switching transients included, with k1 fitted within 0.25 %, so OTA1 still integrates
well past its half-gain point. Its gain curve says the same: the model bench's ota1_ac deck at ss_hot,
run again by hand with the swing sweep written out (18:19, ota1 extracted), reads an incremental gain of
57.2 dB at 125 mV per side, 52.8 dB at 150 mV, 47.2 dB at 175 mV, 41.3 dB at 200 mV, 31.0 dB at 250 mV
and 22.4 dB at 300 mV, in both chopper states; the model's fitted fall gives 48.6 dB at 175 mV. With
the ss_hot figures and only the swing changed, the model reads
57.1 dB at 150 mV per side, 81.9 dB at 175 mV and 82.2 dB at 200 mV (a script on the bench's
parameters at 17:38, 2^16 points at 1.1 kHz, before failure 26's fix). Not fixed: the cure is OTA1's
swing, or a clip level measured where OTA1's output saturates rather than where its gain halves, which
changes the model's definition and is left to review. Fix, a change to the plan: the plan clipped each
state at twice its half-gain swing, but that swing is a gain figure, and the model's gain curve already
carries the fall beyond it. ota1_ac and ota2 now also print swing20_mv, the swing per side where the
incremental gain is down to 20 dB (their sweeps run to 1.2 V differential; every other figure of both
decks is unchanged to the last digit, run W1: `signoff sim` of ota1_ac and ota2 at the four corners,
18:26 to 18:28). The model fits n through that point and clips there, where the OTA no longer holds
its virtual ground to a tenth of its output. At ss_hot that is 311 mV per side against 125 mV to half
gain. The model then reads 82.14 dB at ss_hot (run M2), and the transistors agree: the dc deck at
ss_hot took x1 to 331 mV differential at din = -0.5 with a mean 0.12 % of full scale from the input and
no wrong decision (run K1, below). ota1_swing stays pending as a row of its own.

**28. The overload row read the model's clip, not the OTA's swing.** overload_dbfs counted clipped
states, so failure 27's fix moved the stretch row no_overload's test from twice the half-gain swing to
twice the 20 dB point with it: -0.5 dBFS at every corner (M2), ss_hot included, where x1 runs past
OTA1's half-gain swing at every amplitude. The row asks for no loop state past its swing, and the
plan's swing is the half-gain one (plan, Budgets: OTA1 swing, 0.2 V per side against about 0.37 V
differential at -2 dBFS). Fix: benches/model.py judges each step against twice each OTA's swing per side
to half gain, differential, as well as the clip, and prints the first failing step and both peaks there;
the clip stays where failure 27 put it, for the loop's dynamics. The model and its other figures are
unchanged. Run M4 (above): -1.0, -0.5, -12.5 and -1.0 dBFS at tt, ss_cold, ss_hot and ff_hot, so the
stretch row is missed at ss_hot.

Failure 27's change, checked again (the model and model.py read in full, against runs K1 and M4): the
clip at the 20 dB point stands for the loop's dynamics. At ss_hot the transistors integrate past OTA1's half-gain swing
(K1: x1 331 mV differential at din = -0.5 with 0.12 % error and no wrong decision), while the plan's
clip stops x1 at 250 mV; with it the model read 41.2 dB at -6 dBFS and locked the zero-input loop into
a pattern (failure 27).
Between the half-gain point and the clip the fitted curve carries the gain's fall: at ss_hot it gives
48.6 dB at 175 mV per side where the deck measured 47.2 dB (failure 27), 1.4 dB optimistic there. What
the change did wrong was to move the overload row with the clip, which failure 28 undoes.

**R2's check.** The noise-only run has zero input and the generator on. Its in-band noise is read from
the model's own bitstream, as the density from 100 Hz to 2 kHz scaled to 10 kHz, and compared with the
noise bench's total at the same corner. The answer is not put in by the generator's scaling: the noise
has to pass the sampling instant, the STF and the comparator, and a generator sized by the in-band value
per sample (R2's failing case) would read 21 dB low, one added after the first integrator would be
shaped away at low frequency. The band stops at 2 kHz because the idle loop's quantisation noise at
zero input rises past the input noise above that. Zero-input runs of 2^18 points with four seeds, on
hand-set parameters near tt's (a script at 17:27), read 12.7 to 15.3 uV from 100 Hz to 1 kHz, 13.4 to
16.1 uV from 1 to 2 kHz and 14.5 to 17.6 uV from 2 to 4 kHz, against 14.1 uV put in. With 2^20 samples the estimate has about 390 independent bins,
a spread near 0.2 dB; the bench reads 0.12 to 0.23 dB at the four corners (M2). Before failure 27's fix
the clipped loop at ss_hot held a pattern with 0.6 uV in that band, and the check failed as it should.

**The planted fault.** The suggested slip, Ci2 drawn as 8 units, gives k2 = 0.125 rather than 0.5, and the
model then reads 79.1 dB at tt (a script on tt's parameters at 17:36; a2 k1 k2 = 0.5 lifts the NTF's in-band gain by 6 dB): it would not fail
sndr. The fault is Ci2 left at the first plan's two units (0.5 pF, k2 = 0.5, the value before design
review R5), tests/faults/sc2_ci2_first_plan.patch. The model reads k2 = 0.5 from the netlist, a2 k1 k2
becomes 2, both states clip and sndr reads 27.0 dB at tt (signoff sim model on a patched copy of
a488c74, 18:15 to 18:17; 27.41 dB on the 2^16-point bench before failure 26's fix, 17:38). With the
clip of failure 27's fix it reads 42.64 dB at tt and 35.78 dB at ss_hot (signoff sim model on a patched
copy, 18:31 to 18:33).

**Records** (run M3: `make model-records`, 18:33 to 18:58, its signoff step giving M2's figures again;
`make model-plots` draws doc/model_spectrum.png and doc/model_sndr.png from it). Every point is a
2^18-sample record of the 1103.5 Hz tone after 1024 cycles of start-up, seed 1. The first records (18:00
to 18:15, before failure 27's fix) had ss_hot clipped at every amplitude; they are replaced here.

SNDR in 10 kHz against amplitude ("clipped": a state reached its clip during the record):

| dBFS | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| -80 | 9.5 | 12.0 | 4.7 | 9.5 |
| -60 | 28.6 | 28.3 | 25.3 | 27.8 |
| -40 | 49.6 | 50.2 | 43.0 | 48.8 |
| -20 | 69.6 | 69.7 | 67.5 | 68.7 |
| -10 | 79.6 | 79.9 | 78.4 | 78.6 |
| -6 | 83.1 | 82.2 | 82.1 | 81.6 |
| -3 | 84.1 | 84.3 | 83.5 | 83.2 |
| -2 | 83.6 | 83.6 | 82.4 | 83.6 |
| -1 | 79.7 | 79.6 | 78.5 | 79.3 |
| 0 | 46.4 (clipped) | 46.3 (clipped) | 45.8 (clipped) | 46.2 (clipped) |

The peak is 84.08 dB at -3 dBFS at tt, 84.49 dB at -4 dBFS at ss_cold, 83.52 dB at -4 dBFS at ss_hot
and 83.56 dB at -2 dBFS at ff_hot. The dynamic range extrapolates to about 90 dB. From -1 dBFS x1 nears
its clip and its gain falls, so the SNDR drops, and at 0 dBFS x1 clips at every corner.

Overload recovery: a +2 dBFS tone for 8192 cycles (7070 to 7185 clipped states) and then -6 dBFS,
against a run at -6 dBFS throughout with the same seed. At every corner the sinc3 words (R = 128) are
back within 0.1 % of full scale of the undisturbed run's 254 cycles after the step, which is the
filter's own memory of about two words.

Spectra (doc/model_spectrum.png, tt and the worst corner, ff_hot): the floor is the white input noise,
about -124 dBFS a bin at tt, up to a few kHz, where the shaped quantisation noise takes over, and no
harmonic stands out. The 2^18-point SNDR at -6 dBFS equals the bench's figure at each corner (the same
record).

### Agreement with the transistors

The agree bench (benches/agree.py, in signoff/filterforward.toml since the run-cost issue) runs the dc deck through signoff's header and
netlist at the corner and din, reads the bits at ck's rising edges and the decision check from its
dcwave.txt, runs the block decks and the model at the same corner and din, and prints error_pct_fs
(model mean against transistor mean, the same triangular weights of cycles 11 to 210) and
dc_error_pct_fs (transistors against din). Its twelve transistor runs take about an hour each, so it
stands outside CI (Simulation time). Run A1 is the same comparison made with agree.py's own functions
on runs already made: the dc deck at tt in C7 and at the other corners in run K1 (`signoff sim
signoff/filterforward.toml dc --corner ss_cold,ss_hot,ff_hot --at din=-0.5,0,0.5 -j 6`, 17:40 to
19:25, commit 95c980a), and the model at run M2's parameters, 18:40 and 19:28.

| corner | transistor means at -0.5, 0, +0.5 | model means | worst agreement | worst dc error | decisions judged, wrong |
|---|---|---|---|---|---|
| tt | -0.5010, -0.0006, +0.5000 | -0.5002, 0.0000, +0.5002 | 0.080 % | 0.100 % | 587, 0 |
| ss_cold | -0.5008, -0.0004, +0.5002 | -0.5002, 0.0000, +0.5002 | 0.060 % | 0.080 % | 587, 0 |
| ss_hot | -0.5012, -0.0002, +0.5002 | -0.5002, 0.0000, +0.5000 | 0.100 % | 0.120 % | 577, 0 |
| ff_hot | -0.5014, -0.0006, +0.5000 | -0.5002, 0.0000, +0.5002 | 0.120 % | 0.140 % | 585, 0 |

At ss_hot the dc deck took x1 to 331 mV differential at din = -0.5 (the x1_state_peak_mv it prints),
past OTA1's half-gain swing of 250 mV differential, with the mean 0.12 % of full scale from din. The agree bench itself ran whole once, at tt and din = 0 (run A2:
`signoff sim perf/agree.toml agree --corner tt --at din=0 -j 1`, 18:45 to 19:48, 62 min among the other
runs): transistor mean -0.0006 (as in C7), model mean 0.0000, error_pct_fs 0.06 % and dc_error_pct_fs
0.06 %, no wrong decision of 195.

The same bench in the clean-clone CI run C12 (commit 723e415, 2026-12-22; the dc deck from power-up,
failure 34; ota1 and sc1 extracted and merged), all twelve runs:

| corner | transistor means at -0.5, 0, +0.5 | model means | worst agreement | worst dc error | decisions judged, wrong |
|---|---|---|---|---|---|
| tt | -0.5010, -0.0006, +0.5001 | -0.5002, 0.0000, +0.5002 | 0.08 % | 0.10 % | 585, 0 |
| ss_cold | -0.5010, -0.0002, +0.5001 | -0.5002, 0.0000, +0.5002 | 0.08 % | 0.10 % | 586, 0 |
| ss_hot | -0.5010, -0.0002, +0.5000 | -0.5002, 0.0000, +0.5000 | 0.08 % | 0.10 % | 575, 0 |
| ff_hot | -0.5014, -0.0008, +0.5002 | -0.5002, 0.0000, +0.5002 | 0.12 % | 0.14 % | 581, 0 |

## Corners at their crossings

`make crossings` (perf/crossings.toml, sc1 extracted) ran each block's shortest bench once at nine
crossings beyond the sign-off corners: ss at 1.08 V and -40 C, ff at 1.08 V and 85 C, ss at 1.32 V and
85 C, ff at 1.32 V and -40 C, sf and fs at 1.2 V and 27 C, ff with wcs passives at 1.32 V and 85 C, ss with
bcs passives at 1.08 V and -40 C and at 85 C (08:00 to 08:25; switch at 06:36).

| bench | worst figure over the crossings | where | sign-off rows |
|---|---|---|---|
| ota1_ac | gain 58.9 dB, UGF 26.3 MHz, PM 84.0 deg | ff 1.08 V 85 C (gain, PM), ss 1.32 V 85 C (UGF) | met |
| ota1_ac swing | 118.5 mV per side (123.6 at ss bcs 1.08 V 85 C, 189.6 at ss 1.08 V -40 C) | ff 1.08 V 85 C | ota1_swing missed, as at ss_hot |
| ota1_cm | 92.8 deg | ff wcs 1.32 V 85 C | met |
| ota2 | swing 219.9 mV, gain 45.7 dB, PM 86.5 deg | ff 1.08 V 85 C (swing, gain), ff 1.32 V -40 C (PM) | met |
| ota2_cm | 91.3 deg | ff 1.32 V -40 C | met |
| comp | decision 0.96 ns, margin 0.78 ns (gap 4.24 ns), no error | ss 1.08 V -40 C; ff 1.32 V -40 C | met |
| switch | 2.36 kOhm | ss 1.08 V -40 C | met |

Only the OTA1 swing misses, and it misses at the sign-off corners too (pending). The settle bench was not
run at the crossings (about 5 min a corner); ff at 1.32 V and -40 C has the smallest clock gap, 4.24 ns.

## Decimator

The decimator (rtl/sinc3.sv) is a sinc3 of R = 128 in the usual integrator-comb form. A capture register
takes bs on ck's rising edge, half a period after the decision, and feeds three integrators at 2.56 MHz;
every 128 bits the combs subtract their delayed copies of the third integrator and load the word
register. Every register is 22 bits wide and wraps, which is exact because a word lies between 0 (all
zeros) and 2^21 (all ones), unsigned offset binary. Reset is asynchronous and active low. The bench
drives it with rst inverted; no top level holds both the modulator and the decimator yet.

| port | width | meaning |
|---|---|---|
| clk | 1 | ck, 2.56 MHz; bs is sampled on the rising edge |
| rst_n | 1 | asynchronous reset, active low |
| bs | 1 | the modulator's bit, 1 where the adder output is positive |
| word | 22 | sinc3 of the last 382 bits, 0 to 2^21 |
| valid | 1 | high from the first word whose whole window follows reset, until the next reset |
| strobe | 1 | high for one clk cycle with each new word |

Counting bits from the first edge after reset as bit 0, word n ends with bit 128 n - 1. The combs read
the third integrator three bits behind the capture register (LAG in the RTL: the capture, first and second
integrator stages), so the first word is taken when 131 bits have been captured, and the word and its
strobe appear after that edge. valid is set from a saturating count of captured bits, not from a count of
words: a word is full when at least 382 + 3 bits were captured when it was taken. For example, word 2
ends at bit 255 and its window starts 126 bits before reset, so it is not valid; word 3 ends at bit 383,
its window starts at bit 2, and valid rises with it. The first full window ends at bit 381, two bits ahead
of word 3 (design review R8). Because valid compares the bit count with the window itself, those two bits
of slack play no part, and a change to the pipeline's depth is one change to LAG, which the bench's
exact comparison checks.

The bench (benches/decim_tb.sv, `make decim`) drives the decimator from the real-number model
(model/filterforward_rnm.sv) and keeps every bit that the decimator samples since the last reset. At each
strobe it computes the exact sinc3 of that history (zeros before reset), compares the word with it, and
requires valid to equal whether the window lies wholly after reset, so the first valid word and every
earlier one are checked. The strobe must come exactly every 128 bits from bit 127 on. It runs a DC level
(din = +0.5), a -6 dBFS tone at 1.1 kHz, a reset of model and decimator released mid-stream during the
tone, a reset of the decimator alone while the model runs on at din = -0.3, and forced all-ones and
all-zeros streams, whose full words must be 2^21 and 0. A model stream stuck at one level for a whole
window also fails. The reset test counts the output bits that are ever unknown at either clock edge after
reset is asserted, and the outputs must hold their reset values while reset is held.

The flow (flow/run.sh, `make flow`) runs the kit's stock OpenROAD-flow-scripts with flow/config.mk and
flow/sinc3.sdc into build/flow, then times the routed block in one OpenROAD session a corner (slow 1.08 V
125 C and fast 1.32 V -40 C Liberty, the extracted SPEF, the SDC's 5 % early and late derate) and adds
the detailed router's final DRC count to check_antennas' violations. The period is the bench clock's
390.625 ns. bs is constrained to arrive half a period after ck rises (up to 20 ns later) and rst_n within
the high phase.

| figure | value | run |
|---|---|---|
| words checked | 128 (122 full-window), 0 failures | D4 |
| unknown outputs after reset | 0 of 24 | D4 |
| first valid word after reset | the third | D4 |
| planted fault (valid one word early) | 384 failed checks | D5 |
| setup slack, worse corner | 175.19 ns (fast); 175.25 ns slow | D3 |
| hold slack, worse corner | 0.115 ns (fast); 0.345 ns slow | D3 |
| routing DRC and antenna violations | 0 and 0 | D3 |
| cells, core area | 1,477 instances, 22,301 um^2 of cells in a 52,146 um^2 core | D2 |
| flow run time | 6.1 min on 2 cores (D2 and D3) | D2, D3 |

Setup slack is large because the only long path is bs, which arrives half a period late by constraint;
the longest register path, through the combs into word[21], takes 7.3 ns at the slow corner
(report_checks on D3's routed block, 17:52). Hold is set by the integrators' register-to-register
paths at the fast corner.

**D-1. Outputs unknown until the first clock edge (bench).** The first bench run (vvp against a stand-in
loop, about 17:24) gave unknown_outputs = 24 and one failure. rst was high from time 0, and its edge at
time 0 came before the always_ff blocks waited for it, so the asynchronous reset acted only at the first
rising clock edge. The bench now asserts rst by an edge at 1 ns and starts checking at 2 ns. The RTL was
not changed.

**D-2. Slow routing and 243 hold buffers (flow).** The first flow run (D1) took 14.5 min: global routing
3.8 min, almost all in pin access, and detailed routing 9.2 min, with 243 hold buffers added at CTS. The
platform's tracks miss the cells' grid, and the 0.2 ns clock uncertainty also applied to hold, where jitter
moves both edges alike. flow/run.sh now writes tracks of 0.48 um by 0.42 um on Metal1 to Metal5 and a
global-routing layer adjustment of 0.3, and the SDC keeps 0.2 ns for setup and 0.05 ns for hold; D2 took
6.1 min (global routing 0.6 min, detailed 3.9 min) with no hold buffer, at the same setup slack and a hold
slack of 0.115 ns against 0.096 ns.

Runs, all on 2026-12-21 (the bench runs in scratch copies of this branch under the run folder, with the
model branch's model/filterforward_rnm.sv at its commit a488c74, the same file as at d243f78, copied in):

| run | command | time |
|---|---|---|
| D1 | `bash flow/run.sh`, first configuration | 17:23 to 17:38 |
| D2 | `bash flow/run.sh` | 17:38 to 17:45 |
| D3 | `signoff sim signoff/filterforward.toml flow --samples 0 -j 1` | 17:45 to 17:51 |
| D4 | `signoff sim signoff/filterforward.toml decim --samples 0 -j 1` with the model | 17:55:10 to 17:55:35 |
| D5 | as D4 on a copy with tests/faults/sinc3_valid_early.patch applied | 17:55:35 to 17:55:53 |

signoff's own faults check was not completed for this fault. `signoff run signoff/filterforward.toml
--only faults -j 2` on a scratch copy holding only this [[fault]] (17:56) first runs every spec row on a
clean copy, which is the hour-long spec stage of CI, so it was stopped at 18:06 while in the comparator
bench. D5 is the same row on a patched copy.

## Gain-boost loops (design review N3)

benches/ota1_boost.py is a command bench on the netlist that signoff supplies (extracted ota1 and sc1).
A plain deck cannot cut a net inside the flat extracted cell, so the script copies ota1 as ota1_boost_cut
with the gate of every MOS whose gate is gb1 (gb2) moved onto a new port gb1g (gb2g); the booster's
drain, its load and the net's wiring capacitors stay on gb1 (about 19 fF extracted, 9.3 fF of it to vss).
It fails unless the net is in the cell, only MOS terminals and capacitors touch it, every moved gate
is an NMOS between on and f1 (op and f2), a device still drives the net, and the moved fingers and width
equal the schematic's (2 fingers of 30 um in all a side, in both views). benches/ota1_boost.sp puts
Tian's probe at each cut (a voltage and a current run, T = (Tv Ti - 1)/(Tv + Ti + 2), ota1_cm's
orientation) in two networks, each with its own bias block: "closed", the OTA integrating in phase 2,
closed by sc1 (ota1_cm's phase-2 network), and "open", the loop broken at the OTA input (ota1_ac's
network); both sides, both chopper states, 10 Hz to 10 GHz. The two differ at low frequency, where the
booster's loop gain depends on the impedance at the cascode's drain: closed, x1 is held and T is flat
(28.4 dB at tt, scratch deck explore.sp on the extracted ota1, 06:22; at 10 Hz the bench's DC paths
take 0.7 dB of it); open, the output impedance is high and T rises from 19.7 dB at 10 Hz to 27.9 dB at
300 kHz as the load capacitor takes over. Near the crossing they agree within 5 deg. A loop whose |T| does not cross 1 exactly once, from above, or whose feedback is
not negative at 10 Hz, is printed in words and the bench exits non-zero. pm_deg is the smallest of the
eight margins, with that loop's gain and UGF.

The probe was checked on a scratch deck (probe_check.sp, 06:25): a two-pole loop broken at a
loaded point (1 kOhm Thevenin into 10 kOhm || 1.59 pF) read T within 7e-11 of
gm Rn Rg/(Rg + Ro)/((1 + s/p1)(1 + s/p2)), 56.45 deg against 56.45 deg.

Runs: B1, `signoff sim signoff/filterforward.toml ota1_boost --corner tt,ss_cold,ss_hot,ff_hot --samples 0
-j 2` (06:28:16 to 06:29:08, ota1 and sc1 extracted, 19 to 27 s a corner), and S1, the same with
`--schematic` at tt and ss_hot (06:29:24 to 06:29:38); on commit 3e0c702 again as B2 (06:31:52 to
06:32:40, 21 to 23 s a corner) and S2 (06:32:41 to 06:32:56), every figure equal. Each figure is the
smallest over both sides and both chopper states, which differ by at most 0.2 deg and 0.8 MHz:

| corner | view | closed: T at 10 Hz, UGF, PM | open: T at 10 Hz, UGF, PM |
|---|---|---|---|
| tt | extracted | 27.71 dB, 120.2 MHz, 70.38 deg | 19.74 dB, 117.5 MHz, 71.64 deg |
| ss_cold | extracted | 29.39 dB, 138.4 MHz, 68.32 deg | 23.97 dB, 135.6 MHz, 70.06 deg |
| ss_hot | extracted | 25.58 dB, 89.63 MHz, 70.43 deg | 17.51 dB, 87.12 MHz, 72.16 deg |
| ff_hot | extracted | 17.33 dB, 77.21 MHz, 66.74 deg | 6.16 dB, 73.58 MHz, 71.44 deg |
| tt | schematic | 27.71 dB, 169.9 MHz, 70.19 deg | 19.74 dB, 166.1 MHz, 71.45 deg |
| ss_hot | schematic | 25.58 dB, 125.4 MHz, 69.31 deg | 17.51 dB, 121.4 MHz, 71.33 deg |

ota1_boost_pm (at least 45 deg) is met at every corner: 66.74 deg worst, ff_hot, extracted. The wiring
on gb1 lowers the loops' UGF by about 30 % against the schematic and moves their margin by 1.1 deg at
most. The
boosters give least at ff_hot (17.3 dB in the closed network), where OTA1's gain is also at its lowest.

**29. The cut read a comment as a device parameter.** cells/ota1.sp ends device lines with ';'
comments; the first cut took '; 50 uA' after xmt's model for parameters and stopped. Fix: inline ';' and
' $ ' comments are dropped as the subcircuit is read.

**30. A probe source clashed with the bias source (scratch deck).** The first scratch deck named its
current probe IiB, which ngspice reads as iib, the bench's bias source: "device already exists". The
bench names its probes Vbk and Ibk, and each network's bias source ibc or ibo.

## Open

- The agree bench runs in CI (C12: 74.5 min on 8 cores, against the run-cost issue's bound of 75 min and
  its aim of 60); on 2 cores CI would take about 4.6 h (ci-time, pending).
- The model's clip at each OTA's 20 dB point (failure 27) was checked against run K1 and OTA1's measured
  gain curve (failure 28): it stays for the loop's dynamics, and overload is judged at the plan's swing.
- sndr_typical (stretch) reads 83.15 dB at tt against 84 dB (M2). Without its input noise the model at tt
  read 84.61 dB before the clip change (a script on the bench's tt parameters, 18:18, 2^18 points), so
  the stretch needs the NTF zero optimisation as well as a quieter front end; the model has no resonator
  path yet.
- OTA1's swing (row ota1_swing): failure 18. Attempt 4 (schematic only) meets the row at every corner
  with lower-density PMOS sources from a bias output of their own and vbpc nearer vdd, at 58.0 dB
  worst and 1.1 uV more thermal noise on the schematic; the next step is to take it with OTA1 and
  integ1 redrawn and every OTA1 and loop row run again extracted. It puts twice OTA1's swing at ss_hot at
  0.42 V differential, above the 0.37 V that x1 reaches at -6 dBFS there; the model bench has not been
  run on it, so its no_overload figure is not known.
- The stalls at reltol 1e-3 (failure 21): traced to a Newton retry from a rejected solution with no
  voltage limiting in the PSP model; three attempts on the circuit did not cure it, so the dc, power, loop
  and offset decks run at 1e-4 (Simulation time, the run-cost issue). The speed bar is out of reach
  (attempt 5): even with no clock generator a cycle would take 2.5 times the bar's time.
- The RC-delay clock generator (attempt 6) ran the speed deck 1.51 times faster at 1e-4 and met the
  comparator's rows, but stalled seven of eight runs at 1e-3; not taken.
- integ1_settling is met on the extracted integ1 but pending: its fixture's other blocks (bias, clkgen,
  inv, dacdrv, the adder, integ2's cells) are not drawn, and a row holds on the drawn netlists of every
  block its bench uses.
- sccmfb is drawn inside integ1 only: it is one parametric schematic for two sizes (integ1's and
  integ2's), so it has no layout key of its own and runs as a schematic in the filterforward
  configuration.
- The settle deck runs at reltol 1e-3, and whether a mismatch sample stalls there (failure 21) is
  decided by the exact netlist: a change to any block in its fixture can move a stall into a sample,
  as the references' pin capacitance did to the offset deck at ss_hot (failure 33).
- ota1_cm and ota2_cm repeat Tian's loop break and servo side by side (a shared include would serve both).
- layout/sccmfb.py's short_mos and kit.py's mos1 (two helpers, drawn at the same time) both draw a
  single-finger MOS with its contacts at one end; one primitive in kit.py would serve both, after which
  sccmfb and integ1 need their DRC, LVS and settle runs again.
