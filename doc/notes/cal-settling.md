# Settling wait after a search step

Every code change of a search is followed by SETTLE clocks in which the controller counts nothing. The first sample of the next window is the comparator decision taken SETTLE clocks after the edge that moved the code, so the chain output must be within half an LSB of its final value by then. A decision taken earlier, in the tail of a step, can go the wrong way, and the later steps of a search add up to one LSB less than the step before them, so nothing undoes it.

The first step of 256 LSB is the hard one. At midscale an input offset near 254 LSB holds the output clipped at about 1.1 V differential, and the step leaves it a couple of LSB on the other side of zero. The chain then has to come out of clipping, not just settle a small signal, and the 38 dB bandwidth (near 3 MHz at every corner on the schematic) says little about how long that takes.

## Step bench

bench/step.sp runs the whole chain at 38 dB from a supply ramp, with the comparator clocked and enabled as during a search, so its kickback is part of the tail. The DAC code lines come from sources. The code sits at 512 until 10 us, steps to 256 (768 for a negative offset), and at 13 us moves by one LSB more. The first step waits for the DAC gate line, which settles 7.1 to 7.5 us after the supply ramp, and the clock starts 1 us before it. scripts/step_measure.py takes the final value as the mean over the 0.5 us before the one-LSB step, the output LSB from the one-LSB step itself, and the recovery time as the last exit from half an LSB around the final value. It also prints the error left at whole clocks after the step, and it stops when the output still drifts by more than 0.1 LSB before the one-LSB step. The one-LSB step goes away from the MSB carry (768 to 769, not 767) because at the crossing the carry was 1.65 LSB wide on the earlier circuit (below).

The bench is in signoff/cahpga.toml as bench `step`, which no row reads. A run at the crossing looks like this, and the negative sign adds `--at code_to=768 --at code_lsb=769`:

    signoff sim signoff/cahpga.toml step --corner slow_cold --samples 0 --at temp=85 --at vos=0.02306 -j 1

The crossing is slow_cold with the temperature at 85 C, which puts rsil high and hot.

## Step responses at the crossing

All runs below simulate the extracted coarse stage. The first two offsets were scaled from the earlier ones by the ratio of the input LSBs of the dac bench, and the next two were corrected by the output found after the step.

| Run at slow_cold, temp=85 | Output after the step | Output LSB | Recovery to 0.5 LSB | Error after 16 clocks | After 20 | After 24 | Wall time |
|---|---|---|---|---|---|---|---|
| vos=0.02466 | +109.5 mV | | | | | | 136 s |
| vos=-0.02481 | -110.0 mV | | | | | | 143 s |
| vos=0.02306 | -15.65 mV (-1.98 LSB) | 7.89 mV | 1.58 us (32 clocks) | 1.19 LSB | 1.04 LSB | 0.84 LSB | 142 s |
| vos=-0.0232 | +16.0 mV | | | | | | 142 s |
| vos=0.02306, t_lsb=16e-6, t_stop=17.5e-6 | -14.16 mV (-2.12 LSB) | 6.69 mV | 2.02 us (41 clocks) | 1.62 LSB | 1.45 LSB | 1.22 LSB | 201 s |
| vos=-0.0232, t_lsb=16e-6, t_stop=17.5e-6 | +14.51 mV (+2.20 LSB) | 6.60 mV | 2.03 us (41 clocks) | 1.64 LSB | 1.47 LSB | 1.23 LSB | 204 s |

Three of the four runs with the one-LSB step at 13 us stopped in step_measure, two because the output was still outside half an LSB 0.5 us before the one-LSB step and one because it still drifted by 0.15 LSB there. The output figures of those rows are our own mean over the same 0.5 us from each run's step.dat. In the one that passed, the drift still falls inside the LSB window and inflates the LSB to 7.89 mV, so its LSB figures are not to be trusted. The last two rows move the one-LSB step to 16 us (`--at t_lsb=16e-6 --at t_stop=17.5e-6`), where the output is flat, and they are the figures to use. Between the two offset pairs the output after the step moved by 78.6 mV for each millivolt at the input, so the one-LSB step of 6.6 to 6.7 mV is about 85 uV at the input. The 256-LSB step itself comes to about 7.16 mV (91 uV) a code, in line with the 90.97 uV of the dac bench, so single codes next to 256 and 768 are some 7 % smaller than the average. The LSB in this note is the one-LSB step.

