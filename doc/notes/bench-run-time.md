# Run time of the dac and psrr benches

The dac bench runs at every corner and in 20 mismatch samples, and the psrr bench in 20 samples, so their run time counts many times over in a sign-off run. Both were slow for the same reason. An operating point of the whole chain does not converge by Newton's method from a cold start, because the PSP models come without the voltage limiting that keeps a Newton step bounded, and ngspice falls back to dynamic gmin stepping, which takes 2 to 4 s each time.

## dac bench

The first bench ran one DC sweep over an index that set the code lines through behavioural sources. Each point starts from the previous solution, but about half the points still fell back to gmin stepping (22 of 41 in a slice from code 400 to 560, 123 of 256 in a whole run), and the run took 7 min 15 s at tt on an idle core. A sweep with the lines moving in eight small steps between codes fell back just as often, while a sweep of one line at a time in 0.1 V steps did not. We did not find which device stops the Newton iterations.

The bench now steps the code in one transient. The index is a PWL source held for 200 ns per index with 2 ns edges, and each line follows it through a blend that is continuous in the index, so every switch flips over a real edge. The output is read 10 ns before the end of each hold, from the waveform linearized to the 10 ns print step. On the slice from code 400 to 560 at tt we compared hold time and step limit with the DC solutions of the same codes:

| Hold (ns) | Step limit (ns) | Time points | Worst output error (uV) | Worst carry error (LSB) |
|---|---|---|---|---|
| 200 | 1 | 9726 | 0.14 | 0.002 |
| 200 | 10 | 2556 | 0.13 | 0.002 |
| 200 | 20 | 2228 | 0.37 | 0.009 |
| 200 | 50 | 2120 | 8.2 | 0.19 |
| 150 | 10 | 2351 | 1.25 | 0.021 |
| 150 | 20 | 2129 | 12.6 | 0.23 |

The error grows quickly once the step limit approaches the hold, because the local truncation error is judged against node voltages near 0.6 V, which lets the differential output drift by microvolts. A 200 ns hold with a 10 ns limit was chosen. Trapezoidal integration saved a quarter of the time with 0.003 LSB of error, but we keep gear, which the PSP devices need elsewhere.

| Run (`signoff sim signoff/cahpga.toml dac --corner tt --samples 0`, schematic) | Time | Full scale | Least carry DNL |
|---|---|---|---|
| DC sweep | 7 min 15 s | 38.372 mV | +0.0023 LSB |
| stepped transient | 2 min 30 s | 38.370 mV | +0.0009 LSB |

## psrr bench

The psrr bench trimmed the code by a 13-step search at each of three input offsets, each step a fresh operating point after a 10 us transient, and took about 4 min a run. The trim now halves from midscale only until the output leaves the rails, takes one more code 8 LSB toward the null, and moves to the code on the line through those two points. The rejection hardly depends on the last code, so the null is not polished further. The 10 us transient is gone, since every operating point now converges through gmin stepping (one of 18 needed source stepping at tt).

| Run (schematic) | Time | Codes at 0, +20 and -20 mV | Rejection |
|---|---|---|---|
| 13-step search, `signoff sim ... psrr --corner tt --samples 0` | about 4 min | 512, 245, 778 | 51.11 dB |
| line search, same command | 1 min 9 s | 511, 245, 778 | 51.11 dB |
| line search, `--samples 2` | 1 min 1 s for both | | 50.40 and 51.06 dB |
