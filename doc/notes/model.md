# Real-number model

The model is the analog chain written as a few equations in SystemVerilog (model/), simulated by Icarus around the controller RTL itself (rtl/cahpga_logic.sv and what it instantiates). It carries no analog kernel. Every block passes real variables through its ports, and the blocks solve their equations exactly between events, so the only time step is a 1 ns grid on which the chain output is refreshed for the comparator and the measurements. All its figures come from one parameter file per corner, which the model bench writes from block simulations.

| Module | File | Equation |
|---|---|---|
| input_source | model/input_source.sv | vin = vos + step, and a tone A sin(2 pi f t + phi) added at the output |
| offset_dac | model/offset_dac.sv | vdac = dac_base_v + the step of every T, M and B line that is high |
| gain_stages | model/gain_stages.sv | tau dy/dt = g(GAIN) (vin + vdac) - y, with y held within +-swing_v, and vout = y + tone |
| comparator | model/comparator.sv | at a rising edge of COMP_CLK with EN latched high, COMP = 1 above offset + deadband/2, 0 below offset - deadband/2, else held |
| cahpga_chain | model/cahpga_chain.sv | wires the four blocks and reads the parameter file |
| cahpga_model | model/cahpga_model.sv | wires the chain to cahpga_logic and runs the tests below |

Here tau = 1/(2 pi bandwidth_hz), and g is the gain of the setting that the tap lines select. The DAC voltage is referred to the source, ahead of the 100 ohm resistors, so it adds to the input offset at every gain. A higher code raises the output, and COMP is high when the output is above the trip point. This is the polarity of the transistor chain, so the search runs the same way.

The pole holds its state at the swing while the output is clipped, as the op-amp output stage saturates, and the output leaves the rail with the pole's time constant. The comparator reads the output from the grid half a step (0.5 ns) before its edge, which keeps every edge clear of a grid update, and its decision appears 2 ns after the edge. Like the transistor comparator it latches EN while its clock is low and holds its last decision when it does not fire. A tap word that is not one-hot sets the gain of setting 0, and DAC lines that are not 0 or 1 make the output NaN, which the comparator turns into an unknown decision.

## Parameters

The parameter file has one `name value` pair a line in SI units, and `#` starts a comment. A missing or unreadable file, a missing, repeated or unknown name, a line that is not a name and one number, or a value out of range (a gain, bandwidth or swing that is not positive, a negative dead band) ends the run with `$fatal`. The gains alone may be left out: a run whose tap lines select a setting without its gain ends with `$fatal` at that moment, and a tap word that is not one-hot makes the output unknown when gain_0 is missing. The model bench writes gain_19 only, since every run on its parameter files stays at 38 dB (tests/cases/model_38db.params is the nominal file written the same way). tests/cases/model_nominal.params holds the nominal figures of the design, written by hand, and is what the controller testbench and the records below use.

| Name | Meaning | Nominal |
|---|---|---|
| gain_0 ... gain_19 | gain from the source to the output at 100 kHz for GAIN 0 to 19, V/V; each may be left out | 10^(GAIN/10) |
| bandwidth_hz | -3 dB bandwidth at 38 dB, the one pole used at every setting | 2.95 MHz (gain bench, tt, schematic) |
| swing_v | differential output at which the chain clips | 1.1 V |
| dac_base_v | DAC voltage with every line low, chain offset included | -511.5 LSB |
| dac_t0 ... dac_t14 | step of each MSB thermometer line | 64 LSB |
| dac_m0 ... dac_m6 | step of each middle thermometer line | 8 LSB |
| dac_b0 ... dac_b2 | step of each binary LSB line | 1, 2, 4 LSB |
| comparator_offset_v | trip point, mean of the rising and falling trip points | 0 |
| comparator_deadband_v | rising minus falling trip point | 0 |

The nominal LSB is twice the tt full scale of the dac bench (39.66 mV, offset DAC notes) over 1023 codes, 77.54 uV at the input and 6.16 mV at the output at 38 dB.

## Runs

`make -s model` builds build/model/cahpga_model.vvp, and every run is `vvp -n build/model/cahpga_model.vvp +params=FILE +test=NAME` with the options below. `+fdt`, `+rdt`, `+rut`, `+fut`, `+window`, `+settle` and `+cons` replace the settings of the test, and a value that is not a number or lies outside its pin's range ends the run.

