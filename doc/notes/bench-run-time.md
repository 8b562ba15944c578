# Run time of the dac, psrr and model benches

The dac bench runs at every corner and in 20 mismatch samples, the psrr bench in 20 samples and the model bench three times at each corner, so their run time counts many times over in a sign-off run. Each bench now simulates only what its rows read, and its operating points converge without ngspice's transient fallback. The model bench is described in its own notes.

## Operating points in ngspice

Every `op`, and the operating point ahead of every `ac` and `tran`, starts cold. ngspice sets the circuit up again for each analysis, so no analysis starts from the solution of the one before, and dynamic gmin stepping clears its start vector, nodesets included, before its first step. The PSP devices come without the voltage limiting that keeps a Newton step bounded, so Newton from zero fails on the whole chain and gmin stepping does the work (about 5 s a point on the extracted chain). Where that continuation folds, source stepping follows and then the transient fallback, which costs 20 s a point on the extracted chain and need not end on a DC solution. A `.nodeset` helps only while Newton runs from it, and setting nodesets from a solved point takes an `alterparam` and a `reset` of the whole deck (about 2 s on the extracted chain), so a trim search cannot start each op from the one before at a useful price.

Two things made the continuation fold.

| Node | Where | What was seen |
|---|---|---|
| plates of the feedback capacitors switched out at 24 and 32 dB (fbcapp, fbcapn) | coarse stage, psrr bench at 38 dB | No DC path but the leakage of the off switches. With a voltage source on the plates, its current crosses zero near 0.45 V and runs the wrong way between 0.3 and 0.4 V (+0.14 pA at 0.3 V, +0.19 pA at 0.4 V, -0.24 pA at 0.5 V, samples 1 and 2 alike). Gmin stepping starts the plates at 0 V and folds in that region, because the 1 pS of `rshunt=1e12` is less than the negative slope. |
| SR latch, StrongARM tail and clock-gate keeper node | comparator, with its clock held low in the dac and psrr benches | The latch holds either state, and the tail and keeper nodes hang on leakage. In the dac bench's fallbacks the latch ended in either state. Nodesets on the latch or on every comparator node, or a 10 pS shunt, rescued some samples and broke others. |

### psrr bench

A 1 GOhm tie of the plates to VCM made gmin stepping converge in sample 2 (all 18 points in the fallback before), which identified the plates, but it changes the circuit. The bench sets `.option rshunt=1e11` instead, 10 pS from every node to ground, which is more than the plates' negative slope. It moved the differential output at code 512 in sample 2 by 7 uV (0.001 LSB) and the plates from 0.45 V to 0.15 V, where nothing reads them. Every point of the bench then comes from gmin stepping, except two trim points (below).

### dac bench

The dac bench has a single operating point, at code 0 and 0 dB ahead of its transient, so no solved point of the same run exists before it. It starts Newton from the tt operating point of every node instead, bench/dac_nodeset.spice, written by scripts/dac_nodeset.py from the initial transient solution that the tt run prints. Newton then converges directly, in 5 to 8 iterations in the tt samples tried by hand (3, 5 to 8, 13, 14 and 18, each of which had needed the fallback or source stepping) and in 14 at fast_hot, about 1 s with the deck load, and it did so in every after run below except slow_cold. At slow_cold it still needs source stepping, as it did before. Nodesets on the comparator alone, or on the 75 nodes between blocks, left samples 6 and 8 to source stepping or to the fallback. A nodeset does not move a converged solution, except that the comparator's latch follows it. A node that the circuit no longer has is ignored, so a stale file costs time and not a figure.

## dac bench

The bench steps the code through one transient at 0 dB, holds each index for 200 ns with 2 ns edges and a 10 ns step limit, and reads the output 10 ns before the end of each hold. The chain gain comes from a 4 mV input step in the first 600 ns.

### Codes read

The 4-3-3 DAC has two kinds of segment carry. An MSB carry (code 64 j) turns one MSB unit on against the sixteenth unit, which feeds every part below it, so each of the 15 MSB carries compares a different pair of elements. A middle carry (code 64 j + 8 m) turns middle part m - 1 on against the seven LSB parts, so the 16 middle carries of each m compare the same elements at every MSB state j. The LSB segment is binary and has no segment carry. The former bench read both sides of all 127 carries (256 indices). The bench now reads:

| Codes | Indices | Why |
|---|---|---|
| 0 and 1023 | 2 | both ends of the full scale, and the LSB |
| 63, 64 ... 959, 960 | 30 | both sides of the 15 MSB carries; 511 and 512 also give midscale for the full scale |
| 519, 520 ... 567, 568 | 14 | both sides of the 7 middle carries, with T0 to T7 high |

