# cahpga

cahpga is a self-calibrating baseband programmable gain amplifier, a hard macro for one I or Q path of a direct-conversion narrowband receiver on IHP SG13G2 at 1.2 V. It gives 0 to 38 dB in 2 dB steps. A clocked comparator at the output, a small controller and one 10-bit segmented current DAC at the first stage's inputs form a digitally assisted offset loop. The loop brings an output that 20 mV of input offset has saturated back within 15 mV at full gain, at power-up and in every idle gap between frames. The analog blocks are hand-written SPICE on sg13_lv MOS, rsil and cap_cmim. The controller is synthesisable SystemVerilog, simulated with the analog core through ngspice's d_cosim.

```
              100 ohm                                             VOUTP/VOUTN
  VINP ---/\/\---+    +--------------+     +--------------+      1 pF each
  VINN ---/\/\---+--->| coarse_stage |---->|  fine_stage  |--+------------->
                      |  0..32 dB    |     |  0..6 dB     |  |
                      +------^-------+     +--------------+  v
                             | IDACP/IDACN (tap t32)   +------------+
                      +------+-------+                 | comparator |<-- CLK
                      |  offset_dac  |<--- T, M, B     +-----+------+
                      |  10 b 4-3-3  |         |             | COMP
                      +--------------+   +-----+-------------v--+
  IREF --> bias --> VCM, VBN, VBP        |   dcoc_controller    |<-- DCOC_VALID, RST_N,
                                         |   (SystemVerilog)    |    GAIN, thresholds
                                         +----------------------+
```

## Results

The figures below come from one run of `bash .ci/run` on a clean clone (commit 557a237, 1621 s on the 8-core machine, 178 min as the sum of the run times of its simulations, flow and testbenches), with the kit's models. The coarse stage is drawn, and every bench of that run that holds it simulates the project's merged extraction of it (`make extraction`, capacitance only, doc/notes/extraction.md); every other block is the schematic. The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.14 V, -40 C, rsil and MIM worst case) and fast_hot (ff, 1.26 V, 85 C, best case). The crossings of the ranges were run by hand, and the notes in doc/notes give them. The datasheet (doc/datasheet.rst) lists every row of that run.

| Row (specification limit) | Worst | Where | Range |
|---|---|---|---|
| Gain error, 20 settings at 100 kHz (0.5 dB max) | 0.099 dB | slow_cold | 0.094 to 0.099 dB |
| -3 dB bandwidth at 38 dB, extracted coarse stage (1 MHz min) | 4.67 MHz | tt | 4.67 to 4.71 MHz, 2.95 to 3.03 MHz on the schematic (the coupling between the string bars, design review DR-20) |
| Calibration residual, +-20 mV at 38 dB (15 mV max) | 4.61 mV | slow_cold +20 mV | 0.95 to 4.61 mV |
| Calibration time from enable (20 us max) | 12.52 us | fast_hot +20 mV | 10.53 to 12.52 us |
| Calibration, five mismatch samples at tt, both signs | 4.34 mV, 12.52 us | sample 4 | 0.25 to 4.34 mV |
| Calibration at slow_cold 85 C, offsets next to the first step | 7.34 mV, 12.51 us | +24.23 mV | 0.24 to 7.34 mV |
| Supply current while calibrating (3.3 mA max) | 1.45 mA | tt | |
| DAC DNL at every carry (-1 LSB min) | -0.020 LSB | slow_cold | -0.209 LSB worst of 20 samples |
| DAC full scale at the input (22 mV min) | 33.7 mV | slow_cold | 37.2 mV worst of 20 samples |
| Supply rejection at 1 MHz, 38 dB, 20 samples (45 dB min, 55 dB stretch) | 57.9 dB | sample 2 | 57.9 to 62.2 dB |
| Input noise 10 kHz to 1 MHz at 38 dB (35 uV max, .noise estimate) | 24.8 uV | fast_hot | 21.5 to 24.8 uV |
| Phase margin, coarse and fine stage at 0 dB (60 deg min) | 63.6, 66.6 deg | fast_hot | |
| CMFB phase margin, coarse and fine (45 deg min) | 54.4, 51.1 deg | fast_hot | |
| Model against transistors, final code after calibration (2 LSB max) | 0 LSB | every corner, both signs | |
| Normal-mode tracking on the model, 1 mV step under a 300 mV tone (15 mV and 20 us, stretch) | 82.6 mV, not back | fast_hot | 74.1 to 82.6 mV; missed at the normal thresholds |
| Controller testbench around the model and reset test (0 failures) | 0 | | 551 checks |
| Controller through OpenROAD: setup, hold slack (0 ns min), violations (0) | 3.84 ns, 0.134 ns, 0 | slow and fast Liberty, 5 % derate | |

