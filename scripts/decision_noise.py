#!/usr/bin/env python3
"""Noise at the end of a calibration window, from the chain's output noise spectrum.

The comparator takes one decision a clock period, and the controller counts the ones
over a window. Close to the trip point each decision is the sign of the output noise
sample, and samples one period apart are correlated through the chain's bandwidth.
For jointly Gaussian samples the sign covariance is asin(rho)/(2 pi), so the count of
N decisions has a variance of sum_ij asin(rho_ij)/(2 pi). Its slope against an offset
v is N/(sigma sqrt(2 pi)), which refers that variance back to the output as

    sigma_window = sigma * sqrt(sum_ij asin(rho_ij)) / N.

Uncorrelated samples give sigma sqrt(pi/2) / sqrt(N), fully correlated ones sigma sqrt(pi/2).
"""

import math
import os
import sys

import numpy as np

PERIOD_S = 50e-9
DECISIONS = 16
LOW_HZ = 10e3
GRID_POINTS = 400001


class MeasureError(Exception):
    pass


def load(path):
    """Frequency and output noise density (V/rtHz) from an ngspice wrdata file."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected frequency and density")
            try:
                frequency, density = (float(field) for field in fields)
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}")
            rows.append((frequency, density))
    if len(rows) < 10:
        raise MeasureError(f"{path}: fewer than ten points")
    table = np.array(rows)
    if not np.all(np.isfinite(table)) or np.any(table[:, 1] < 0):
        raise MeasureError(f"{path}: non-finite or negative density")
    if np.any(np.diff(table[:, 0]) <= 0) or table[0, 0] <= 0:
        raise MeasureError(f"{path}: frequency does not rise from above zero")
    return table[:, 0], table[:, 1]


def window_noise(frequency, density, period=PERIOD_S, decisions=DECISIONS, low=LOW_HZ):
    """Output sigma, decision correlations and the noise referred to one window's count."""
    if low < frequency[0] or frequency[-1] <= low:
        raise MeasureError(f"spectrum from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not cover {low:.3g} Hz")

    # power density on a fine linear grid, interpolated in log-log
    grid = np.linspace(low, frequency[-1], GRID_POINTS)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-30) ** 2)))

    lags = np.arange(decisions) * period
    correlation = np.array([np.trapezoid(power * np.cos(2 * math.pi * grid * lag), grid) for lag in lags])
    if correlation[0] <= 0:
        raise MeasureError("no noise power in the spectrum")
    sigma = math.sqrt(correlation[0])
    rho = np.clip(correlation / correlation[0], -1.0, 1.0)

    total = decisions * math.pi / 2
    for k in range(1, decisions):
        total += 2 * (decisions - k) * math.asin(rho[k])
    return {
        "sigma": sigma,
        "rho": rho,
        "window": sigma * math.sqrt(total) / decisions,
    }


def main(argv):
    directory = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(directory, "decision_noise.dat")
    try:
        result = window_noise(*load(path))
    except MeasureError as error:
        print(f"decision_noise: {error}", file=sys.stderr)
        return 1
    rho = " ".join(f"{value:.3f}" for value in result["rho"][:6])
    print(f"decision correlation at 0 to 5 periods: {rho}")
    print(f"output_sigma_mv = {result['sigma'] * 1e3:.4f}")
    print(f"window_sigma_mv = {result['window'] * 1e3:.4f}")
    print(f"window_3sigma_mv = {3 * result['window'] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
