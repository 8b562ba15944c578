# Calibration transient run time

The cal bench simulates the whole circuit from a supply ramp through one idle gap of the minimum length. Nearly all of its cost is the clock, so the run time follows the number of clock cycles and the time points that each cycle takes, and a cycle in which the comparator's latch fires costs about twice one in which it does not.

| Stretch | From | To | Clock |
|---|---|---|---|
| supply ramp, bias and CMFB start-up | 0 | 1 us | none |
| RST_N released | 1.5 us | | none |
| DAC gate line settled (startup bench, dac_gate_settle) | 7.1 to 7.5 us | | none |
| clock starts | 8.80 us | | 20 MHz |
| DCOC_VALID rises, 10 ns after a rising edge | 9.01 us | | |
| DCOC_DONE (9 S + 18 W clocks) | 23.45 us | | |
| DCOC_VALID falls (10 S + 18 W clocks) | 24.61 us | | |
| clock stops, four rising edges after the fall | 24.83 us | | none |
| residual read, DCOC_VALID low | 25.11 us | 26.11 us | none |

The wait for the gate line costs little, because without a clock the time steps are long. With SETTLE = 24 and WINDOW = 4 the clock runs for 321 cycles, and the latch fires on 72 of them, the W edges before each of the nine code moves (the comparator enable in the offset controller notes). Before the clock starts the logic is in reset or idle, and once it has seen DCOC_VALID fall it holds its code. In both stretches the comparator latch sits in its reset phase and CLK reaches nothing but the logic's input bridge, so leaving those cycles out changes no figure. The residual is read over the last microsecond with DCOC_VALID low, as in a received frame, and cal_measure.py checks that the taps are at 38 dB and the code over that window is the one left at DCOC_DONE.

## Where the time goes

`rusage all` at the end of the deck puts the counts into every run log. About 80 to 86 % of the time is matrix load, that is device evaluation, so the cost follows the Newton iterations, about 3.1 of them for every time point tried. With the comparator clocked through the gate, COMP_EN is high on 81 clocks (the latch fires on 72 of them) and low on 266. At the configuration's reltol of 1e-4 one of the 81 takes about 228 accepted time points and an idle clock 27, so the 81 clocks hold 18,400 of the 26,900 points of a run, the idle clocks 7,200 and the 8.8 us before the clock 1,250 (tt +20 mV, cal.dat of the runs below).

In a clock on which the latch fires the points crowd into two bursts of about 0.6 ns, the regeneration after COMP_CLK rises and the reset after it falls, with steps of 5 to 20 ps. An idle clock costs no device dynamics at all. Its points are ngspice's step control around the four corners of the 1 ns clock edges: after every breakpoint the step is cut to a tenth of the one before it and then at most doubles, so each edge takes about 13 points (0, 0.1, 0.3, 0.7 and 1.0 ns into the edge, then 1.08, 1.24, 1.56, 2.2, 3.5, 6.0, 11 and 21 ns). Tolerances do not change that count.

## Tolerance with the narrowed enable

The deck now sets reltol to 1e-3 on its own `.options` line, with trtol left at the 1 that ngspice sets for XSPICE, limits the step to 100 ns and stops the clock four edges after DCOC_VALID falls. Each pair below ran side by side on the 8-core machine, as `signoff sim signoff/cahpga.toml cal --corner tt --samples 0 --at vos=0.02 --at temp=27 -j 1` (with `--schematic` for the schematic pair), the deck of the time from a clean checkout of the same commit next to the changed one. Time is ngspice's total analysis time from `rusage all`, and the wall time of the whole command (/usr/bin/time) is 2 to 6 s longer. The load is the machine's load average over the pair, our two runs included.