Rows of the project's own configuration in the same run: start-up common mode 47.7 mV at worst (100 mV), DAC gate line settled 7.43 us after the ramp at worst (8.5 us), comparator offset 1.20 mV in the worst of 20 samples (2 mV), op-amp devices all saturated with 10 mV of load delvto, the model's DAC full scale 33.7 mV at worst (22 mV). The coarse stage alone (signoff/coarse_stage.toml) signs off with DRC, LVS and its gain rows met, 81,993 um2. Every planted fault was caught: the DAC reference sink at a quarter width by dac_full_scale and model_dac_full_scale, the fine stage without its feedback capacitors by phase_margin_fine, the late long windows by the controller testbench, and the swapped tap lines and the op-amp without nulling resistors by LVS of the drawn stage. The mismatch samples of the calibration and supply-rejection rows are other draws than in earlier runs, because the merged extraction draws each merged device once where Magic's netlist drew each finger.

## Calibration timing

| Event | Clocks at 20 MHz (S = 24, W = 4) | Time |
|---|---|---|
| first DCOC_VALID after AVDD and IREF are up | | 8 us or more, for the DAC gate line |
| DCOC_DONE after DCOC_VALID rises, 9 S + 18 W | 288 | 14.4 us |
| minimum idle gap, 10 S + 18 W | 312 | 15.6 us |

A DCOC_VALID that falls before DCOC_DONE releases GAIN and restores the code from before the gap on the edge that sees it. Rows that are not met yet, and parts not built yet, are listed with their best figure and the reason in `signoff/pending`, which CI prints at its end.

## Getting started

The project needs ngspice 45 with its ivlng co-simulation library, Icarus Verilog, Python 3 with numpy, scipy and pytest, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off tool of this workplace, which runs every bench at every corner and judges each figure against the specification's limits. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run the calibration of the whole circuit at tt, for both signs of the input offset, and print its figures:

    make cal

Run the tests (measurement scripts, controller testbench and the whole sign-off, which holds the op-amp operating-point check):

    make check

`make model` builds the real-number model (doc/notes/model.md), and `make model-dac PARAMS=FILE` and `make model-sweep PARAMS=FILE` record the DAC's 1024 codes and the calibration over -30 to +30 mV on a parameter file that the model bench writes. `make plots` and `make plot-cal` redraw the datasheet's plots. `bash flow/run.sh` takes the controller through the kit's OpenROAD flow.

`make extraction` writes Magic's extraction of the drawn coarse stage and the merged netlist that every bench holding that stage simulates (doc/notes/extraction.md); the bench targets run it first.

`make gain`, `make dac`, `make psrr`, `make noise`, `make stability`, `make opamp_op` and `make startup` run one bench at the corner in `CORNER` (tt by default), and `make cal-gain7` runs the calibration with GAIN at 14 dB and reads the output at 38 dB afterwards.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file: bias, opamp, coarse_stage, fine_stage, offset_dac, comparator, and pga_core above them |
| rtl/ | controller, decoder and the d_cosim top |
| model/ | real-number SystemVerilog model of the chain, DAC and comparator around the controller RTL |
| flow/ | OpenROAD flow configuration, constraints and run script for the controller |
| bench/ | ngspice decks, the shared fixture and the d_cosim wrapper |
| scripts/ | Python measurements of the benches, the model bench, the flow report reader and plot generators |
| tests/ | tests of the measurements and the controller testbench |
| signoff/ | sign-off configuration, the specification's limits, and the pending list |
| doc/ | datasheet, design review table, design notes and plots |
