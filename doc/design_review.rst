Design review
=============

The plan was reviewed before any circuit was drawn (DR-1 to DR-10), again before the coarse stage was
drawn (DR-11 to DR-14), and a third time from the plan and the specification alone (DR-15 to DR-18), each
time by readers who had no part in it and worked concrete cases through it. DR-19 came out of the
real-number model's runs, not out of a review, and is kept here because it changed the controller. A fourth
round read the landed design (DR-20 to DR-34), and its findings enter the table as they are worked. Each finding keeps its number.
The last column says which run covers it and whether that run passes now, with the coarse stage extracted
unless the entry says schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - DR-1
     - CMFB on the second-stage sinks only leaves the first-stage common mode to a mirror ratio; 1 % of mirror error moves it by about 0.1 V at slow_cold.
     - serious
     - CMFB drives part of the first-stage PMOS loads, so one loop sets both common modes.
     - Rows ``opamp_load_mismatch_shift`` and ``opamp_load_mismatch_saturation`` (opamp_op bench, 10 mV of delvto on one load, tt and slow_cold), and the CMFB phase-margin rows. Now at every corner. Passes: first-stage shift near 2 mV and every device saturated with 58 to 62 mV of margin at tt, slow_cold and fast_hot; CMFB margins 51 to 57 deg. At the crossings (hand runs of the opamp_op bench) two to five devices leave saturation, which stands in the pending list.
   * - DR-2
     - A binary search restarted from a held code wraps or overflows the register, and in normal mode fires a 256 step mid-frame.
     - serious
     - Every fast-mode DCOC_VALID rise loads 512 and a step of 256; the register saturates in every branch; the normal fast branch starts at CONS and doubles after every two windows on one side, up to 64 (two windows, so that with no tone the code does not hunt).
     - Controller bench: back-to-back calibrations, held code 1000 pushed up, normal re-enable at +3 mV, short second pulse. Passes: the controller testbench runs every listed case with no failed check.
   * - DR-3
     - Calibrating at a low AGC gain nulls the comparator offset at that gain, which shows up times the gain ratio at 38 dB.
     - serious
     - The taps are forced to 38 dB from DCOC_VALID rising until DCOC_DONE.
     - Controller bench case with GAIN at 0, and a transistor calibration with GAIN = 7 read at 38 dB (``make cal-gain7``). Passes: the testbench case holds, and the calibration at tt with GAIN = 7 read at 38 dB left 5.3 mV (-20 mV) and 0.6 mV (+20 mV) on the schematic.
   * - DR-4
     - The feedback-path capacitor left in at 32 dB and the tap switch resistance cut the 38 dB bandwidth to 0.99 MHz on paper at slow_cold.
     - margin
     - Feedback capacitor switched in with the 0, 8 and 16 dB taps only, op-amp GBW floor of 80 MHz at slow_cold.
     - Gain bench (1.2 MHz or more at slow_cold) and stability bench (60 deg or more at 0 dB). Passes: 4.67 to 4.71 MHz extracted and 2.95 to 3.03 MHz on the schematic (the rise on the extraction comes from coupling between the string bars); stage margins 63.7 deg or more at the corners and 60.9 deg at fast_hot -40 C.
   * - DR-5
     - A normal-mode window of 64 clocks reads the phase of a 200 kHz tone, so the code wanders.
     - stretch row
     - Normal window of 100 clocks, a whole tone period; the tracking row is expected unmet at the normal thresholds.
     - Real-number model, not built yet (pending). Open: the model is not built.
   * - DR-6
     - A 250 ohm unit rounds some coarse ratios by up to 1 % (0.09 dB).
     - minor
     - The gain-error budget carries 0.10 dB for rounding.
     - Gain bench at tt against the 0.25 dB budget. Passes: worst error 0.096 dB at tt (schematic), within the 0.25 dB budget.
   * - DR-7
     - CI time had no room at an unmeasured 10 min per calibration run.
     - serious
     - One calibration run budgeted at 6 min on one core, timed at slow_cold; short benches for faults.
     - Measured time of one cal run, and the CI wall time printed at the end of ``.ci/run``. A clock gate that clocks the comparator only on counted edges cut a run to about a fifth, and the wait for the DAC gate line added 7 us of cheap transient. One run now takes 354 to 381 s with the extracted stage on a busy machine, near the 6 min budget (pending list).
   * - DR-8
     - DAC and load gate lines decoupled to AVSS leave the supply rejection near 16 dB while the DAC cancels 20 mV.
     - serious
     - DAC gate and cascode lines and load gate lines referenced and decoupled to AVDD; the psrr bench also trims against 20 mV of each sign.
     - psrr bench, 48 dB or more at all three trims, and the 20-sample row on the extracted stage. Passes: 59.3 dB at tt with nominal devices and 57.4 dB in the worst of 20 samples, so the 55 dB stretch row is met too; 50.0 dB at slow_cold 85 C (hand run).
   * - DR-9
     - A 1.0 uA DAC unit leaves only 23.4 mV of full scale where rsil is low and cold.
     - margin
     - Unit of 1.1 uA.
     - dac bench at the passives crossing, run once outside CI. Passes: a hand run of the dac bench with slow MOS at 1.14 V, rsil and MIM at their low corner and -40 C gave 26.2 mV of full scale and a least carry DNL of -0.034 LSB (schematic).
   * - DR-10
     - The residual budget left out the last step's DNL and the tail of the first 256 step.
     - margin
     - Budget carries (1 + DNL) LSB; S chosen from the step response at slow_cold.
     - cal bench prints the code after each step; residual rows at every corner and sample. Passes: every corner, five mismatch samples at tt and the crossings stay within 6 mV and 12.6 us; the noise is counted in DR-13.
   * - DR-11
     - S chosen at one corner from a small-signal argument; the recovery from a clipped output after the first 256-LSB step is measured nowhere, and a search 2 LSB short of that step can end 3 LSB off.
     - serious
     - S from the large-step response at every corner and the crossing, at the slowest; runs 2 LSB short of the 256-LSB step at that corner, and one 2 LSB short of the 128-LSB step.
     - Step bench and rows ``calibration_hot_high_rsil_residual``, ``_time`` and ``_short_residual`` at slow_cold 85 C. S = 24 from the slowest recovery on the first circuit. The larger DAC units then gave the first step a 1 us tail through the DAC reference sink on VBN, and an offset one LSB beyond the step ended two codes off with 18.0 mV. With the sink filtered on its own the crossing leaves 0.49 LSB after 24 clocks (28 clocks to half an LSB, pending list), and the run one LSB beyond the step ends at code 769 with 3.24 mV. The case 2 LSB short of the 128-LSB step ended at code 385 with 3.07 mV before the LSB bias change. The CI run gives the rows.
   * - DR-12
     - An early fall restores a stale code after normal mode has tracked a drift, and the quoted gap left out the settling after the last step.
     - serious
     - The register is copied on every fast-mode rise and an early fall restores that copy; a fall in normal mode only holds; the gap is 10 S + 18 W cycles.
     - Controller testbench cases "completed search and drift" and "fast gaps cut short". Passes: 473 checks, none failed.
   * - DR-13
     - The residual budget at high rsil and 85 C does not close once the correlated decision noise is counted.
     - serious
     - Budget with the noise at the corners and the crossing; the noiseless crossing is a project row, the noise-inclusive figure stands in the pending list.
     - decision_noise bench and the residual budget notes. Open: 11.9 to 14.4 mV at the corners and 16.3 mV at the crossing with the defaults, 15.0 mV with WINDOW = 8 (estimate, not run).
   * - DR-14
     - LVS cannot match a schematic that carries wire-load estimates or leaves the dummies out.
     - moderate
     - Estimates of the drawn stage in a subcircuit of their own beside the bare cell; dummies as instances; string ends as ports so the loop is broken outside the cell.
     - Sign-off of the coarse stage (DRC, LVS, extraction and its gain rows). Passes: SIGNOFF PASS, and the stability bench runs on the extracted stage.
   * - DR-15
     - A supply ramp at 0 dB with calibration idle can leave both op-amps with their outputs at 0 V, the input pair off and the first stage pulled to AVDD.
     - serious
     - Start-up devices pull the first-stage outputs down while both op-amp outputs sit near AVSS.
     - Row ``startup_common_mode`` at every corner. Already handled when the case was raised. Passes: 13.6 to 47.7 mV at the corners and 12.1 to 58.5 mV at the crossings (hand runs), against 100 mV.
   * - DR-16
     - A gap that ends before DCOC_DONE leaves a half-searched code and the gain forced to 38 dB for the whole frame.
     - serious
     - An early fall releases GAIN and restores the saved code on the edge that sees it; the minimum calibration time is given with the timing.
     - Controller testbench case "fast gaps cut short" (a fall after each step). Fixed. Passes: code, taps, DONE and COMP_EN right on the edge of the fall and 50 clocks later.
   * - DR-17
     - Calibration runs only at +-20 mV cannot show the settling error that turns the second decision, because after the first step the tail has the same sign as the error.
     - serious
     - Runs of both signs 2 LSB short of the 256-LSB step at the slowest corner, and S chosen from them.
     - Same rows and runs as DR-11. Fixed: the runs of both signs found the first-step tail, which the DAC sink's own filter cut from 1.24 to 0.49 LSB; the narrow margin is in the pending list.
   * - DR-18
     - The residual budget exceeds 15 mV with high rsil at 85 C, which the corners leave out, and it omits noise.
     - serious
     - Budget at that crossing with 3 sigma noise; larger MSB units, a lower comparator offset and longer last windows.
     - Same as DR-13. Still open and in the pending list, with 16.3 mV as the best figure.
   * - DR-19
     - With no tone at the comparator every normal-mode window is decisive, and a step that doubles on every window beyond one fast threshold overshoots into a limit cycle: with CONS = 2 the model hunts 7 LSB either side of the trip point (43 mV at 38 dB).
     - serious
     - The normal-mode step doubles only after two windows on one side at the same step, and restarts at CONS on a reversal or a hold, so the swing shrinks at every crossing. Fast mode is unchanged.
     - Controller testbench around the model: starts from -64 to +64 LSB with no tone at CONS 1, 2 and 4 end in a back-and-forth of CONS, and the 21 LSB drift case settles within 7 windows. Fixed. Passes: 551 checks, no failure; the model's tracking and calibration figures are unchanged.
   * - DR-29
     - CI takes too long: the clean-clone run of commit bee5574 took 81 min on 8 cores with about 540 min of run times, which on the 2-core size set for these machines would be over four hours. A calibration run spent about 80 % of its time evaluating devices, and the extraction held every finger and resistor segment as a device of its own.
     - moderate
     - The project's own extraction merges fingers and bar pieces (309 MOS, 226 rsil and 2,538 capacitors down to 85, 77 and 1,955, capacitance kept); the cal deck runs at reltol 1e-3 with a 100 ns step limit and stops its clock after the gap; the model bench simulates only what each run reads; the dac bench reads the 22 distinct carries and both ends (46 codes for 256); the psrr bench trims from the null in 8 solves for 18; the stability and gain benches start from a solved operating point; the faults run on short benches; the crossing calibrations start first among the project's rows.
     - Clean-clone CI of commit 557a237: 1621 s, 178 min of run times (cal 63, model 32, psrr 20, comparator 17, dac 15, faults 11, the rest 20), both configurations SIGNOFF PASS. One tt +20 mV calibration on a quiet machine took 588 s of analysis on Magic's netlist with the former deck and 174 s on the merged one with the new deck, same code (253), residual 3.3701 against 3.3727 mV. Fixed; the run times per bench are in the bench run-time notes.

