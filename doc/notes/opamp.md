# Op-amp

Both gain stages use the same fully differential two-stage Miller op-amp (spice/opamp.spice). The first stage is an NMOS pair with NMOS and PMOS cascodes under PMOS loads, and the second stage is a PMOS common source on each side against a fixed NMOS sink. Compensation is a 0.79 pF cap_cmim with an rsil nulling resistor on each side. The cell is split into `opamp_core` and `opamp_cmfb` so that the stability bench can break the CMFB line between them.

| Device | Size (W/L, um) | Current at tt | Note |
|---|---|---|---|
| tail (xtail) | 32/1, 8 VBN fingers | 76 uA | |
| pair (xinp, xinn) | 40/1.5 | 38 uA each | 60 um2 for offset and flicker noise |
| NMOS cascodes (xcnp, xcnn) | 80/1, 16 fingers | 38 uA | |
| PMOS cascodes (xcpp, xcpn) | 96/0.3, 24 fingers | 38 uA | |
| fixed loads (xlbp, xlbn) | 16/1, one VBP finger | 11 uA | |
| CMFB loads (xlcp, xlcn) | 24/0.5, 3 fingers | 27 uA | |
| second stage (xop, xon) | 108/0.5, 24 fingers | 265 uA each | |
| sinks (xsp, xsn) | 96/1, 24 VBN fingers | 265 uA each | |
| Cc, Rz | 0.79 pF, 2.6 kohm | | |