| Coarse stage | Deck | Analysis time | Accepted time points (rejected) | Newton iterations | Code | Residual | Settle | Idd | Load |
|---|---|---|---|---|---|---|---|---|---|
| schematic | reltol 1e-4 | 275 s | 26,853 (6,314) | 103,630 | 253 | 3.4230 mV | 10.5478 us | 1.4536 mA | 5.8 to 7.6 |
| schematic | reltol 1e-3 | 165 s | 17,117 (2,732) | 61,724 | 253 | 3.4230 mV | 10.5492 us | 1.4536 mA | 5.8 to 7.6 |
| Magic extraction | reltol 1e-4 | 546 s | 26,921 (6,363) | 103,996 | 253 | 3.3701 mV | 10.5272 us | 1.4533 mA | 4.4 to 6.5 |
| Magic extraction | reltol 1e-3, logic clock through 1 kohm and 20 fF | 422 s | 23,537 (4,769) | 79,503 | 253 | 3.3701 mV | 10.5275 us | 1.4533 mA | 4.4 to 6.5 |
| Magic extraction | reltol 1e-3 | 352 s | 17,147 (2,755) | 61,921 | 253 | 3.3701 mV | 10.5287 us | 1.4533 mA | 7.5 to 9.4 |
| Magic extraction | reltol 1e-3, 100 ns step limit | 345 s | 16,402 (2,773) | 60,468 | 253 | 3.3701 mV | 10.5287 us | 1.4533 mA | 7.5 to 9.4 |

| Deck, same runs | Points before the clock | Each of the 81 clocks with COMP_EN high | Each idle clock |
|---|---|---|---|
| reltol 1e-4 | 1,250 to 1,290 | 228 | 27 |
| reltol 1e-3 | 1,030 to 1,050 | 115 | 25.5 |
| reltol 1e-3, logic clock through 1 kohm and 20 fF | 1,053 | 126 | 46 |
| reltol 1e-3, 100 ns step limit | 349 | 115 | 25.3 |

reltol 1e-3 halves the points of a firing clock and takes 40 % off the Newton iterations of a run on either coarse stage. Code, residual and supply current come out the same to the last printed digit, and the settling time moves by 1.4 ns at most. The 1 kohm and 20 fF that let older decks run through at reltol 1e-3 (below) nearly double the cost of an idle clock, because the capacitor puts the clock edge under the truncation error check, so the deck reads CLK straight off the 50 ohm source. The 100 ns step limit saves 700 points in the wait for the gate line and changes no figure.

Stopping the clock after the fall takes the idle clocks of the residual read out. The same case with that deck, run beside a crossing run at a load of 7 to 9, took 15,759 accepted points (2,773 rejected) and 58,875 iterations, 2.6 % fewer iterations than with the clock running to the end, with the same code, residual, settling time and supply current to the last digit. Against the deck at reltol 1e-4 on the same netlist that is 57 % of the iterations.

Looser settings would help mainly the firing clocks, since the points of a burst scale with about the cube root of the tolerance. One run of this deck with `set xtrtol=7` before `run` (trtol 7, tt +20 mV, merged extraction, load 3.5 to 4.3) took a firing clock from 115 to 69 points and the run from 15,761 to 11,755 accepted points and from 58,750 to 41,405 iterations (120 s of analysis), with the same code, residual and supply current and the settling time 0.2 ns later. trtol 7 stopped eight of the eleven runs that tried it in the table of stops below, though, so the deck does not take it until it has run every case of CI. The idle clocks are a floor that only fewer breakpoints could lower (the digital clock below).

## Every case of CI

The deck as committed ran the 20 distinct cal runs of CI on the merged extraction of the coarse stage, next to the deck at reltol 1e-4 from a clean checkout of the same commit. Each set is four commands, run one after the other with `-j 1`, and the two sets started together:

    signoff sim signoff/cahpga.toml cal --corner tt --samples 5 --at vos=-0.02,0.02 --at temp=27 -j 1
    signoff sim signoff/cahpga.toml cal --corner slow_cold --samples 0 --at vos=-0.02,0.02 --at temp=-40 -j 1
    signoff sim signoff/cahpga.toml cal --corner fast_hot --samples 0 --at vos=-0.02,0.02 --at temp=85 -j 1
    signoff sim signoff/cahpga.toml cal --corner slow_cold --samples 0 --at temp=85 --at vos=0.02423,-0.02438,0.02452,-0.02466 -j 1

