# filterforward datasheet

filterforward is the monitor ADC of an optical transceiver on IHP SG13G2. It digitises received-power and
laser-bias voltages in a 10 kHz band. A second-order, single-bit, fully differential switched-capacitor
delta-sigma modulator with an input-feedforward loop filter runs at 2.56 MHz (OSR 128), and a sinc3
decimator turns its bitstream into 22-bit words at 20 kS/s. The comparator sees the input and both
integrators through a passive capacitive adder (1 : 8 : 16), so the integrators carry only shaped
quantisation noise. The first integrator's OTA is chopped at fs/2, which moves its offset and 1/f noise
to a zero of the sinc3.

Every figure below names its view and the run that made it:
- **extracted**: sc1 and ota1 on their drawn, extracted layouts (capacitance, parallel fingers merged),
  every other block on its schematic with estimated wire loads: the view of every transistor row whose
  bench holds sc1 or ota1.
- **schematic**: every block on its schematic with estimated wire loads: the rows of the OTA2, adder and
  comparator benches, which hold neither sc1 nor ota1.
- **extracted integ1**: the whole drawn first integrator.
- **model**: the real-number model (model/filterforward_rnm.sv) with the block figures of the same corner.
- **logic** and **routed**: the decimator in Icarus and after the kit's OpenROAD flow.

The runs are listed at the end.

## Operating conditions

| quantity | range | note |
|---|---|---|
| supply vdd | 1.08 to 1.32 V | sg13_lv devices only |
| temperature | -40 to 85 C | |
| clock ck | 2.56 MHz, 50 % duty | high is phase 1 (sampling) |
| references vrefp, vrefn | 1.0 V and 0.2 V from the bench | 0.8 V differential is full scale |
| common mode vcm | 0.6 V from the bench | |
| bias current | 10 uA into ibias | |
| input | 0.8 V differential peak full scale | balanced about vcm, common mode within vcm +- 50 mV |

The sign-off corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, the mismatch corner), ss_hot (ss,
1.08 V, 85 C) and ff_hot (ff, 1.32 V, 85 C), with the capacitor and resistor corners that go with each.

## Signal interface

| signal | direction | description |
|---|---|---|
| inp, inn | in, analog | differential input, 0.2 to 1.0 V per side; the benches drive each through 100 Ohm |
| vrefp, vrefn | in, analog | DAC levels; 50 Ohm and 1 pF of pad, ESD and package each in the benches |
| vcm | in, analog | output common mode of both OTAs and the adder's reset level; 50 Ohm and 1 pF in the benches |
| ibias | in, current | 10 uA sourced into a diode-connected NMOS |
| ck | in, digital | the modulator and decimator clock; 50 Ohm and 0.5 ns edges in the benches |
| rst | in, digital | high resets the OTAs, the CMFB, the chopper divider and the decimator; release it in phase 1 |
| bs | out, digital | the bit of the cycle, decided after p1d falls, valid at ck's rising edge |
| word[21:0] | out, digital | sinc3 word, unsigned offset binary: 0 for all zeros, 2^21 for all ones |
| valid | out, digital | high from the first word whose whole 382-bit window follows reset |
| strobe | out, digital | one ck cycle high with each new word |

## Results

Limits are the specification's, and project rows (marked) carry the plan's budgets. "Worst" is the worst
figure over the corners and samples the row names.