The VBP reference finger in the bias block is 16/1 um, so every VBP mirror (the fixed loads, the NMOS cascode replica and the comparator's PMOS tail) uses 16 um per 10 uA. The half density lowers the vdsat of the fixed loads, which set the load headroom at fast_hot.

## Cascode bias

The supply leaves little room for the five devices of the first stage. At fast_hot the tail sits 0.35 V above AVSS (VCM less the pair's low vgs), and the pair, both cascodes and the loads share the other 0.91 V with vdsat of 0.14 to 0.18 V each. Each node in the stack therefore has to move with the corner by the right amount, not just sit at the right value at tt.

Both cascode gates come from a replica of the cascode at its own current density, stacked on an rsil drop. For the NMOS cascode, `rep` copies the tail voltage (xbcf runs at the pair's density from VCM), and VCASN sits one replica vgs (xbcd) and 11 uA times 18 kohm (xrbn) above it. The replica vgs cancels the cascode's vgs, so the pair gets the IR drop (0.21 V at tt) plus a small density term. For the PMOS cascode, VCASP sits one replica vsg (xbcp) below `pcas`, which is 10 uA times 21.6 kohm (xrbp) below AVDD, so the loads get the IR drop. The drops follow the reference current and rsil, which rise from slow_cold to fast_hot by about 30 %, close to the rise of the vdsat they have to cover.

The node between the cascodes (ap, an) is set by the second stage's vsg. The sum of the PMOS cascode and load margins is that vsg less both vdsat, and the sum of the pair and NMOS cascode margins is ap less the tail voltage and both vdsat. The second-stage device (108/0.5 um with 24 sink fingers) makes both sums about 0.13 V at fast_hot. The pair gets the larger share of its sum, because a load mismatch moves the input common mode (see below) and lifts the tail into the pair's headroom.

## Common-mode feedback

The output common mode is sensed by two 50 kohm rsil resistors with 0.2 pF across each. A degenerated NMOS pair (15 kohm between the sources) compares the midpoint with VCM and drives the gates of three of the four load fingers on each side through a diode (CMC), which mirrors 1:1.58 into the loads. The first-stage common mode then sets the second-stage current against the fixed sinks, so one loop sets both common modes.

The CMFB loads are short (24/0.5 um) to keep the capacitance on CMC small. With the loads at 48/1 um the CMFB margins fell to 44.9 and 42.6 deg at fast_hot. The short loads cost flicker noise: the input noise at 38 dB rose from 19.7 to 22.7 uV at tt, against the 35 uV limit.

The DC gain of this loop is only about 15 dB, because at 0 dB half of the output common mode returns to the input pair through the feedback strings, and the tail, which sits 60 mV above its vdsat at slow_cold, then changes its current. A 10 mV delvto on a CMFB load (a 4 uA error) moves the output common mode by 30 to 40 mV and the tail up by 12 to 18 mV. The 15 kohm degeneration (25 kohm before) cut that by about a fifth and raised the CMFB crossover from 8 to 10 MHz.

## Start-up

At slow_cold the amplifier has a second stable state with both outputs at AVSS. The inputs then sit near 0.3 V through the feedback string, the pair is off, the VBP loads pull both first-stage outputs (ap, an) to AVDD and the second stage stays off. A detector in `opamp_core` breaks this state. A weak PMOS (0.5/20 um, about 0.5 uA) pulls node `start` up, two NMOS with their gates on OUTP and OUTN pull it down, and two 1/1 um NMOS on ap and an sink far more than the 10 uA load while `start` is high. In normal operation `start` sits at 0.5 mV and the pull-downs are off.

## Wire estimates

The op-amp's own route estimates (summing nodes 40 um, outputs 100 um, VCM 60 um, VBN 120 um, VBP 60 um, at 0.1 fF per um) are in `opamp_wires`, on the op-amp's port nets. The fine stage and the opamp_op bench place it beside each op-amp. It is kept out of `opamp`, `opamp_core` and `opamp_cmfb`, because the op-amp is drawn inside the coarse stage and LVS counts every capacitor card.

## Results

Schematic, `signoff sim signoff/cahpga.toml BENCH --corner C --samples 0` on the committed cells. The opamp_op bench builds the coarse op-amp from `opamp_core`, `opamp_cmfb`, `coarse_network` at 0 dB, the fine stage as its load, the bias block and the DAC at midscale, so it does not depend on the coarse stage's hierarchy. The stability bench does not place `opamp_wires` or the route estimates of pga_core.

| Figure | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| opamp_op.least_margin_mv (10 mV load delvto) | 58.2 | 60.7 | 61.6 | 50 min |
| opamp_op.unsaturated | 0 | 0 | 0 | 0 max |
| opamp_op.cm1_shift_mv | 2.11 | 2.11 | 2.05 | 50 max |
| stability.pm_coarse_deg | 84.7 | 82.3 | 79.4 | 60 min |
| stability.pm_fine_deg | 74.1 | 80.5 | 66.9 | 60 min |
| stability.pm_cmfb_coarse_deg | 55.8 | 56.7 | 54.3 | 45 min |
| stability.pm_cmfb_fine_deg | 53.1 | 53.6 | 51.0 | 45 min |
| gain.error_db | 0.096 | 0.102 | 0.250 | 0.5 max |
| startup.cm_error_mv | 33.8 | 13.5 | 47.5 | 100 max |
| noise.vn_in_uv (.noise estimate) | 22.7 | 21.5 | 24.9 | 35 max |

The margin is the least |vds| - |vdsat| over both delvto cases (on a fixed load, then on a CMFB load) and over every op-amp and CMFB device except the start-up devices. The least margins per corner are on the NMOS cascode at tt (58 mV), on the tail, the pair and a fixed load at slow_cold (61 mV), and on the NMOS cascode at fast_hot (62 mV, with the PMOS cascode at 63 mV).

With the op-amp wire estimates and the MIDP, MIDN, VOUTP and VOUTN route estimates added to a copy of the stability bench, the fine stage had 66.6 deg at fast_hot, 73.9 at tt and 80.2 at slow_cold.

## Open points

The gain error at fast_hot is no longer from headroom. It grows with gain (-0.19 dB at 32 dB) and comes from the loop gain at 100 kHz: the loaded DC gain is about 72 dB at fast_hot, set on the first stage by the NMOS side (the cascode's gm times ro is only 17 at its 60 mV margin) and on the second stage by the sinks' ro (10 kohm). A cascoded sink would cost output swing.

## Design notes

- At fast_hot the PMOS cascodes were in triode (margin -55 to -66 mV) and the NMOS cascodes had under 50 mV. Their gates came from a bare PMOS diode and from a diode above the tail copy. Both diodes ran in strong inversion, so the load vsd grew by 0.08 V from slow_cold to fast_hot and the pair's vds by 0.1 V, while the second stage's vsg fell by 0.14 V. The replica-and-IR bias above fixed it.
- The first opamp_op deck set coarse=0 and fine=0 ahead of the fixture, whose own .param line then won, so it ran at 38 dB. Its shift figure (9 mV) was the 38 dB one. The bench now builds the op-amp at 0 dB from its parts.
- A 2 um tail at the same W/L as the VBN finger carried 1.25 to 1.5 times the current because of the lower threshold of the long device, and the ratio changed with the corner, which moved the output common mode by 70 to 170 mV. The tail stays at the VBN finger's 1 um.
- With the comparator's preamp pairs at 2.3 times their area, the fine stage's load grew by about 0.2 pF a side and its margin at fast_hot fell from 64.3 to 61.7 deg (61.3 deg with the wire estimates). The nulling resistor went from 1.8 to 2.6 kohm, which moves the zero from about 140 to 90 MHz.
- The second stage went from 20 to 24 sink fingers, which adds about 80 uA to the 0.59 mA that the op-amp drew with its CMFB at tt before. The plan allows 0.8 mA. The new total was not measured on its own.
