# Merged extraction of the coarse stage

The benches that hold the drawn coarse stage simulate the project's own extraction of it, `build/extracted/coarse_stage_merged.spice`. `make extraction` runs `signoff extract signoff/coarse_stage.toml`, which writes Magic's netlist of the layout, and then `scripts/merge_extraction.py`, which folds that netlist back into the schematic's devices. Both configurations name the merged file as the cell's `extracted` netlist, so signoff checks on every run that it matches the schematic and holds at least half of Magic's capacitance. It keeps 5,250 of Magic's 5,252 fF.

Magic writes every finger of a MOS and every PCell segment of a bent resistor as an instance of its own. A calibration run spends about 80 % of its time evaluating devices, so the extracted stage cost 1.7 to 2 times the schematic. With the merge it costs about the same as the schematic.

| Instances in the coarse stage | Magic's extraction | Merged |
|---|---|---|
| MOS | 309 | 85 |
| rsil | 226 | 77 |
| cap_cmim | 6 | 6 |
| capacitors | 2,538 | 1,955 |
| nodes (226 of them floating rsil bodies) | 497 | 348 |
| capacitance | 5,252.2 fF | 5,250.2 fF |

The schematic has 88 MOS. The merge gives 85, because the four dummy fingers of the input pair become one instance, and the replica xbcp is drawn as five fingers of 5.2 um where the schematic says six of 4.33 um (LVS compares the total width).

## Parallel fingers

Fingers are merged when they have the same model, length, finger width, gate and bulk, and their drain and source are on the same two nets in either order. The merged instance is the finger itself with `m` set to the count, and its junction areas and perimeters are the per-finger mean of the summed values. Source and drain alternate along a row, so Magic writes about half the fingers the other way round, and each finger's areas are added to the side where its net is. The drain of the merged device is the net that most fingers have as drain. Fingers of another length or width, or on other nets, stay apart.

We use `m` rather than the schematic's `ng`. The kit's model cards divide the outer fringe capacitance by the finger count (`cfrw = 2e-16/ng` for the NMOS, `1e-16/ng` for the PMOS), so one device with 24 fingers is not the same as 24 single fingers. For the second-stage sink at its tt bias (w = 4 um, l = 1 um, vgs = 0.35 V, vds = 0.58 V) the gate capacitance is 680 fF as 24 fingers or as `m=24`, and 644 fF as `ng=24`, with the drain current equal to ten digits. `m` repeats the finger's own model, which is what Magic's netlist simulates. A first merge with `ng` moved the 24 dB peak by 0.15 dB and the gain curves by up to 0.28 dB (table below). The kit's mismatch wrapper scales the threshold sigma by `1/sqrt(m*w*l)`, so a merged device has the spread of its fingers together, but a mismatch sample draws it once instead of once per finger, and sample figures change to other draws of the same spread. In the clean-clone CI run of commit 557a237 the worst calibration sample became sample 4 at +20 mV (4.34 mV, 12.52 us), where the run of bee5574 on Magic's netlist had sample 3 at -20 mV (7.47 mV, 14.48 us). The same samples run again on Magic's netlist with today's cal deck (`signoff sim signoff/cahpga.toml cal --corner tt --samples 3 --at vos=-0.02 -D merged_extraction=`) gave 7.4662 mV and 14.4806 us for sample 3, against 0.7089 mV on the merged netlist, so the change is the draw and not the deck. The worst supply-rejection sample moved in the same way, from 58.47 dB (sample 20) to 57.86 dB (sample 2).

## Series pieces of a bar

The PCell draws a bent rsil as segments with their own heads, joined in Metal1. An inner node of a bar is a net that only two rsil pieces of the same width and bulk touch, apart from capacitors. A joint between two bars of a string looks the same, because every string bar is one device and its link runs back over the array in Metal2. The script therefore reads the schematic's rsil lengths (`--schematic spice/coarse_stage.spice spice/opamp.spice`) and cuts each run of pieces where the lengths add up to a schematic device. A run that can be cut in no way, or in more than one, stops the merge. On today's layout this merges the 156 segments of the seven op-amp resistors (40 each for the CMFB sense resistors, 20 each for the degeneration resistor and the two cascode-bias resistors, 8 each for the nulling resistors) and leaves the 68 string bars and the two dummy bars as they are.

