cahpga datasheet
================

cahpga is a baseband programmable gain amplifier for one I or Q path of a direct-conversion narrowband
receiver, delivered as a hard macro on IHP SG13G2 at 1.2 V. It takes the mixer output through 100 ohm per
side and gives 0 to 38 dB of gain in 2 dB steps into an ADC input of 1 pF per side. A mixer and a PGA at
38 dB turn a few millivolts of input offset into an output stuck at a rail, so the macro carries its own
DC-offset loop: a clocked comparator at the output, a small controller and one 10-bit current DAC at the
first stage's inputs. The loop brings an output that up to 20 mV of input offset has saturated back
within 15 mV at full gain, at power-up and in every idle gap between frames, and it can follow slow drift
during a frame.

Block diagram
-------------

::

                100 ohm                                              VOUTP/VOUTN
    VINP ---/\/\---+    +--------------+     +--------------+       to the ADC
    VINN ---/\/\---+--->| coarse stage |---->|  fine stage  |--+------------->
                        |  0..32 dB    |     |  0..6 dB     |  |
                        +------^-------+     +--------------+  v
                               | IDACP/IDACN (tap t32)   +------------+
                        +------+-------+                 | comparator |<-- gated CLK
                        |  offset DAC  |<--- T, M, B     +-----+------+
                        |  10 b 4-3-3  |         |             | COMP
                        +--------------+   +-----+-------------v--+
    IREF --> bias --> VCM, VBN, VBP, IBDAC |   controller          |<-- CLK, RST_N, DCOC_VALID,
                                           |   (SystemVerilog)     |    GAIN, thresholds, CONS,
                                           +-----------------------+    WINDOW, SETTLE

The coarse stage is an inverting amplifier around a fully differential two-stage Miller op-amp with
resistive-sense common-mode feedback, and its rsil feedback strings are tapped for 0, 8, 16, 24 and 32 dB.
The fine stage has the same op-amp and gives 0, 2, 4 and 6 dB. The offset DAC steers 1.1 uA units between
the two inverting inputs of the coarse stage, so its output adds to the input offset at every gain
setting. The comparator is a complementary-input preamplifier followed by a StrongARM latch, and it fires
only on the clock edges whose decisions the controller counts.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 8 74

   * - Pin
     - Type
     - Function
   * - AVDD, AVSS
     - supply
     - analog supply, 1.14 to 1.26 V
   * - DVDD, DVSS
     - supply
     - supply of the controller, the comparator's digital side and the switch drivers, same range
   * - VINP, VINN
     - analog in
     - mixer output; the 100 ohm per side of the mixer is part of the gain. The input common mode must be
       AVDD/2, the condition of every figure in this datasheet. The first stage is inverting, so at 38 dB
       its op-amp's input common mode follows the source's almost fully, and a common mode well above
       AVDD/2 takes the 38 dB gain outside its 0.5 dB limit.
   * - VOUTP, VOUTN
     - analog out
     - differential output at AVDD/2 common mode, rated into 1 pF per side
   * - IREF
     - analog in
     - 10 uA reference current into the macro
   * - CLK
     - in
     - 20 MHz clock; every controller flop takes its rising edge
   * - RST_N
     - in
     - asynchronous reset, active low; the code goes to 512 and DCOC_DONE low
   * - DCOC_VALID
     - in
     - high during an idle gap; must come from a flop on CLK
   * - GAIN[4:0]
     - in
     - gain of 2 * GAIN dB, 0 to 19; values above 19 read as 19
   * - FDT, RDT, RUT, FUT [4:0]
     - in
     - window thresholds in 1/32; equal FDT and FUT select fast mode
   * - CONS[3:0]
     - in
     - normal-mode step in codes; 0 stops normal-mode moves
   * - WINDOW[7:0]
     - in
     - comparator decisions per window; 0 reads as 1
   * - SETTLE[5:0]
     - in
     - clocks of wait after every code change
   * - DCOC_DONE
     - out
     - high from the end of a search until DCOC_VALID falls
   * - DCOC_CODE[9:0]
     - out
     - DAC code, for test and for the baseband's records

Inside the macro the controller drives the DAC lines T[14:0], M[6:0] and B[2:0], the coarse taps C0 to C32
and the fine taps F0 to F6, and the comparator's enable and gated clock.