| row | limit | worst | corner | view | run | status |
|---|---|---|---|---|---|---|
| dc_error | at most 1 % of full scale | 0.10 % | tt, din -0.5 | extracted | C13 | met |
| dc_error_corners | at most 1 % of full scale | 0.14 % | ff_hot, din -0.5 | extracted | C13 | met |
| model_agreement | at most 0.5 % of full scale | 0.12 % | ff_hot, din -0.5 | model and extracted | C13 | met |
| sndr | at least 78 dB | 81.78 dB | ss_hot | model | C13 | met |
| ota1_gain | at least 55 dB | 62.31 dB | ff_hot | extracted | C13 | met |
| ota1_ugf | at least 20 MHz | 22.78 MHz | ss_hot | extracted | C13 | met |
| ota1_pm | at least 60 deg | 83.03 deg | ff_hot | extracted | C13 | met |
| ota1_cmfb_pm | at least 45 deg | 93.40 deg | ff_hot | extracted | C13 | met |
| ota1_boost_pm | at least 45 deg | 67.06 deg | ff_hot | extracted | C13 | met |
| ota2_pm | at least 45 deg | 86.72 deg | ff_hot | schematic | C13 | met |
| ota2_cmfb_pm | at least 45 deg | 91.87 deg | tt | schematic | C13 | met |
| settling | at most 0.1 % | 0.0850 % | ff_hot | extracted | C13 | met |
| settling_mismatch | at most 0.1 % | 0.0574 % | ss_cold, sample 26 of 30 | extracted | C13 | met |
| offset_mismatch | at most 8 mV | 0.939 mV | ss_cold, sample 13 of 30 | extracted | C13 | met |
| noise (85 C) | at most 25 uV | 16.18 uV | ff_hot | extracted | C13 | met |
| power | at most 350 uW | 240.9 uW | tt | extracted | C13 | met |
| decimator | 0 failed checks | 0 | | logic | C13 | met |
| decimator_reset | 0 unknown outputs | 0 | | logic | C13 | met |
| decimator_setup_slack | at least 0 ns | 175.19 ns | fast | routed | C13 | met |
| decimator_hold_slack | at least 0 ns | 0.115 ns | fast | routed | C13 | met |
| decimator_violations | 0 | 0 | | routed | C13 | met |
| integ1_settling | at most 0.1 % | 0.0840 % | ff_hot | extracted integ1 | C13 | met; pending while the fixture's other blocks are undrawn |
| integ1 DRC, LVS | 0 errors, a match | 0, matched | | drawn | C13 | met |
| sndr_typical (stretch) | at least 84 dB | 82.82 dB | tt | model | C13 | **missed** |
| no_overload (stretch) | at least -2 dBFS | -12.5 dBFS (-1.0 at tt, ss_cold and ff_hot) | ss_hot | model | C13 | **missed** |
| dc_decisions (project) | 0 wrong decisions | 0 of 2,330 | every corner | extracted | C13 | met |
| noise_total (project) | at most 23 uV | 16.34 uV | ff_hot | extracted | C13 | met |
| model_noise (project) | within 1 dB of noise_total | 0.32 dB | ss_hot | model | C13 | met |
| ota1_swing (project) | at least 200 mV per side | 125.3 mV | ss_hot | extracted | C13 | **missed** |
| ota2_swing (project) | at least 200 mV per side | 222.4 mV | ss_hot | schematic | C13 | met |
| settle_start_cm, offset_start_cm (project) | at most 10 mV | 6.40 mV | ss_cold | extracted | C13 | met |
| offset_corners (project) | at most 8 mV | 1.72 mV | ff_hot | extracted | C13 | met |
| settling_input_cm (project) | at most 0.1 % | 0.0382 % | ss_cold, vcm - 50 mV | extracted | C13 | met |
| loop_k1, loop_k2, loop_w1, loop_w2 (project) | at most 5 % each | 0.67 % (k2) | ff_hot | extracted | C13 | met |
| loop_decisions (project) | 0 wrong decisions | 0 | every corner | extracted | C13 | met |
| adder_w1, adder_w2 (project) | at most 5 % each | 0.142 % (w2) | ss_cold | schematic | C13 | met |
| comp_deadline (project) | at least 0 ns | 0.862 ns | ss_cold | schematic | C13 | met |
| comp_decision (project) | at most 3 ns | 0.96 ns | ss_cold | schematic | C13 | met |
| comp_errors (project) | 0 wrong decisions | 0 | every corner | schematic | C13 | met |
| switch_ron (project) | at most 5 kOhm | 2.33 kOhm | ss_cold | extracted | C13 | met |

DC means of 200 cycles (triangular weights) and the agreement between the model and the transistors, in %
of full scale (the agree bench in the clean-clone CI run C13; the same comparison on earlier runs, A1, is
in the design notes, Agreement with the transistors):

| corner | transistors at -0.5, 0, +0.5 | model at -0.5, 0, +0.5 | agreement, worst | transistors' error, worst |
|---|---|---|---|---|
| tt | -0.5010, -0.0006, +0.5001 | -0.5002, 0.0000, +0.5002 | 0.08 | 0.10 |
| ss_cold | -0.5010, -0.0002, +0.5001 | -0.5002, 0.0000, +0.5002 | 0.08 | 0.10 |
| ss_hot | -0.5010, -0.0002, +0.5000 | -0.5002, 0.0000, +0.5000 | 0.08 | 0.10 |
| ff_hot | -0.5014, -0.0008, +0.5003 | -0.5002, 0.0000, +0.5002 | 0.12 | 0.14 |

None of the 2,330 decisions judged in these twelve runs is wrong.

## Misses

