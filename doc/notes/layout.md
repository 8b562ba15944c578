# Coarse stage layout

The coarse stage (op-amp, CMFB, both strings, tap switches and their drivers, the switched feedback, Miller and CMFB capacitors) is drawn by `layout/coarse_stage.py`, a klayout.db script that places the kit's PCells one at a time and draws every wire itself. `make layout` runs it with `$PYTHON_EXE` and writes `build/gds/coarse_stage.gds`. `layout/plot_layout.py` draws the picture below from that file.

![coarse stage](../coarse_stage_layout.png)

## Floorplan

The cell is 357 um by 189 um (67 600 um2 in signoff's figure). From left to right it holds the op-amp with its compensation, the switch column, and the strings.

| Region | Place | Contents |
|---|---|---|
| op-amp | left, x -5 to 97 um, y 7 to 96 um | seven device rows in a p-tap ladder (NMOS) and an n-well ladder (PMOS) |
| compensation | above the op-amp | Miller capacitors on the outer edges, nulling resistors beside them, CMFB sense capacitors in the middle |
| switch column | x 100 to 126 um, y -3 to 72 um | gate lines, summing-node spines, one row per switch (PMOS in an AVDD well, NMOS in a substrate ring), tap-line channel |
| strings | x 127 to 352 um, y -2 to 85 um | 70 horizontal rsil bars, P and N alternating, with the two string columns on the left |
| drivers | under the strings, x 129 to 171 um, y -30 to -3 um | 14 columns of NMOS and DVDD-well PMOS, trunks under them |
| feedback capacitors switched in at 0, 8 and 16 dB | above the left end of the strings | 14 um cmim each, next to the string ends |
| CMFB resistors | above the strings, x 172 to 340 um, y 87 to 153 um | sense resistors on both sides of the degeneration resistor |

The wiring keeps one job per layer. M1 stays inside devices, M2 carries device straps and the string returns, M3 runs vertically (risers, buses, string columns, gate lines of the switches), M4 runs horizontally (trunks and long lines), and M5 and TopMetal1 only reach the capacitor plates.

In the op-amp every device row reaches the M4 trunks in the bands directly above and below it. A net that appears in two bands is joined by an M3 bus in a channel on the symmetry axis, which no device crosses, and the outputs run on M3 along the outer edges. That rule is what lets the rows be placed without a router: two risers can only collide inside one band, and the trunks of a band are ordered so that nets fed from above sit above nets fed from below.

## Matching

| Part | Drawn as |
|---|---|
| input pair | four finger groups of 2 x 5/1.5 um per device, ABBA in the lower row and BAAB in the upper row, one dummy finger at each end of both rows; the upper row is flipped so the drains of both rows meet in one band |
| NMOS and PMOS cascodes, loads | mirrored about the axis, same orientation on both halves |
| CMFB pair and its loads | common centroid ABBA, the pair in the cascode row and the loads in the load row that they drive |
| second stage, Miller capacitors, nulling resistors | mirrored, P side on the left, outputs on the outer edges |
| strings | P and N bars alternate row by row (PNPN), each P bar beside the N bar of the same length, every bar carrying its current from left to right; one dummy bar at the bottom and one at the top |
| tap switches | a column beside the op-amp inputs, both sides of one tap in adjacent rows |
| wells | one substrate net (AVSS) for every NMOS, the op-amp PMOS and the switch PMOS in AVDD wells, the driver PMOS in a DVDD well |

Because every bar conducts the same way, a link from one bar to the next runs back over the array on M2, climbs the string's column on M3 and lands on the next bar's left head in M1. The taps and the string ends therefore all leave from the left edge of the array, next to the switch column. The summing-node spines (AINP, AINN) are 1.4 um apart and their trunks are separated by a substrate strip, which brought their mutual capacitance from 34 fF to 8 fF.

## Schematic for LVS

`spice/coarse_stage.spice` describes exactly what is drawn. The netlist that LVS compares is `coarse_stage` with the op-amp subcircuit from `spice/opamp.spice`.

- Each string segment between two taps is a run of equal bars whose resistance sums to the former run of 125 ohm and 250 ohm units (R = 13.4615 ohm/um times l plus 18 ohm of heads for a 0.5 um rsil at tt). The segments are 1, 1, 3, 5, 7 and 17 bars from the input side, 147 to 221 um long, and every tap ratio is kept within 15 ppm.
- The far ends of the strings are the ports FBP and FBN, and the feedback capacitors hang from them. `pga_core` joins them to MIDP and MIDN.
- The two dummy bars are rsil devices with both ends on AVSS, and the four dummy fingers of the input pair are instances in `opamp_core`.
- The bulk of the driver NMOS is AVSS, the one substrate net. Their sources stay on DVSS.
- The wire-load estimates of this floorplan (0.1 fF per um of route) are in `coarse_stage_wires`, which only the schematic parts of the stability bench use.

The extraction splits every MOS into single fingers and every bent resistor into its PCell segments. LVS merges them again, so the CMFB sense resistors (56 segments of 65 um), the degeneration resistor (28 segments) and the nulling resistors (8 segments of 32.125 um) each compare as one device of the schematic's length.

## Results

`signoff run signoff/coarse_stage.toml -j 2` ends in SIGNOFF PASS: DRC finds no error, LVS matches, the planted fault (the t8 switches taking the other string's tap line, `tests/faults/layout_swapped_tap_lines.patch`) fails LVS, and the bandwidth row is met at all three corners on the extracted stage. The cell's area is 67 592 um2 and its wiring capacitance in the extraction is 4 695 fF.

| Net | Wiring capacitance, extracted | Estimate in `coarse_stage_wires` |
|---|---|---|
| AINP, AINN | 46, 45 fF (17 and 16 fF of it to AVSS) | 30 fF each |
| OUTP, OUTN | 68, 71 fF | 46, 53 fF |
| FBP, FBN | 32, 30 fF | 22, 20 fF |
| IDACP, IDACN | 19, 23 fF | 17 fF each |

The gain figures come from the gain bench, the extracted ones from that run and the schematic ones from `signoff sim signoff/coarse_stage.toml gain --corner C --schematic`. Both sides use the bars described above.

| Gain bench | tt | slow_cold | fast_hot |
|---|---|---|---|
| gain.error_db, schematic | 0.096 | 0.100 | 0.118 |
| gain.error_db, extracted | 0.093 | 0.098 | 0.112 |
| gain.bw_mhz, schematic | 2.95 | 3.03 | 2.97 |
| gain.bw_mhz, extracted | 4.67 | 4.71 | 4.72 |

The error at fast_hot was 0.290 dB with the old 125 ohm and 250 ohm units. The heads of an rsil (18 ohm for 0.5 um) do not follow the sheet resistance over the corners, and they made up 14 % of a 125 ohm unit against under 1 % of a bar, so the input side drifted away from the feedback side. With bars of similar length on both sides the ratio holds at every corner.

The stability bench breaks the coarse differential loop between the op-amp outputs and the string ends (FBP, FBN), outside the cell, so that margin is measured on the extracted stage. The CMC line is no port of the drawn cell, so the coarse CMFB loop is measured on a second chain built from `opamp_core`, `opamp_cmfb` and `coarse_network` with `coarse_stage_wires` beside them. Signoff drops only the `coarse_stage` subcircuit from the deck's copy of `spice/coarse_stage.spice`, so those parts stay reachable from the same file.

The stability and calibration figures come from `signoff sim signoff/cahpga.toml BENCH --corner tt --samples 0`, with `--schematic` for the schematic column and `--at vos=0.02` for the calibration. The two calibration runs ran side by side on the same loaded machine.

| Figure at tt | Schematic | Extracted |
|---|---|---|
| stability.pm_coarse_deg | 78.5 | 71.5 |
| stability.pm_fine_deg | 70.2 | 70.2 |
| stability.pm_cmfb_coarse_deg (schematic parts both times) | 50.1 | 50.1 |
| stability.pm_cmfb_fine_deg | 48.1 | 48.1 |
| cal.residual_mv, +20 mV | 0.67 | 0.72 |
| cal.settle_us | 7.03 | 7.04 |
| cal.idd_ma | 1.27 | 1.27 |
| calibration run, wall time | 395 s | 720 s |

The calibration run took 1.8 times as long on Magic's extraction of the stage, which has one device for every finger and every resistor segment. The benches now simulate the project's merged extraction, which folds them back into the schematic's devices (extraction notes).

## Extraction notes

Magic extracts the body of each rsil bar as a floating net (a node with only a 1e15 ohm resistor to ground) and couples it to the wires and bars around it. An earlier version of this note held those capacitors responsible for the rise of the 38 dB bandwidth over the schematic. On today's layout that does not hold: with every capacitor on the 226 bodies deleted the bandwidth at tt is still 4.59 MHz and the 24 dB tap still peaks by 6.10 dB (extraction notes). The bodies hide the coupling between neighbouring bars instead (design review DR-21).

## Design failures met

- The drains of the two input-pair rows landed at the same x in the band between them, which shorted dp to dn. The upper row is shifted outwards by 1 um.
- The PCell draws its source strip on the left whatever side of the axis it sits on, so mirrored pin positions put the gate and source risers of single-finger devices 0.37 um apart (M3.b). Both halves now use the same pin positions.
- Two risers of one net closer than a via pitch made a malformed Via3 (V3.a). Such risers now share one via and are bridged in M3.
- An even number of rsil segments puts both ends at the same side, which is the bottom for this PCell. The first nulling resistor was wired to its top and LVS found OUTP without its resistor end. The wiring now takes the ends from the PCell's own pin shapes.
- CMFB resistor segments at a 1.0 um pitch broke the EXTBlock spacing (EXTB.b, 0.31 um). They are at 1.2 um with 65 um segments.
- The first contact ladders placed contacts where horizontal and vertical strips cross, which merged into contact bars (CntB.a, Cnt.b). The vertical strips now run between the horizontal ones and keep their contacts 0.3 um clear of the ends.
- Neighbouring PMOS 0.6 um apart left pSD gaps under 0.31 um (pSD.b). They share one implant across the gap.
- Stacked vias and one-point trunks left M3 and M4 islands under 0.144 um2 (M3.d, M4.d). Intermediate pads are 0.4 um square and trunks are at least 0.6 um long.
- The first driver well was not tied to its trunk, and LVS reported the DVDD port open.
