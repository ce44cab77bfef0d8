# filterforward

filterforward is the monitor ADC of an optical transceiver on IHP SG13G2: a second-order, single-bit,
fully differential switched-capacitor delta-sigma modulator with an input-feedforward loop filter and a
passive capacitive adder, on sg13_lv transistors and cap_cmim capacitors, 1.08 to 1.32 V, -40 to 85 C,
clocked at 2.56 MHz (OSR 128, 10 kHz band). Its bitstream feeds a sinc3 decimator to 20 kS/s words (not
built yet). In the input-feedforward loop the comparator sees the input and both integrators through the
adder, so the integrators carry only shaped quantisation noise and stay small at a 1.2 V supply.

This is the first cut of the whole modulator at transistor level, working at the typical corner. Corners,
mismatch, the model, the decimator and the layout of the first integrator come next; what is unmet or not
built yet is listed in `signoff/pending` and in the table below.

## Block diagram

```
                 +------------------------------------------------------------+ Cu
  inp, inn ------+                                                            |
                 +--> [ integ1 ] --x1--+---------------------------------> C1 -+--> y --> [ strongarm ] --> [ srlatch ] --> bs
                        ^  sc1+ota1    +--> [ integ2 ] --x2--------------> C2 -+      adder    ^ cmpclk          |
                        |  k1 = 0.25         sc2+ota2, k2 = 0.25                              |                 | D
                        +---------------- [ dacdrv ] <-------------------------------------------------------------+
                          DAC: Cs1 bottom plates to vrefp/vrefn by D

  ck --> [ clkgen ] --> p1, p1d, p2, p2d (and complements), cmpclk        ibias --> [ bias ] --> vbp, vbpc, vbn, vbnc, vcmi
```

Loop: x1[n+1] = x1[n] + k1 (u[n] - v[n]); x2[n+1] = x2[n] + k2 x1[n]; y[n] = u + 8 x1 + 16 x2;
D = 1 when yp > yn (v = +0.8 V differential). NTF (1 - z^-1)^2, STF 1.

## Results

Schematic figures (no block is drawn yet; estimated wiring capacitors on OTA outputs, virtual grounds and
folding nodes), worst over the corners and samples each row names. Runs, all on 2026-12-20 on this
project's machine:
- C2: `bash .ci/run` on a clean clone (19:24 to 19:50), stopped by hand after two of its three dc runs
  had stalled in the solver; the benches it finished are named below.
- S1: `signoff sim` of one bench, 19:51 to 20:00 (ota2, comp, switch at four corners; offset at four
  corners without mismatch; settle at ss_cold with the input common mode at vcm -+ 50 mV).
- S2: `signoff sim signoff/filterforward.toml dc --corner tt --at din=-0.5,0,0.5` and power at tt, from
  20:18, after the last change to the dc and power decks (reltol 1e-4; design notes, failure 10).
- W1: the first whole `signoff run` (17:44 to 18:35) in the working tree, with an earlier bias block (a
  self-cascode diode at the ibias pin, no source resistance) and the dc deck at reltol 1e-3; its three dc
  runs ran through (dc_error 0.06 % worst, no wrong decision). S2's three dc runs took 35 min each, four
  runs at once, and none stalled.

| row | limit | worst | where | run | status |
|---|---|---|---|---|---|
| dc_error | at most 1 % FS | 0.00 % at each of din -0.5, 0, +0.5 (means -0.5, 0, 0.5) | tt | S2 | met (schematic) |
| dc_decisions (project) | at most 0 | 1 wrong decision of 196 judged | tt, din +0.5 | S2 | **missed** (pending; 0 at din -0.5 and 0) |
| power | at most 350 uW | 204.2 uW | tt | S2 | met (schematic) |
| ota1_gain | at least 55 dB | 65.7 dB | ff_hot | C2 | met (schematic) |
| ota1_ugf | at least 20 MHz | 58.1 MHz | ss_hot | C2 | met (schematic) |
| ota1_pm | at least 60 deg | 76.3 deg | ff_hot | C2 | met (schematic) |
| ota1_cmfb_pm (both phases, the smaller) | at least 45 deg | 93.3 deg | ff_hot | C2 | met (schematic) |
| settling | at most 0.1 % | 0.041 % | ff_hot | C2 | met (schematic) |
| settling_mismatch | at most 0.1 % | 0.036 % | ss_cold, sample 27 of 30 | C2 | met (schematic) |
| offset_mismatch | at most 8 mV | 1.72 mV | ss_cold, sample 14 | C2, 27 of 30 samples (stopped before the last three) | met in the samples run |
| noise (85 C) | at most 25 uV | 29.8 uV | ff_hot (tt 27.1, ss 26.9) | C2 | **missed** (pending) |
| model_agreement | at most 0.5 % FS | - | - | - | not built (pending) |
| sndr | at least 78 dB | - | - | - | not built (pending) |
| decimator | at most 0 | - | - | - | not built (pending) |
| sndr_typical (stretch) | at least 84 dB | - | - | - | not built |
| no_overload (stretch) | at least -2 dBFS | - | - | - | not built |
| settling_input_cm (project) | at most 0.1 % | 0.0074 % | ss_cold, vcm + 50 mV | S1 | met (schematic) |
| settle_start_cm (project, R1) | at most 10 mV | 5.4 mV | ff_hot | C2 | met (schematic) |
| offset_start_cm (project, R1) | at most 10 mV | 5.4 mV | ff_hot | S1 | met (schematic) |
| ota2_swing (project, R5) | at least 200 mV | 174.8 mV | ss_hot | S1 | **missed** (pending) |
| comp_deadline (project, R6) | at least 0 ns | 2.31 ns | ss_cold | S1 | met (schematic) |
| comp_decision (project) | at most 3 ns | 0.875 ns | ss_cold | S1 | met (schematic) |
| comp_errors (project) | at most 0 | 0 | all corners | S1 | met (schematic) |
| switch_ron (project) | at most 5 kOhm | 2.36 kOhm | ss_cold | S1 | met (schematic) |