- **ota1_swing** (project row): OTA1 swings 125.3 mV per side to half its gain at ss_hot and 191.0 mV at
  ss_cold against 200 mV. Three attempts are recorded in the design notes (failure 18), and a fourth on
  the schematic only that meets it at every corner at 58.0 dB worst, not yet drawn. The loop still
  works there, since OTA1 still has 40 dB at 207 mV per side and 20 dB at 311 mV at ss_hot (design
  notes, failure 27); the model takes that curve, and the transistors carried x1 to 331 mV differential
  at ss_hot with a DC error of 0.12 % (K1; 0.10 % in C13).
- **sndr_typical** (stretch): 82.82 dB at tt against 84 dB (C13; 83.15 dB in M2 and C8). The model
  without input noise read 84.61 dB at tt (a script on the model bench's tt parameters, 18:18; design
  notes, Open), so the stretch needs the NTF's zeros optimised as well as a quieter front end.
- **no_overload** (stretch): met at tt, ss_cold and ff_hot (-1.0 dBFS each, C13) and missed at
  ss_hot, -12.5 dBFS: there x1 passes OTA1's half-gain swing (0.25 V differential) at every step from
  -12 dBFS, 0.34 V at -12 dBFS (M4). It is the ota1_swing miss seen from the loop; the loop itself keeps
  working there (sndr 81.78 dB at -6 dBFS, C13; 82.14 dB in M2, the spread of the model bench's one
  record, design notes, Parallel fingers merged).
- **integ1_settling** is met on the extracted integrator but stays pending while the settle fixture's
  other blocks (bias, clock generator, DAC driver, adder, second integrator) are undrawn.
