# filterforward

filterforward is the monitor ADC of an optical transceiver on IHP SG13G2: a second-order, single-bit,
fully differential switched-capacitor delta-sigma modulator with an input-feedforward loop filter and a
passive capacitive adder, on sg13_lv transistors and cap_cmim capacitors, 1.08 to 1.32 V, -40 to 85 C,
clocked at 2.56 MHz (OSR 128, 10 kHz band). Its bitstream feeds a sinc3 decimator to 20 kS/s words
(rtl/sinc3.sv). In the input-feedforward loop the comparator sees the input and both integrators through the
adder, so the integrators carry only shaped quantisation noise and stay small at a 1.2 V supply. The
first integrator's OTA is chopper-stabilised at fs/2, which moves its offset and 1/f noise to where the
sinc3 has a zero.

The whole modulator runs at transistor level at every corner and mismatch sample its rows name. The
first integrator is drawn (layout/integ1.py joining the drawn sc1, ota1 and sccmfb): DRC clean and
matched in LVS in the integ1 configuration, and every row that uses sc1 or ota1 runs on their extracted
netlists; the other blocks are simulated as schematics with estimated wire loads. The decimator is
built and routed, and its bench runs on the real-number model, which comes next. What is unmet or not
built yet is listed in `signoff/pending` and in the table below.
netlists; the other blocks are simulated as schematics with estimated wire loads. The real-number model
runs at every corner from that corner's block figures, and the decimator comes next. What is unmet or
not built yet is listed in `signoff/pending` and in the table below.

## Block diagram

```
                 +------------------------------------------------------------+ Cu
  inp, inn ------+                                                            |
                 +--> [ integ1 ] --x1--+---------------------------------> C1 -+--> y --> [ strongarm ] --> [ srlatch ] --> bs
                        ^  sc1+ota1    +--> [ integ2 ] --x2--------------> C2 -+      adder    ^ cmpclk          |
                        |  +sccmfb      sc2+ota2+sccmfb                                       |                 | D
                        |  k1 = 0.25    k2 = 0.25                                             |                 |
                        +---------------- [ dacdrv ] <-------------------------------------------------------------+
                          DAC: Cs1 bottom plates to vrefp/vrefn by D

  ck, rst --> [ clkgen ] --> p1, p1d, p2, p2d (and complements), cmpclk, chopper phases ch, chx
  ibias --> [ bias ] --> vbp, vbpc, vbn, vbnc, vcmi
```

Loop: x1[n+1] = x1[n] + k1 (u[n] - v[n]); x2[n+1] = x2[n] + k2 x1[n]; y[n] = u + 8 x1 + 16 x2;
D = 1 when yp > yn (v = +0.8 V differential). NTF (1 - z^-1)^2, STF 1.

## Results

Worst figures over the corners and samples each row names. View: the first integrator's sc1 and ota1
on their extracted layouts (capacitance), every other block on its schematic with estimated wire loads;
"extracted integ1" is the whole drawn integrator. Runs, on 2026-12-21 on this project's 8-core machine:
- C6: `bash .ci/run` on a clean clone of commit 616442c with an empty HOME, 12:51 to 14:40
  (see "CI time" below): SIGNOFF OPEN for both configurations; the figures marked C6 are its report's.