The new set took 55 min of wall time and the old one 102 min. The load average stayed between 3 and 4.6 while both ran. The old set's last eight runs (slow_cold, fast_hot and the crossings) ran with the machine otherwise idle (load 1.0) but for two single runs of 2 and 3 minutes. Each cell below gives the deck at reltol 1e-4 first and the committed deck second. Time is ngspice's total analysis time from `rusage all`.

| Run | Code | Residual | Settle | Idd | Analysis time | Accepted time points | Newton iterations |
|---|---|---|---|---|---|---|---|
| tt -20 mV | 769 | 2.7264 / 2.7264 mV | 12.4752 / 12.4727 us | 1.4532 / 1.4532 mA | 257 / 151 s | 27,023 / 15,757 | 104,672 / 58,589 |
| tt -20 mV, sample 1 | 759 | 1.6645 / 1.6645 mV | 12.4877 / 12.4901 us | 1.4893 / 1.4893 mA | 257 / 138 s | 26,751 / 15,689 | 102,834 / 57,514 |
| tt -20 mV, sample 2 | 769 | 0.2491 / 0.2491 mV | 12.4933 / 12.4927 us | 1.4926 / 1.4926 mA | 320 / 147 s | 27,132 / 15,797 | 104,772 / 58,260 |
| tt -20 mV, sample 3 | 755 | 0.7089 / 0.7089 mV | 10.5138 / 10.5132 us | 1.4403 / 1.4403 mA | 315 / 136 s | 26,910 / 15,860 | 103,514 / 59,492 |
| tt -20 mV, sample 4 | 751 | 4.0368 / 4.0368 mV | 12.5169 / 12.5196 us | 1.4566 / 1.4566 mA | 295 / 172 s | 27,371 / 15,885 | 106,487 / 58,849 |
| tt -20 mV, sample 5 | 775 | 2.2548 / 2.2548 mV | 12.5071 / 12.5090 us | 1.4405 / 1.4405 mA | 295 / 175 s | 26,969 / 15,831 | 104,147 / 58,878 |
| tt +20 mV | 253 | 3.3727 / 3.3727 mV | 10.5273 / 10.5287 us | 1.4533 / 1.4533 mA | 267 / 160 s | 26,923 / 15,761 | 103,947 / 58,750 |
| tt +20 mV, sample 1 | 267 | 1.5243 / 1.5243 mV | 10.4741 / 10.4756 us | 1.4892 / 1.4892 mA | 308 / 179 s | 26,799 / 15,705 | 102,655 / 57,671 |
| tt +20 mV, sample 2 | 277 | 0.5648 / 0.5648 mV | 10.4713 / 10.4705 us | 1.4944 / 1.4944 mA | 285 / 175 s | 27,097 / 15,826 | 104,310 / 58,610 |
| tt +20 mV, sample 3 | 251 | 0.4853 / 0.4853 mV | 10.4801 / 10.4814 us | 1.4400 / 1.4400 mA | 283 / 159 s | 26,785 / 15,774 | 102,890 / 58,780 |
| tt +20 mV, sample 4 | 227 | 4.3354 / 4.3354 mV | 10.4952 / 10.4937 us | 1.4562 / 1.4562 mA | 301 / 164 s | 27,189 / 15,787 | 105,571 / 58,046 |
| tt +20 mV, sample 5 | 249 | 3.7420 / 3.7420 mV | 12.5126 / 12.5105 us | 1.4404 / 1.4404 mA | 288 / 174 s | 26,901 / 15,788 | 104,199 / 58,560 |
| slow_cold -20 mV | 815 | 0.9492 / 0.9492 mV | 12.4905 / 12.4915 us | 1.3894 / 1.3894 mA | 303 / 167 s | 27,634 / 16,000 | 105,365 / 59,911 |
| slow_cold +20 mV | 207 | 4.6078 / 4.6078 mV | 12.5136 / 12.5143 us | 1.3894 / 1.3894 mA | 309 / 183 s | 27,672 / 16,013 | 104,951 / 59,674 |
| fast_hot -20 mV | 751 | 2.8289 / 2.8289 mV | 12.4861 / 12.4869 us | 1.5139 / 1.5139 mA | 289 / 162 s | 26,859 / 15,828 | 103,332 / 59,280 |
| fast_hot +20 mV | 273 | 3.7527 / 3.7527 mV | 12.5197 / 12.5190 us | 1.5138 / 1.5138 mA | 344 / 161 s | 26,956 / 15,879 | 103,771 / 59,508 |
| slow_cold 85 C -24.38 mV | 767 | 3.3680 / 3.3680 mV | 12.5085 / 12.5102 us | 1.3708 / 1.3707 mA | 322 / 143 s | 26,795 / 15,638 | 101,573 / 57,804 |
| slow_cold 85 C -24.66 mV | 769 | 3.2393 / 3.2393 mV | 12.5025 / 12.5007 us | 1.3701 / 1.3701 mA | 336 / 173 s | 26,756 / 15,623 | 101,363 / 57,731 |
| slow_cold 85 C +24.23 mV | 259 | 7.3448 / 7.3448 mV | 12.4676 / 12.4638 us | 1.3713 / 1.3712 mA | 336 / 169 s | 26,907 / 15,686 | 102,508 / 58,019 |
| slow_cold 85 C +24.52 mV | 255 | 0.2426 / 0.2426 mV | 12.5314 / 12.5331 us | 1.3699 / 1.3699 mA | 332 / 159 s | 26,765 / 15,610 | 101,928 / 57,618 |