Specification
-------------

The table lists every row of the specification and of the project's own sign-off configuration with its
worst figure over the corners (tt at 1.2 V and 27 C, slow_cold at ss, 1.14 V and -40 C, fast_hot at ff,
1.26 V and 85 C, rsil and MIM at their worst and best cases) and over the fixed-seed mismatch samples. The
source column gives the netlist that the sign-off run reports for each row. Only the coarse stage is
drawn, and every bench that holds it simulates the project's merged extraction of it (capacitance only,
fingers and bar pieces folded back into the schematic's devices), while the bias, the
fine stage, the offset DAC and the comparator are simulated from their schematics. The run labels such a
mixed netlist "schematic", so "schematic" in the table means the chain with the extracted coarse stage
wherever the bench contains the coarse stage. "model" marks figures of the real-number model with the
parameters of that corner's block simulations, "RTL" the controller testbench and "routed netlist" the
controller after the OpenROAD flow. The rows were generated from the sign-off run named in the table's
title by ``scripts/datasheet_table.py``.

.. datasheet-table-start

.. list-table:: Worst figures of bash .ci/run on a clean clone of commit 557a237
   :header-rows: 1
   :widths: 34 12 10 8 12 10 14

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Source
     - Status
   * - gain_accuracy: Worst error of the 20 gain settings at 100 kHz against 0 to 38 dB in 2 dB steps, 100 ohm source per side included
     - at most 0.5
     - 0.098509
     - dB
     - slow_cold
     - schematic
     - met on the schematic
   * - bandwidth_38db: -3 dB bandwidth of the chain at 38 dB, with the coarse stage extracted
     - at least 1
     - 4.6711
     - MHz
     - tt
     - schematic
     - met on the schematic
   * - calibration_tt_residual: Differential output offset at 38 dB after fast-mode calibration of a 20 mV input offset, typical corner
     - at most 15
     - 3.3727
     - mV
     - tt vos=0.02
     - schematic
     - met on the schematic
   * - calibration_tt_time: Time from calibration enable until the output stays within 15 mV, typical corner
     - at most 20
     - 12.473
     - us
     - tt vos=-0.02
     - schematic
     - met on the schematic
   * - calibration_residual: Differential output offset at 38 dB after fast-mode calibration of a 20 mV input offset
     - at most 15
     - 4.6078
     - mV
     - slow_cold vos=0.02
     - schematic
     - met on the schematic
   * - calibration_time: Time from calibration enable until the output stays within 15 mV
     - at most 20
     - 12.519
     - us
     - fast_hot vos=0.02
     - schematic
     - met on the schematic
   * - calibration_residual_mismatch: Output offset after calibration, every fixed-seed mismatch sample
     - at most 15
     - 4.3354
     - mV
     - tt vos=0.02 sample 4
     - schematic
     - met on the schematic
   * - calibration_time_mismatch: Calibration time, every fixed-seed mismatch sample
     - at most 20
     - 12.52
     - us
     - tt vos=-0.02 sample 4
     - schematic
     - met on the schematic
   * - supply_current: Mean analog supply current while calibrating
     - at most 3.3
     - 1.4533
     - mA
     - tt vos=0.02
     - schematic
     - met on the schematic
   * - dac_dnl_carry: Least DNL over every segment carry of the offset DAC (above -1 LSB)
     - at least -1
     - -0.02
     - LSB
     - slow_cold
     - schematic
     - met on the schematic
   * - dac_dnl_carry_mismatch: Least DNL over every segment carry, every fixed-seed mismatch sample
     - at least -1
     - -0.2088
     - LSB
     - tt sample 18
     - schematic
     - met on the schematic
   * - dac_full_scale: Smaller of the two offset DAC full scales, referred to the input
     - at least 22
     - 33.687
     - mV
     - slow_cold
     - schematic
     - met on the schematic
   * - dac_full_scale_mismatch: Offset DAC full scale referred to the input, every fixed-seed mismatch sample
     - at least 22
     - 37.222
     - mV
     - tt sample 6
     - schematic
     - met on the schematic
   * - psrr_1mhz: Input-referred rejection of analog supply ripple at 1 MHz and 38 dB, extracted, worst mismatch sample
     - at least 45
     - 57.863
     - dB
     - tt sample 2
     - schematic
     - met on the schematic
   * - psrr_1mhz_stretch: Input-referred supply rejection at 1 MHz and 38 dB, extracted, worst mismatch sample
     - at least 55
     - 57.863
     - dB
     - tt sample 2
     - schematic
     - met on the schematic (stretch)
   * - noise_38db: Input-referred rms noise from 10 kHz to 1 MHz at 38 dB, a .noise estimate with the DAC held
     - at most 35
     - 24.804
     - uV
     - fast_hot
     - schematic
     - met on the schematic
   * - phase_margin_coarse: Differential loop phase margin of the coarse stage at 0 dB, loaded by the fine stage
     - at least 60
     - 63.606
     - deg
     - fast_hot
     - schematic
     - met on the schematic
   * - phase_margin_fine: Differential loop phase margin of the fine stage at 0 dB, loaded by the comparator and the output load
     - at least 60
     - 66.571
     - deg
     - fast_hot
     - schematic
     - met on the schematic
   * - phase_margin_cmfb_coarse: Common-mode feedback loop phase margin of the coarse stage op-amp
     - at least 45
     - 54.445
     - deg
     - fast_hot
     - schematic
     - met on the schematic
   * - phase_margin_cmfb_fine: Common-mode feedback loop phase margin of the fine stage op-amp
     - at least 45
     - 51.099
     - deg
     - fast_hot
     - schematic
     - met on the schematic
   * - model_agreement: Final DAC code of the model against the transistors after fast-mode calibration
     - at most 2
     - 0
     - LSB
     - tt vos=-0.02
     - model
     - met on the schematic
   * - tracking_residual: Normal-mode residual 20 us after a 1 mV input offset step with a 200 kHz tone of 300 mV differential output (model)
     - at most 15
     - 82.608
     - mV
     - fast_hot
     - model
     - missed on the schematic (stretch)
   * - tracking_time: Normal-mode time back within 15 mV after a 1 mV input offset step with a 200 kHz tone present (model)
     - at most 20
     - 100
     - us
     - tt
     - model
     - missed on the schematic (stretch)
   * - logic_bench: Failed checks of the self-checking controller bench around the model
     - at most 0
     - 0
     - 
     - tt
     - RTL
     - met
   * - logic_reset: Controller outputs still unknown after reset in Icarus
     - at most 0
     - 0
     - 
     - tt
     - RTL
     - met
   * - flow_setup_slack: Worst setup slack of the routed controller at the slow and fast corners, 5% derate
     - at least 0
     - 3.8436
     - ns
     - tt
     - routed netlist
     - met
   * - flow_hold_slack: Worst hold slack of the routed controller at the slow and fast corners, 5% derate
     - at least 0
     - 0.134
     - ns
     - tt
     - routed netlist
     - met
   * - flow_violations: Routing, DRC and antenna violations of the routed controller
     - at most 0
     - 0
     - 
     - tt
     - routed netlist
     - met
   * - calibration_hot_high_rsil_residual: Residual at 38 dB, slow_cold at 85 C, input offset 2 LSB short of the first 256-LSB step, noiseless transient
     - at most 15
     - 7.3448
     - mV
     - slow_cold temp=85 vos=0.02423
     - schematic
     - met on the schematic
   * - calibration_hot_high_rsil_time: Calibration time, slow_cold at 85 C, input offset 2 LSB short of the first 256-LSB step
     - at most 20
     - 12.51
     - us
     - slow_cold temp=85 vos=-0.02438
     - schematic
     - met on the schematic
   * - calibration_hot_high_rsil_short_residual: Residual at 38 dB, slow_cold at 85 C, input offset 1 LSB beyond the first 256-LSB step, noiseless transient
     - at most 15
     - 3.2393
     - mV
     - slow_cold temp=85 vos=-0.02466
     - schematic
     - met on the schematic
   * - opamp_load_mismatch_shift: Worst first-stage output shift of the coarse op-amp with 10 mV of delvto on one load
     - at most 50
     - 2.1146
     - mV
     - tt
     - schematic
     - met on the schematic
   * - opamp_load_mismatch_saturation: Op-amp devices out of saturation with 10 mV of delvto on one load
     - at most 0
     - 0
     - 
     - tt
     - schematic
     - met on the schematic
   * - startup_common_mode: Worst output common-mode error of either stage against VCM 9 us after a supply ramp at 0 dB, DCOC_VALID low (a latched op-amp sits near 570 mV)
     - at most 100
     - 47.677
     - mV
     - fast_hot
     - schematic
     - met on the schematic
   * - dac_gate_settle: Time from the start of the supply ramp until the DAC unit gate line stays within 0.25 mV (half an LSB at a 256-LSB code) of its final value
     - at most 8.5
     - 7.4296
     - us
     - fast_hot
     - schematic
     - met on the schematic
   * - model_dac_full_scale: Smaller of the model's two DAC full scales referred to the input, from the block simulations at the corner
     - at least 22
     - 33.688
     - mV
     - slow_cold
     - model
     - met on the schematic
   * - comparator_offset: Comparator input offset, mean of the rising and falling trip points
     - at most 2
     - 0.050201
     - mV
     - fast_hot
     - schematic
     - met on the schematic
   * - comparator_offset_mismatch: Comparator input offset in every fixed-seed mismatch sample, the residual budget's 2 mV
     - at most 2
     - 1.1999
     - mV
     - tt sample 9
     - schematic
     - met on the schematic
   * - comparator_disabled_quiet: Largest movement of the comparator inputs while EN is low and CLK runs
     - at most 100
     - 9.2995
     - uV
     - slow_cold
     - schematic
     - met on the schematic
   * - comparator_disabled_hold: Largest change of OUT while EN is low and the input ramps through the trip point
     - at most 100
     - 0.037796
     - mV
     - slow_cold
     - schematic
     - met on the schematic

