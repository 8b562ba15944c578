# Offset DAC

The DAC steers 1023/64 units of 1.1 uA between IDACP and IDACN, which land at tap t32 of the two coarse strings. Fifteen cascoded PMOS units are steered by T[14:0]. The sixteenth unit source feeds eight matched cascode fingers, seven steered by M[6:0] and the eighth feeding the LSB segment. That part is split eight ways by a third level of PMOS fingers, of which four, two and one are steered by B[2], B[1] and B[0], and the last is dumped to AVSS through a switch held on.

The bias comes from the 11 uA IBDAC sink through a ten-unit reference stack. Two rsil resistors of 7.1 k in the reference leg set the cascode gate (biasc) 0.08 V below the source gate (biasg) at tt and the LSB gate (IBDAC) another 0.08 V down. All three lines are decoupled to AVDD with 5.4 pF each, so that a unit's gate-source voltage follows AVDD ripple. Each steering pair sits in its own n-well tied to its source, because with the well on AVDD the body effect left the on switch in weak inversion at slow_cold.


| Device | Size (W/L, um) | Note |
|---|---|---|
| unit sources (xsrc), sixteenth source (xsrc15) | 12.25/24.5 | 300 um2, gm/I near 8 at tt |
| reference sources (xrefsrc) | 122.5/24.5, ten fingers | ten unit sources |
| unit cascodes (xcas) | 10/1 | |
| middle parts (xmid0 to xmid6) | 5.66/5.66 | 32 um2 |
| LSB feed (xmid7) | 5.74/5.66 | 1.4 % wider, see below |
| LSB parts (xlsb0 to xlsb7) | 4/4 | |
| bias resistors (xrcas, xrlsb) | rsil 0.5/51, b=9 | 7.1 k each, see LSB headroom |
| steering switches | 2/0.13 | in triode |

## Operating point at tt

From a hand operating point of the dac bench deck at code 7 (IDACP 0.600 V, IDACN 0.637 V):

| Node | V |
|---|---|
| biasg | 0.615 |
| biasc | 0.533 |
| unit15 | 0.944 |
| lsbsrc | 0.805 |
| IBDAC | 0.451 |

## Matching

An MSB carry compares one unit with the sixteenth, which feeds everything below it, so its DNL is 64 times the difference of two unit currents. At gm/I near 8 a unit of W L = 50 um2 matched to about 0.28 % (Vth and current factor together), which gave an MSB-carry sigma near 0.25 LSB and -0.60 LSB in the worst of 20 samples. The plan's three times the area brought the worst of 20 samples of the dac bench to -0.362 and +0.452 LSB, both on MSB carries, against 0.35 LSB. The unit sources are now six times the first area (12.25/24.5 um), with the same W/L, so the same gm/I. Their vds is 26 mV over vdsat at slow_cold (see LSB headroom). For the same seeds every MSB-carry error scales by the square root of the area ratio, 0.71.

A middle carry compares one middle part with the seven LSB parts below it. The middle parts went from 16 to 32 um2. The eighth middle part (xmid7) feeds the LSB segment, whose parts need 0.12 V of vds, so its own vds is 0.12 to 0.17 V lower than that of the parts that go straight to the outputs. It carried 1 % less current, which showed as +0.09 LSB on every middle carry in the first circuit. It is now drawn 1.4 % wider, which left -0.02 LSB at tt, +0.02 at slow_cold and -0.02 at fast_hot with the first bias resistors (11.7 k and 10 k).

## LSB headroom

Between unit15 and the outputs sit two devices in series, xmid7 and an LSB part, and each needs about 4 kT/q of vds to stay saturated in weak inversion (0.12 V at 85 C). The outputs sit near 0.59 V and move by about 22 mV either way with the code. The eighth LSB part (xlsb7) is dumped to AVSS through a switch held on, whose source settles between 0.1 and 0.4 V, so that part has vds to spare at every corner. If the seven steered parts drop out of saturation, that dumped part takes more than its eighth of the xmid7 current, the LSB segment delivers too little, and every carry comes out too large.

This is what happened with the first bias resistors (xrcas 11.7 k, xrlsb 10 k) at slow process, 1.14 V and 85 C. Both resistors are rsil, so their drops there are 45 % larger than at slow_cold, while the VSG of the cascodes and LSB parts falls with temperature. The table compares hand operating points of the dac bench deck (a copy of the run.sp that signoff leaves in the run folder) at midscale, code 511, where the outputs sit together.

| Quantity at code 511 | tt, first resistors | slow 1.14 V 85 C, first resistors | slow 1.14 V 85 C, 7.1 k |
|---|---|---|---|
| biasg, biasc, IBDAC (V) | 0.621, 0.489, 0.376 | 0.536, 0.374, 0.234 | 0.529, 0.426, 0.323 |
| unit15, lsbsrc, outputs (V) | 0.905, 0.739, 0.618 | 0.804, 0.621, 0.592 | 0.850, 0.684, 0.593 |
| unit source vds over vdsat (mV) | 71 | 91 | 40 |
| xmid7 vds over vdsat (mV) | 48 | 47 | 29 |
| LSB part vds, vdsat (mV) | 121, 104 | 29, 124 | 91, 123 |
| steered over dumped LSB part current | 0.985 | 0.579 | 0.950 |