- CI takes longer than the 45 min set for it: 74.5 min on 8 cores with the twelve agreement runs (C13,
  as C12), about 4.6 h of work on 2 cores against 120 min (C12's core-minute table). A 210-cycle
  transistor run takes 22 to 24 min among CI's runs (C13; 23 to 30 in C12) against the 10 min speed bar
  (design notes, Simulation time).

## Integrator swing

Each OTA's output swing per side, from balance, to where its incremental gain falls to half, to its gain
budget (OTA1 55 dB, the ota1_gain row's limit; OTA2 40 dB, the plan's) and to 20 dB, the model's clip
(decks ota1_ac and ota2, the worse side and chopper state; run C8, OTA1 extracted, OTA2 schematic):

| corner | OTA1: half gain, 55 dB, 20 dB | OTA2: half gain, 40 dB, 20 dB |
|---|---|---|
| tt | 241.1, 278.5, 396.0 mV | 280.3, 297.0, 401.5 mV |
| ss_cold | 191.0, 211.2, 356.0 mV | 289.9, 310.3, 379.2 mV |
| ss_hot | 125.3, 138.6, 311.5 mV | 222.4, 226.0, 329.7 mV |
| ff_hot | 296.8, 306.2, 409.7 mV | 225.6, 237.0, 365.3 mV |

x1 peaks at 0.35 to 0.37 V differential at -6 dBFS (175 to 185 mV per side, model, M2), which is past
OTA1's half-gain swing at ss_hot only: there the loop runs on OTA1's falling gain (ota1_swing and
no_overload, above).

## Decimator response

The sinc3 of R = 128 at 2.56 MHz droops 11.77 dB at 10 kHz, the band edge. Words come at 20 kS/s, so
input from 10 to 30 kHz folds into the band: it is attenuated by 11.77 dB at 10 kHz, by more towards the
zero at 20 kHz, and by 40.39 dB at 30 kHz (`python3 benches/datasheet_plots.py`, which prints both). A
signal near 10 kHz therefore reaches the words at about a quarter of its amplitude, aliased onto the band
edge; the modulator's own shaped noise in that range is what the model's spectra show folding in. The
first valid word is the third after reset, about 150 us after it, and the decimator routes with 175 ns of
setup slack in a 390.6 ns period.

## Curves

Output spectrum of the model at -6 dBFS, typical and worst corner (run M3):

![model spectrum](model_spectrum.png)

SNDR against input amplitude, model, every corner (run M3). The peak is 84.1 dB at -3 dBFS at tt; at
0 dBFS the first integrator clips at every corner:

![SNDR against amplitude](model_sndr.png)

Long records on the model (run M3, 2^18 points each): at -6 dBFS the SNDR is 83.15 dB at tt, 82.23 dB
at ss_cold, 82.14 dB at ss_hot and 81.65 dB at ff_hot; the peak over amplitude is 83.5 to 84.5 dB at -4
to -2 dBFS; at 0 dBFS x1 clips and the SNDR falls to about 46 dB at every corner (no row asks for more
than -2 dBFS). After 8192 cycles of a +2 dBFS tone the sinc3 words
are back within 0.1 % of full scale 254 cycles after the tone returns to -6 dBFS, at every corner.

DC error against input, transistors (dots, runs K1 and C7) and model (lines, at run M2's parameters):

![DC error](dc_error.png)

OTA1's open-loop response under its integration-phase network, both chopper states, every corner (ota1
and sc1 extracted, run W1):

![OTA1 response](ota1_response.png)

The drawn first integrator (layout/integ1.py) and the routed decimator (flow/run.sh):

![integ1 layout](integ1_layout.png)

![routed decimator](decimator_layout.png)

The plots are generated by benches/model_plots.py (spectrum, SNDR), benches/datasheet_plots.py (DC error,
OTA1 response), layout/plot.py and flow/plot.py (layouts).

## Runs

All on 2026-12-21 (C9 ran on into 2026-12-22; C10, C12 and B1 ran on 2026-12-22, C13 on 2026-12-24), on
this project's 8-core machine.

| run | command | time | what it gave |
|---|---|---|---|
| C6 | `bash .ci/run` on a clean clone of commit 616442c | 12:51 to 14:40 | integ1_settling; the other transistor rows as C7 |
| C7 | `bash .ci/run` on a clean clone of commit 97c6e6d, empty HOME | 14:40 to 16:01 | the transistor rows, dc at tt |
| C8 | `bash .ci/run` on a clean clone of commit f76b63b, empty HOME | 19:30 to 21:14 | every C7 figure again, unchanged; the model's as M2; the decimator's as D3 and D4; the five faults caught |
| C9 | `bash .ci/run` on a clean clone of commit 39680a5, empty HOME, the machine otherwise idle | 23:23 to 00:42 | every C8 figure again, unchanged, but no_overload as M4; the five faults caught; 80 min |
| C10 | `bash .ci/run` on a clean clone of commit e7504db, empty HOME, the machine otherwise idle | 00:47 to 02:01 | every C9 figure again, unchanged; the five faults caught; 74 min |
| C12 | `bash .ci/run` on a clean clone of commit 723e415, empty HOME, the machine otherwise idle | 16:48 to 18:03 | the results of commit 723e415, before OTA1's tap columns of design review G1; the five faults caught; 74.5 min |
| C13 | `bash .ci/run` on a clean clone of commit 8641af8 (OTA1 with a tap column on both sides of each five-finger sink unit), empty HOME, the machine otherwise idle | 04:02 to 05:17 | every row of the results table (the agree bench's twelve runs among them); the five faults caught; 74.5 min |
| B1 | `signoff sim signoff/filterforward.toml ota1_boost` at the four corners, and with `--schematic` at tt and ss_hot | 06:28 to 06:29 | the gain-boost loops (design notes, Gain-boost loops); C12 read the same, C13 67.06 deg at ff_hot |
| K1 | `signoff sim signoff/filterforward.toml dc --corner ss_cold,ss_hot,ff_hot --at din=-0.5,0,0.5` on commit 95c980a | 17:40 to 19:25 | the dc deck at the other corners |
| W1 | `signoff sim signoff/filterforward.toml ota1_ac ota2` at the four corners | 18:26 to 18:28 | OTA responses and the 20 dB swings |
| M2 | `signoff sim signoff/filterforward.toml model` at the four corners | 18:28 to 18:31 | sndr, overload, model_noise, the model's parameters |
| M4 | `signoff sim signoff/filterforward.toml model` at the four corners, overload judged at each OTA's half-gain swing | 22:51 to 22:53 | overload; sndr and model_noise as M2 |
| M3 | `make model-records` then `make model-plots` | 18:33 to 18:58 | SNDR against amplitude, recovery, spectra |
| A1 | agree.py's functions on K1's and C7's dc runs, the model at M2's parameters | 18:40 and 19:28 | the agreement table |
| A2 | `signoff sim perf/agree.toml agree --corner tt --at din=0` | 18:45 to 19:48 | the agree bench whole: 0.06 % agreement, 0.06 % error |
| D3 | `signoff sim signoff/filterforward.toml flow` | 17:45 to 17:51 | decimator slack and violations |
| D4 | `signoff sim signoff/filterforward.toml decim` | 17:55 | decimator rows, on the model before its clip change |
| L1 | `make decim` on the model as it stands | 18:51 | 0 failures, 0 unknown outputs |