The merged rsil has the summed length and `rzspec` set to the sum of its pieces' head resistance (4.5 ohm um per head in the kit), so it carries every head that the pieces had. The heads follow the same temperature coefficients as the body (tc1 = 3100 ppm/K, tc2 = 0.3 ppm/K2 for both), but not the corner's sheet resistance, so a plain rsil of equivalent length would be right at one corner only. With `rzspec` the two are the same at every corner and temperature. A hand-run operating point of three 91 um pieces against one 273 um bar with `rzspec = 13.5e-6` gave equal resistance to six digits at res_typ, res_bcs and res_wcs, each at -40, 27 and 85 C (3,729.00 ohm at tt and 27 C). The model's own body capacitance to AVSS (its area and perimeter terms) is 1 to 2 % smaller, since the inner heads no longer add their length, and it now sits at the two ends of the bar instead of at every joint. Note that with `postsim = 1` the model takes one head's `rqrc` off each end of a merged bar, not off every head of its pieces.

Capacitors on an inner node move to the two ends of its bar in proportion to the resistance on either side, computed at the typical sheet resistance: a node a third of the way from end A gives two thirds to A and one third to B. A capacitor between two inner nodes is split both ways. The part that lands with both terminals on the same net is dropped (1.9 fF today). After the move, capacitors between the same two nets are summed. The 149 inner nodes held 745 capacitors (44.7 fF).

The floating rsil bodies stay as Magic leaves them, each a net with a 1e15 ohm resistor to ground and its capacitors, and capacitors from an inner node to a body move to the bar ends like any other. The script stops with a message and a non-zero exit on a line it cannot parse, a device other than sg13_lv_nmos, sg13_lv_pmos, rsil and cap_cmim, a capacitor on a net that no device, port or body holds, and a run of pieces that fits no schematic bar.

## Make target and configurations

`signoff extract` reads the configuration's `extracted` file and refuses to run while it does not exist, which is the case in a clean clone. The path is therefore the entry `merged_extraction` of `[vars]` in both configurations, and `make extraction` runs `signoff extract signoff/coarse_stage.toml -D merged_extraction=`. The target removes the old merged netlist first, so a failed extraction leaves none behind. `signoff`, `cal`, `cal-gain7`, the single-bench targets, `plots` and `plot-cal` depend on it.

Under the planted layout fault (the t8 tap lines swapped) `signoff extract` stops with the LVS mismatch, and a fault whose build fails counts as not caught. The fault's build is therefore `make layout` followed by removing the merged netlist that the copy took from the clean tree. LVS reads the GDS and catches the fault as before.

The circuit fault on the op-amp (`tests/faults/opamp_nulling_resistor_left_out.patch`) changes `spice/opamp.spice`, which the drawn stage shares with the fine stage. Signoff then refuses the merged netlist of the unchanged layout as "not an extraction of this cell", and in a copy of the project with that fault alone the whole-chain fault run ended in an error, with 3 of 3 stability runs giving no value. Magic's netlist, which a simulation does not hold to the schematic, had still been simulated. Such a slip in the shared op-amp is caught by LVS of the drawn stage, so that fault is now an entry of `signoff/coarse_stage.toml` that fails `lvs`. The stability rows get a fault of their own in a part that the drawn stage does not share: the fine stage without its two feedback capacitors (`tests/faults/fine_feedback_capacitors_left_out.patch`), which takes the fine margin to 21.1, 21.2 and 18.0 deg at tt, slow_cold and fast_hot (`signoff sim signoff/cahpga.toml stability` on a copy with the patch applied).

`signoff run signoff/coarse_stage.toml -j 2` on the merged netlist ends in SIGNOFF PASS in 6 min 13 s of wall time: DRC and LVS clean, the layout fault caught by LVS, and the gain bench's rows met at the three corners.

| Gain bench, merged extraction | tt | slow_cold | fast_hot |
|---|---|---|---|
| gain.error_db | 0.094 | 0.099 | 0.098 |
| gain.bw_mhz | 4.671 | 4.701 | 4.715 |
| operating points by the transient fallback | 1 | 2 | 8 |

The clean-clone CI run on Magic's netlist gave 0.094 to 0.099 dB and 4.67 to 4.71 MHz.

## Gain curves

`signoff sim signoff/cahpga.toml gain_curves --corner tt --samples 0 -j 1`, with `-D merged_extraction=` for Magic's netlist. Peaking is the largest gain up to 10 MHz less the gain at 100 kHz, with the fine stage at 0 dB.

| Coarse tap | Magic's netlist | Merged with `m` | Merged with `ng` |
|---|---|---|---|
| 0 dB | 1.036 dB | 1.040 dB | 0.983 dB |
| 8 dB | 2.226 dB | 2.231 dB | 2.190 dB |
| 16 dB | 1.585 dB | 1.588 dB | 1.580 dB |
| 24 dB | 6.533 dB | 6.553 dB | 6.679 dB |
| 32 dB | 0.052 dB | 0.053 dB | 0.069 dB |
| largest difference from Magic's, 20 settings up to 10 MHz | | 0.020 dB (0.129 dB at 24 + 4 dB) | 0.278 dB |
| -3 dB bandwidth at 38 dB | 4.66 MHz | 4.67 MHz | 4.74 MHz |
| wall time of the run | 2 min 16 s | 3 min 8 s | 2 min 59 s |

