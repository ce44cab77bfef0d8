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
netlists, each set of parallel fingers written as one instance (layout/merge_fingers.py); the other
blocks are simulated as schematics with estimated wire loads. The real-number model
(model/filterforward_rnm.sv) runs at every corner from that corner's block figures, and the decimator
(rtl/sinc3.sv) is checked against it in Icarus and routed through the kit's OpenROAD flow. The
datasheet (doc/datasheet.md) holds every figure with its view and run; what is unmet or not run in CI
is listed in `signoff/pending`.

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

The results table of every row, with its limit, worst figure, corner, view and run, is in
doc/datasheet.md, with the main curves. In short (runs of 2026-12-21 to 24, named there):
- Transistors, sc1 and ota1 extracted: dc_error 0.10 % of full scale at tt and 0.14 % worst over the
  corners (dc_error_corners, ff_hot), with none of 2,330 judged decisions wrong; power 240.9 uW; every
  settling, offset and noise row and every OTA row but ota1_swing met, ota1_boost_pm 67.06 deg at
  ff_hot (all C13).
- Model: sndr 81.78 dB worst (ss_hot, C13) against 78 dB; it agrees with the transistors' DC means within
  0.12 % of full scale at every corner and input (model_agreement, limit 0.5 %, C13).
- Decimator: no failed check and no unknown output in Icarus; routed with 175 ns setup and 0.115 ns hold
  slack at the worse corner and no violation (C13).
