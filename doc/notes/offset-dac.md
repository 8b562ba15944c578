# Offset DAC

The DAC steers 1023/64 units of 1.1 uA between IDACP and IDACN, which land at tap t32 of the two coarse strings. Fifteen cascoded PMOS units are steered by T[14:0]. The sixteenth unit source feeds eight matched cascode fingers, seven steered by M[6:0] and the eighth feeding the LSB segment. That part is split eight ways by a third level of PMOS fingers, of which four, two and one are steered by B[2], B[1] and B[0], and the last is dumped to AVSS through a switch held on so that its drain sits near the others.

The bias comes from the 11 uA IBDAC sink through a ten-unit reference stack. Two rsil resistors in the reference leg set the cascode gate (biasc) 0.13 V below the source gate (biasg) and the LSB gate (IBDAC) another 0.11 V down. All three lines are decoupled to AVDD with 5.4 pF each, so that a unit's gate-source voltage follows AVDD ripple. Each steering pair sits in its own n-well tied to its source, because with the well on AVDD the body effect left the on switch in weak inversion at slow_cold.


| Device | Size (W/L, um) | Note |
|---|---|---|
| unit sources (xsrc), sixteenth source (xsrc15) | 12.25/24.5 | 300 um2, gm/I near 8 at tt |
| reference sources (xrefsrc) | 122.5/24.5, ten fingers | ten unit sources |
| unit cascodes (xcas) | 10/1 | |
| middle parts (xmid0 to xmid6) | 5.66/5.66 | 32 um2 |
| LSB feed (xmid7) | 5.74/5.66 | 1.4 % wider, see below |
| LSB parts (xlsb0 to xlsb7) | 4/4 | |
| steering switches | 2/0.13 | in triode |

## Operating point at tt

From a hand operating point of the DAC and the bias block with IDACP and IDACN held at 0.618 V, as the chain holds them at 0 dB:

| Node | V |
|---|---|
| biasg | 0.622 |
| biasc | 0.491 |
| IBDAC | 0.377 |

## Matching

An MSB carry compares one unit with the sixteenth, which feeds everything below it, so its DNL is 64 times the difference of two unit currents. At gm/I near 8 a unit of W L = 50 um2 matched to about 0.28 % (Vth and current factor together), which gave an MSB-carry sigma near 0.25 LSB and -0.60 LSB in the worst of 20 samples. The plan's three times the area brought the worst of 20 samples of the dac bench to -0.362 and +0.452 LSB, both on MSB carries, against 0.35 LSB. The unit sources are now six times the first area (12.25/24.5 um), with the same W/L, so the same gm/I and the same 60 mV of margin on the source at slow_cold. For the same seeds every MSB-carry error scales by the square root of the area ratio, 0.71.

A middle carry compares one middle part with the seven LSB parts below it. The middle parts went from 16 to 32 um2. The eighth middle part (xmid7) feeds the LSB segment, whose parts need 0.12 V of vds, so its own vds is 0.12 V lower than that of the parts that go straight to the outputs. It carried 1 % less current, which showed as +0.09 LSB on every middle carry in the first circuit. It is now drawn 1.4 % wider, which leaves -0.02 LSB at tt, +0.02 at slow_cold and -0.02 at fast_hot.

## Results

The dac bench (bench/dac.sp, scripts/dac_measure.py) steps the code through the chain at 0 dB, reads the output on either side of every carry and at both ends, and refers it to the input through the chain gain from a DC sweep of the input. Schematic, `signoff sim signoff/cahpga.toml dac --corner C --samples 0`, except where noted.

| Corner | Full scale (mV, input) | Least carry DNL (LSB) | Largest carry DNL (LSB) |
|---|---|---|---|
| tt | 38.25 | -0.025 | +0.036 |
| slow_cold | 31.93 | -0.001 | +0.031 |
| fast_hot | 42.33 | -0.018 | +0.066 |
| rsil low and cold (`--corner fast_hot --at temp=-40`, rsil at 0.68 of nominal) | 29.93 | -0.005 | +0.083 |
| tt, 20 fixed-seed samples (`--samples 20`), worst | 36.22 (15 samples with a good gain) | -0.271 (sample 12, carry 120) | +0.325 (sample 15, carry 640) |

The largest carry DNL is not a figure of the bench. It was read from the same runs' output points, because the last step of a search is (1 + DNL) LSB and a positive DNL is what the residual budget counts.