The gain at 100 kHz agrees within 0.0003 dB in every setting. The one outlier of the `m` netlist, the 24 dB tap with the fine stage at 4 dB, is an operating point and not the netlist. Magic's netlist reached all 20 operating points of the run by gmin stepping. The merged one needed source stepping at 9 settings and ngspice's transient fallback at that one, which left the DAC bias line (IBDAC) at 0.515 V instead of 0.4505 V and moved that curve by up to 0.13 dB near 7 MHz. The same netlist with the same operating point as Magic's agrees within 0.02 dB. The bandwidth is interpolated from the curves. The Magic and `ng` runs ran side by side on a machine with seven busy cores, and the `m` run beside a hand run of the same deck with eight to nine busy.

## Calibration run

`signoff sim signoff/cahpga.toml cal --corner tt --samples 0 --at vos=0.02 --at temp=27 -j 1`, the two runs started together with one to three other ngspice runs on the 8-core machine (load 5.1, falling to 3.0). The merged run finished first, so Magic's ran its last 3.4 minutes with one core less busy. Time is ngspice's total analysis time from `rusage all`, and the wall time of the whole command from `/usr/bin/time`.

| Coarse stage | Final code | Residual | Settle | Idd | Circuit equations | Accepted time points | Analysis time | Wall time |
|---|---|---|---|---|---|---|---|---|
| Magic's extraction | 253 | 3.3701 mV | 10.5272 us | 1.4533 mA | 4,349 | 26,921 | 484 s | 8 min 9 s |
| merged extraction | 253 | 3.3727 mV | 10.5273 us | 1.4533 mA | 2,783 | 26,923 | 280 s | 4 min 45 s |

The merged run takes 58 % of the time of Magic's with the same time points. In an earlier pair of runs of the same deck, the schematic took 300 s and Magic's netlist 506 s.

## Operating points

The cal bench starts from a supply ramp with `uic`, but the benches that solve an operating point follow another Newton path on the merged netlist. The circuit has nodes that gmin stepping finds hard (the DAC bias line, the floating feedback-capacitor nodes while their switches are off, and the comparator's latch, which can settle at its metastable point), and removing the inner nodes and the fingers changes which steps succeed. It happened in every variant of the merge we tried at tt (fingers only, bars only, and the merged devices in Magic's order), in op-only decks built from the gain_curves run.

Two more benches were run at tt on both netlists, side by side, with `signoff sim signoff/cahpga.toml BENCH --corner tt --samples 0 -j 1` (and `-D merged_extraction=` for Magic's). Times are the wall time of the command.

| Bench at tt | Magic's extraction | Merged extraction |
|---|---|---|
| psrr: psrr_db, codes at 0, +20 and -20 mV | 58.2601 dB, 511, 254, 769 | 58.2598 dB, 511, 254, 769 |
| psrr: operating points by source stepping, by the transient fallback | 0, 0 | 5, 3 |
| psrr: wall time | 1 min 8 s | 1 min 53 s |
| stability: pm_coarse, pm_fine, pm_cmfb_coarse, pm_cmfb_fine | 74.73, 73.78, 55.94, 53.12 deg | 74.58, 73.78, 55.94, 53.13 deg |
| stability: operating points by the transient fallback | 9 of 9 | 9 of 9 |
| stability: wall time | 4 min 18 s | 3 min 19 s |

So the figures hold, but a bench whose operating points converged by gmin stepping on Magic's netlist can fall back to source stepping or the transient run on the merged one, which costs time and can leave the DAC bias line off its true point.

## Floating resistor bodies

Magic's extraction of today's layout leaves 226 rsil bodies floating with 3.03 pF on them: 2.41 pF to AVSS, 0.42 pF between bodies and 0.20 pF to circuit nets (822 capacitors, none above 1.6 fF, at most 3.3 fF on one circuit net). The kit's rsil model already carries a body's capacitance to the substrate. With every capacitor on the bodies deleted from a copy of Magic's netlist (the run deck of the gain_curves run above, run by hand), the peaking at tt is 0.87, 1.94, 1.32, 6.10 and 0.01 dB at the five taps and the 38 dB bandwidth is 4.59 MHz. The bodies therefore neither cause the rise of the bandwidth from 2.95 MHz on the schematic nor the peaking. What they do is hide the coupling between neighbouring bars (design review DR-21).