Every run completed. The final code is the same in all 20, the residual agrees to the last printed digit (0.1 uV), the supply current within 0.1 uA, and the settling time moves by 3.8 ns at most. The analysis time adds up to 3,247 s against 6,042 s (54 %) and the Newton iterations to 1,171,544 against 2,074,789 (56 %). The iteration count does not depend on the load, so 56 % is the figure to carry to a loaded CI machine. One more run of the committed deck at slow_cold 85 C, +24.52 mV, next to the old set's crossing runs on the otherwise idle machine, took 192 s of analysis (3 min 17 s of wall time) against 332 s for the old deck's run of the same case.

## Starting from an operating point

A start from the operating point would leave out the supply ramp and the 8 us wait for the DAC gate line. It does not work with the controller in d_cosim, and it would save little.

d_cosim drives every output low in the operating point. The Icarus image only runs once the transient has started, so the reset values reach the output bridges 100 ps after time zero and are on the lines by 0.65 ns. A hand run of the wrapper alone with every input held (RST_N low) showed T, M, B, C, F and CODE all at 0 V in `op`, and a transient without `uic` that starts from that point brought T0 to T7 from 0 to 1.2 V between 0.1 and 0.65 ns. The operating point of the cal deck is therefore one with no feedback tap in either stage and the DAC at code 0, not the reset state. It also failed at tt on the schematic: gmin stepping failed, source stepping stopped at 0.40 V of supply, and the comparator's SR latch sat at its metastable point (q and qb both near 0.235 V). With `optran 1 1 1 0 0 0` in the control block ngspice then stops with "simulation(s) aborted" in place of its transient fallback, which is how a deck that starts from an operating point can fail when the point is not found.

The wait itself is cheap. The deck of the time run by hand up to 8.8 us, the start of the clock, took 9.6 s of analysis (1,251 accepted points, 3,848 iterations) at tt on the schematic against 275 s for the whole run, and with the 100 ns step limit it takes 349 points. The bench keeps the supply ramp and the datasheet's 8 us wait, so the start-up rows and the calibration procedure stay as they are.

Sparse 1.3 is the solver of every run. KLU (`.options klu`) took the factor and solve time of the same 8.8 us from 0.85 to 0.61 s, with the same points and iterations, and factor and solve are 9 % of a whole run, so it would save 2 to 3 %. We left it out.

## Comparator enabled only in the windows

Both decks at slow_cold with +20 mV, `signoff sim signoff/cahpga.toml cal --corner slow_cold --samples 0 --at vos=0.02 -j 1`, with `--schematic` for the schematic rows. The circuit is that of the layout script with the re-biased op-amp. The two decks differ only in the controller's COMP_EN. The runs shared the 8-core machine with three to five other busy ngspice runs. Time is ngspice's total analysis time from `rusage all`, and the wall time of the whole command is within 4 s of it.