Both responses have the same shape. The output leaves clipping with a time constant near 50 ns and is within a few millivolts of the final value 8 clocks after the step. It then overshoots past the final value, away from the clipped start, by about 11 mV (1.6 LSB) at 16 clocks, and comes back with a time constant of about 1 us. On the earlier circuit this tail was a few millivolts with about 0.4 us.

The tail comes from the DAC gate line. A scratch copy of the deck of the negative step run (vos=-0.0232, one-LSB step at 13 us) that also saves the DAC bias nodes, run by hand and kept out of the project, shows biasg 0.84 mV low 0.7 us after the step and coming back with the same 1 us, while biasc dips 3 mV within 0.2 us. At the code step IDACP and IDACN jump by 11 mV in opposite directions for about 0.1 us, and that kick reaches the gate line through the unit cascodes and sources. With the units six times larger the gate line carries six times the gate area and recovers that much slower, as the 7.1 to 7.5 us of startup settling also shows. One millivolt on biasg is about 2 LSB at a 256-LSB code, so 0.5 mV left 24 clocks after the step matches the 1.2 LSB that the bench reads.

A second probe (`signoff sim signoff/cahpga.toml step --corner slow_cold --samples 0 --at temp=85 --at vos=0.02423 --at t_lsb=16e-6 --at t_stop=17.5e-6`, after the LSB bias change in the DAC notes, with the bias nodes saved in a hand copy of its deck) found where the kick enters. When the coarse outputs leave clipping their common mode moves, and the op-amp sinks pull VBN up by 9 mV for about 0.1 us. The DAC's reference sink (xsd in the bias block) sat on VBN, so it drew extra current for that time, IBDAC fell by 6.7 mV, and the charge it took from the gate line came back with the line's 1 us. The IDACP and IDACN jumps are a symptom of the same step and not the path. Larger decoupling on biasc and IBDAC made it worse (1.92 LSB left after 24 clocks, against 1.24), because they only slow the line further.

The sink now has its own 9.6 kohm and 0.6 pF filter from the reference diode (VBDAC in the bias block). A kick on VBN reaches the diode only through xfn, divided by about 0.4, and the same step run leaves 0.49 LSB after 24 clocks and first stays within half an LSB after 28 clocks. The cal run one LSB beyond the step at -24.66 mV, which failed before, now goes the right way after the first step and ends at code 769 with 3.24 mV (`signoff sim signoff/cahpga.toml cal --corner slow_cold --samples 0 --at temp=85 --at vos=-0.02466`). The gate line still settles from the supply ramp in 6.97 us at slow_cold (startup bench).

The tail always lies beyond the final value, on the far side from the clipped start. For a first step that overshoots zero, as in the runs two LSB short of one step, it pushes the output away from zero and makes the next decision safer. In the cal runs at these offsets (below) the output 24 clocks after the first step sat at -22.4 mV (+22.7 mV for the negative offset), against a final value near -14 mV. A first step that leaves the output on the same side as the clipped start is the risky case. If the final value is under about 1.2 LSB, the tail holds the output on the wrong side of zero at the first decision, and the later steps cannot undo that. The runs one LSB beyond one step (below) show exactly this.

## Choice

SETTLE = 24 was chosen on the earlier circuit, where the crossing recovered to half an LSB in 23 clocks and 0.37 LSB was left at the first sample of the next window. With the enlarged DAC units the crossing needed 41 clocks and left 1.2 LSB at 24 clocks, so an offset one LSB beyond the first step ended two codes off, out of the residual band for the negative sign (below). With the DAC sink's own filter it needs 28 clocks and leaves 0.49 LSB, so the half-LSB rule is met only narrowly there, and the pending list keeps it. We have kept SETTLE at 24, because every clock added to S adds ten to the minimum gap, and the run one LSB beyond the step at -24.66 mV now passes. The rows run both signs. The project rows hold the offsets of both cases, scaled to the DAC's new LSB.

