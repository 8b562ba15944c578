# Comparator

The comparator watches the chain output at 20 MHz and gives the controller one decision a cycle. A complementary preamp (an NMOS and a PMOS pair, each with a 30 uA tail from VBN or VBP) drives two 22 kohm rsil loads returned to a mid-supply divider. Both pairs carry the gain at tt, and the NMOS pair keeps it where the PMOS tail runs out of headroom at slow_cold. The preamp gain is 10 and its bandwidth 70 MHz, so the StrongARM offset is divided down. The StrongARM resets high while its clock is low and resolves on the rising edge. Each of its outputs drives one inverter, and the inverters set and reset a NOR latch that holds OUT through the reset phase. OUT is high when INP > INN.

| Port | Use |
|---|---|
| INP, INN | chain outputs (VOUTP, VOUTN) |
| CLK | 20 MHz clock, decisions on the rising edge |
| EN | logic-level enable, COMP_EN in pga_core |
| OUT | decision, held from one rising edge to the next |
| VBN, VBP | bias lines |

| Device | Size (W/L, um) | Note |
|---|---|---|
| preamp NMOS pair (xnp, xnn) | 30/1.5 | 45 um2 |
| preamp PMOS pair (xpp, xpn) | 60/0.75 | 45 um2 |
| preamp tails (xtn, xtp) | 12/1 and 48/1, three fingers each | 30 uA |
| preamp loads (xlp, xln) | rsil 0.5/1570 | 22 kohm |
| StrongARM input pair (xip, xin) | 8/0.5 | |
| StrongARM cross-coupled pairs | 4/0.26 | |
| kickback capacitors (xkp, xkn) | cap_cmim 3.2/3.2 | about 15 fF |

## Enable

EN gates the latch clock. A tristate inverter with a weak keeper latches EN while CLK is low, and a NOR of the inverted clock and the latched EN drives the StrongARM's tail and reset switches. A change of EN therefore takes effect at the next rising edge and never cuts an evaluation short or starts one halfway. With EN low the StrongARM sits in reset, the SR latch holds the last decision, and no charge is kicked back into the chain outputs. The clock gate itself still switches with CLK. It draws 54 uA peak to peak from AVDD in short spikes at tt, against 380 uA when the comparator decides, and the inputs move by under 10 uV.

## Offset and kickback

The offset was 0.7 mV sigma in the first circuit. We found its terms by putting 5 mV of delvto on one device at a time in the comparator bench at tt:

| Device | Offset per delvto | Sigma of delvto (pair) | Offset sigma |
|---|---|---|---|
| preamp NMOS pair | 0.48 | 0.82 mV | 0.39 mV |
| preamp PMOS pair | 0.53 | 0.46 mV | 0.24 mV |
| StrongARM input pair | 0.10 | 2.8 mV | 0.28 mV |
| StrongARM NMOS cross-coupled pair, 2/0.13 um | 0.04 | 10.8 mV | 0.43 mV |

With the preamp pairs at 2.3 times their area the latch's cross-coupled pair became the largest term, so it went from 2/0.13 to 4/0.26 um. The estimate for the whole is then about 0.6 mV, and 20 samples gave 0.57 mV (below).

The latch pulls both preamp outputs down when it fires and lets them jump when it resets. The preamp pairs carry that to the inputs through their gate-drain capacitance as common-mode kickback, and the larger pairs made it worse (4.4 mV at tt, 6.3 mV at fast_hot). Two 15 fF capacitors from the latch clock to the preamp outputs push the other way. They cancel the bulk of it, but not the timing, since the capacitors act at the clock edge and the latch over its regeneration, so a short bipolar blip of about 2 mV remains.

## Comparator bench

bench/comparator.sp runs the comparator with the bias block. Each input is driven through 5 kohm with 1 pF to AVSS, which stands in for the fine stage output and the ADC input, and OUT drives one logic inverter. CLK is a 20 MHz pulse with 1 ns edges through 50 ohm. The differential input ramps from -4 mV to +4 mV over 80 cycles and back, one 0.1 mV step a cycle, half a step off the grid so that no edge samples exactly zero. The offset is the mean of the inputs at the first high and the first low decision, which needs no correction, and the hysteresis is their difference, which includes up to one step. After the ramp EN falls, the input holds for eight cycles and then rises through the trip point again. The bench then prints the largest input disturbance, the largest latch-clock level and the largest OUT level in that window. A run takes about 35 s.

## Results

Schematic. The nominal rows come from `signoff sim CONFIG comparator --corner C --samples 0` and the mismatch row from `--samples 20`, where CONFIG is signoff/cahpga.toml with the comparator bench added (it is not in the project's configuration yet).

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| offset_mv | 0.000 | 0.000 | 0.050 |
| hysteresis_mv (includes one 0.1 mV step) | 0.108 | 0.110 | 0.007 |
| decision_ns (0.05 mV overdrive, CLK edge to OUT) | 1.05 | 1.43 | 0.87 |
| kickback_cm_mv | 2.26 | 2.68 | 1.79 |
| kickback_diff_mv | 0.28 | 0.26 | 0.34 |
| disabled_input_uv (EN low) | 7.9 | 9.3 | 8.3 |
| disabled_latch_clock_mv (EN low) | 2.5 | 2.7 | 2.6 |
| disabled_out_mv (EN low, input ramped through the trip point) | 0.03 | 0.04 | 0.03 |

Over the 20 fixed-seed mismatch samples at tt the worst offset is 1.10 mV and the sample sigma of the signed offset 0.57 mV, against 2 mV in every sample and a sigma of 0.66 mV in the plan.

The preamp alone, driven directly, has 20.1 dB and a -3 dB point of 70 MHz at tt (63 MHz and 18.7 dB in the first circuit), from a hand AC run of the comparator cell with the bias block.

## Open points

The common-mode kickback is still about 2 to 2.7 mV against the 1 mV target. A cascode on the preamp drains would block the path, but its gate has to follow the input common mode at both pairs, and there was no time to build that bias. The differential kickback stays near 0.3 mV.

## Design notes

- The first cut drove a NAND SR latch straight from the StrongARM outputs. It showed 2.1 mV of hysteresis at tt (trip at +1.05 mV going up, -1.05 mV going down). Only the StrongARM output that flips the SR latch sees the latch's Miller load, so the latch favoured its last state. One inverter on each output, driving a NOR latch, removed it.
- In 5 of the first 20 mismatch runs of the comparator bench the time step collapsed at the reference node (iref) when the latch reset, because that node has almost no capacitance of its own. The bench now gives the reference source 1 pF, and it checks that the transient reached its end and that both trip points were found before it prints a figure.
- The preamp first kept 20 uA tails and 25 kohm loads. At 2.3 times the pair area its bandwidth fell from 63 to 55 MHz, so the tails went to three fingers and the loads to 22 kohm.