- Misses: ota1_swing (125.3 mV per side at ss_hot against 200 mV, C13, after three recorded attempts) and
  the stretch rows sndr_typical (82.82 dB against 84 dB, C13) and no_overload (-12.5 dBFS at ss_hot
  against -2 dBFS, where x1 passes OTA1's half-gain swing; met at the other corners). integ1_settling is
  met on the extracted integrator but pending until the settle fixture's other blocks are drawn.

Planted faults, each a patch applied to a copy: a width typo on one Cs1 top-plate switch (fails
offset_corners), C2's bottom plate wired to x1 (fails adder_w2), a lane-table slip in the sc1 layout
script that joins Cs1's top plates (fails LVS), Ci2 left at the first plan's two units so that k2 = 0.5
(moves the model's figure and fails sndr), and a sinc2 window in the decimator, so valid rises one word
early (fails decimator).

CI time: the clean-clone run C13 (`bash .ci/run` on commit 8641af8 with an empty HOME, 04:02 to 05:17 on
2026-12-24, the machine otherwise idle) took 74.5 min on 8 cores and gave SIGNOFF OPEN for both
configurations, with the agree bench's twelve 210-cycle transistor runs in it (22 to 24 min each) and all
five planted faults caught, as C12 did. C12's core-minute table counts about 557 core-minutes, about
4.6 h on 2 cores against 120 min, so the speed bar and the CI time stay in signoff/pending; the design
notes (Simulation time) record six attempts at the speed bar, the stall at reltol 1e-3 traced to its
mechanism, and the core-minute table.

## Signal interface

| signal | direction | domain | description |
|---|---|---|---|
| inp, inn | in | analog, 0.2 to 1.0 V per side | differential input, full scale 0.8 V differential peak; drive balanced about vcm: the input common mode must lie within vcm +- 50 mV (the virtual grounds sit at vcmi + vcm - input common mode); the benches drive each through 100 Ohm |
| vrefp, vrefn | in | analog reference | DAC levels, 1.0 V and 0.2 V (0.8 V differential: full scale); the benches drive each through 50 Ohm, with 1 pF of pad, ESD and package capacitance at the pin |
| vcm | in | analog reference | 0.6 V: output common mode of both OTAs, adder reset level; 50 Ohm and 1 pF at the pin in the benches |
| ibias | in | analog, current | 10 uA sourced into the pin (from vdd), which is a diode-connected NMOS to vss |
| ck | in | digital, vdd | 2.56 MHz clock, 50 % duty; high is phase 1 (sampling); the benches drive it through 50 Ohm with 0.5 ns edges |
| rst | in | digital, vdd, level | high: OTA inputs to vcmi, OTA outputs to vcm, CMFB preset, chopper in its straight state; release it during phase 1; 1 kOhm and a 1 ns edge in the benches |
| bs | out | digital, vdd | bitstream D of the cycle: decided after p1d falls, valid at ck's rising edge |
| word[21:0], valid, strobe | out | digital (rtl/sinc3.sv) | sinc3 word at 20 kS/s, 0 to 2^21; valid from the first full-window word after reset; strobe one ck cycle a word |
| vdd, vss | supply | 1.08 to 1.32 V | |

## Commands

The machine needs ngspice 45 with the IHP SG13G2 0.3.0 kit under `$PDK_ROOT`, KLayout, Python 3 with
numpy, GNU make and patch (`.ci/run` installs make, patch and numpy with apt if missing; it stops with a
message when `PDK_ROOT` is unset), Icarus Verilog 13 for the model and the decimator, OpenROAD-flow-scripts
in `$FLOW_HOME` for the decimator's flow, and `signoff`. The plot scripts also need matplotlib
(`python3 -m pip install matplotlib`); nothing in CI imports it.

- Main job: `make sim` runs the whole modulator on transistors at typical for the three DC inputs (0 and
  +-0.5 of full scale, 25 to 26 min each among eight runs in C12) and prints each triangular-weighted mean of 200 bitstream cycles,
  beside the real-number model's mean for the same input (the agree bench).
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
the corner crossings outside CI, and `make layout` writes the GDS to `build/gds/` and the merged extracted
netlists of ota1, sc1 and integ1 to `build/merged/`. `make decim` runs the
decimator's bench in Icarus (iverilog 13), and `make flow` routes the decimator through the kit's
OpenROAD-flow-scripts in `$FLOW_HOME` into `build/flow/` (about 6 min on 2 cores) and prints its slack
and violations. `make model-records` runs the model bench at the four corners and then the model's long
records (SNDR against amplitude, overload recovery, 2^18-point spectra) into `build/model/records`, and
`make model-plots` draws them. `make agree` runs the agreement bench at every corner and DC input as CI
does (twelve transistor runs, eight at once), and `python3 benches/datasheet_plots.py DC MODEL OTA1` draws the
datasheet's DC-error and OTA1 plots from the run folders it names.

## Layout of the repository

- `cells/`: one block a file, hand-written SPICE subcircuits (leaves: bias, ota1, ota2, sccmfb, tg, swn,
  inv, sc1, sc2, adder, strongarm, srlatch, clkgen, dacdrv; levels above: integ1, integ2, filterforward).
- `benches/`: plain ngspice decks, one per figure group (dc, power, loop, ota1_ac, ota1_cm, ota1_boost,
  ota2, ota2_cm, settle, offset, noise, comp, adder, switch, speed), their shared fixtures and the
  post-scripts of the dc and loop decks; the command benches' scripts (model, agree, and ota1_boost, which
  cuts OTA1's gain-boost loops in signoff's netlist) and the datasheet's plot script.
- `rtl/`: the sinc3 decimator (SystemVerilog); its bench is `benches/decim_tb.sv`.
- `flow/`: the decimator's OpenROAD flow script, its config.mk and SDC, and the layout plot.
- `model/`: the real-number model, filterforward_rnm.sv (SystemVerilog, Icarus). Its bench is
  benches/model.py with model_params.py (block runs and capacitors to parameters), model_tb.sv,
  spectrum.py, and the records and plots scripts.
- `layout/`: klayout.db scripts of the drawn cells (sc1, ota1, sccmfb and integ1, which joins them), their
  primitives and the PNG renderer; merge_fingers.py, which writes an extracted netlist with its parallel
  fingers as one instance, and extract.toml, the configuration that gives it Magic's netlists.
- `signoff/`: the two configurations (filterforward, models; integ1, analog), the locked limits (equal
  copies of the specification's) and `pending`.
- `perf/`: the configurations of the speed and crossings benches (not run by CI), and
  newton_watch.c with watch_summary.py, which count the speed deck's time points whose Newton iterates
  leave the rails (`make watch C=corner D=din`).
- `tests/`: the measurement scripts' tests and `faults/`, the planted faults.
- `doc/`: the datasheet, the design notes (failures, causes and fixes, changes to the plan, simulation
  time, crossings, the model and the decimator), the design review table and the datasheet's pictures.