| Coarse stage | COMP_EN | Time | Accepted time points (rejected) | Newton iterations | Code | Residual | Settle | Idd |
|---|---|---|---|---|---|---|---|---|
| schematic | follows DCOC_VALID | 903 s | 79,561 (25,960) | 348,821 | 197 | 4.0091 mV | 10.4747 us | 1.3889 mA |
| schematic | counted windows only | 482 s | 48,178 (16,285) | 208,635 | 197 | 4.0091 mV | 10.4749 us | 1.3863 mA |
| extracted | follows DCOC_VALID | 1606 s | 79,779 (26,176) | 349,865 | 197 | 4.0666 mV | 10.4755 us | 1.3888 mA |
| extracted | counted windows only | 983 s | 48,220 (16,229) | 208,281 | 197 | 4.0666 mV | 10.4756 us | 1.3862 mA |

The enable takes 47 % off the schematic run and 39 % off the extracted one. The chain output of the two decks agrees within 0.1 mV over the whole run, so the kickback of the latch during the settling clocks had no visible effect on the result. The supply current falls by 2.6 uA, which is the latch's share while it no longer fires in the settling clocks. The extracted stage costs 1.7 to 2 times the schematic for the same number of time points, since it has 253 devices against 88 and about 2,500 coupling capacitors.

## Earlier decks

The measurements below are from the decks before the comparator enable was narrowed to the windows, and from the circuit before the DAC units were enlarged and the op-amp re-biased, which is why their codes and residuals differ from the table above.

Two settings decide the count. ngspice forces trtol to 1 as soon as the deck holds an XSPICE A device (the log says "Reducing trtol to 1 for xspice 'A' devices"), and `set xtrtol=7` in the control block puts it back. The deck's own `.options` line comes after the configuration's `[spice]` options in the run deck, and the later line wins: a small deck with `.option reltol=1e-4` followed by `.options reltol=1e-3` reports reltol = 0.001 from `option`, and the cal run logs show the expected change in points.

Every run is `signoff sim signoff/cahpga.toml cal --corner slow_cold --samples 0 --at vos=0.02` on the schematic, one thread, with two to four other ngspice runs on the 8-core machine. Time is ngspice's total analysis time from `rusage all`.

| Deck | Transient | reltol, trtol | Time | Time points (rejected) | Iterations | Code | Residual | Settle | Idd |
|---|---|---|---|---|---|---|---|---|---|
| first circuit, S = 16, clock from 1 us | 13.0 us | 1e-4, 1 | 425 s | 55,211 (13,269) | 180,924 | 191 | 4.6319 mV | 8.073 us | 1.2073 mA |
| long last windows and gap, S = 16 | 15.1 us | 1e-4, 1 | 461 s | 64,688 (15,542) | 212,308 | 191 | 4.6319 mV | 9.313 us | 1.2097 mA |
| same | 15.1 us | 1e-3, 7 | 206 s | 16,216 (2,921) | 99,637 | 191 | 4.6319 mV | 9.319 us | 1.2097 mA |
| S = 24, clock from 1.8 us | 19.1 us | 1e-4, 1 | 606 s | 79,066 (19,005) | 259,410 | 191 | 4.6319 mV | 12.513 us | 1.2093 mA |
| same, logic clock through 1 kohm and 20 fF | 19.1 us | 1e-3, 1 | 343 s | 40,168 (9,364) | 142,996 | 191 | 4.6318 mV | 12.514 us | 1.2093 mA |

reltol 1e-3 with trtol 7 cuts the time points per cycle from about 170 to 46 and the run time to less than half, with the same final code, the same residual, and the settling time 6 ns apart, but it stops runs with "Timestep too small" (next section). reltol 1e-3 with trtol left at 1 takes about 89 points per cycle, and with the logic's clock taken off the comparator's clock net it completed nine of ten runs. The print step is not a lever. A run with 25 ns in place of 10 ns took 13,250 points against 13,290, because the clock edges set the steps.

SETTLE = 24, which the settling notes explain, adds 80 clock cycles to the run. The committed deck, at the configuration's tolerances, against the same deck at reltol 1e-3 with the logic's clock through the RC, both with SETTLE 24 and the same load on the machine:

| Run | Committed, reltol 1e-4 | reltol 1e-3, logic clock through RC | Residual and settling time, 1e-4 against 1e-3 |
|---|---|---|---|
| tt +20 mV | 667 s | 322 s | 0.6478 / 0.6477 mV, 10.475 / 10.475 us |
| tt -20 mV | 671 s | 380 s | 5.2057 / 5.2055 mV, 8.498 / 8.498 us |
| slow_cold +20 mV | 606 s | 343 s | 4.6319 / 4.6318 mV, 12.513 / 12.514 us |
| slow_cold -20 mV | 692 s | 368 s | 0.2658 / 0.2657 mV, 12.479 / 12.481 us |
| fast_hot +20 mV | 707 s | 399 s | 0.0791 / 0.0790 mV, 12.495 / 12.496 us |
| crossing +22.77 mV | 607 s | 387 s | 6.5152 / 6.5149 mV, 10.671 / 10.672 us |
| crossing -22.91 mV | 612 s | 297 s | 2.2915 / 2.2914 mV, 12.507 / 12.508 us |
| fast_hot -20 mV | 761 s | 446 s | 6.2380 / 6.2379 mV, 14.471 / 14.469 us |

Every pair ends on the same code. The machine carried five to six busy cores during these runs. The first circuit's deck took 425 s under a lighter load and about 6 min on an idle core, so a run of the committed deck takes near 9 min on an idle core, and the faster deck would have taken near 5 min. Neither reaches the 3 min aimed at. The cal bench's time-out is 45 min, to leave room for a CI machine with every core busy, where the first circuit's 6 min runs took 15 to 18 min.

## Timestep too small

Every stop below is on a rising CLK edge, at its start or within the first 0.7 ns while CLK passes 0.2 to 0.4 V and the latch tail turns on. The log gives "cause unrecorded", and the last time point took 1212 iterations in 12 attempts, each one the 100 iterations that ngspice's Newton loop always allows whatever itl4 says. `.options itl4=50` and `itl1` changed nothing, not even the iteration count of the run. A step down to 1e-20 s does not converge, so the stop is not a matter of step size.

| Settings (S = 16 deck unless given) | Run | Result |
|---|---|---|
| reltol 1e-4, trtol 1 | slow_cold +20 mV, and at S = 24 tt, slow_cold and fast_hot at +20 and -20 mV, the crossing at +22.77 and -22.91 mV and mismatch samples 1 and 2 at tt +20 mV | complete |
| reltol 1e-3, trtol 1 | slow_cold +20 mV | stopped at 6.20 us |
| reltol 1e-4, trtol 7 | slow_cold +20 mV | stopped at 1.45 us |
| reltol 1e-3, trtol 7 | slow_cold +20 mV, tt -20 mV, fast_hot +20 mV | complete |
| reltol 1e-3, trtol 7 | tt +20 mV | stopped at 14.50 us, after DCOC_VALID fell |
| reltol 1e-3, trtol 7, S = 24 | slow_cold +20 mV | stopped at 14.70 us, in the search |
| reltol 1e-3, trtol 7, S = 24 | crossing +22.77 mV | stopped at 7.75 us, in the search |
| reltol 1e-3 abstol 1e-10, trtol 7, S = 24 | slow_cold +20 mV, tt +20 mV, crossing +22.77 mV | stopped at 1.85, 12.60 and 9.90 us |
| reltol 1e-3, trtol 7, 2 ns clock edges | slow_cold +20 mV | stopped at 1.65 us |
| reltol 1e-3, trtol 1, logic clock through 1 kohm and 20 fF, S = 24 | tt, slow_cold and fast_hot at +20 and -20 mV, the crossing at +22.77 and -22.91 mV, mismatch sample 1 at tt +20 mV | complete |
| same | mismatch sample 2 at tt +20 mV | stopped at 7.90 us, in the search |

