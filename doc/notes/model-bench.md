# Model bench

The real-number model takes its numbers from the transistors at the corner that it stands for. The model bench (`scripts/model_bench.py`, signoff bench `model`) simulates the blocks at the corner through signoff's header and netlist, writes the model's parameter file, runs the model, and at the offsets of model_agreement runs one transistor calibration to compare final codes. Nothing is kept between runs, so every run simulates its own blocks.

## Block simulations

Three small decks under bench/model include `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, which the script fills in, together with `$ROOT` and the project's includes, as signoff does for its own decks. Each runs in its own ngspice, one thread, in the run folder, in the order of the table.

| Deck | Measures | How | Time at tt |
|---|---|---|---|
| gain.sp | gain_19, bandwidth_hz | one operating point at 38 dB, AC from the source ahead of the 100 ohm resistors, swept from 100 kHz to 100 MHz; the gain at 100 kHz and the -3 dB point | 4.9 to 5.1 s |
| dac.sp | dac_t0 to dac_b2, dac_base_v, swing_v | the chain at 38 dB in one stepped transient, 29 indices held 1 us each | 57 to 74 s |
| comparator.sp | comparator_offset_v, comparator_deadband_v | the comparator bench's ramp of 0.1 mV a cycle from -4 mV to +4 mV and back, with the bias block | 30 to 37 s |

The times are from the runs of the run time table below, on a machine shared with other ngspice runs. The gain deck used to sweep all 20 settings, each with a fresh operating point from gmin stepping (101 to 108 s at tt, 176 to 182 s at slow_cold). The model reads no gain but that of 38 dB, where the calibration and the tracking run, so the other 19 settings are no longer simulated and their gains are not in params.txt. The model leaves a gain out of the parameter file only if no run selects its setting (model notes).

### DAC lines at 38 dB

The model adds the line steps to dac_base_v and multiplies by gain_19, so the steps are read at 38 dB, where the search runs. At that gain an MSB step (about 5 mV at the input) moves the output by 0.39 V, and code 0 alone would clip the output. The deck therefore starts from code 511, which leaves the output within a few LSB of zero, and toggles one line at a time from there. Index 0 holds code 511, index k + 1 toggles line k (T0 to T14, M0 to M6, B0 to B2), and index 26 holds code 511 again. While an MSB line is toggled the input is moved 2.4 mV the other way, so the output stays near 0.2 V. The lines and the input follow the index through the dac bench's continuous blend, and each value is read 10 ns before the end of its hold.

Each held value is referred to the input as vout / gain_19 - vin. A line's step is the change from code 511, with the sign turned for the lines that are high in code 511, and dac_base_v is the value at code 511 less the steps of its high lines. Because the IDAC nodes sit at the virtual ground of the coarse op-amp at 38 dB, the steps add up, and the model's code 511 lands on the simulated value. The 1 us hold settles the chain to under 0.05 uV at the input (a 0.5 us hold left 0.6 uV after the largest moves), and the script fails the run when the second read of code 511 differs from the first by more than 5 uV at the input.

Indices 27 and 28 drive 30 mV into the input either way. swing_v is the mean magnitude of the two clipped outputs, and the script fails the run if either output is still within 90 % of the linear value.

### Comparator

The comparator is simulated alone with the bias block, driven through 5 kohm and 1 pF per side as in the comparator bench, with EN held high. The first high decision on the rising ramp and the first low one on the falling ramp give the two trip points, and comparator_offset_v is their mean. comparator_deadband_v is their difference, which holds the ramp step of 0.1 mV besides any real hysteresis. That is 8 mV at the output of the model, well under one LSB there (6 mV at 38 dB). In a mismatch sample the comparator alone would draw other device offsets than the comparator inside pga_core in the cal deck, so its offset would not be the one the transistor calibration sees. No row of the bench has samples.

## Runs

signoff runs the bench three times at each corner: at vos = -0.02 and +0.02 for model_agreement, and once with no offset for tracking_residual, tracking_time and model_dac_full_scale. Every run does the block simulations at its corner, writes params.txt in its run folder and builds the model (`make -s model logic`, under a lock, because the corners start together). The run with no offset then runs the model's DAC record and its two tracking runs, and a run at an offset runs the model's calibration and the transistor calibration, since those are all that their rows read. Each run therefore prints only its own rows' figures, and `signoff sim ... model --at vos=0.02` judges only model_agreement. dac_full_scale_mv is the smaller full scale of the model's 1024 codes from `+test=dac`, as the dac bench defines it. Tracking calibrates at 20 mV ahead of the step.

| The model's test | Parameters it reads | Run |
|---|---|---|
| DAC record (`+test=dac`) | dac_base_v and the 25 line steps (dac_base_v cancels in the full scale) | no offset |
| tracking (`+test=track`) | gain_19, bandwidth_hz, swing_v, the DAC, comparator_offset_v and comparator_deadband_v | no offset |
| calibration (`+test=cal`) | the same | at an offset |

Every test reads every block deck, because the line steps are referred to the input through gain_19 and both the calibration and the tracking run the whole chain at 38 dB.

A run with an offset runs the transistor calibration. The transistor run is bench/cal.sp itself, with the header and netlist included after its title and its `vos` parameter set to the row's value, and scripts/cal_measure.py reads its final code at DCOC_DONE. code_error_lsb is the difference of the two final codes. A run with no offset leaves both calibrations out, which saves 7 to 9 min of a loaded core at every corner.

| Figure | Row | Printed in |
|---|---|---|
| code_error_lsb | model_agreement (2 LSB max) | runs at vos = -0.02 and +0.02 |
| track_residual_mv, track_settle_us | tracking_residual, tracking_time (stretch) | run with no offset |
| dac_full_scale_mv | model_dac_full_scale (22 mV min) | run with no offset |
| track_residual_half_mv, track_settle_half_us | none, for information | run with no offset |
| model_code, transistor_code | none, for information | runs at an offset |

## Results

`signoff sim signoff/cahpga.toml model --corner tt --samples 0 -j 1`, coarse stage extracted, all other blocks from their schematics. The sim ran the three runs of the corner in 26 min 19 s, on a machine shared with several other ngspice runs. The transistor calibrations took 449 s and 530 s of analysis.

| Figure | vos = -0.02 | vos = +0.02 | no offset |
|---|---|---|---|
| model_code, transistor_code | 769, 769 | 253, 253 | |
| code_error_lsb | 0 | 0 | |
| residual, model and transistors (mV) | 2.761, 2.729 | 3.332, 3.370 | |
| dac_full_scale_mv | 39.658 | 39.658 | 39.658 |
| track_residual_mv, track_settle_us | 76.15, 100 (never) | 75.58, 100 (never) | 75.58, 100 (never) |
| track_residual_half_mv, track_settle_half_us | 27.28, 24.01 | 26.62, 23.94 | 26.62, 23.94 |

`signoff sim signoff/cahpga.toml model --corner slow_cold,fast_hot --samples 0 -j 2`, same netlists, ran the other six runs in 29 min 24 s. The transistor calibrations took 452 to 488 s of analysis.

| Figure | slow_cold, -0.02 | slow_cold, +0.02 | fast_hot, -0.02 | fast_hot, +0.02 |
|---|---|---|---|---|
| model_code, transistor_code | 815, 815 | 207, 207 | 751, 751 | 273, 273 |
| code_error_lsb | 0 | 0 | 0 | 0 |
| residual, model and transistors (mV) | 0.952, 0.952 | 4.606, 4.605 | 2.770, 2.827 | 3.818, 3.755 |

| Figure, run with no offset | slow_cold | fast_hot |
|---|---|---|
| dac_full_scale_mv | 33.688 | 42.789 |
| track_residual_mv, track_settle_us | 74.06, 100 (never) | 82.61, 100 (never) |
| track_residual_half_mv, track_settle_half_us | 32.55, 29.68 | 29.89, 29.64 |
| gain_19, bandwidth_hz | 78.667, 4.698 MHz | 78.788, 4.712 MHz |
| swing_v | 1.106 V | 1.218 V |
| comparator offset, dead band | 0.07 uV, 0.110 mV | 50.2 uV, 7.1 uV (comparator notes give the same 0.007 mV of hysteresis there) |

The model's full scales match those of the dac bench at the three corners (offset DAC notes) within 0.01 mV.

The block parameters at tt are gain_19 = 78.911 (37.94 dB), a bandwidth of 4.668 MHz, a swing of 1.161 V, a comparator offset of 0.15 uV and a dead band of 0.108 mV. The dac bench at tt (`signoff sim signoff/cahpga.toml dac --corner tt --samples 0`) gives a full scale of 39.656 mV against the model's 39.658 mV.

At the normal thresholds the tracking loop does not move the code for a 1 mV step, so the 79 mV it leaves at the output stays, and track_settle_us is the model's run length of 100 us. With RDT = RUT = 1/2 the model's code moves by 12 LSB (253 to 241 at +20 mV) and the output comes back within 15 mV after 24 us. The controller's later normal-mode change, which takes each fast step on two windows before it doubles, leaves every tracking figure above as it was. The model runs `vvp -n build/model/cahpga_model.vvp +params=FILE +test=track +vos=0.02`, with and without `+rdt=16 +rut=16`, on the parameter files of the three runs with no offset gave the same residuals and times to the last digit.

## Run time

`signoff sim signoff/cahpga.toml model --corner tt --samples 0 -j 1`, coarse stage extracted, on the 8-core machine shared with other ngspice runs (load average 2 to 7). Before is commit bee5574 with `--at vos=0.02`, one run whose block part is the same as in the run with no offset. Block and model times are wall times that the bench prints (after) or the time stamps of the decks' logs (before), and the transistor calibration's is its own `rusage` analysis time in cal.log.

| Part of a run | Before | After, no offset | After, +20 mV | After, -20 mV |
|---|---|---|---|---|
| gain deck | 108 s (20 settings) | 4.9 s | 4.9 s | 5.1 s |
| chain deck | 76 s | 73.5 s | 57.4 s | 73.5 s |
| comparator deck | 37 s | 34.6 s | 30.1 s | 36.6 s |
| block simulations | 221 s | 112.9 s | 92.3 s | 115.2 s |
| model runs | 5 s (record, two tracking runs, calibration) | 3.3 s (record, two tracking runs) | 0.2 s (calibration) | 0.2 s |
| transistor calibration | 490 s | | 494 s | 536 s |

The figures did not move. params.txt of the run with no offset holds the same values as before for every name it still has, and the printed figures are equal to the last digit:

| Figure | Before (+20 mV run) | After |
|---|---|---|
| gain_19, bandwidth, swing | 78.911, 4.668 MHz, 1.1612 V | 78.911, 4.668 MHz, 1.1612 V |
| dac_full_scale_mv | 39.6579 | 39.6579 (no offset) |
| track_residual_mv, track_settle_us | 75.5787, 100 | 75.5787, 100 (no offset) |
| track_residual_half_mv, track_settle_half_us | 26.6214, 23.9443 | 26.6214, 23.9443 (no offset) |
| model_code, transistor_code, code_error_lsb at +20 mV | 253, 253, 0 | 253, 253, 0 |
| the same at -20 mV | 769, 769, 0 (Results above) | 769, 769, 0 |

Over the nine runs of a sign-off the block part falls from about 9 x 3.7 = 33 min to about 9 x 1.8 = 16 min on this machine, and the six transistor calibrations (8 to 9 min each) stay as they are.

## Planted fault

tests/faults/dac_reference_sink_quarter_width.patch draws the DAC reference sink in the bias block 1.1 um wide instead of 4.4 um, which mirrors a quarter of its 11 uA into the reference stack. Both full-scale rows must fail with it, and signoff has one [[fault]] entry for each. On a copy of the project with the patch applied, at tt:

| Run | Clean | Patched |
|---|---|---|
| `signoff sim signoff/cahpga.toml dac --corner tt --samples 0`, full_scale_mv | 39.656 mV | 8.880 mV |
| `signoff sim signoff/cahpga.toml model --corner tt --samples 0`, dac_full_scale_mv | 39.658 mV | 8.881 mV |

With the patch the calibrations run to the end of the code range, code 1 at +20 mV and code 1023 at -20 mV, and leave 877 to 879 mV at the output, model and transistors alike, so model_agreement still passes there.

## A note of ngspice inside a result line

In the clean-clone CI run of commit efd807e the planted DAC reference fault's entry on model_dac_full_scale could not be judged at fast_hot: the bench stopped on the line `gainpoint 3 1Note: Starting dynamic gmin stepping`. Under the fault the gain deck falls back to gmin stepping, ngspice writes that note to stderr unbuffered, and with stdout and stderr in one file it landed inside a buffered stdout line. The bench failed, as it must on a line it cannot read, so the fault entry failed too. Each deck now writes stderr to its own file (NAME.err beside NAME.log), the result lines are read from stdout alone, and both files are still searched for errors. With that change `signoff run signoff/cahpga.toml --only faults` judged the entry at every corner: model_dac_full_scale fell to 6.56 to 10.41 mV against 22 under the patch. That run was stopped before its clean reference pass finished, and the whole CI was not run again after the change.
