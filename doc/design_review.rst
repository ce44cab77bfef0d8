Design review
=============

Each finding of the design reviews, with its failing case, severity, the fix (or the reason for none) and
the bench, row or run that covers it. The findings come from three reviews: the review of the
architecture (R1 to R8), a second review of the plan (cases 1 and 2), and the review of the first cut
with the review of the changed plan that followed it (F1 to F6, C1 to C4), the review of the run-cost plan
(S1 to S4), the review of the landed circuit (N1 to N7) and the review of the drawn layouts' tap spacing
(G1). Results name their run and view (schematic or extracted); runs are listed at the end.

Review of the architecture
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R1
     - Reset shorted Ci1, so the PMOS input pair sat at vcm = 0.6 V and starved at ss_cold; the offset
       and settling windows opened on a starved OTA.
     - serious
     - rst ties the OTA inputs to vcmi and the outputs to vcm and presets the CMFB control node; Ci keeps
       vcm - vcmi.
     - Rows offset_start_cm and settle_start_cm (input common mode against vcmi when each window opens,
       every corner), offset_mismatch and settling_mismatch. Result: offset_start_cm 6.40 mV and settle_start_cm 6.40 mV (ss_cold); offset_mismatch 0.956 mV and settling_mismatch 0.0576 % worst of 30 (run C6).
   * - R2
     - A .noise reading over 10 kHz misses the sampled noise it must estimate.
     - serious
     - Each phase's static network integrated far past its bandwidth, summed, divided by OSR; the bench
       refuses an estimate below 4kT/(Cs1 OSR).
     - Row noise (benches/noise.sp prints its floor and parts), and the project row model_noise: a
       zero-input model run's in-band noise, read from its bitstream, against the noise bench's total.
       Result: noise 16.2 uV worst (ff_hot, run C6); model_noise 0.118 to 0.231 dB at the four corners
       (run M2; 27.95 dB at ss_hot before the model's clip moved to OTA1's 20 dB point, design notes,
       failure 27).
   * - R3
     - The offset budget counted one device, not the amplifier: about 3.7 mV sigma.
     - serious
     - Per-device budget with the pair and gm-weighted loads; pair, sinks and sources sized for sigma
       under 2 mV.
     - Row offset_mismatch (30 samples, ss_cold). Result: 0.956 mV worst (sample 18, run C6).
   * - R4
     - The offset bench had no zero-DAC state, so 8 mV read as 0.2 to 0.4 mV.
     - serious
     - D forced 1,0,1,0 over 16 cycles; k1 measured in the same run.
     - Rows offset_mismatch and offset_corners, and the planted offset fault (a width typo on one Cs1
       top-plate switch, outside the chopper), judged on offset_corners. Result: the fault read 10.48 mV
       at ss_cold without mismatch on a patched copy (12:00); offset_corners 1.73 mV clean (ff_hot, C6).
   * - R5
     - The second integrator clipped before -2 dBFS at 1.08 V with k2 = 0.5.
     - serious
     - k2 = 0.25 and an adder of 1 : 8 : 16; OTA2 swing target 0.2 V per side.
     - Row ota2_swing (every corner) and the stretch row no_overload on the model. Result: ota2_swing
       222.4 mV (ss_hot, C6); x2 peaks at 0.16 V at -6 dBFS against twice its half-gain swing of 0.44
       to 0.58 V; no_overload -1.0, -0.5 and -1.0 dBFS at tt, ss_cold and ff_hot, and missed at ss_hot
       (-12.5 dBFS), where x1 passes OTA1's half-gain swing (run M4).
   * - R6
     - The comparator's deadline was p2, not p2d; a 1 mV decision in the gap was doubtful.
     - serious
     - Decision budget half the gap for 1 mV; StrongARM pair L = 0.5 um.
     - Rows comp_deadline, comp_decision, comp_errors (every corner), dc_decisions and loop_decisions on
       the whole modulator. Result: margin 0.862 ns (ss_cold); decision 0.96 ns; no comparator error at any corner;
       dc_decisions 0 of 587 (tt); loop_decisions 0 at every corner (all run C6).
   * - R7
     - The CI budget left out the agreement runs.
     - serious
     - Counted; the speed benchmark (make speed) and the CI time are recorded in the design notes.
     - Design notes, Simulation time: a 210-cycle dc run takes about 72 min among parallel runs at reltol
       1e-4; the CI run C6 took 109 min, and C7 (the adder fault on the adder bench) 80 min.
       The agreement runs are not built (the model's issue).
   * - R8
     - The data-valid flag has two input samples of slack.
     - serious
     - valid defined by the window: a saturating count of captured bits against 382 plus the three-bit
       lag to the combs; the bench compares every word with an exact convolution.
     - Rows decimator and decimator_reset (benches/decim_tb.sv, the model driving bs) and the planted
       fault decimator_valid_early (a sinc2 window). Result: 128 words, 0 failures, valid with the
       third word, 0 unknown outputs; the fault gave 384 failed checks (design notes, Decimator, runs D4
       and D5).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 1
     - The input common mode moves OTA1's input common mode one for one.
     - serious
     - The allowed input common mode is stated (vcm +- 50 mV, balanced drive).
     - Row settling_input_cm at both edges, ss_cold. Result: 0.0374 % (ss_cold, vcm - 50 mV, run C6).
   * - 2
     - The CMFB loop was checked in one phase only.
     - serious
     - The CM bench breaks the loop in each phase with its own network.
     - Rows ota1_cmfb_pm and ota2_cmfb_pm (smaller margin of both phases). Result: ota1_cmfb_pm 93.4 deg (ff_hot);
       ota2_cmfb_pm 91.9 deg (tt), run C6.

Review of the first cut and of the changed plan
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - F1
     - OTA1's 1/f noise reaches the input one for one: 21.7 to 28.2 uV in band at the virtual grounds,
       which leaves the worst-corner SNDR near 77.3 dB.
     - serious
     - OTA1 chopper-stabilised at fs/2; the noise bench prints the flicker that reaches the input and
       the total.
     - Project row noise_total (23 uV at 85 C, every corner). Result: noise_total 16.4 uV (ff_hot, run C6). Fixed: the
       flicker that reaches the input falls from about 35 uV to 2.2 to 2.8 uV (1.9 to 2.4 uV with sc1 on its schematic).
       The model, with each corner's noise, reads sndr 81.65 dB worst (ff_hot, run M2) against 78 dB.
   * - F2
     - OTA2's sinks carried less than its tail, so its fold node overloaded at each p2d step.
     - serious
     - Each OTA2 sink carries more than the whole tail.
     - Rows ota2_pm, ota2_cmfb_pm, ota2_swing. Result: ota2_pm 86.7 deg (ff_hot) and ota2_swing 222.4 mV (ss_hot), run C6. Fixed: the fold nodes
       move 19 mV at a p2d step (152 mV before). The dc deck still stalls at reltol 1e-3 from another
       cause (design notes, failure 21).
   * - F3
     - Nothing checked the loop filter on transistors: with the adder's C2 switches open the DC means
       still passed.
     - serious
     - A loop bench fits k1, k2 and the adder's ratios from the whole modulator's states.
     - Project rows loop_k1, loop_k2, loop_w1, loop_w2, loop_decisions (every corner); the planted
       fault with C2's bottom-plate switch on x1, judged on the project rows adder_w1 and adder_w2 (the
       adder bench). Result: loop_k1 0.31 %, loop_k2 0.67 %, loop_w1 and loop_w2 under 0.002 %,
       loop_decisions 0 at every corner (run C6); adder_w1 0.12 % and adder_w2 0.14 % (ss_cold, run A);
       the adder fault read adder_w2 100 % at every corner (run A, patched copy) and loop_w2 100 % before.
   * - F4
     - The benches drove the circuit from ideal sources, and the decision path was judged at tt only.
     - serious
     - Stated source impedances with real edges on every bench, the product's inverters, the decision
       check on the whole modulator at every corner.
     - Every deck (benches/supplies.sp, benches/modulator.sp; the comparator bench on the real adder);
       row loop_decisions at every corner. Fixed.
   * - F5
     - OTA1 ran past half gain in ordinary operation at ss_hot (127 mV per side).
     - serious
     - OTA1 swing at least 0.2 V per side at every corner.
     - Project row ota1_swing. Result: ota1_swing 125.3 mV (ss_hot), run C6. Still open after three recorded attempts
       (design notes, failure 18); listed in signoff/pending. Attempt 4, on the schematic only, meets it
       at every corner at 58.0 dB worst (runs SW0 to SWE), not yet taken. Its effect on the loop was
       measured at ss_hot: the
       model carries OTA1's measured gain curve out to its 20 dB point (311 mV per side at ss_hot) and
       reads sndr 82.14 dB at ss_hot (run M2), and the dc deck at ss_hot took x1 to 331 mV differential
       with a DC error of 0.12 % (run K1).
   * - F6
     - A 230-cycle run took 24 to 40 min; the agreement runs would not fit.
     - serious
     - Stalls removed at their cause, reltol 1e-3, a shorter start-up window; make speed records it.
     - Design notes, Simulation time (attempt 3: solver settings and a profile; 74 % of the time is
       the PSP model; attempt 4: looser truncation tolerances break the comparator's regeneration or
       stall; attempt 5: the time follows the instance count, so no clock generator, however lean,
       reaches the bar; attempt 6: an RC-delay clock generator, not taken). Still open: a dc run takes 23
       to 30 min among CI's runs; listed in signoff/pending (speed-bar). Since the run-cost issue the
       twelve agreement runs are in CI (run C12).
   * - C1
     - A divide-by-two of ck swaps the chopper inside a phase.
     - serious
     - The divider is clocked by p2 falling and held by rst with ch high.
     - Loop rows and settling at every corner. Result: settling 0.085 % (ff_hot, integration phase, run C6). Fixed (failure 17: the first
       divider toggled twice; failure 23: its latch needed state capacitors for the solver).
   * - C2
     - A load capacitor inside the output chopper is reversed at each swap.
     - serious
     - Load and CMFB sense capacitors across x1, outside the switches; output TGs at most 2 kOhm.
     - Row ota1_pm in both chopper states. Result: ota1_pm 83.1 deg (ff_hot); ota1_ugf 22.8 MHz (ss_hot); ota1_gain 62.3 dB (ff_hot), run C6, ota1 extracted. Fixed.
   * - C3
     - A constant-input loop bench cannot fit the adder's weights.
     - serious
     - Ramp or two levels, ratios w1/wu and w2/wu, a bound on the condition number, a dead band.
     - The loop bench: ramp from -0.5 to +0.5 of full scale, condition numbers 1.0 to 2.1 against 10.
       Fixed.
   * - C4
     - 8 minutes a run did not follow from the profile.
     - serious
     - The bar is 10 min a run with eight at once, measured by make speed.
     - Design notes, Simulation time. Still open after four recorded attempts and the analysis of attempt 5
       (speed-bar in signoff/pending).