At the crossing the LSB parts were deep in triode and the seven steered parts carried 6.5 LSB instead of 7, which gave +0.50 LSB on the least carry and +0.59 LSB at carry 512. The sum of the three saturation voltages leaves only 20 to 40 mV of slack there, so no split of the stack puts every device well into saturation. Because the unit source is cascoded, it can give up the most, so both resistors were cut to 7.1 k (rsil 0.5/51 um with nine bends, the same drawing for both). This raises unit15 by 46 mV and lsbsrc by 63 mV at the crossing. The unit source keeps 26 mV over its vdsat at slow_cold, 29 mV at tt and 40 mV at the crossing. Operating points at code 8 with both lengths swept from 0.4 to 1 of the first values (/work/runs/dacfix/sweep) showed that a shorter xrlsb starves xmid7 at slow_cold and tt, and a shorter xrcas eats the source margin, so 7.1 k each is near the middle of what works.

The 11 uA sink in the bias block now sees IBDAC 75 to 90 mV higher and carries 4 to 5 % more, so the full scale rose by up to 6 %.

## Results

The dac bench (bench/dac.sp, scripts/dac_measure.py) steps the code through the chain at 0 dB, reads the output on either side of every distinct segment carry and at both ends (the 256 indices of the runs below were cut to 46 later, notes on the run time of the dac, psrr and model benches), and refers it to the input through the chain gain from a 4 mV step of the input. Every run is `signoff sim signoff/cahpga.toml dac --corner C --samples 0 -j 1`, with the `--at` settings shown. The coarse stage is drawn, so signoff simulates its extraction in the other benches unless `--schematic` is given, but the dac bench builds the chain from the coarse stage's schematic parts (coarse_stage_parts), so every figure here is on the schematic. The runs with the 7.1 k resistors are in /work/runs/dacfix (r1_*). The first-resistor figures for the two crossings at 1.14 V and 85 C are reruns of the same bench (before_*), and those for the four other rows come from the earlier version of this table.

| Corner | Full scale (mV, input), first / 7.1 k | Least carry DNL (LSB), first / 7.1 k | Largest carry DNL (LSB), first / 7.1 k |
|---|---|---|---|
| tt | 38.25 / 39.66 | -0.025 / +0.006 | +0.036 / +0.033 |
| slow_cold | 31.93 / 33.69 | -0.001 / -0.020 | +0.031 / +0.084 |
| fast_hot | 42.33 / 42.79 | -0.018 / +0.000 | +0.066 / +0.043 |
| slow, 1.14 V, 85 C (`--corner slow_cold --at temp=85`) | 46.53 / 48.89 | +0.502 / -0.007 | +0.624 / +0.071 |
| fast, 1.14 V, 85 C (`--corner fast_hot --at vdd=1.14 --at dvdd=1.14`) | 39.66 / 41.04 | +0.104 / +0.001 | +0.204 / +0.053 |
| rsil low and cold (`--corner fast_hot --at temp=-40`, rsil at 0.68 of nominal) | 29.93 / 30.10 | -0.005 / -0.038 | +0.083 / +0.140 |
| tt, 20 fixed-seed samples (`--corner tt --samples 20 -j 2`), worst | 36.22 / 37.34 (sample 10) | -0.271 / -0.299 (sample 10, carry 640) | +0.325 / +0.270 (sample 16, carry 24) |

With 7.1 k the largest carry at the slow 85 C crossing is +0.07 LSB (carry 64) and carry 512 is +0.05 LSB, against +0.62 and +0.59 LSB before, so the last step of a search there costs at most 1.07 LSB. The price is paid at the cold corners, where xmid7 now has less vds and carries a little less, which puts the largest carry at +0.08 LSB at slow_cold and +0.14 LSB (carry 8) with rsil low and cold. The 20-sample spread is still set by the matching of the unit sources.

The bias change moves the gate line only a little. The startup bench, which simulates the extracted coarse stage, gives a DAC gate line settling time of 7.28 us at tt and 6.96 us at slow_cold (r1_startup_tt, r1_startup_sc), against 8.5 us.

The largest carry DNL is not a figure of the bench. It was read from the same runs' output points, because the last step of a search is (1 + DNL) LSB and a positive DNL is what the residual budget counts.

The earlier bench took the chain gain from the first two points of a DC sweep of the input. In this circuit the first point of that sweep sometimes converges to a solution with the DAC lines of code 0, which puts the chain gain near 10.6 instead of 1.003 and the full scale near 3.6 mV. It happened in 14 of the 21 runs of the first 20-sample run and in 6 of 21 of the last one, at random. The first-resistor full scales at the four nominal corners come from a copy of that bench whose DC sweep started one point earlier and discarded that point, and its 20-sample full scale is the least of the 15 runs whose gain came out near 1. The carry DNL does not depend on the gain. The present bench takes the gain from a 4 mV input step ahead of the code steps, and every one of the 21 runs of the last 20-sample run found a gain between 1.0006 and 1.0035.