| SETTLE = 24, WINDOW = 4 | Clocks | Time at 20 MHz |
|---|---|---|
| DCOC_DONE after the enable, 9 S + 18 W | 288 | 14.4 us |
| minimum idle gap, 10 S + 18 W | 312 | 15.6 us |

The cal bench uses 24 by default and drops DCOC_VALID at the end of the minimum gap.

## Runs two LSB short of one step

The rows calibration_hot_high_rsil_residual and calibration_hot_high_rsil_time take an offset 2 LSB short of one 256-LSB step at the slowest crossing, which was the hard case for the first decision on the earlier circuit. With the slow tail of the gate line it is now the easier side (above). The offsets below leave the output 2.1 to 2.2 LSB beyond zero after the first step, by the step runs above. They include the chain's own offset, which is why the two signs differ.

| Run, extracted coarse stage | Codes after each step | Final code | Residual | Time to 15 mV | Idd | Wall time |
|---|---|---|---|---|---|---|
| `signoff sim signoff/cahpga.toml cal --corner slow_cold --samples 0 --at temp=85 --at vos=0.02306 -j 1` | 256, 384, 320, 288, 272, 264, 260, 258, 259 | 259 | 5.79 mV | 10.57 us | 1.375 mA | 378 s |
| `signoff sim signoff/cahpga.toml cal --corner slow_cold --samples 0 --at temp=85 --at vos=-0.0232 -j 1` | 768, 640, 704, 736, 752, 760, 764, 766, 767 | 767 | 3.13 mV | 12.50 us | 1.375 mA | 378 s |

In both runs the decision after the first step goes the right way (back up from 256, back down from 768), and the search ends one code from the trip point.

## Runs one LSB beyond one step

These offsets leave the output about one LSB on the clipped side of zero after the first step, by the step runs above (3.1 LSB further than the offsets of the rows, at 85 uV a code). They are not in any row.

| Run, extracted coarse stage | Codes after each step | Final code | Residual | Time to 15 mV | Idd | Wall time |
|---|---|---|---|---|---|---|
| `signoff sim signoff/cahpga.toml cal --corner slow_cold --samples 0 --at temp=85 --at vos=0.02333 -j 1` | 256, 384, 320, 288, 272, 264, 260, 258, 257 | 257 | 13.70 mV | 14.57 us | 1.373 mA | 413 s |
| `signoff sim signoff/cahpga.toml cal --corner slow_cold --samples 0 --at temp=85 --at vos=-0.02347 -j 1` | 768, 640, 704, 736, 752, 760, 764, 766, 767 | 767 | 18.03 mV | none (outside the band at the end) | 1.373 mA | 410 s |

Both searches went the wrong way after the first step. The right codes are near 255 and 769, and the later steps can bring the code back only to one code from 256 (or 768), so both end two codes off. The negative run fails the 15 mV band (post.log: "cal_measure: output outside the 15 mV band at the end of the run"), and its last step also crosses the 767/768 carry. The positive run stays inside the band by 1.3 mV. In cal.dat the comparator was enabled from 11.60 to 11.80 us for the first window after the step, and over that window vdiff was -1.4 to -0.2 mV for +23.33 mV (+1.7 to +0.5 mV for -23.47 mV). It crossed zero only at 11.83 us on its way to the final value of about one LSB on the other side. That is the gate line tail of the step runs, still 1.2 LSB 24 clocks after the step.

## Calibration at the crossings