.. datasheet-table-end

Operation
---------

Power-up
~~~~~~~~

Hold RST_N low while AVDD, DVDD and IREF come up. Reset puts the code at midscale (512), which is zero DAC
output, and sets the taps from GAIN. Both op-amps leave their all-zero state on their own within a
microsecond of the supply ramp. The DAC's unit gate line is decoupled for supply rejection and takes up to
7.5 us from the start of the ramp to settle within half an LSB of a 256-LSB step, so the first calibration
must not start until 8 us after AVDD and IREF are up. A search that starts earlier sees its full scale move
under it.

Fast mode: the calibration
~~~~~~~~~~~~~~~~~~~~~~~~~~

Fast mode is FDT = FUT. Set all four thresholds to 16 (one half), WINDOW to 4 and SETTLE to 24, which are
the settings every figure of the table was made with. Each rise of DCOC_VALID then starts a calibration:

1. On the first rising CLK edge that sees DCOC_VALID high, the controller saves the present code, loads
   512 with a step of 256, and forces the taps to 38 dB whatever GAIN says, so that the comparator offset
   is nulled at the gain that shows it largest.
2. After every code change it waits SETTLE clocks, then counts comparator ones over the window. A count
   above one half moves the code down by the step, below one half up, and exactly one half holds; the step
   then halves. The last three decisions (steps 4, 2 and 1) use windows four times WINDOW long, so noise
   at the decisions near the end weighs less.