| Test | What it does | Prints |
|---|---|---|
| cal (`+vos`, default 0.02) | reset, 5 us at code 512, then DCOC_VALID for 10 S + 18 W clocks from 10 ns after a rising edge, fast mode as in the cal bench (GAIN 19, thresholds 16, W 4, S 24, CONS 1) | final_code (20 ns after DCOC_DONE), residual_mv (mean output from 0.5 to 1.5 us after DCOC_VALID falls), settle_us (last exit from 15 mV after the enable) |
| track (`+vos`, `+tone_v`, `+tone_hz`, `+tone_phase_deg`) | the cal run, then normal mode (FDT 4, RDT 8, RUT 24, FUT 28, W 100, S 16, CONS 2) with a 300 mV tone at 200 kHz, a 40 us run-in, a 1 mV input step and 100 us after it | track_residual_mv (offset part 20 us after the step), track_settle_us (until the offset part stays within 15 mV, or the run length with a comment line) |
| dac | the RTL decoder drives a second DAC through codes 0 to 1023 | `code N vdac_v X` for every code |
| sweep (`+vos_from`, `+vos_to`, `+vos_step`) | the cal run at every offset of the sweep | one `sweep` line a point, then the worst residual and settling time |

The offset part in the track run is the pole output y without the tone. A run whose output never comes back into the band says so on a line starting with `#` and prints the run length in place of the time.

## What the model leaves out

- The slow tail of the DAC gate line after the first step of a search (about 1 us, 0.49 LSB left after 24 clocks at slow_cold 85 C in the step bench) and the kick of a code step on the DAC outputs. The model settles with the pole alone, so it cannot show a decision lost in that tail.
- Any recovery from clipping slower than the pole. The step bench saw the output leave clipping with about 50 ns, close to the 54 ns of the nominal pole.
- The bandwidth at settings below 38 dB, which is higher than the one pole that the model uses everywhere.
- Comparator kickback, noise, metastability and a decision time that depends on the overdrive. The comparator has a noise input for testbenches (`noise_sigma_v`), which no parameter sets and every model run leaves at zero.
- Noise of the chain at the decisions, supply and temperature drift within a run, and the tone passing through the chain, since it is added at the output after clipping.

## Tracking with a tone

Over whole tone periods, a tone of amplitude A and an output offset d give COMP ones in a fraction MSR = 1/2 + asin(d/A)/pi of the decisions. The 100-decision window at 20 MHz spans exactly one period of 200 kHz, so it sees whole periods wherever it starts. With the 300 mV tone of the tracking row:

| Output offset d | MSR | At the normal thresholds |
|---|---|---|
| 0 | 0.500 | hold |
| 15 mV | 0.516 | hold |
| 79.4 mV (1 mV at the input, 38 dB) | 0.585 | hold |
| 212 mV (A sin(pi/4)) | 0.750 | edge of the hold band (RUT, 6/8) |
| 277 mV (A sin(3 pi/8)) | 0.875 | edge of the regular band (FUT, 7/8) |

At the normal thresholds the code holds for any offset under 212 mV, so after the 1 mV step the code never moves and the offset part stays at 76 to 77 mV (the step less or plus the calibration residual). The tracking row cannot be met at these thresholds, as design review DR-5 expected.

With RDT = RUT = 1/2 every window whose count is not exactly 50 moves the code by CONS. The window's 100 samples fall on the same tone phases in every window, because the tone period is exactly 100 clocks. They pair up half a period apart, and each pair holds one sample above d and one below unless d lies between them, so the count moves only when |d| passes the smallest sample |A sin| of the set. That hold band lies between 0 and A sin(pi/100) = 9.4 mV, depending on where the clock edges fall on the tone. In the model runs with the tone's phase at 0 it is 9.2 mV, and with the phase at 1.8 deg a sample falls within 0.04 deg of a zero crossing and the band all but vanishes. Outside that band the code steps by CONS every S + W = 116 clocks (5.8 us) until it reaches the band, or dithers by CONS around the trip point where the band is narrower than one step.