Any change to the deck moves the stops about (another edge time, a bridge delay), so one run that completes shows little. A clock made smooth with a tanh of a sine, which has no breakpoints, stopped sooner. With the comparator's CLK gated by COMP_EN in a scratch copy of the netlist outside the project, the tt +20 mV run that had stopped after the fall completed (code 245, residual 0.648 mV), and slow_cold +20 mV completed with and without it. The stops at 6.20, 7.75 and 14.70 us came in the search, though, where COMP_EN changes nothing.

The XSPICE bridge on the clock takes part. The step bench, which has no A device, completed nine runs at reltol 1e-4 with trtol 7 and one at reltol 1e-3. The same step bench at slow_cold with one adc_bridge on CLK, feeding only a d_buffer, stopped at the first rising edge (1.05 us). It stopped in the same way with the bridge on the clock source node and with thresholds at 0.3 and 0.7 of dvdd, while a bridge on COMP or on a constant node ran through. A bridge on COMP driving a dac_bridge back into 1 fF ran the whole 7.5 us, and so did the same with a clock bridge added behind 1 kohm and 20 fF. With the bridge straight on CLK and trtol left at 1 the step bench also ran through, at twice the time points. In the cal deck, taking the logic's CLK from CLK through 1 kohm and 20 fF let the runs that had stopped at 1.45 and 6.20 us through, but the crossing run at reltol 1e-3 and trtol 7 stopped again, at 7.9 us. Driving the logic from an XSPICE d_osc aligned with the analog edges, so that no bridge reads a clock at all, let the stopped slow_cold and crossing runs at reltol 1e-3 and trtol 7 through, but mismatch sample 2 at tt +20 mV, at reltol 1e-3 and trtol 1, then stopped at 2.45 us. The clock bridge is one trigger, not the whole story.

All of these stops came with the latch firing on every clock while DCOC_VALID was high. Of those of the S = 24 deck, the ones at 2.45, 7.75, 7.90, 9.90, 12.60 and 14.70 us fell on settling clocks, on which the latch no longer fires, and the one at 1.85 us came before the enable, when the latch was held in reset even then, so a firing latch is not needed for a stop.

Every run of this table clocked the comparator straight from CLK, so the bridge on CLK and the latch's tail switched on the same edge. With the clock gate the logic's bridge is the only load on CLK, and the latch fires 0.6 ns later on COMP_CLK, on 72 clocks instead of 313. The cause of the stops is still not found, and the clock bridge is where to look. Only reltol 1e-4 with trtol 1 ran every case of the older decks, and reltol 1e-3 with trtol 1 ran ten of eleven. The deck takes reltol 1e-3 with trtol 1, which has run every case of CI on the merged extraction without a stop (the section on every case of CI).

## Clock gate and the later enable

With the comparator clocked through the logic's clock gate and DCOC_VALID at 9.01 us, one run on the extracted coarse stage took 341 s of analysis at fast_hot +20 mV (26,703 accepted time points), and 354 to 381 s at tt (nominal and mismatch samples 1 and 2, -20 mV) and at slow_cold 85 C, with six to eight other ngspice runs on the 8-core machine (`signoff sim signoff/cahpga.toml cal --corner C --samples 0 --at vos=V -j 1`). At slow_cold +20 mV on the schematic, before the enable moved, the gate alone cut a run from 482 s to 58 s (controller notes).

## A digital clock for the logic

The logic's clock was taken off the analog side in a scratch copy: an XSPICE d_osc, started by a d_and four cycles before the enable, drove the d_cosim clock input straight, and no analog node carried CLK. At tt 85 C, +20 mV, on the extracted coarse stage (`signoff sim signoff/cahpga.toml cal --corner tt --samples 0 --at vos=0.02 -j 1`, with the crossing rows' 85 C run), the run took 21,188 accepted time points and 431 s, against 26,669 points for the committed deck at the same point. An idle cycle fell from 23 time points to 5, but a cycle in which the latch fires still took about 220, and those 72 cycles hold most of the run. ngspice also printed "time reversal in Icarus Shim VPI" 152 times, since the oscillator's events reach the logic ahead of time points that the analog solver later rejects. The gain of a fifth is not worth a logic that sees time go backwards, so the deck keeps the analog clock. The latch's regeneration at the configuration's tolerances sets the cost of a run.