The bench takes the chain gain from the first two points of a DC sweep of the input. In this circuit the first point of that sweep sometimes converges to a solution with the DAC lines of code 0, which puts the chain gain near 10.6 instead of 1.003 and the full scale near 3.6 mV. It happened in 14 of the 21 runs of the first 20-sample run and in 6 of 21 of the last one, at random. The corner full scales in the table come from a copy of the bench whose DC sweep starts one point earlier and discards that point, and the 20-sample full scale is the least of the 15 runs whose gain came out near 1. The carry DNL does not depend on the gain. The psrr bench was not run on this DAC.

## Supply rejection

The psrr bench trims the code by binary search at 38 dB, with no input offset and with 20 mV of each sign, then runs AC on AVDD and on the input at 1 MHz. At tt on the schematic, nominal devices, it gives 66.0 dB at the midscale trim and 51.1 dB at both 20 mV trims (codes 245 and 778), so the DAC units carrying 20 mV of correction set the worst case. The design target is 48 dB.

## Design notes

- Neither direct Newton, gmin stepping nor source stepping found the operating point of the whole chain at 0 dB (singular matrix at nodes inside the coarse strings). The singular nodes all lie between two rsil segments. With `rshunt=1e12` in the simulator options (0.6 pA at mid-supply, far below any current of interest) dynamic gmin stepping converges in about 3 s and gives the same outputs to 1 uV. The psrr bench still starts each op with `optran 0 0 0 100n 10u 0`, which is settled after 10 us (10, 20 and 40 us agree to 1e-11 V, 2 us is 9 uV off).
- Each `op` starts again from zero, so the first dac bench spent about 2.7 s on every one of its 258 points (12 min a run). A DC sweep over the code took it to about 7.5 min at tt, and the stepped transient described in the notes on the run time of the dac and psrr benches to about 2.5 min on an idle core.
- The first dac deck set coarse=0 and fine=0 ahead of the fixture, whose own .param line then won, so the bench ran at 38 dB and every code saturated the output. The deck now drives its own tap lines at 0 dB.
- Vectors made with `let` belong to the plot of the last analysis and vanish at the next op, which broke the loop counter and the supply level. The psrr deck keeps its loop state in `set` variables.
- With rsil mismatch as well (res_typ_mismatch), the transient op of the whole chain ends in NaN at the first point. The DAC and the bias block alone solve with that library, so the cause is elsewhere in the chain.

## Gate line start-up

The unit sources share one gate line (biasg) and one cascode line (biasc). Each unit source is 300 um2 of gate, so the line carries the gate capacitance of about 26 unit areas, the ten of the reference stack included, and only the reference stack drives it. After the supply ramp the line starts near AVDD, is pulled down by the IBDAC current alone, and then settles with a time constant near 1 us. The gate line has to be within 0.25 mV of its final value before a search starts, because 0.25 mV is 0.2 % of the unit current at a gm/I near 8, or half an LSB at a code 256 LSB from midscale.

When the units were made six times larger the cal bench still raised DCOC_VALID 1 us after the ramp. Its searches then ran on a full scale that was still falling. The output after the first 256-LSB step drifted with a 0.9 us time constant, the decision after it went the wrong way, and the search ended 9 or 10 codes from the trip point with 48 to 69 mV left at the output (fast_hot at both signs, tt mismatch sample 1 at -20 mV and the high-rsil hot crossing). A probe of the step bench at fast_hot showed biasc at 0.661 V at 2.9 us, 0.613 V at 4 us and 0.598 V at 5.4 us, with the chain output following it.

The startup bench now reads the last exit of biasg from a 0.25 mV band around its value at 40 us. On the schematic DAC, with the coarse stage extracted, it settles 7.08 us after the start of the ramp at slow_cold, 7.39 us at tt and 7.52 us at fast_hot (`signoff sim signoff/cahpga.toml startup --corner C --samples 0`). The cal bench raises DCOC_VALID at 9.01 us and the step bench steps at 10 us, and the row dac_gate_settle holds the figure to 8.5 us. With that, fast_hot calibrates to code 265 and 1.61 mV at +20 mV and to code 759 and 4.78 mV at -20 mV (extracted coarse stage, `signoff sim signoff/cahpga.toml cal --corner fast_hot --samples 0 --at vos=V`).

The wait is a power-up requirement of the macro, and the datasheet gives it: the first DCOC_VALID after power-up must come at least 8 us after AVDD and IREF are up. Calibrations in later idle gaps see a settled line. A faster line would need a buffer on biasg with its own stability and noise, or smaller units and a worse DNL, and neither was tried.