A move of CONS codes is 6.16 CONS mV at 38 dB with the nominal LSB. A dither between two codes CONS apart therefore stays within 15 mV for CONS 1 and 2 (12.3 mV at most) and can reach 18.5 mV for CONS 3. We take CONS = 2 as the normal-mode default. It is the largest step whose dither stays inside the 15 mV band at every tone phase, and it follows a step twice as fast as CONS 1. At normal thresholds CONS acts only on offsets beyond 212 mV. Note that at the high-rsil, 85 C crossing one LSB is 7.7 mV at the output, so two LSB there are 15.4 mV.

Tracking runs, nominal parameters, tone phase 0 unless a range is given (`vvp -n build/model/cahpga_model.vvp +params=tests/cases/model_nominal.params +test=track +vos=V`, with `+rdt=16 +rut=16` and `+cons=C` where shown, about 1.6 s each):

| Thresholds | CONS | vos | Code at the step, 20 us after, at the end | track_residual_mv | track_settle_us |
|---|---|---|---|---|---|
| normal | 2 | +20 mV | 253, 253, 253 | 76.00 | not back within the 100 us run |
| normal | 2 | -20 mV | 769, 769, 769 | 76.71 | not back within the 100 us run |
| RDT = RUT = 1/2 | 1 | +20 mV | 253, 249, 242 | 51.36 | 52.97 |
| RDT = RUT = 1/2 | 1 | -20 mV | 769, 765, 758 | 52.07 | 58.64 |
| RDT = RUT = 1/2 | 2 | +20 mV | 253, 245, 241 | 26.73 | 24.00 |
| RDT = RUT = 1/2 | 2 | -20 mV | 769, 761, 757 | 27.44 | 29.64 |
| RDT = RUT = 1/2 | 3 | +20 mV | 253, 241, 241 | 2.09 | 18.06, not back at phase 1.8 deg |
| RDT = RUT = 1/2 | 3 | -20 mV | 769, 757, 757 | 2.80 | 18.06, not back at 1.35 to 2.25 deg |
| RDT = RUT = 1/2 | 4 | +20 mV | 253, 241, 241 | 2.09 | 12.28, not back (22.5 mV) at 1.8 deg |
| RDT = RUT = 1/2 | 4 | -20 mV | 769, 757, 757 | 2.80 | 12.28, not back (21.8 mV) at 1.35 to 2.25 deg |

The table was run again after the change of the normal-mode fast step (two windows at every step before it doubles) and gave the same codes and figures in every row at phase 0. With the tone every window of these runs lies inside the fast thresholds, so the fast step never acts. The rows with CONS 3 and 4 were run at eight tone phases, 0 to 3.15 deg in steps of 0.45 deg, which cover every position of the clock edges on the tone since the set of sampled phases repeats every 3.6 deg. The rows with CONS 1 and 2 gave the same figures at all eight. With the default CONS 2 the stretch rows stay unmet at both threshold settings: 26.7 to 27.4 mV 20 us after the step and 24.0 to 29.6 us back within 15 mV at RDT = RUT = 1/2, and no return at the normal thresholds. CONS 4 meets both at most phases, but not at those where the tone's zero crossing meets a clock edge.

Design review DR-5 asks that the code hold within CONS for 40 us at zero offset with the tone at 50, 100 and 200 kHz. The run-in of the track run is that test (normal thresholds, W 100, CONS 2, after a calibration at +20 mV that leaves 3.4 mV, `+tone_hz=F +tone_phase_deg=P`):

| Tone | Code over the 40 us, phases 0, 37 and 151 deg | Over the 100 us after the 1 mV step |
|---|---|---|
| 200 kHz | 253, 253, 253 | 253 held |
| 100 kHz | 251 to 253, 253 to 255, 251 to 253 | 249 to 255 |
| 50 kHz | 251 to 255, 251 to 253, 253 to 257 | 245 to 255 |

At 100 and 50 kHz a window covers a half or a quarter of a period, reads the tone's phase and moves the code by CONS either way. The test is met at 200 and 100 kHz. At 50 kHz the code went two steps of CONS up (257) at one of the three phases, so it is not met there.

## Records on the nominal parameters