Review of the run-cost plan
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - S1
     - The CI budget does not add up: twelve agreement runs with the rest need about 385 core-minutes at
       best, about 200 min on 2 cores against 120, and a 210-cycle run at reltol 1e-3 stalls with a
       probability near 0.76.
     - serious
     - The budget counts core-minutes per bench, with 2 cores binding; the decks stay at reltol 1e-4
       until the stall's cause is cured; what else the run needs is named and measured.
     - make speed before and after (7.41 against 6.12 s a cycle, the extracted fingers merged) and the
       core-minute table of the last clean-clone run (design notes, Simulation time, the run-cost issue).
       The stall's mechanism is found (a Newton retry from a rejected solution, with no voltage limiting
       in the PSP model) but not cured after three attempts; the offset deck moved to 1e-4 as well
       (failure 33). The agree bench runs in CI: C12 took 74.5 min on 8 cores, about 557 core-minutes,
       about 4.6 h on 2 cores. Still open: ci-time and speed-bar in signoff/pending.
   * - S2
     - With dc_error on the agree bench, which is not in CI, CI no longer judges the main function at tt.
     - serious
     - The dc bench stays in CI with the project row dc_error_tt (same inputs and limit) and
       dc_decisions, until the agree bench runs in CI.
     - The agree bench in CI, so dc_error is judged at tt on its runs and dc_decisions at every corner.
       Result: dc_error 0.10 % (tt), dc_error_corners 0.14 % and model_agreement 0.12 % (ff_hot), none of
       2,327 decisions wrong (run C12). The project row dc_error_tt stood until then.
   * - S3
     - A faster clock generator shrinks the non-overlap gap below what the comparator needs at ff_hot.
     - serious
     - The gap set from the comparator at each corner, comp_deadline met at every corner and at the
       crossings on a new generator before any deck adopts it.
     - Rows comp_deadline, comp_decision, comp_errors. The RC-delay generator met them at the four
       corners and the nine crossings (margin at least 1.238 ns, no wrong decision) but was not adopted:
       it made the solver stall more often (design notes, attempt 6). The generator as built is
       unchanged: comp_deadline 0.862 ns (ss_cold, run C12).
   * - S4
     - Drawing the planned blocks would still leave tg and swn, and so integ1_settling, on the schematic.
     - serious
     - tg and swn drawn too; clkgen drawn after its redesign.
     - Not yet done: the next issue (the first integrator's fixture drawn). integ1_settling stays in
       signoff/pending.

Review of the landed circuit
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - N1
     - dc_post.py read y as the comparator clock crossed 50 % of vdd, inside the kickback.
     - moderate
     - y read as the comparator clock passes 20 % of vdd, as loop_post.py does.
     - tests/test_dc_post.py's kick between the 20 % and 50 % crossings; row dc_decisions, 0 of 2,327
       (run C12).
   * - N2
     - Settling is taken in one chopper state only; the other reads 0.0895 % at ff_hot.
     - moderate
     - The step on an even and an odd cycle; the circuit mended where the other state misses.
     - Not yet done: the swing issue (OTA1's swing met as drawn).
   * - N3
     - No bench shows the stability of OTA1's gain-boost loops.
     - serious
     - Each loop broken at its booster's output, in the integration-phase network.
     - Locked row ota1_boost_pm (benches/ota1_boost.py). Result: 66.74 deg worst (ff_hot, extracted,
       runs B1 and B2) against 45 deg.
   * - N4
     - The mirror comments claim a finger-width rule and a vbn replica that the netlists do not follow.
     - minor
     - True comments, and the devices where the rule matters.
     - Not yet done: the swing issue.
   * - N5
     - The extracted OTA1 keeps one instance a finger (82 against 29).
     - moderate
     - Parallel fingers merged as m copies (layout/merge_fingers.py), where the figures stay equal.
     - Every ota1_ac, ota1_cm and noise figure equal to the printed digit, merged against unmerged
       (design notes, failure 31); whole-modulator deck 345 instances against 403; make speed 6.12
       against 7.41 s a cycle.
   * - N6
     - vrefp and vrefn had almost no capacitance beside their 50 Ohm.
     - moderate
     - 1 pF of pad, ESD and package at vrefp, vrefn and vcm in every deck that holds the references.
     - benches/supplies.sp and benches/comp.sp; the README's signal interface. It moved the offset
       deck's ss_hot run into failure 21's stall, so that deck runs at reltol 1e-4 (failure 33), and the
       dc deck's operating point at ss_cold into failure 9's NaN, so that deck starts from power-up
       (failure 34).
   * - N7
     - The DAC data forced in settle and offset came from an ideal source with 0.2 ns edges.
     - minor
     - The data through 1 kOhm, a logic gate's output resistance.
     - benches/settle.sp and benches/offset.sp; rows settling 0.0850 % (ff_hot) and offset_corners
       1.72 mV (ff_hot), run C12.

Review of the drawn layouts' tap spacing
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - G1
     - LU.b, read as every part of N+Activ outside NWell within 20 um of a substrate tie: in OTA1's NMOS
       row the sinks' lower halves, four 22.2 um five-finger units in ABBA, had a tap column after every
       second unit only, so the middle of each pair lay about 23 um from a tap, in four places, in ota1
       and in integ1, which holds it (integ1:drc:ota1/LU.b and integ1:drc:integ1/LU.b). The kit's deck
       passes them: it flags only an N+Activ region that touches no part of the grown tap.
     - serious
     - A vss tap column on both sides of each of the four units (layout/ota1.py); every part then lies
       within about 12 um of a tap, each unit has the same neighbours, and row A is 5.8 um longer.
     - A KLayout script run by hand (not in CI, not committed), which grows the ptap by 20 um in 0.5 um
       octagon steps as the kit's deck does and keeps every part of N+Activ outside NWell left outside
       it, and likewise P+Activ in NWell against the ntap (LU.a). On commit 6d612fc's GDS it found the
       four parts in each of ota1 and integ1 (04:00); on the GDS that C13's clean clone of 8641af8 drew,
       no part in sc1, ota1, sccmfb or integ1 (2026-12-24, 05:28). Run C13: drc 0 errors and lvs matched
       on sc1, ota1 and integ1; ota1_gain 62.31 dB, ota1_ugf 22.78 MHz, ota1_boost_pm 67.06 deg,
       settling 0.0850 % and integ1_settling 0.0840 % (ff_hot), extracted.

Runs
----

All on 2026-12-21 on this project's 8-core machine, but C10 to C12, B1, B2, O1, O2 and P1 (2026-12-22)
and C13 (2026-12-24). The view is sc1 and ota1 extracted, the other blocks
on their schematics, unless a result says otherwise; the OTA2, adder and comparator benches hold neither
sc1 nor ota1, so their rows are schematic figures.

C6
  ``bash .ci/run`` on a clean clone of commit 616442c with an empty HOME, 12:51 to 14:40: SIGNOFF
  OPEN for both configurations.
C7
  ``bash .ci/run`` on a clean clone of commit 97c6e6d with an empty HOME, 14:40 to 16:01: SIGNOFF OPEN
  for both configurations in 80 min, the same figures as C6, and the adder rows as run A.
A
  ``signoff sim`` of the adder bench at the four corners, 14:02 to 14:12, on the circuit of C6, and on a
  copy with the adder fault patched in.
K1
  ``signoff sim`` of the dc deck at ss_cold, ss_hot and ff_hot for din = -0.5, 0 and +0.5, 17:40 to
  19:25, on commit 95c980a (the circuit of C7).
W1
  ``signoff sim`` of ota1_ac and ota2 at the four corners with their 20 dB swing points, 18:26 to 18:28.
M2
  ``signoff sim`` of the model bench at the four corners, 18:28 to 18:31 (the model clipping at each
  OTA's 20 dB point).
M3
  ``make model-records`` and ``make model-plots``, 18:33 to 18:58.
A1
  The agreement: benches/agree.py's functions on the dc runs of K1 and C7 and the model at M2's
  parameters, 18:40 and 19:28.
A2
  ``signoff sim perf/agree.toml agree --corner tt --at din=0``, 18:45 to 19:48: the agree bench whole
  at one corner and input (error_pct_fs 0.06 %, dc_error_pct_fs 0.06 %).
C8
  ``bash .ci/run`` on a clean clone of commit f76b63b with an empty HOME, 19:30 to 21:14: SIGNOFF OPEN
  for both configurations in 104 min, every figure of C7 unchanged, the model's as M2 and the decimator's
  as D3 and D4, and all five planted faults caught.
C9
  ``bash .ci/run`` on a clean clone of commit 39680a5 with an empty HOME, 23:23 to 00:42 (into
  2026-12-22), the machine otherwise idle: SIGNOFF OPEN for both configurations in 80 min, every figure
  of C8 unchanged to the last digit but no_overload (-12.5 dBFS at ss_hot, as run M4), and all five
  planted faults caught.
C10
  ``bash .ci/run`` on a clean clone of commit e7504db with an empty HOME, 00:47 to 02:01 on 2026-12-22,
  the machine otherwise idle: SIGNOFF OPEN for both configurations in 74 min, every figure of C9
  unchanged, and all five planted faults caught.
C12
  ``bash .ci/run`` on a clean clone of commit 723e415 with an empty HOME, 16:48 to 18:03 on 2026-12-22,
  the machine otherwise idle: SIGNOFF OPEN for both configurations in 74.5 min, with the agree bench in
  CI, and all five planted faults caught. (C11, on commit bc7516e, 15:25 to 16:43, lost its ss_cold
  agree runs to design-notes failure 34.)
C13
  ``bash .ci/run`` on a clean clone of commit 8641af8 (OTA1's tap columns of G1) with an empty HOME,
  04:02 to 05:17 on 2026-12-24, the machine otherwise idle: SIGNOFF OPEN for both configurations in
  74.5 min, and all five planted faults caught.
B1, B2
  ``signoff sim`` of ota1_boost at the four corners, extracted, on the branch and on commit 3e0c702
  (06:28 and 06:32); the schematic at tt and ss_hot beside each.
O1, O2, P1
  The offset deck at the four corners at reltol 1e-3 (14:56 to 15:00; ss_hot stalled), the ss_hot run
  again at 1e-4 (15:09 to 15:12), and the dc deck's operating point at ss_cold with and without the pin
  capacitance (16:00 to 16:02): design notes, failures 33 and 34.
M4, SW0 to SWE, S1
  The model bench with the overload judged at the half-gain swing; ota1_swing's attempt 4 on the
  schematic; the settle deck at tt with its stop times from .csparam (design notes).
Helper runs
  The helpers' runs before their merges, named with their times in the design notes.
