# filterforward: review table

Each finding of the design review of the architecture ("filterforward: design review of the
architecture", Serious findings R1 to R8) and each case of the second review of the plan, with the bench
or run that covers it and its result now, from the clean-clone CI run named C4 in the README's results
table unless another run is named. Rows of the project's own configuration are named as in
signoff/filterforward.toml.

## Design review of the architecture

| finding | covered by | result now |
|---|---|---|
| R1 reset starved the first OTA's input pair | rst ties the OTA inputs to vcmi and their outputs to vcm and presets the CMFB (design notes, failure 5); rows offset_start_cm and settle_start_cm print the input common mode against vcmi when each window opens, at every corner; offset_mismatch and settling_mismatch at ss_cold | met: the input common mode is within 6.8 mV of vcmi when the windows open (ff_hot); settling_mismatch (0.013 %) and offset_mismatch (2.13 mV) met in all 30 samples |
| R2 a .noise reading misses the sampled noise | benches/noise.sp: each phase's static network integrated far past its bandwidth, summed, divided by OSR; it prints its kT/C floor (Cs1 from the same netlist) and stops with an error below it | met: 17.5 to 21.1 uV against 25 uV, above its floor (11.3 to 11.8 uV) at every corner, after OTA1 gained a load capacitor (design notes, failure 13); the model's noise-only run is not built (model issue) |
| R3 offset budget counted one device | ota1.sp states each device's share; offset_mismatch (30 samples, ss_cold) | met: 2.13 mV worst of 30 samples (limit 8 mV); ota1.sp's estimate is sigma about 1.0 mV |
| R4 the offset bench had no zero-DAC state | benches/offset.sp forces D = 1,0,1,0 for 16 cycles, k1 measured in the same run; the planted fault tests/faults/ota1_offset_10mv.patch (10 mV in series with OTA1's input) must fail offset_mismatch | met: with the fault the bench read 8.1 to 12.2 mV in all 30 samples and offset_mismatch failed (faults check passed) |
| R5 the second integrator clipped before -2 dBFS | k2 = 0.25, adder 1 : 8 : 16 (cells/sc2.sp, cells/adder.sp); row ota2_swing prints OTA2's swing per side at every corner; no_overload is the model's row | ota2_swing unmet at ss_hot, 174.8 mV per side to half gain (signoff/pending; attempt 1 in the design notes: the gain stays above 40 dB out to 219 mV); no_overload not built (model issue) |
| R6 the comparator's deadline was p2, not p2d | rows comp_deadline (half the gap minus the 1 mV decision time from p1d), comp_decision (1 mV decision under 3 ns) and comp_errors, every corner, benches/comp.sp; StrongARM pair L = 0.5 um; in the whole modulator, row dc_decisions | met: decision 0.35 to 0.88 ns, gap 5.7 to 9.1 ns, margin 0.94 ns worst (ss_cold) since the comparator evaluates 1.3 to 2.2 ns after p1d (design notes, failure 12), no wrong decision at the bench or in the three dc runs |
| R7 the CI budget left out the agreement runs | wall time of one 230-cycle dc run and of the whole CI run in the design notes and the README | recorded (design notes, Simulation time): each 230-cycle dc run took 33 to 34 min in C4 and over 40 min in C3, against the plan's 20 min, at reltol 1e-4 (at 1e-3 two of three stalled); the whole CI run 51 min (C4); the agreement runs are not built yet (model issue) |
| R8 the data-valid flag has two samples of slack | the decimator's bench and its planted fault | not built yet: the decimator is its own issue (signoff/pending) |

## Second review of the plan (by reading; cases as filed)

| case | what held for the plan | covered by | result now |
|---|---|---|---|
| 1 input common mode moves OTA1's input common mode one for one | yes: the virtual grounds settle at vcmi + vcm - input common mode; no input range was stated | the allowed input common mode is stated (README, signal interface: vcm +- 50 mV, balanced drive); row settling_input_cm runs settle at both edges at ss_cold | met: 0.0035 % worst at vcm + 50 mV; agreement at the edges waits for the model issue |
| 2 CMFB loop checked in one phase only | yes: ota1_cm used the integration-phase network only | benches/ota1_cm.sp now breaks the CM loop in each phase with its own real network (sc1, sc2's input side and the adder's C1 in phase 1) and prints the smaller margin as pm_deg | met: 94.2 degrees worst (ff_hot); both phases are above 90 degrees, so the predicted 41 degrees did not occur with this CMFB (its refresh caps join in phase 1) |
