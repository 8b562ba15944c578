#!/usr/bin/env python3
"""Residual, settling time and supply current of one cal bench run."""

import os
import sys

import numpy as np

BAND_V = 0.015
RESIDUAL_WINDOW_S = 1e-6
CODE_DELAY_S = 20e-9
COLUMNS = ["time", "vdiff", "iavdd", "v(dcoc_valid)", "v(done)", "v(comp_en)", "v(c32)", "v(f6)"] + [
    f"v(code{k})" for k in range(10)
]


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
    data = {name: table[:, header.index(name)] for name in COLUMNS}
    if np.any(np.diff(data["time"]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: non-finite values")
    return data


def mean_over(time, value, start, stop):
    """Time-weighted mean of a sampled waveform between start and stop."""
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, value)
    return np.trapezoid(samples, grid) / (stop - start)


def rising_edge(time, value, threshold, after=None):
    """First time the waveform crosses threshold upward, after a given time."""
    high = value > threshold
    for index in range(1, len(time)):
        if after is not None and time[index] <= after:
            continue
        if high[index] and not high[index - 1]:
            t0, t1 = time[index - 1], time[index]
            v0, v1 = value[index - 1], value[index]
            return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
    return None


def codes(data, threshold):
    """DAC code at every sample, from the ten code lines."""
    return sum((data[f"v(code{k})"] > threshold).astype(int) << k for k in range(10))


def measure(data):
    time = data["time"]
    level = np.max(data["v(dcoc_valid)"])
    if level < 0.5:
        raise MeasureError("DCOC_VALID never rose")
    threshold = level / 2

    t_enable = rising_edge(time, data["v(dcoc_valid)"], threshold)
    if t_enable is None:
        raise MeasureError("no DCOC_VALID rise")
    t_done = rising_edge(time, data["v(done)"], threshold, after=t_enable)
    if t_done is None:
        raise MeasureError("DCOC_DONE never rose after the enable")
    code = codes(data, threshold)
    done_index = np.searchsorted(time, t_done + CODE_DELAY_S)
    if done_index >= len(time):
        raise MeasureError("run ends at DCOC_DONE")
    final_code = int(code[done_index])

    # residual at 38 dB with the code that the search left, at the end of the run
    t_end = time[-1]
    start = t_end - RESIDUAL_WINDOW_S
    if start <= t_done:
        raise MeasureError("run ends less than 1 us after DCOC_DONE")
    window = time >= start
    for name in ("v(c32)", "v(f6)"):
        if np.any(data[name][window] < threshold):
            raise MeasureError(f"{name} not high over the residual window")
    for name in ("v(dcoc_valid)", "v(comp_en)"):
        if np.any(data[name][window] > threshold):
            raise MeasureError(f"{name} not low over the residual window")
    moved = np.nonzero(window & (code != final_code))[0]
    if len(moved):
        raise MeasureError(f"code {code[moved[0]]} at {time[moved[0]] * 1e6:.3f} us in the residual window, "
                           f"not the {final_code} left at DCOC_DONE")
    residual = abs(mean_over(time, data["vdiff"], start, t_end))

    # last exit from the band after the enable
    outside = (np.abs(data["vdiff"]) > BAND_V) & (time >= t_enable)
    if outside[-1]:
        settle = None
    elif not np.any(outside):
        settle = 0.0
    else:
        last = np.nonzero(outside)[0][-1]
        t0, t1 = time[last], time[last + 1]
        v0, v1 = abs(data["vdiff"][last]), abs(data["vdiff"][last + 1])
        settle = t0 + (v0 - BAND_V) * (t1 - t0) / (v0 - v1) - t_enable

    idd = mean_over(time, data["iavdd"], t_enable, t_done)
    enabled = mean_over(time, (data["v(comp_en)"] > threshold).astype(float), t_enable, t_done) * (t_done - t_enable)

    steps = []
    previous = code[np.searchsorted(time, t_enable)]
    for index in np.nonzero((time > t_enable) & (time <= t_done + 100e-9))[0]:
        if code[index] != previous:
            steps.append((time[index], int(code[index])))
            previous = code[index]

    return {
        "t_enable": t_enable,
        "t_done": t_done,
        "residual_mv": residual * 1e3,
        "settle_us": None if settle is None else settle * 1e6,
        "idd_ma": idd * 1e3,
        "enabled_s": enabled,
        "steps": steps,
        "final_code": final_code,
    }


def main(argv):
    directory = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(directory, "cal.dat")
    try:
        result = measure(load(path))
    except MeasureError as error:
        print(f"cal_measure: {error}", file=sys.stderr)
        return 1

    for number, (when, code) in enumerate(result["steps"], start=1):
        print(f"cal step {number}: code {code} at {when * 1e6:.3f} us")
    print(f"cal final code {result['final_code']}, DCOC_DONE {(result['t_done'] - result['t_enable']) * 1e6:.3f} us after enable")
    print(f"cal comparator enabled for {result['enabled_s'] * 1e6:.3f} us of the search")
    print(f"residual_mv = {result['residual_mv']:.4f}")
    print(f"idd_ma = {result['idd_ma']:.4f}")
    if result["settle_us"] is None:
        print("cal_measure: output outside the 15 mV band at the end of the run", file=sys.stderr)
        return 1
    print(f"settle_us = {result['settle_us']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
