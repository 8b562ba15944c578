"""Synthetic cal bench records with known answers."""

import numpy as np

from cal_measure import COLUMNS

T_ENABLE = 3e-6
T_DONE = 14e-6
T_FALL = 18e-6
T_STOP = 23e-6
VDD = 1.2


def record(offset_v=-0.004, spike_at=None, idd_ma=2.5, settle_from=8e-6, code_moves_at=None, taps_drop_at=None,
           enabled_until=T_DONE):
    time = np.linspace(0, T_STOP, 23001)
    data = {name: np.zeros_like(time) for name in COLUMNS}
    data["time"] = time
    data["v(dcoc_valid)"] = np.where((time >= T_ENABLE) & (time < T_FALL), VDD, 0.0)
    data["v(done)"] = np.where((time >= T_DONE) & (time < T_FALL), VDD, 0.0)
    # comparator enabled for the last 0.2 us of every microsecond of the search
    enabled = (time >= T_ENABLE) & (time < enabled_until) & (np.mod(time - T_ENABLE, 1e-6) >= 0.8e-6)
    data["v(comp_en)"] = np.where(enabled, VDD, 0.0)
    data["v(c32)"] = np.full_like(time, VDD)
    data["v(f6)"] = np.full_like(time, VDD)
    if taps_drop_at is not None:
        data["v(c32)"][time >= taps_drop_at] = 0.0

    # saturated until settle_from, then an exponential tail onto the offset
    tail = 0.05 * np.exp(-(time - settle_from) / 1e-6) + offset_v
    data["vdiff"] = np.where(time < settle_from, 1.0, tail)
    if spike_at is not None:
        data["vdiff"][np.abs(time - spike_at) < 5e-9] = 0.03

    # supply current higher while searching
    data["iavdd"] = np.where((time >= T_ENABLE) & (time < T_DONE), idd_ma * 1e-3, 2.0e-3)

    # code 512, then 256 at 4 us, 384 at 5 us, 320 at 6 us, and 512 again if asked
    code = np.full(time.shape, 512)
    changes = [(4e-6, 256), (5e-6, 384), (6e-6, 320)]
    if code_moves_at is not None:
        changes.append((code_moves_at, 512))
    for when, value in changes:
        code[time >= when] = value
    for k in range(10):
        data[f"v(code{k})"] = np.where((code >> k) & 1, VDD, 0.0)
    return data


def write(data, path):
    names = COLUMNS
    table = np.column_stack([data[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.9e")