3. After the ninth decision DCOC_DONE rises, the taps go back to GAIN and the code holds.
4. When DCOC_VALID falls, DCOC_DONE falls on the same edge and the code keeps its value through the frame.

.. list-table:: Calibration timing at 20 MHz, S = SETTLE, W = WINDOW
   :header-rows: 1
   :widths: 46 26 28

   * - Event
     - Clocks from the edge that sees DCOC_VALID rise
     - S = 24, W = 4
   * - first DCOC_VALID after AVDD and IREF are up
     -
     - 8 us or more
   * - decision k of the first six
     - k (S + W)
     - 28 to 168
   * - decisions 7, 8 and 9
     - 6 (S + W) + (k - 6)(S + 4 W)
     - 208, 248, 288
   * - DCOC_DONE rises
     - 9 S + 18 W
     - 288, 14.4 us
   * - minimum idle gap
     - 10 S + 18 W
     - 312, 15.6 us

The minimum idle gap adds the settling after the last step to the time to DCOC_DONE, so a gap of at least
15.6 us leaves the output settled at the new code when the frame starts. A gap that ends early, with
DCOC_VALID falling before DCOC_DONE, stops the search on the edge that sees the fall: the taps return to
GAIN, the comparator stops, and the code saved at the rise comes back, because a code halfway through a
search can be hundreds of millivolts off at the output. A fall after DCOC_DONE only holds the code.