The corners leave out three crossings of the specification's ranges that we run by hand: fast_hot at the low supply (`--corner fast_hot --at vdd=1.14 --at dvdd=1.14`), slow_cold at 85 C (`--at temp=85`) and fast_hot at -40 C (`--at temp=-40`). Each run is `signoff sim signoff/cahpga.toml cal --corner C --samples 0 --at ... --at vos=V -j 1` on the extracted coarse stage, with no mismatch. For the fast_hot supply crossing signoff also scheduled the same condition a second time, under a name with temp_85 since fast_hot is already at 85 C. At +20 mV both copies ran, with the same figures, and at -20 mV the second copy was stopped as it started. The wall time of those two rows is ngspice's analysis time of one copy, and that of the others is the wall time of the command.

| Crossing | vos | Codes after each step | Final code | Residual | Time to 15 mV | Idd | Wall time |
|---|---|---|---|---|---|---|---|
| fast_hot, vdd = dvdd = 1.14 V | +20 mV | 256, 128, 192, 224, 240, 248, 252, 254, 253 | 253 | 4.28 mV | 10.53 us | 1.473 mA | 349 s |
| fast_hot, vdd = dvdd = 1.14 V | -20 mV | 768, 896, 832, 800, 784, 776, 772, 770, 769 | 769 | 1.72 mV | 12.48 us | 1.473 mA | 359 s |
| slow_cold, 85 C | +20 mV | 256, 384, 320, 288, 304, 296, 292, 290, 291 | 291 | 5.94 mV | 10.52 us | 1.386 mA | 387 s |
| slow_cold, 85 C | -20 mV | 768, 640, 704, 736, 720, 728, 732, 730, 731 | 731 | 0.55 mV | 10.50 us | 1.386 mA | 406 s |
| fast_hot, -40 C | +20 mV | 256, 128, 192, 160, 176, 168, 164, 162, 163 | 163 | 1.17 mV | 10.48 us | 1.539 mA | 396 s |
| fast_hot, -40 C | -20 mV | 768, 896, 832, 864, 848, 856, 860, 862, 861 | 861 | 3.22 mV | 10.47 us | 1.539 mA | 391 s |

Every run ends within the 15 mV band well inside 20 us. The time to 15 mV is the last exit from the band, counted from the enable, and it falls just after the seventh step (10.44 us) or the eighth (12.44 us). The spread of final codes follows the full scale of the DAC, which is smallest with rsil low and cold (fast_hot at -40 C) and largest at slow_cold 85 C.

## Calibration at the corners on the earlier circuit

These runs predate the enlarged DAC units and the enable at 9.01 us, so their codes and residuals no longer describe the circuit. They have not been repeated here. The cal deck of that time at each corner of the specification, on the schematic, run by `signoff sim signoff/cahpga.toml cal --corner C --samples 0 --at vos=V`:

| Corner | vos | Final code | Residual | Time to 15 mV | Idd |
|---|---|---|---|---|---|
| tt | +20 mV | 245 | 0.65 mV | 10.48 us | 1.270 mA |
| tt | -20 mV | 779 | 5.21 mV | 8.50 us | 1.270 mA |
| slow_cold | +20 mV | 191 | 4.63 mV | 12.51 us | 1.209 mA |
| slow_cold | -20 mV | 831 | 0.27 mV | 12.48 us | 1.209 mA |
| fast_hot | +20 mV | 271 | 0.08 mV | 12.50 us | 1.326 mA |
| fast_hot | -20 mV | 753 | 6.24 mV | 14.47 us | 1.326 mA |

Mismatch samples 1 and 2 at tt, +20 mV (`--samples 2`), ended at codes 269 and 233 with 4.70 and 0.91 mV, settled 10.50 and 12.48 us after the enable. Samples 3 to 5 and the negative offset were not run at SETTLE 24.

## DAC carry at the crossing

On the earlier circuit and the schematic, with the code stepped across the MSB carry from 767 to 768, the output at the crossing moved by 10.91 mV against 6.63 mV for a step inside the LSB segment, a DNL of +0.65 LSB at that carry with no mismatch. At tt and fast_hot the same carry is within 0.04 LSB. The specification's DNL row limits the negative side only, so this does not fail it, but the residual budget at the crossing assumes 0.35 LSB of carry DNL in the last step.
