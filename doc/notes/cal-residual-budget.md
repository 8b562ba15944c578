# Residual budget with noise

A fast-mode search ends one code from the comparator's trip point, so the output offset it leaves is at most one last step of (1 + DNL) output LSB, moved by the comparator offset, by what is left of the chain's settling and by the noise of the last decisions. ngspice devices are silent in transient, so the cal bench shows every part of this except the noise. We add the noise here from the decision_noise bench, which runs .noise on the chain at 38 dB with the DAC held and turns the output density into the noise of a window of counted decisions (scripts/decision_noise.py, with the correlation of decisions one clock apart). The sum below is a worst-case stack of 3 sigma noise, the worst comparator offset of 20 samples and the largest carry step.

## Figures

| Part (output, mV) | tt | slow_cold | fast_hot | slow_cold at 85 C |
|---|---|---|---|---|
| input LSB from the dac bench (uV) | 77.5 | 65.9 | 83.7 | 95.6 |
| output LSB at 38 dB | 6.2 | 5.2 | 6.6 | 7.7 |
| last step, (1 + 0.05) LSB | 6.5 | 5.5 | 7.0 | 8.1 |
| comparator offset, worst of 20 samples at tt | 1.2 | 1.2 | 1.2 | 1.2 |
| settling and kickback, allowance of 0.1 LSB | 0.6 | 0.5 | 0.7 | 0.8 |
| 3 sigma noise of a 16-decision window | 5.0 | 4.7 | 5.5 | 6.2 |
| total against 15 | 13.3 | 11.9 | 14.4 | 16.3 |

The LSB figures are the dac bench's full scale over 511.5 codes after the LSB bias change in the DAC notes, at 0 dB chain gain near 1.002. The carry DNL there is within +-0.04 LSB at every corner and at this crossing, so 0.05 LSB is allowed. The comparator offset is the worst of the 20-sample comparator run at tt (1.20 mV, sample 9, in the CI run of the clean clone). The noise rows come from `signoff sim signoff/cahpga.toml decision_noise --corner C --samples 0` (and `--at temp=85` for the crossing), with the extracted coarse stage and the DAC before the LSB bias change, which holds the DAC at midscale and so changes no noise figure that matters here. Output sigma per decision is 3.47, 3.39, 3.79 and 3.89 mV, and the 16-decision window keeps 1.67, 1.56, 1.83 and 2.06 mV of it. The correlation falls to 0.5 at one clock (0.67 at the crossing) and then keeps a flicker tail near 0.07, which is why a window averages less than the square root of its length.

## Crossing

The worst case is slow process with rsil high and hot, where the output LSB is largest and the noise highest. With the defaults the stack there is 16.3 mV against 15. Three changes have gone into it so far: the DAC unit sources at six times their first area (mismatch DNL), the last three windows four times WINDOW long (noise), and the LSB bias resistors cut to 7.1 k (the +0.59 LSB carry DNL that the LSB parts in triode gave at this crossing). The item stays open in the pending list with this figure.

WINDOW = 8 doubles every window. The same script gives 1.64 mV for 32 decisions at the crossing (3 sigma 4.9 mV), which brings the stack to 15.0 mV. A search then takes 9 S + 36 W = 360 clocks (18.0 us) to DCOC_DONE and the minimum idle gap becomes 10 S + 36 W = 384 clocks (19.2 us), still within 20 us of enable. No cal run was made at WINDOW = 8, and the cal bench keeps WINDOW = 4.

At the three corners of the specification the stack closes with the defaults. The noiseless cal runs at the corners and crossings sit well inside it, at 0.4 to 6.0 mV (cal settling notes).
