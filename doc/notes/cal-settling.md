# Settling wait after a search step

Every code change of a search is followed by SETTLE clocks in which the controller counts nothing. The first sample of the next window is the comparator decision taken SETTLE clocks after the edge that moved the code, so the chain output must be within half an LSB of its final value by then. A decision taken earlier, in the tail of a step, can go the wrong way, and the later steps of a search add up to one LSB less than the step before them, so nothing undoes it.

The first step of 256 LSB is the hard one. At midscale an input offset near 254 LSB holds the output clipped at about 1.1 V differential, and the step leaves it a couple of LSB on the other side of zero. The chain then has to come out of clipping, not just settle a small signal, and the 38 dB bandwidth (near 3 MHz at every corner on the schematic) says little about how long that takes.

## Step bench

bench/step.sp runs the whole chain at 38 dB from a supply ramp, with the comparator clocked and enabled as during a search, so its kickback is part of the tail. The DAC lines come from sources. The code sits at 512 until 3 us, steps to 256 (768 for a negative offset), and at 6 us moves by one LSB more. scripts/step_measure.py takes the final value as the mean over the 0.5 us before the one-LSB step, the output LSB from the one-LSB step itself, and the recovery time as the last exit from half an LSB around the final value. It also prints the error left at whole clocks after the step. The one-LSB step goes away from the MSB carry (768 to 769, not 767) because at the crossing the carry is 1.65 LSB wide (below).

The bench is not in the sign-off configuration yet. The runs below used a configuration outside the project that includes signoff/cahpga.toml and adds the step bench, for example

    signoff sim STEP.toml step --corner slow_cold --samples 0 --at temp=85 --at vos=0.02276

The crossing is slow_cold with the temperature at 85 C, which puts rsil high and hot. The offset of each run is about 254 input LSB of its corner, and the figure after the step shows how close it came.

## Step responses

All figures are from the schematic.

| Corner | Offset | Output after the step | Output LSB | Recovery to 0.5 LSB | Error after 16 clocks | After 20 | After 24 |
|---|---|---|---|---|---|---|---|
| slow_cold | +15.9 mV | -1.48 LSB | 4.92 mV | 0.38 us (8 clocks) | 0.08 LSB | 0.05 LSB | 0.02 LSB |
| slow_cold | -15.9 mV | +2.48 LSB | 4.91 mV | 0.38 us (8 clocks) | 0.08 LSB | 0.05 LSB | 0.02 LSB |
| tt | +19.1 mV | -0.91 LSB | 5.86 mV | 0.66 us (14 clocks) | 0.35 LSB | 0.20 LSB | 0.11 LSB |
| tt | -19.1 mV | +1.89 LSB | 5.95 mV | 0.65 us (14 clocks) | 0.34 LSB | 0.19 LSB | 0.11 LSB |
| fast_hot | +21.1 mV | -1.71 LSB | 6.33 mV | 0.88 us (18 clocks) | 0.59 LSB | 0.33 LSB | 0.18 LSB |
| fast_hot | -21.1 mV | +2.64 LSB | 6.57 mV | 0.88 us (18 clocks) | 0.56 LSB | 0.31 LSB | 0.17 LSB |
| crossing | +22.76 mV | -2.16 LSB | 6.63 mV | 1.08 us (22 clocks) | 1.05 LSB | 0.60 LSB | 0.37 LSB |
| crossing | -22.76 mV | +3.73 LSB | 6.77 mV | 1.13 us (23 clocks) | 1.04 LSB | 0.61 LSB | 0.37 LSB |

The negative tt and fast_hot runs took their LSB across the 767/768 carry, where the step is within 0.04 LSB of the others. A first crossing run at +23.6 mV landed 8 LSB above zero and left the band at 1.20 us.

Every response has the same shape. The output leaves clipping with a time constant near 50 ns and is within a few millivolts of its final value 0.3 to 0.4 us after the step. It then passes the final value and comes back with a slow tail of about 0.4 us, whose size grows with temperature: 0.6 mV at slow_cold, 3.6 mV at tt and 7.7 mV at fast_hot at its peak, about 0.5 us after the step. The slow part sets the recovery time at every corner but slow_cold, so the chain is slowest hot, as finding DR-11 of the design review argued, though not because of its small-signal bandwidth. Note that the slow part lies beyond the final value, on the far side from the clipped start, so in the case of a first step that overshoots zero it pushes the output away from zero and makes the next decision safer. We keep the plain half-LSB rule all the same. A step that leaves the output on the same side as the clipped start sees the tail pass toward zero, and with a final value under an LSB that can flip a decision.

## Choice

The slowest case is the crossing, at 23 clocks. We take SETTLE = 24, which leaves 0.37 LSB of the first step at the crossing, 0.18 LSB at fast_hot and 0.11 LSB at tt when the first sample of the next window is taken. SETTLE = 16, the earlier default, would have left 1.05 LSB at the crossing and 0.59 LSB at fast_hot.

| SETTLE = 24, WINDOW = 4 | Clocks | Time at 20 MHz |
|---|---|---|
| DCOC_DONE after the enable, 9 S + 18 W | 288 | 14.4 us |
| minimum idle gap, 10 S + 18 W | 312 | 15.6 us |

The search therefore still ends well within 20 us with the long last windows. The cal bench uses 24 by default and drops DCOC_VALID at the end of the minimum gap.

## Runs two LSB short of one step

The hard case for the first decision is an offset 2 LSB short of one 256-LSB step at the slowest corner. At the crossing the input LSB is about 84 uV, so the offsets below leave the output 2.0 LSB beyond zero after the first step, as the step runs at 22.76 mV showed. They include the chain's own offset, which is why the two signs differ.

| Run on the schematic, SETTLE 24, committed cal deck | Codes after each step | Final code | Residual | Time to 15 mV | Run time |
|---|---|---|---|---|---|
| `signoff sim signoff/cahpga.toml cal --corner slow_cold --samples 0 --at temp=85 --at vos=0.02277` | 256, 384, 320, 288, 272, 264, 260, 258, 259 | 259 | 6.52 mV | 10.67 us | 607 s |
| `signoff sim signoff/cahpga.toml cal --corner slow_cold --samples 0 --at temp=85 --at vos=-0.02291` | 768, 640, 704, 736, 752, 760, 764, 766, 767 | 767 | 2.29 mV | 12.51 us | 612 s |

In both runs the decision after the first step goes the right way (back up from 256, back down from 768), and the search ends one code from the trip point. The same offsets were not run at SETTLE 16.

## Calibration at the corners with SETTLE 24

The committed cal deck at each corner of the specification, on the schematic, run by `signoff sim signoff/cahpga.toml cal --corner C --samples 0 --at vos=V`:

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

With the code stepped across the MSB carry from 767 to 768, the output at the crossing moved by 10.91 mV against 6.63 mV for a step inside the LSB segment, a DNL of +0.65 LSB at that carry with no mismatch. At tt and fast_hot the same carry is within 0.04 LSB. The specification's DNL row limits the negative side only, so this does not fail it, but the residual budget at the crossing assumes 0.35 LSB of carry DNL in the last step.
