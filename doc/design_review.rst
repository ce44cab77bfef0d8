Design review
=============

Each finding of the design reviews, with its failing case, severity, the fix (or the reason for none) and
the bench, row or run that covers it. The findings come from three reviews: the review of the
architecture (R1 to R8), a second review of the plan (cases 1 and 2), and the review of the first cut
with the review of the changed plan that followed it (F1 to F6, C1 to C4). Results name their run and view
(schematic or extracted); runs are listed at the end.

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
       every corner), offset_mismatch and settling_mismatch. TBD
   * - R2
     - A .noise reading over 10 kHz misses the sampled noise it must estimate.
     - serious
     - Each phase's static network integrated far past its bandwidth, summed, divided by OSR; the bench
       refuses an estimate below 4kT/(Cs1 OSR).
     - Row noise (benches/noise.sp prints its floor and parts). The model's noise-only run waits for the
       model. TBD
   * - R3
     - The offset budget counted one device, not the amplifier: about 3.7 mV sigma.
     - serious
     - Per-device budget with the pair and gm-weighted loads; pair, sinks and sources sized for sigma
       under 2 mV.
     - Row offset_mismatch (30 samples, ss_cold). TBD
   * - R4
     - The offset bench had no zero-DAC state, so 8 mV read as 0.2 to 0.4 mV.
     - serious
     - D forced 1,0,1,0 over 16 cycles; k1 measured in the same run.
     - Row offset_mismatch and the planted offset fault. TBD
   * - R5
     - The second integrator clipped before -2 dBFS at 1.08 V with k2 = 0.5.
     - serious
     - k2 = 0.25 and an adder of 1 : 8 : 16; OTA2 swing target 0.2 V per side.
     - Row ota2_swing (every corner); no_overload waits for the model. TBD
   * - R6
     - The comparator's deadline was p2, not p2d; a 1 mV decision in the gap was doubtful.
     - serious
     - Decision budget half the gap for 1 mV; StrongARM pair L = 0.5 um.
     - Rows comp_deadline, comp_decision, comp_errors (every corner), dc_decisions and loop_decisions on
       the whole modulator. TBD
   * - R7
     - The CI budget left out the agreement runs.
     - serious
     - Counted; the speed benchmark (make speed) and the CI time are recorded in the design notes.
     - Design notes, Simulation time. TBD
   * - R8
     - The data-valid flag has two input samples of slack.
     - serious
     - valid defined by the window; the bench compares every word with an exact convolution.
     - Not built yet: the decimator and its planted fault are listed in signoff/pending.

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
     - Row settling_input_cm at both edges, ss_cold. TBD
   * - 2
     - The CMFB loop was checked in one phase only.
     - serious
     - The CM bench breaks the loop in each phase with its own network.
     - Rows ota1_cmfb_pm and ota2_cmfb_pm (smaller margin of both phases). TBD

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
     - Project row noise_total (23 uV at 85 C, every corner). TBD
   * - F2
     - OTA2's sinks carried less than its tail, so its fold node overloaded at each p2d step.
     - serious
     - Each OTA2 sink carries more than the whole tail.
     - Rows ota2_pm, ota2_cmfb_pm, ota2_swing; the dc deck at reltol 1e-3. TBD
   * - F3
     - Nothing checked the loop filter on transistors: with the adder's C2 switches open the DC means
       still passed.
     - serious
     - A loop bench fits k1, k2 and the adder's ratios from the whole modulator's states.
     - Project rows loop_k1, loop_k2, loop_w1, loop_w2, loop_decisions (every corner); the planted
       fault with C2's bottom-plate switch on x1. TBD
   * - F4
     - The benches drove the circuit from ideal sources, and the decision path was judged at tt only.
     - serious
     - Stated source impedances with real edges on every bench, the product's inverters, the decision
       check on the whole modulator at every corner.
     - Every deck; row loop_decisions. TBD
   * - F5
     - OTA1 ran past half gain in ordinary operation at ss_hot (127 mV per side).
     - serious
     - OTA1 swing at least 0.2 V per side at every corner.
     - Project row ota1_swing. TBD
   * - F6
     - A 230-cycle run took 24 to 40 min; the agreement runs would not fit.
     - serious
     - Stalls removed at their cause, reltol 1e-3, a shorter start-up window; make speed records it.
     - Design notes, Simulation time. TBD
   * - C1
     - A divide-by-two of ck swaps the chopper inside a phase.
     - serious
     - The divider is clocked by p2 falling and held by rst with ch high.
     - Loop rows and settling at every corner. TBD
   * - C2
     - A load capacitor inside the output chopper is reversed at each swap.
     - serious
     - Load and CMFB sense capacitors across x1, outside the switches; output TGs at most 2 kOhm.
     - Row ota1_pm in both chopper states. TBD
   * - C3
     - A constant-input loop bench cannot fit the adder's weights.
     - serious
     - Ramp or two levels, ratios w1/wu and w2/wu, a bound on the condition number, a dead band.
     - The loop bench. TBD
   * - C4
     - 8 minutes a run did not follow from the profile.
     - serious
     - The bar is 10 min a run with eight at once, measured by make speed.
     - Design notes, Simulation time. TBD
