#!/usr/bin/env python3
"""Recovery of the chain output after the first step of a search, from a step bench run."""

import os
import sys

import numpy as np

AVERAGE_S = 0.5e-6
DRIFT_S = 0.1e-6
MAX_DRIFT_LSB = 0.1
CLOCK_S = 50e-9
COLUMNS = ["time", "vdiff", "v(mark)"]


class MeasureError(Exception):
    pass


def load(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}")
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing columns {', '.join(missing)}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: non-finite values")
    data = {name: table[:, header.index(name)] for name in COLUMNS}
    if np.any(np.diff(data["time"]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return data


def crossing(time, value, level):
    """First upward crossing of level, interpolated."""
    above = value > level
    index = np.nonzero(above[1:] & ~above[:-1])[0]
    if not len(index):
        return None
    i = index[0]
    return time[i] + (level - value[i]) * (time[i + 1] - time[i]) / (value[i + 1] - value[i])


def mean_over(time, value, start, stop):
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return np.trapezoid(np.interp(grid, time, value), grid) / (stop - start)


def measure(data):
    time, vdiff = data["time"], data["vdiff"]
    t_step = crossing(time, data["v(mark)"], 0.5)
    t_lsb = crossing(time, data["v(mark)"], 1.5)
    if t_step is None or t_lsb is None:
        raise MeasureError("step marker does not show both steps")
    if t_step - AVERAGE_S < time[0] or t_lsb - t_step < 2 * AVERAGE_S or time[-1] - t_lsb < 2 * AVERAGE_S:
        raise MeasureError("too little time around the steps to average")

    before = mean_over(time, vdiff, t_step - AVERAGE_S, t_step)
    final = mean_over(time, vdiff, t_lsb - AVERAGE_S, t_lsb)
    after = mean_over(time, vdiff, time[-1] - AVERAGE_S, time[-1])
    lsb = abs(after - final)
    if lsb < 1e-4:
        raise MeasureError(f"one-LSB step moved the output by only {lsb * 1e3:.3f} mV")

    # the final value must be flat, or the band below would be drawn round a moving output
    drift = mean_over(time, vdiff, t_lsb - DRIFT_S, t_lsb) - mean_over(time, vdiff, t_lsb - AVERAGE_S,
                                                                         t_lsb - AVERAGE_S + DRIFT_S)
    if abs(drift) > MAX_DRIFT_LSB * lsb:
        raise MeasureError(f"output still moving by {drift / lsb:.2f} LSB before the one-LSB step")

    # last exit from half an LSB around the final value, between the two steps
    span = (time >= t_step) & (time <= t_lsb)
    outside = span & (np.abs(vdiff - final) > lsb / 2)
    if not np.any(outside):
        recovery = 0.0
    else:
        last = np.nonzero(outside)[0][-1]
        if last + 1 >= len(time) or time[last + 1] > t_lsb - AVERAGE_S:
            raise MeasureError("output still outside half an LSB when the final value is read")
        e0 = abs(vdiff[last] - final) - lsb / 2
        e1 = abs(vdiff[last + 1] - final) - lsb / 2
        t0, t1 = time[last], time[last + 1]
        recovery = t0 + e0 * (t1 - t0) / (e0 - e1) - t_step

    # error left at each whole clock after the step, in LSB
    clocks = np.arange(1, int((t_lsb - AVERAGE_S - t_step) / CLOCK_S) + 1)
    tail = np.abs(np.interp(t_step + clocks * CLOCK_S, time, vdiff) - final) / lsb

    return {
        "before_mv": before * 1e3,
        "final_mv": final * 1e3,
        "lsb_mv": lsb * 1e3,
        "final_lsb": final / lsb,
        "recovery_us": recovery * 1e6,
        "recovery_clocks": int(np.ceil(recovery / CLOCK_S - 1e-9)),
        "tail_lsb": dict(zip(clocks.tolist(), tail.tolist())),
    }


def main(argv):
    directory = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(directory, "step.dat")
    try:
        result = measure(load(path))
    except MeasureError as error:
        print(f"step_measure: {error}", file=sys.stderr)
        return 1

    for clocks in (8, 12, 16, 20, 24):
        if clocks in result["tail_lsb"]:
            print(f"step error after {clocks} clocks: {result['tail_lsb'][clocks]:.3f} LSB")
    print(f"output before the step {result['before_mv']:.1f} mV, after it {result['final_mv']:.2f} mV "
          f"({result['final_lsb']:+.2f} LSB)")
    print(f"lsb_out_mv = {result['lsb_mv']:.4f}")
    print(f"recovery_us = {result['recovery_us']:.4f}")
    print(f"recovery_clocks = {result['recovery_clocks']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