Superposition of the middle carries was checked on the 256 indices of the former bench (`signoff sim signoff/cahpga.toml dac --corner tt --samples 20 -j 1` and `--corner slow_cold,fast_hot`, commit bee5574, 23 runs). The 16 repeats of one middle carry differ by 0.015 LSB at most, in a smooth trend with the MSB state, so they are one carry read through a slightly different output level. Reading each middle carry at one MSB state leaves the least carry DNL of a run higher than the least over all 127 carries by at most 0.0115 LSB with T0 to T14 low, 0.0066 LSB with all high, and 0.0021 LSB with T0 to T7 high, which the bench uses. Taken from the same 23 runs, the kept codes give the same full scale in every run and the same least carry DNL in 16 of them. In the other seven the least carry was a middle one at another MSB state, and the figure rose by 0.0001 to 0.0033 LSB (fast_hot from -0.0009 to +0.0024 LSB, carry 968 against 536).

### Hold, step limit and start

The hold and step limit were chosen on a slice of codes 400 to 560 against DC solutions:

| Hold (ns) | Step limit (ns) | Time points | Worst output error (uV) | Worst carry error (LSB) |
|---|---|---|---|---|
| 200 | 1 | 9726 | 0.14 | 0.002 |
| 200 | 10 | 2556 | 0.13 | 0.002 |
| 200 | 20 | 2228 | 0.37 | 0.009 |
| 200 | 50 | 2120 | 8.2 | 0.19 |
| 150 | 10 | 2351 | 1.25 | 0.021 |
| 150 | 20 | 2129 | 12.6 | 0.23 |

With the kept codes the index before each MSB carry is reached by a jump of 63 codes, where the former bench stepped 7. Against the former bench's values at the same codes and the same seeds (tt and samples 1 to 3), the levels agree within 0.0003 LSB from 512 to 576 and fall off towards both ends, to 0.026 to 0.032 LSB at 63, 64 and 1023. This moves the full scale by 0.003 % at most, lowers the MSB carries by up to 0.004 LSB (0.0025 LSB typically), and moves the middle carries by under 0.0005 LSB. The error is one side and small against the -1 LSB of the row, so the 200 ns hold and 10 ns limit were kept. A settling index ahead of each MSB pair would take 15 more holds (a third more time). The first 600 ns were left as they are (6 % of the run), since the gain step and its read depend on them.

### Runs

Every run is `signoff sim signoff/cahpga.toml dac --corner C --samples N --out DIR`, on the 8-core machine shared with other ngspice runs (load average 2 to 7). Times are ngspice's CPU time summed over the runs (`/usr/bin/time`), and the wall time of the command with the `-j` given.

| Runs | Before (commit bee5574) | After |
|---|---|---|
| tt and samples 1 to 20, `-j 1` before | 3365 s CPU, 56 min 18 s wall, 145 to 176 s a run | |
| tt and samples 1 to 4, `-j 2` after | | 159 s CPU, 1 min 36 s wall, about 32 s a run |
| slow_cold and fast_hot | 326 s CPU, 5 min 27 s wall (`-j 1`) | 74 s CPU, 41 s wall (`-j 2`) |
| operating point | 7 of 20 samples (3, 5 to 8, 13, 14) in the transient fallback, 5 by source stepping, both corners by source stepping | Newton directly at tt, samples 1 to 4 and fast_hot; source stepping at slow_cold |

| Run | Full scale (mV), before / after | Least carry DNL (LSB), before / after |
|---|---|---|
| tt | 39.6562 / 39.6550 | +0.0061 / +0.0036 |
| slow_cold | 33.6882 / 33.6865 | -0.0203 / -0.0200 |
| fast_hot | 42.7901 / 42.7880 | -0.0009 / +0.0024 |
| tt sample 1 | 41.6222 / 41.6233 | -0.1962 / -0.1984 |
| tt sample 2 | 41.5998 / 41.5999 | -0.0705 / -0.0729 |
| tt sample 3 (fallback before) | 40.5762 / 40.5753 | -0.1890 / -0.1915 |
| tt sample 4 | 39.0320 / 39.0321 | -0.0630 / -0.0655 |
| worst of samples 1 to 20 before | 37.2225 (sample 6) | -0.2062 (sample 18) |

Samples 5 to 20 were not run again. From the before runs' own values at the kept codes their least carry DNL is within 0.002 LSB of the table above, and the settling difference adds about -0.0025 LSB, so sample 18 should read near -0.209 LSB.

## psrr bench

The bench trims the DAC code at 38 dB at input offsets of 0 and +-20 mV and takes the rejection at 1 MHz as the gain from the input over the gain from AVDD. It ran 18 cold solves a sample: one op for the supply level, three to five trim ops at each offset (halving from midscale, a step of 8 LSB, the code on the line) and two AC analyses at each trim, each with its own operating point.

### Trim steps

The rejection is not flat near the null. In sample 12 at +20 mV (`ac` on AVDD at each code by hand, extracted coarse stage) the gain from AVDD was 0.0787, 0.0830, 0.0876 and 0.0922 at codes 244 to 247 and 0.0670 at 248, where the carry turns the LSB parts off: about 0.0045 more per LSB of the binary segment, 0.45 dB between the two codes next to the null and 2.3 dB across the carry. So the trim has to end on the code next to the null, and cannot stop a few LSB off it. The bench now takes:

| Trim | Solves | First guess |
|---|---|---|
| no offset | op at 512, op 8 LSB toward the null, AC on AVDD at the code on that line, AC on the input (1 kHz and 1 MHz) | midscale |
| +20 mV and -20 mV | op at the guess, AC on AVDD at the code on the line through it | the null at no offset moved by 20 mV times the 1 kHz gain over the measured slope |

The AC on AVDD keeps its operating point (`.options keepopinfo`), whose output checks the trim, and a code more than 0.55 LSB off the null on the measured slope is moved and the AC repeated. The signal gain at 1 MHz is taken once, since it moved by under 3e-5 (0.0003 dB) between the three trims of a sample. The supply level for the DAC lines comes from `.csparam` instead of an op. A sample now takes 8 cold solves instead of 18, and the halving search is kept for a no-offset point that clips.

### Runs

`signoff sim signoff/cahpga.toml psrr --corner tt --samples 20 -j J --out DIR`, extracted coarse stage, machine shared as above.

| | Before (commit bee5574, `-j 2`) | After (`-j 1`) |
|---|---|---|
| CPU time, 20 samples | 4197 s | 751 s |
| wall time | 35 min 25 s | 12 min 37 s |
| a sample | 73 to 438 s (wall, two at once) | 27 to 53 s (wall) |
| solves in the transient fallback | 144 of 360, every one in samples 2, 3, 10, 13, 14, 15 and 17, and some in 6 to 9, 12 and 18 | 2 of 160: the op at the guess of the -20 mV trim in sample 2 and of the +20 mV trim in sample 15; both ACs there converged by gmin stepping |
| psrr_db, worst of 20 | 58.4721 dB (sample 20) | 58.4707 dB (sample 20) |
| range | 58.472 to 62.610 dB | 58.471 to 62.607 dB |

In 59 of the 60 trims the code was the same and the rejection 0.000 to 0.003 dB lower. In sample 12 at +20 mV the former bench ended on code 247 (output +3.19 mV, 58.678 dB) after a trim op in the fallback, and the new one on 246 (-2.81 mV, 59.125 dB), the code next to the null. The run above was made with a tolerance of 2 LSB on the final check. All 60 of its trims ended within 0.49 LSB of the null on a 6.1 mV slope, so the 0.55 LSB tolerance of the committed deck moves none of them.

## The whole sign-off run

Every run of a clean-clone CI, summed per bench. The times are the wall time of each run on the 8-core machine with every core busy, read from the start and end of its log in build/signoff. Before is the run of commit bee5574 (4870 s of wall time), after the run of commit 557a237 (1621 s), in which both configurations signed off with SIGNOFF PASS. After that run the figures of the stability bench come from the true operating point, those of the cal bench from the deck at reltol 1e-3, and every bench that holds the coarse stage simulates the merged extraction.

| Bench | Runs | Before (min) | After (min) | Longest run after (min) | What changed |
|---|---|---|---|---|---|
| cal | 20 | 182 | 63.4 | 3.4 | merged extraction, reltol 1e-3, 100 ns step limit, clock stopped after the gap |
| model | 9 | 102 | 32.2 | 4.7 | 38 dB gain only, a run simulates only what its figures read; its six calibrations are the cal deck |
| psrr | 20 | 75 | 19.9 | 1.4 | trims from the null, 8 solves a sample for 18, 10 pS shunt |
| comparator | 23 | 17 | 16.8 | 0.9 | none |
| dac | 23 | 78 | 14.9 | 0.8 | 46 codes for 256, Newton from a nodeset |
| flow | 1 | 6 | 5.5 | 5.5 | none |
| gain, coarse stage configuration | 3 | under 12 (the configuration took 4 min) | 4.4 | 1.6 | from a solved point of each coarse tap |
| gain | 3 | 8 | 3.5 | 1.4 | same |
| stability | 3 | 16 | 2.2 | 1.0 | from a solved point |
| startup, opamp_op, noise, logic | 10 | 7 | 4.2 | 0.6 | none |
| faults: model, stability, dac, logic | 10 | 46 | 11.2 | 1.8 | shorter benches under them; the op-amp fault moved to LVS, a fine-stage fault on the stability rows |
| all | | about 540 | 178 | | |

The coarse stage configuration took about 2 min of the wall time and the whole-chain spec group 21 min, and the faults 3.5 min at the end. The four crossing calibrations now start among the first of the project's rows, at 18 min, and end with the comparator's samples, where they had run alone for the last 4 min of the spec group.

The calibration runs are still a third of the total, and 26 of them are needed: 20 in the cal bench and six in the model bench, which compares its own code with a transistor calibration at each corner and sign. The next lever there is trtol 7 in the cal deck, which took a tt run to 40 % of the former deck's iterations with the same code but stopped 8 of 11 older runs with a too small time step, so it has not been taken (calibration run-time notes).