- A: `signoff sim` of the adder bench at the four corners, 14:02 to 14:12, on commit 62f09ad (the
  adder bench joined after C6 had started; the circuit is C6's).
- D3 and D4: `signoff sim` of the flow bench (17:45 to 17:51) and of the decim bench (17:55) on the
  decimator's branch, the second in a scratch copy holding the model branch's model/filterforward_rnm.sv
  (design notes, Decimator). Neither has been through a CI run yet.
- M: `make model-records` (its `signoff sim ... model` at the four corners, 17:53 to 17:59, on commit
  a488c74): the real-number model with each corner's block figures, 81 to 90 s a corner.

| row | limit | worst | where | run, view | status |
|---|---|---|---|---|---|
| dc_error | at most 1 % of full scale | 0.10 % (means -0.501, -0.0006, +0.500) | tt, din -0.5 | C6 | met |
| dc_decisions (project, R6) | at most 0 | 0 wrong of 587 judged | tt, all three inputs | C6 | met |
| power | at most 350 uW | 240.9 uW | tt | C6 | met |
| ota1_gain | at least 55 dB | 62.31 dB | ff_hot | C6 | met |
| ota1_ugf | at least 20 MHz | 22.80 MHz | ss_hot | C6 | met |
| ota1_pm | at least 60 deg | 83.09 deg | ff_hot | C6 | met |
| ota1_cmfb_pm (both phases and chopper states) | at least 45 deg | 93.41 deg | ff_hot | C6 | met |
| ota2_pm | at least 45 deg | 86.72 deg | ff_hot | C6 | met |
| ota2_cmfb_pm (both phases) | at least 45 deg | 91.87 deg | tt | C6 | met |
| settling | at most 0.1 % | 0.0850 % (integration phase) | ff_hot | C6 | met |
| settling_mismatch | at most 0.1 % | 0.0576 % | ss_cold, sample 26 of 30 | C6 | met |
| offset_mismatch | at most 8 mV | 0.956 mV | ss_cold, sample 18 of 30 | C6 | met |
| noise (85 C) | at most 25 uV | 16.21 uV | ff_hot | C6 | met |
| noise_total (project, F1) | at most 23 uV | 16.37 uV | ff_hot | C6 | met |
| settle_start_cm (project, R1) | at most 10 mV | 6.40 mV | ss_cold | C6 | met |
| offset_start_cm (project, R1) | at most 10 mV | 6.40 mV | ss_cold | C6 | met |
| offset_corners (project) | at most 8 mV | 1.73 mV | ff_hot | C6 | met |
| settling_input_cm (project) | at most 0.1 % | 0.0374 % | ss_cold, vcm - 50 mV | C6 | met |
| ota1_swing (project, F5) | at least 200 mV per side | 125.3 mV (191.0 mV at ss_cold) | ss_hot | C6 | **missed** (pending after three recorded attempts) |
| ota2_swing (project, R5) | at least 200 mV per side | 222.4 mV | ss_hot | C6 | met |
| loop_k1, loop_k2, loop_w1, loop_w2 (project, F3) | at most 5 % each | k2 0.67 %; k1 0.31 %, w1 and w2 under 0.002 % | ff_hot (k2), tt (k1) | C6 | met |
| loop_decisions (project, F4) | at most 0 | 0 | all four corners | C6 | met |
| adder_w1, adder_w2 (project, F3) | at most 5 % each | 0.119 %, 0.142 % | ss_cold | A | met |
| comp_deadline (project, R6) | at least 0 ns | 0.862 ns | ss_cold | C6 | met |
| comp_decision (project) | at most 3 ns | 0.96 ns | ss_cold | C6 | met |
| comp_errors (project) | at most 0 | 0 | all four corners | C6 | met |
| switch_ron (project) | at most 5 kOhm | 2.33 kOhm | ss_cold | C6 | met |
| integ1_settling (integ1) | at most 0.1 % | 0.0840 % | ff_hot | C6, extracted integ1 | met on the extracted integ1, pending: the fixture's other blocks are not drawn |
| integ1 drc, lvs (integ1) | zero errors, a match | 0 errors, matched (sc1, ota1, integ1) | | C6 | met |
| model_agreement, dc_error_corners, sndr | | - | - | not built (the model's issue) | pending |
| decimator | at most 0 failed checks | 0 of 128 words | logic | D4 (with the model's branch) | met |
| decimator_reset | at most 0 outputs | 0 unknown | logic | D4 (with the model's branch) | met |
| decimator_setup_slack | at least 0 ns | 175.19 ns | fast Liberty, 5 % derate | D3, routed | met |
| decimator_hold_slack | at least 0 ns | 0.115 ns | fast Liberty, 5 % derate | D3, routed | met |
| decimator_violations | at most 0 | 0 (routing DRC and antenna) | | D3, routed | met |
| sndr_typical, no_overload (stretch) | | - | - | not built | pending |
| sndr (model) | at least 78 dB | 41.19 dB (81.89 to 83.19 dB at the other three) | ss_hot | M, model | **missed** at ss_hot (pending): x1 clips at OTA1's 0.25 V half-gain swing |
| model_noise (project, R2) | at most 1 dB | 27.95 dB (0.126 to 0.198 dB at the other three) | ss_hot | M, model | **missed** at ss_hot (pending), as sndr |
| model_agreement, dc_error_corners | | - | - | not built (the agree bench) | pending |
| decimator, decimator_reset, decimator_setup_slack, decimator_hold_slack, decimator_violations | | - | - | not built (the decimator's issue) | pending |
| sndr_typical (stretch, model) | at least 84 dB | 82.67 dB | tt | M, model | missed (stretch) |
| no_overload (stretch, model) | at least -2 dBFS | -12.5 dBFS (-1.0 dBFS at the other three) | ss_hot | M, model | missed at ss_hot (stretch) |

Other figures: OTA2 draws 34.5 uA at tt; the comparator evaluates 1 mV in 0.36 to 0.96 ns against a
clock gap of 5.7 to 9.1 ns (C6). The planted faults: the offset fault (a width typo on one Cs1 top-plate
switch, in the schematic and the layout script) read 10.48 mV at ss_cold without mismatch (signoff sim
offset on a patched copy, 12:00) and is judged on offset_corners; the adder fault (C2's bottom plate on
x1) read adder_w2 100 % at every corner (A, on a patched copy) and loop_w2 100 % before; the layout fault
(a lane-table slip joining Cs1's top plates) fails LVS in the integ1 configuration (C6); the decimator
fault (a sinc2 window, valid one word early) read 384 failed checks (run D5 of the design notes). The corners at
(a lane-table slip joining Cs1's top plates) fails LVS in the integ1 configuration (C6); the model fault
(Ci2 left at the first plan's two units, k2 = 0.5) read sndr 27.0 dB at tt (signoff sim model on a
patched copy, 18:15); signoff can judge it only once sndr passes at ss_hot without it, so it is pending. The model's parameters, records (SNDR against amplitude, overload recovery,
2^18-point spectra) and misses are in the design notes, Model. The corners at
their crossings are in the design notes; only ota1_swing misses there too.

CI time: C6 took 109 min on this machine's 8 cores (its spec stage 90 min, its faults 15 min, most
of that the planted adder fault's four 48-cycle loop runs, while other work shared the machine). C7,
`bash .ci/run` on a clean clone of commit 97c6e6d with an empty HOME (14:40 to 16:01, the machine
otherwise idle), took 80 min and gave SIGNOFF OPEN for both configurations, with the same figures as
C6 and the adder rows of run A; its faults took 4 min. Each 210-cycle dc run takes about 72 min at reltol 1e-4 among the
others; the speed bar is listed in signoff/pending.

## Signal interface

| signal | direction | domain | description |
|---|---|---|---|
| inp, inn | in | analog, 0.2 to 1.0 V per side | differential input, full scale 0.8 V differential peak; drive balanced about vcm: the input common mode must lie within vcm +- 50 mV (the virtual grounds sit at vcmi + vcm - input common mode); the benches drive each through 100 Ohm |
| vrefp, vrefn | in | analog reference | DAC levels, 1.0 V and 0.2 V (0.8 V differential: full scale); the benches drive each through 50 Ohm |
| vcm | in | analog reference | 0.6 V: output common mode of both OTAs, adder reset level; 50 Ohm in the benches |
| ibias | in | analog, current | 10 uA sourced into the pin (from vdd), which is a diode-connected NMOS to vss |
| ck | in | digital, vdd | 2.56 MHz clock, 50 % duty; high is phase 1 (sampling); the benches drive it through 50 Ohm with 0.5 ns edges |
| rst | in | digital, vdd, level | high: OTA inputs to vcmi, OTA outputs to vcm, CMFB preset, chopper in its straight state; release it during phase 1; 1 kOhm and a 1 ns edge in the benches |
| bs | out | digital, vdd | bitstream D of the cycle: decided after p1d falls, valid at ck's rising edge |
| vdd, vss | supply | 1.08 to 1.32 V | |

## Commands

The machine needs ngspice 45 with the IHP SG13G2 0.3.0 kit under `$PDK_ROOT`, KLayout, Python 3 with
numpy, GNU make and patch (`.ci/run` installs make, patch and numpy with apt if missing; it stops with a
message when `PDK_ROOT` is unset), Icarus Verilog 13 for the model, and `signoff`. `make model-plots`
also needs matplotlib (`python3 -m pip install matplotlib`); nothing in CI imports it.

- Main job: `make sim` runs the whole modulator at typical for the three DC inputs (0 and +-0.5 of full
  scale) and prints each triangular-weighted mean of 200 bitstream cycles.
- Tests: `make test` runs the measurement scripts' tests (`python3 tests/run.py`), draws the layouts
  (`make layout`) and runs `signoff run` on each configuration in `signoff/`; it fails unless every
  verdict is SIGNOFF PASS or SIGNOFF OPEN. CI runs `bash .ci/run`, which calls it and prints
  `signoff/pending`.

`signoff` is a tool that this project needs: it runs every bench at every corner and mismatch sample the
configuration names, checks the drawn cells' DRC and LVS and extracts them, and judges each row against the
specification's locked limits. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is on the pending list.

While designing: `make bench B=settle C=ss_cold` prints one bench at one corner, `make speed` times 30
cycles of the whole modulator (eight copies at once), `make crossings` runs each block's shortest bench at
the corner crossings outside CI, and `make layout` writes the GDS to `build/gds/`. `make decim` runs the
decimator's bench in Icarus (iverilog 13), and `make flow` routes the decimator through the kit's
OpenROAD-flow-scripts in `$FLOW_HOME` into `build/flow/` (about 6 min on 2 cores) and prints its slack
and violations.
the corner crossings outside CI, and `make layout` writes the GDS to `build/gds/`. `make model-records`
runs the model bench at the four corners and then the model's long records (SNDR against amplitude,
overload recovery, 2^18-point spectra) into `build/model/records`, and `make model-plots` draws them.

## Layout of the repository

- `cells/`: one block a file, hand-written SPICE subcircuits (leaves: bias, ota1, ota2, sccmfb, tg, swn,
  inv, sc1, sc2, adder, strongarm, srlatch, clkgen, dacdrv; levels above: integ1, integ2, filterforward).
- `benches/`: plain ngspice decks, one per figure group (dc, power, loop, ota1_ac, ota1_cm, ota2,
  ota2_cm, settle, offset, noise, comp, adder, switch, speed), their shared fixtures and the post-scripts
  of the dc and loop decks.
- `rtl/`: the sinc3 decimator (SystemVerilog); its bench is `benches/decim_tb.sv`.
- `flow/`: the decimator's OpenROAD flow script, its config.mk and SDC, and the layout plot.
- `model/`: the real-number model, filterforward_rnm.sv (SystemVerilog, Icarus). Its bench is
  benches/model.py with model_params.py (block runs and capacitors to parameters), model_tb.sv,
  spectrum.py, and the records and plots scripts.
- `layout/`: klayout.db scripts of the drawn cells (sc1, ota1, sccmfb and integ1, which joins them), their
  primitives and the PNG renderer.
- `signoff/`: the two configurations (filterforward, models; integ1, analog), the locked limits (equal
  copies of the specification's) and `pending`.
- `perf/`: the configurations of the speed and crossings benchmarks (not run by CI).
- `tests/`: the measurement scripts' tests and `faults/`, the planted faults.
- `doc/`: the design notes (failures, causes and fixes, changes to the plan, simulation time, crossings),
  the design review table, the layout pictures and the model's plots.