Other figures of the same runs: OTA1 gain 65.7 to 72.6 dB and UGF 58 to 84 MHz over the corners (C2);
comparator decision for 1 mV 0.35 to 0.88 ns against a non-overlap gap of 5.7 to 9.1 ns (S1); clock
generator, comparator, latch and DAC drivers 9 to 15 uW (S1); input-referred noise parts at tt, 85 C:
kT/C of sampling 9.3 uV, integration phase 25.4 uV, floor 11.8 uV (C2). The planted fault of design review
R4 (10 mV in series with OTA1's input) read 9 to 12 mV in the offset bench and failed offset_mismatch in
the first whole run (17:44, with an earlier bias block); on the final circuit it is run by CI.
The whole CI run's wall time on this machine is not yet recorded: no clean-clone run finished in this
session (C2 had run 26 min when it was stopped; a whole run was about 75 min before the last changes).

## Signal interface

| signal | direction | domain | description |
|---|---|---|---|
| inp, inn | in | analog, 0.2 to 1.0 V per side | differential input, full scale 0.8 V differential peak; drive balanced about vcm: the input common mode must lie within vcm +- 50 mV (the virtual grounds sit at vcmi + vcm - input common mode) |
| vrefp, vrefn | in | analog reference | DAC levels, 1.0 V and 0.2 V from the bench (0.8 V differential: full scale) |
| vcm | in | analog reference | 0.6 V: output common mode of both OTAs, adder reset level |
| ibias | in | analog, current | 10 uA sourced into the pin (from vdd); the pin sits near 0.45 V |
| ck | in | digital, vdd | 2.56 MHz clock, 50 % duty; high is phase 1 (sampling) |
| rst | in | digital, vdd, level | high: OTA inputs to vcmi, OTA outputs to vcm, CMFB preset; release it during phase 1 |
| bs | out | digital, vdd | bitstream D of the cycle: decided when p1d falls, valid at ck's rising edge |
| vdd, vss | supply | 1.08 to 1.32 V | |

## Commands

The machine needs ngspice 45 with the IHP SG13G2 0.3.0 kit under `$PDK_ROOT` (this project's machines
have both), GNU make and patch (`.ci/run` installs them with apt if missing), and `signoff`.

- Main job: `make sim` runs the whole modulator at typical for the three DC inputs (0 and +-0.5 of full
  scale) and prints each triangular-weighted mean of 200 bitstream cycles.
- Tests: `make test` runs `signoff run signoff/filterforward.toml` and fails unless its last line is
  SIGNOFF PASS or SIGNOFF OPEN. CI runs `bash .ci/run`, which calls it and prints `signoff/pending`.

`signoff` is a tool that this project needs: it runs every bench at every corner and mismatch sample the
configuration names and judges each row against the specification's locked limits. Only SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

While designing, `make bench B=settle C=ss_cold` prints one bench at one corner.

## Layout of the repository

- `cells/`: one block a file, hand-written SPICE subcircuits (leaves: bias, ota1, ota2, tg, swn, sc1, sc2,
  adder, strongarm, srlatch, clkgen, dacdrv; levels above: integ1, integ2, filterforward).
- `benches/`: plain ngspice decks, one per figure group (dc, power, ota1_ac, ota1_cm, settle, offset,
  noise, ota2, comp, switch), their shared fixtures and the dc deck's post-check.
- `signoff/`: the configuration, the locked limits (an equal copy of the specification's) and `pending`.
- `tests/faults/`: the planted fault of design review R4.
- `docs/design-notes.md`: design failures, causes and fixes, changes to the plan, simulation times.
- `docs/review.md`: the review table.