These are model figures on the hand-written nominal parameters, not a corner record. The corner records are made with the parameter files of the model bench and the same commands.

`make model-dac PARAMS=tests/cases/model_nominal.params` prints the code voltages to build/model/dac_codes.log, and scripts/model_linearity.py writes build/model/dac_linearity.dat (code, voltage, DNL and INL against the end-point line) and prints the worst figures. The nominal DAC is ideal by construction, and the record confirms that the model's decoder and DAC add no error of their own: LSB 77.537 uV, half span 39.660 mV, DNL and INL 0.0000 LSB at every code, no step that is not monotonic (0.2 s).

`make model-sweep PARAMS=tests/cases/model_nominal.params` runs 61 calibrations from -30 to +30 mV in 1 mV steps in 8.8 s and writes build/model/sweep.dat. Every point settled. The final code follows 511.5 - vos/LSB to the odd code next to it (899 at -30 mV, 511 at 0, 125 at +30 mV), the worst residual is 6.07 mV (at -5 mV, one LSB from the trip point) and the worst settling time 12.52 us (also at -5 mV). Settling times fall on the decisions (8.5, 10.5 or 12.5 us), whichever brings the output last within 15 mV.

| vos | final_code | residual_mv | settle_us | Command |
|---|---|---|---|---|
| +20 mV | 253 | 3.4335 | 10.5221 | `vvp -n build/model/cahpga_model.vvp +params=tests/cases/model_nominal.params +test=cal +vos=0.02` |
| -20 mV | 769 | 2.7254 | 12.4436 | same with `+vos=-0.02` |

Each cal run takes 0.2 s.

## Records at the corners

The parameter files come from the model bench's block simulations with the coarse stage extracted (`signoff sim signoff/cahpga.toml model --corner tt --samples 0 -j 1`, and the same with `--corner slow_cold,fast_hot -j 2`; each run folder holds its params.txt). With each file, `make model-dac PARAMS=FILE` recorded the 1024 codes and `make model-sweep PARAMS=FILE` the calibration from -30 to +30 mV in 1 mV steps. These are model figures: the DAC is the sum of the measured element steps, so the record holds the segments' mismatch of steps but not the change of a step with the code that the other elements set.

| Corner | LSB at the input | Half span | DNL | Worst INL | Steps that are not monotonic | Sweep: worst residual, worst settle, points unsettled |
|---|---|---|---|---|---|---|
| tt | 77.53 uV | 39.66 mV | -0.003 to +0.025 LSB | -0.023 LSB | 0 | 6.07 mV, 12.49 us, 0 of 61 |
| slow_cold | 65.86 uV | 33.69 mV | -0.021 to +0.073 LSB | +0.081 LSB | 0 | 5.30 mV, 12.47 us, 0 of 61 |
| fast_hot | 83.65 uV | 42.79 mV | -0.001 to +0.022 LSB | -0.020 LSB | 0 | 6.47 mV, 12.50 us, 0 of 61 |

The largest DNL falls on the carries of the LSB segment into the middle segment (codes that are multiples of 8 but not of 64), +0.024 LSB on average at tt and +0.073 at slow_cold, where one middle part takes over from the seven LSB parts fed by the 1.4 % wider LSB feed (notes on the offset DAC). At fast_hot the MSB carries are the largest, +0.021 LSB. `make model-plot` after the tt record draws doc/plots/model_dac_linearity.png.

## Controller testbench

The controller testbench (notes on the offset controller) runs around cahpga_chain with the nominal parameters. Without a tone and with CONS 2, the model showed a case that the earlier stand-in never reached. A step of 38.7 LSB (3 mV at the input with the nominal LSB) ended in a cycle of moves of 2, 4 and 8 codes, 7 LSB (43 mV at 38 dB) either side of the trip point, because the normal-mode fast step then doubled on every window while the windows stayed on one side. The fast step now takes every step on two windows before it doubles, and the same step ends going back and forth by 2 codes (notes on normal-mode hunting). The testbench keeps that step as its own case, runs a step of 41.5 LSB in codes as the tracking case, and starts the code from every LSB within 64 of the trip point at CONS 1, 2 and 4. In a frame the tone spreads the MSR into the hold band, so the case without a tone is one of idle gaps with no signal.
