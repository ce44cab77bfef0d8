# filterforward: review table

Each finding of the design review of the architecture ("filterforward: design review of the
architecture", Serious findings R1 to R8) and each case of the second review of the plan, with the bench
or run that covers it and its result now. "Now" is the sign-off run named in the README's results table;
a result that comes from another run names it. Rows of the project's own configuration are named as in
signoff/filterforward.toml.

## Design review of the architecture

| finding | covered by | result now |
|---|---|---|
| R1 reset starved the first OTA's input pair | rst ties the OTA inputs to vcmi and their outputs to vcm and presets the CMFB (design notes, failure 5); rows offset_start_cm and settle_start_cm print the input common mode against vcmi when each window opens, at every corner; offset_mismatch and settling_mismatch at ss_cold | see the README's table: start_cm rows and the two mismatch rows |
| R2 a .noise reading misses the sampled noise | benches/noise.sp: each phase's static network integrated far past its bandwidth, summed, divided by OSR; it prints its kT/C floor (Cs1 from the same netlist) and stops with an error below it | the estimate lies above its floor at every corner it ran; the noise row is unmet (README, signoff/pending); the model's noise-only run is not built (model issue) |
| R3 offset budget counted one device | ota1.sp states each device's share; offset_mismatch (30 samples, ss_cold) | see the README's table |
| R4 the offset bench had no zero-DAC state | benches/offset.sp forces D = 1,0,1,0 for 16 cycles, k1 measured in the same run; the planted fault tests/faults/ota1_offset_10mv.patch (10 mV in series with OTA1's input) must fail offset_mismatch | see the README's table (fault ota1_input_offset) |
| R5 the second integrator clipped before -2 dBFS | k2 = 0.25, adder 1 : 8 : 16 (cells/sc2.sp, cells/adder.sp); row ota2_swing prints OTA2's swing per side at every corner; no_overload is the model's row | ota2_swing is unmet at ss_hot (signoff/pending); no_overload not built (model issue) |
| R6 the comparator's deadline was p2, not p2d | rows comp_deadline (half the gap minus the 1 mV decision time from p1d), comp_decision (1 mV decision under 3 ns) and comp_errors, every corner, benches/comp.sp; StrongARM pair L = 0.5 um | see the README's table |
| R7 the CI budget left out the agreement runs | wall time of one 230-cycle dc run and of the whole CI run in the design notes and the README | recorded; the agreement runs are not built yet (model issue) |
| R8 the data-valid flag has two samples of slack | the decimator's bench and its planted fault | not built yet: the decimator is its own issue (signoff/pending) |

## Second review of the plan (by reading; cases as filed)

| case | what held for the plan | covered by | result now |
|---|---|---|---|
| 1 input common mode moves OTA1's input common mode one for one | yes: the virtual grounds settle at vcmi + vcm - input common mode; no input range was stated | the allowed input common mode is stated (README, signal interface: vcm +- 50 mV, balanced drive); row settling_input_cm runs settle at both edges at ss_cold | see the README's table; agreement at the edges waits for the model issue |
| 2 CMFB loop checked in one phase only | yes: ota1_cm used the integration-phase network only | benches/ota1_cm.sp now breaks the CM loop in each phase with its own real network (sc1, sc2's input side and the adder's C1 in phase 1) and prints the smaller margin as pm_deg | see the README's table; both phases had margins above 90 degrees in the helper's runs (17:50), so the predicted 41 degrees did not occur with this CMFB (refresh caps join in phase 1) |
