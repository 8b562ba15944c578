# Operating point at fast_hot and -40 C

Every AC bench needs a DC operating point of the whole chain first. On the PSP devices Newton's method never converges from a cold start, so ngspice goes on to gmin stepping, source stepping and, last, a transient from full supply (its own fallback, 100 ns steps for 10 us). At tt, slow_cold, fast_hot and the other crossings we ran, dynamic gmin stepping finds the point, and source stepping is needed about once a run.

At fast_hot with the temperature at -40 C (1.26 V) the gain, stability and psrr benches failed. The gain bench stopped after 957 s with "Transient op failed, timestep too small" (trouble with node iref), the stability bench after 1234 s, and the psrr bench ran into its 10 min time-out.

## What was seen

In the failed gain run at that crossing (`signoff sim signoff/cahpga.toml gain --corner fast_hot --at temp=-40 --samples 0 -j 1`, in /work/runs/cross/gain_c4) gmin stepping failed at every one of the 20 settings, including 0 dB. Source stepping found most points, the transient fallback a few, and at settings 13, 14, 17 and 18 (coarse taps 24 and 32 dB) everything failed. The bench then printed the gain of the setting before, so the error showed as 2 and 4 dB.

We then took setting 13 (24 + 2 dB) by hand, from the deck that signoff leaves in the run folder (decks p1 to p6 in /work/runs/conv/hand/gain_c4):

| Deck | Result |
|---|---|
| transient from a 1 us supply ramp, 20 us | outputs settled by 10 us, 0.6185 and 0.6179 V, VCM 0.6300 V |
| plain op with `.nodeset` of every node from that transient | converges by Newton in 3 s to the same point within 1 uV |
| plain op with `.nodeset` from the end of a ramped `optran` | converges in 3 s to the same point |
| `optran 0 0 0 10n 10u 2u` (supplies ramped over 2 us) | succeeds, gain 25.92 dB |
| plain op started right after that `optran` | fails again, since each op starts cold |

So the chain has one analog operating point there, it is the one the supply ramp reaches, and Newton holds it when started nearby. The failure is the solver's path from a cold start, not the circuit. The only other state is the comparator's SR latch, which holds either value with the clock low and does not load the chain.

## The fix

The gain and psrr benches set `optran 1 1 1 10n 10u 2u`. Newton, gmin stepping and source stepping still run first, so every corner where they converge keeps exactly the operating point it had before. Only the last fallback changes: its transient ramps the supplies in over 2 us instead of starting at full supply. The stability bench already went straight to the transient (`optran 0 0 0 ...`) and now ramps the supplies in the same way. No tolerance was changed.

Each bench was then run with `signoff sim signoff/cahpga.toml BENCH --corner CORNER --samples 0 -j 1`, adding `--at temp=-40` for the cold crossing, on a machine shared with other runs. The run folders in /work/runs/conv are gain_c4, stability_c4, psrr_c4, gain_tt, stability_tt and psrr_tt.

| Bench | Corner | Figures | Wall time |
|---|---|---|---|
| gain | fast_hot, -40 C | error 0.237 dB, bandwidth at 38 dB 6.63 MHz | 425 s |
| gain | tt | error 0.094 dB, bandwidth at 38 dB 4.67 MHz | 125 s |
| stability | fast_hot, -40 C | phase margin 60.9 and 61.7 deg, CMFB 53.2 and 49.8 deg (coarse, fine) | 200 s |
| stability | tt | phase margin 74.7 and 73.8 deg, CMFB 55.8 and 53.0 deg (coarse, fine) | 194 s |
| psrr | fast_hot, -40 C | time-out after 10 min, two of three trims done (68.9 and 58.1 dB) | 602 s |
| psrr | tt | 59.3 dB (codes 511, 244 and 779) | 72 s |

In the gain run at -40 C, 10 of the 21 operating points came from source stepping and 11 from the ramped transient, and none failed. Every setting now reads within 0.24 dB of its nominal gain. At tt all 21 came from gmin stepping, as before, so the tt figures are those of the old bench. The stability bench has no such path, because it always takes the transient. Its tt deck rerun by hand with the old unramped transient (/work/runs/conv/hand/stab_tt_old) gave phase margins of 75.0 and 73.9 deg and CMFB margins of 55.8 and 53.0 deg, so the ramp moved the coarse margin by 0.3 deg and the others by under 0.1 deg.

The psrr bench is still open at this crossing. All 24 of its operating points fall through the failing stepping to the ramped transient, which costs about 25 s each, so the three trims do not fit in the 10 min time-out.

## Caveats

The end of a ramped `optran` is close to the operating point but not on it. At setting 13 the DAC reference node (IBDAC) ends at 0.586 V after 10 us against 0.531 V at the true point, and it drifts further with a longer `optran` (0.770 V after 40 us), although a real transient settles in 10 us. The gain comes out within 0.0002 dB of the true point. The DAC current is another matter: in the psrr run at -40 C the trim for +20 mV ran into code 0 with 0.25 V left at the output, although the dac bench (a transient) gives 29.3 mV of full scale at that crossing. The 58.1 dB in the table comes from that trim. A psrr figure taken from the ramped fallback is not to be trusted until the fallback lands on the true point.