## Supply rejection

The psrr bench trims the code by binary search at 38 dB, with no input offset and with 20 mV of each sign, then runs AC on AVDD and on the input at 1 MHz. At tt on the schematic, nominal devices, it gives 66.0 dB at the midscale trim and 51.1 dB at both 20 mV trims (codes 245 and 778), so the DAC units carrying 20 mV of correction set the worst case. The design target is 48 dB.

With the 7.1 k bias resistors, `signoff sim signoff/cahpga.toml psrr --corner tt --samples 0 -j 1` (extracted coarse stage, r1_psrr_tt) gives 65.3 dB at the midscale trim and 57.7 and 57.3 dB at the 20 mV trims (codes 254 and 769). The same run with `--schematic` (r1_psrr_tt_schematic) gives 64.7 dB and 57.7 dB at both. The bench with the first resistors was not rerun, so these figures do not say how much of the change from 51.1 dB comes from the resistors and how much from changes elsewhere in the chain since then.

## Design notes

- Neither direct Newton, gmin stepping nor source stepping found the operating point of the whole chain at 0 dB (singular matrix at nodes inside the coarse strings). The singular nodes all lie between two rsil segments. With `rshunt=1e12` in the simulator options (0.6 pA at mid-supply, far below any current of interest) dynamic gmin stepping converges in about 3 s and gives the same outputs to 1 uV. The psrr bench still starts each op with `optran 0 0 0 100n 10u 0`, which is settled after 10 us (10, 20 and 40 us agree to 1e-11 V, 2 us is 9 uV off).
- Each `op` starts again from zero, so the first dac bench spent about 2.7 s on every one of its 258 points (12 min a run). A DC sweep over the code took it to about 7.5 min at tt, and the stepped transient described in the notes on the run time of the dac, psrr and model benches to about 2.5 min on an idle core.
- The first dac deck set coarse=0 and fine=0 ahead of the fixture, whose own .param line then won, so the bench ran at 38 dB and every code saturated the output. The deck now drives its own tap lines at 0 dB.
- Vectors made with `let` belong to the plot of the last analysis and vanish at the next op, which broke the loop counter and the supply level. The psrr deck keeps its loop state in `set` variables.
- With rsil mismatch as well (res_typ_mismatch), the transient op of the whole chain ends in NaN at the first point. The DAC and the bias block alone solve with that library, so the cause is elsewhere in the chain.

## Gate line start-up

The unit sources share one gate line (biasg) and one cascode line (biasc). Each unit source is 300 um2 of gate, so the line carries the gate capacitance of about 26 unit areas, the ten of the reference stack included, and only the reference stack drives it. After the supply ramp the line starts near AVDD, is pulled down by the IBDAC current alone, and then settles with a time constant near 1 us. The gate line has to be within 0.25 mV of its final value before a search starts, because 0.25 mV is 0.2 % of the unit current at a gm/I near 8, or half an LSB at a code 256 LSB from midscale.

When the units were made six times larger the cal bench still raised DCOC_VALID 1 us after the ramp. Its searches then ran on a full scale that was still falling. The output after the first 256-LSB step drifted with a 0.9 us time constant, the decision after it went the wrong way, and the search ended 9 or 10 codes from the trip point with 48 to 69 mV left at the output (fast_hot at both signs, tt mismatch sample 1 at -20 mV and the high-rsil hot crossing). A probe of the step bench at fast_hot showed biasc at 0.661 V at 2.9 us, 0.613 V at 4 us and 0.598 V at 5.4 us, with the chain output following it.

The startup bench now reads the last exit of biasg from a 0.25 mV band around its value at 40 us. On the schematic DAC, with the coarse stage extracted, it settles 7.08 us after the start of the ramp at slow_cold, 7.39 us at tt and 7.52 us at fast_hot (`signoff sim signoff/cahpga.toml startup --corner C --samples 0`). The cal bench raises DCOC_VALID at 9.01 us and the step bench steps at 10 us, and the row dac_gate_settle holds the figure to 8.5 us. With that, fast_hot calibrates to code 265 and 1.61 mV at +20 mV and to code 759 and 4.78 mV at -20 mV (extracted coarse stage, `signoff sim signoff/cahpga.toml cal --corner fast_hot --samples 0 --at vos=V`).

The same slow line also turns any short change of the reference current into a tail of about 1 us. The reference sink in the bias block sat on VBN, which the op-amp sinks kick by 9 mV when the outputs leave clipping, and the first step of a search then left 1.2 LSB at the next decision at slow_cold 85 C. The sink now has its own filter from the reference diode (VBDAC), which cut that to 0.49 LSB (cal settling notes).

The wait is a power-up requirement of the macro, and the datasheet gives it: the first DCOC_VALID after power-up must come at least 8 us after AVDD and IREF are up. Calibrations in later idle gaps see a settled line. A faster line would need a buffer on biasg with its own stability and noise, or smaller units and a worse DNL, and neither was tried.
