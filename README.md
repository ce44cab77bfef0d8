# filterforward

filterforward is the monitor ADC of an optical transceiver on IHP SG13G2: a second-order, single-bit,
fully differential switched-capacitor delta-sigma modulator with an input-feedforward loop filter and a
passive capacitive adder, on sg13_lv transistors and cap_cmim capacitors, 1.08 to 1.32 V, -40 to 85 C,
clocked at 2.56 MHz (OSR 128, 10 kHz band). Its bitstream feeds a sinc3 decimator to 20 kS/s words (not
built yet). In the input-feedforward loop the comparator sees the input and both integrators through the
adder, so the integrators carry only shaped quantisation noise and stay small at a 1.2 V supply.

This is the first cut of the whole modulator at transistor level, run at every corner and mismatch sample
its rows name, on the schematic. The model, the decimator and the layout of the first integrator come
next; what is unmet or not built yet is listed in `signoff/pending` and in the table below.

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
folding nodes), worst over the corners and samples each row names. Runs, on 2026-12-20 and 21 on this
project's 8-core machine:
- C4: `bash .ci/run` on a clean clone of commit 049c109, 00:54 to 01:45 on 2026-12-21 (51 min): SIGNOFF
  OPEN, exit 0; every row below comes from it. The submitted state differs from 049c109 in documents and
  comments only.
- C3: the same on the state before the dc bench's time-out was raised (23:44 to 00:46, 62 min): every row
  as in C4 except the two dc rows, whose three runs hit the bench's 40 min time-out at reltol 1e-4; the
  planted fault passed (design notes, Simulation time).

| row | limit | worst | where | status |
|---|---|---|---|---|
| dc_error | at most 1 % FS | 0.04 % (means -0.4996, 0, 0.4996 at din -0.5, 0, +0.5) | tt, din -0.5 and +0.5 | met (schematic) |
| dc_decisions (project, R6) | at most 0 | 0 wrong decisions of 538 judged | tt, all three inputs | met (schematic) |
| power | at most 350 uW | 242.9 uW | tt | met (schematic) |
| ota1_gain | at least 55 dB | 62.1 dB | ff_hot | met (schematic) |
| ota1_ugf | at least 20 MHz | 33.5 MHz | ss_hot | met (schematic) |
| ota1_pm | at least 60 deg | 82.7 deg | ff_hot | met (schematic) |
| ota1_cmfb_pm (both phases, the smaller) | at least 45 deg | 94.2 deg | ff_hot | met (schematic) |
| settling | at most 0.1 % | 0.022 % | ff_hot | met (schematic) |
| settling_mismatch | at most 0.1 % | 0.013 % | ss_cold, sample 4 of 30 | met (schematic) |
| offset_mismatch | at most 8 mV | 2.13 mV | ss_cold, sample 7 of 30 | met (schematic) |
| noise (85 C) | at most 25 uV | 21.1 uV | ff_hot (17.5 to 21.1 over the corners) | met (schematic) |
| model_agreement | at most 0.5 % FS | - | - | not built (pending) |
| sndr | at least 78 dB | - | - | not built (pending) |
| decimator | at most 0 | - | - | not built (pending) |
| sndr_typical (stretch) | at least 84 dB | - | - | not built (pending) |
| no_overload (stretch) | at least -2 dBFS | - | - | not built (pending) |
| settling_input_cm (project) | at most 0.1 % | 0.0035 % | ss_cold, vcm + 50 mV | met (schematic) |
| settle_start_cm (project, R1) | at most 10 mV | 6.8 mV | ff_hot | met (schematic) |
| offset_start_cm (project, R1) | at most 10 mV | 6.8 mV | ff_hot | met (schematic) |
| ota2_swing (project, R5) | at least 200 mV | 174.8 mV per side | ss_hot | **missed** (pending; attempt 1 of 3 in the design notes) |
| comp_deadline (project, R6) | at least 0 ns | 0.94 ns | ss_cold | met (schematic) |
| comp_decision (project) | at most 3 ns | 0.88 ns | ss_cold | met (schematic) |
| comp_errors (project) | at most 0 | 0 | all corners | met (schematic) |
| switch_ron (project) | at most 5 kOhm | 2.36 kOhm | ss_cold | met (schematic) |

Other figures of C4: OTA1 gain 62.1 to 67.3 dB, UGF 33.5 to 45.3 MHz, PM 82.7 deg or more over the
corners; comparator decision for 1 mV 0.35 to 0.88 ns against a non-overlap gap of 5.7 to 9.1 ns, the
comparator evaluating 1.3 to 2.2 ns after p1d (half the gap less the margin and the decision); input-
referred noise at 85 C: kT/C of sampling about 9.3 to 9.6 uV, floor 11.3 to 11.8 uV, the whole 17.5 to
21.1 uV. The planted fault of design review R4 (10 mV in series with OTA1's input) read 8.1 to 12.2 mV in
all 30 ss_cold samples of the offset bench and failed offset_mismatch (faults check passed). The whole CI
run took 51 min on this machine (C4), each 230-cycle dc run 33 to 34 min of it.

## Signal interface

| signal | direction | domain | description |
|---|---|---|---|
| inp, inn | in | analog, 0.2 to 1.0 V per side | differential input, full scale 0.8 V differential peak; drive balanced about vcm: the input common mode must lie within vcm +- 50 mV (the virtual grounds sit at vcmi + vcm - input common mode) |
| vrefp, vrefn | in | analog reference | DAC levels, 1.0 V and 0.2 V from the bench (0.8 V differential: full scale) |
| vcm | in | analog reference | 0.6 V: output common mode of both OTAs, adder reset level |
| ibias | in | analog, current | 10 uA sourced into the pin (from vdd), which is a diode-connected NMOS to vss |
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