In the coarse stage the inner plates of the two feedback capacitors that are switched in at 0, 8 and 16 dB have no DC path while their switches are off, at 24 and 32 dB. They are held only by the junction and channel leakage of the two off switches, which is tiny at -40 C, and by the simulator's 1e12 ohm shunt. Their level came out anywhere from 0.598 to 0.709 V between the transient, Newton and `optran` decks above. Every setting that failed outright had these plates floating. This does not change the signal, since a plate only couples to the output, but it makes the operating point harder to find. A weak tie of the plates to VCM while the capacitors are out would remove it, and would need the layout to follow.

## Supply rejection bench

The ramped fallback went into the psrr bench as well, and the clean-clone CI run then timed out in 7 of its 20 tt mismatch samples (10 min each): in those samples gmin and source stepping fail at every trim op, and each op falls through to the ramped transient. Before it, the same 20 samples passed within the time-out with ngspice's own fallback. The psrr bench is back to the deck without the ramp, and its fast_hot -40 C case stays in the pending list. The cause of those fallbacks at tt was found later in the switched-out feedback plates of the coarse stage, and the bench now runs with a 10 pS shunt and 8 cold solves a sample (notes on the run time of the dac, psrr and model benches). Its fast_hot -40 C case was not run again.

## Stability bench from a solved point

The stability bench holds two chains, the drawn stage for the differential loops and the fine CMFB loop, and the schematic parts for the coarse CMFB loop. It needs nine operating points, one for the common-mode printout and one in front of each of its eight AC analyses, because ngspice solves the operating point again from a cold start in every `ac`. With both chains in one deck, Newton's method never converges from cold, even with 2,000 iterations. Dynamic gmin stepping finds the point at tt in 10 to 13 s, fails at slow_cold (where source stepping then finds it in about 40 s), and at fast_hot on the merged extraction every kind of stepping fails and ngspice ends in its transient fallback. The committed deck went to the fallback at once, and its end lies off the true point. At tt the DAC reference node sat 65 mV high (0.515 against 0.4505 V) and the coarse output common mode 0.9 mV off, which moved the coarse margin by 0.3 deg.

From a solved point the picture is different. With a `.nodeset` on every node taken from a solved operating point, Newton converges in 0.7 s, and the following AC sweep of 220 points takes 1.4 s. Nodesets on the 47 top-level nodes alone, on the nodes that sit at a rail, or on any one block alone, did not help. Leaving any one block out of the full set still converged, except the drawn stage.

So the stability bench is now a command bench, `scripts/solved_point.py bench/stability.sp`. It runs the deck's circuit once with only an operating point (Newton, gmin and source stepping, then the ramped transient), writes the node voltages with `wrnodev`, and runs the deck again with every node as a nodeset. The second run starts with an operating point of its own and writes it out, and the script prints how far it lies from the solved one, leaving out the 226 floating rsil bodies, which have no DC path. Where the solve ended in the transient fallback, Newton's method in the second run still lands on the true point. An operating point of the second run that falls back to the transient fails the bench.

Both ways of reaching the point were compared by hand on Magic's extraction at tt, `ngspice` on copies of the stability deck that signoff wrote: gmin stepping before every analysis and the two-pass deck gave the same margins to the fourth digit (75.0539, 73.8535, 55.9576 and 53.11 deg), against 74.7294, 73.7796, 55.9408 and 53.1203 deg from the transient fallback.

| Corner (`signoff sim signoff/cahpga.toml stability --corner tt,slow_cold,fast_hot --samples 0 -j 3`, merged extraction) | Solve | Deck | Margins: coarse, fine, CMFB coarse, CMFB fine (deg) |
|---|---|---|---|
| tt | dynamic gmin | Newton alone | 74.909, 73.852, 55.958, 53.125 |
| slow_cold | dynamic and true gmin failed, source stepping | Newton alone | 88.774, 80.228, 56.895, 53.639 |
| fast_hot | every stepping failed, transient fallback | Newton alone, DAC reference 74 mV below the solve | 63.606, 66.571, 54.445, 51.099 |

The three runs took 60 s of wall time side by side on the 8-core machine with three other runs busy, against 16 min for the three runs of the committed deck in the last clean-clone CI and 8 min 53 s for one run of it at tt while other runs shared the machine.

The gain bench was tried the same way and gains nothing: every one of its 20 settings moves the tap switches between its operating points, so from the solved point of the first setting 12 of 21 points at tt still needed gmin or source stepping, and at fast_hot one fell back to the transient. It keeps its own deck. A 10 pS shunt in the gain deck, which helps the psrr bench, left five transient points at fast_hot.