SETTLE = 24 comes from the recovery of the chain after the first step of a search, which starts from a
clipped output. At slow process, high rsil and 85 C the DAC's gate line still holds half an LSB of that
step 24 clocks later, so SETTLE must not be set lower. WINDOW = 4 keeps the search under 15 us; a longer
window averages more comparator noise at the cost of a longer gap.

Normal mode: tracking during a frame
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With FDT different from FUT the controller never reloads the code and keeps GAIN on the taps. Every
window compares its share of ones with the four thresholds: between RDT and RUT the code holds, between a
regular and a fast threshold it moves by CONS toward the trip point, and beyond a fast threshold it moves
by CONS on two windows, then by a step that doubles after every two windows on the same side, up to 64
codes. A reversal or a hold starts the step again at CONS, so that with no signal the code settles into a
back-and-forth of CONS around the trip point. The
specification's normal thresholds are FDT, RDT, RUT, FUT = 4, 8, 24, 28 (1/8, 2/8, 6/8, 7/8). We
recommend WINDOW = 100, a whole period of a 200 kHz tone at 20 MHz, so that a window does not read the
phase of the signal, and CONS = 2.

A signal at the output spreads the comparator's decisions: with a tone of amplitude A and an output offset
d, a window sees a share of ones of 1/2 + asin(d/A)/pi. With the normal thresholds the code therefore holds
for any offset below A sin(pi/4), which is 212 mV under a 300 mV tone. Normal mode at those thresholds
keeps the loop from chasing the signal but does not remove a small drift: after a 1 mV input step the
model leaves 74 to 83 mV at the output at the three corners (tracking rows of the table, which are
stretch goals). With RDT = RUT = 1/2 the same step leaves 27 to 36 mV 20 us later and is back within
15 mV after 24 to 35 us (model bench, every corner).

Performance plots
-----------------

.. figure:: plots/gain_curves_schematic.png

   Gain of every setting against frequency at tt, schematic (``make plots``).

.. figure:: plots/gain_curves_extracted.png

   The same with the coarse stage extracted. The settings from 24 to 30 dB peak by up to 6.5 dB near
   6 MHz, from coupling between the P and N feedback strings; these curves, not the schematic's,
   describe the drawn stage.

.. figure:: plots/calibration_corners.png

   Calibration at 38 dB with +20 mV of input offset at the three corners, coarse stage extracted: output
   and code against time from the DCOC_VALID rise (``make plot-cal``).

.. figure:: plots/model_dac_linearity.png

   DNL and INL of the offset DAC over all 1024 codes, from the real-number model with the element steps
   of the tt block simulations (``make model-dac`` and ``make model-plot``).

.. figure:: coarse_stage_layout.png

   Layout of the coarse stage (op-amp, common-mode feedback, feedback strings and switches).

Limitations
-----------

The open items stand in ``signoff/pending`` with their best figures, and CI prints that list at its end.
The ones a user should know are these:

- At slow process, high rsil and 85 C a worst-case stack of the calibration residual with three sigma of
  comparator decision noise reaches 16.3 mV against the 15 mV target; the noiseless transient there
  leaves 7.4 mV at worst.
- The comparator's common-mode kickback at its inputs is 1.7 to 2.7 mV, against 1 mV aimed at.
- At the crossings of process, supply and temperature outside the three corners, two to five op-amp
  devices leave saturation; the gain error there is still 0.10 to 0.24 dB.
- Normal mode at the specification's thresholds does not follow a 1 mV input step under a 300 mV tone.
- The drawn coarse stage peaks by up to 6.5 dB at 24 to 30 dB, from coupling between its P and N feedback
  strings. The phase-margin rows are taken at 0 dB, and at its 24 dB tap the extracted coarse loop has
  far less margin. No row of the specification gates either, so neither stands in the pending list.
