#!/usr/bin/env python3
"""Full scale and carry DNL of the offset DAC from the dac bench's operating points."""

import math
import os
import sys

CODES = 1024
SEGMENT = 8
UNIT = 64
# Every distinct segment carry: the fifteen MSB carries, each a unit against the sixteenth
# unit's tree, and the seven middle carries, each a middle part against the LSB parts, read
# with T0 to T7 high. A log with more carries has every one of them evaluated too.
MIDDLE_STATE = CODES // 2
CARRIES = [UNIT * k for k in range(1, CODES // UNIT)] + \
    [MIDDLE_STATE + SEGMENT * k for k in range(1, UNIT // SEGMENT)]
NEEDED = {0, CODES - 1} | {code for carry in CARRIES for code in (carry - 1, carry)}


class MeasureError(Exception):
    pass


def parse(lines):
    gain = None
    points = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0] not in ("dacgain", "dacpoint"):
            continue
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise MeasureError(f"line {number}: not a number in {line.strip()!r}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"line {number}: non-finite value")
        if fields[0] == "dacgain":
            if len(values) != 3 or values[0] <= 0:
                raise MeasureError(f"line {number}: dacgain needs a step and two outputs")
            if gain is not None:
                raise MeasureError(f"line {number}: second dacgain line")
            step, plus, minus = values
            gain = (plus - minus) / step
        else:
            if len(values) != 2 or values[0] != int(values[0]) or not 0 <= values[0] < CODES:
                raise MeasureError(f"line {number}: dacpoint needs a code and an output")
            points[int(values[0])] = values[1]
    if gain is None:
        raise MeasureError("no dacgain line")
    if gain <= 0:
        raise MeasureError(f"chain gain {gain:.4g} is not positive")
    missing = sorted(NEEDED - points.keys())
    if missing:
        raise MeasureError(f"{len(missing)} codes missing, first {missing[0]}")
    return gain, points


def measure(gain, points):
    """Input-referred full scales and the least DNL over the segment carries that were read."""
    span = points[CODES - 1] - points[0]
    if span <= 0:
        raise MeasureError("output falls with the code, the DAC polarity is reversed")
    lsb = span / (CODES - 1)
    middle = (points[CODES // 2 - 1] + points[CODES // 2]) / 2
    positive = (points[CODES - 1] - middle) / gain
    negative = (middle - points[0]) / gain
    carries = {}
    for k in range(1, CODES // SEGMENT):
        code = SEGMENT * k
        if code in points and code - 1 in points:
            carries[code] = (points[code] - points[code - 1]) / lsb - 1
    worst = min(carries, key=carries.get)
    return {
        "gain": gain,
        "lsb_in_uv": lsb / gain * 1e6,
        "positive_mv": positive * 1e3,
        "negative_mv": negative * 1e3,
        "full_scale_mv": min(positive, negative) * 1e3,
        "dnl_carry_min_lsb": carries[worst],
        "worst_carry": worst,
        "carries": carries,
    }


def main(argv):
    directory = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(directory, "run.log")
    try:
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: no such file")
        with open(path) as handle:
            result = measure(*parse(handle))
    except MeasureError as error:
        print(f"dac_measure: {error}", file=sys.stderr)
        return 1

    msb_carries = {c: v for c, v in result["carries"].items() if c % UNIT == 0}
    worst_msb = min(msb_carries, key=msb_carries.get)
    print(f"dac chain gain at 0 dB {result['gain']:.5f}, input LSB {result['lsb_in_uv']:.2f} uV")
    print(f"dac full scale +{result['positive_mv']:.3f} mV, -{result['negative_mv']:.3f} mV (input)")
    print(f"dac worst carry {result['worst_carry']}, worst MSB carry {worst_msb} at {msb_carries[worst_msb]:.4f} LSB")
    print(f"full_scale_mv = {result['full_scale_mv']:.4f}")
    print(f"dnl_carry_min_lsb = {result['dnl_carry_min_lsb']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
