#!/usr/bin/env python3
"""Model bench: block parameters at the corner, the real-number model, and one transistor calibration."""

import fcntl
import math
import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cal_measure  # noqa: E402
from spice_deck import BenchError, ngspice, run_deck, write_spiceinit  # noqa: E402

# the model's calibration and tracking run at 38 dB, the last setting, and read no other gain
SETTING_38DB = 19
CODES = 1024
LINES = [f"t{k}" for k in range(15)] + [f"m{k}" for k in range(7)] + [f"b{k}" for k in range(3)]
# lines high in code 511, the reference state of the chain deck
HIGH_AT_511 = {f"t{k}" for k in range(7)} | {f"m{k}" for k in range(7)} | {f"b{k}" for k in range(3)}
CHAIN_POINTS = len(LINES) + 4
REPEAT_INDEX = len(LINES) + 1
CLIP_HIGH_INDEX = len(LINES) + 2
CLIP_LOW_INDEX = len(LINES) + 3
# code 511 is read again after the last line, and a change there means a drifting DAC gate line
REPEAT_TOLERANCE_V = 5e-6

MODEL_IMAGE = "build/model/cahpga_model.vvp"
HALF_THRESHOLD = 16
TRACK_OFFSET_V = 0.02
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def number(text, what):
    if not NUMBER.match(text):
        raise BenchError(f"{what}: not a number: {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise BenchError(f"{what}: not finite: {text!r}")
    return value


# block measurements

def tagged(text, tag, fields):
    """Lines of the log that start with tag, split into their fields."""
    rows = []
    for line in text.splitlines():
        parts = line.split()
        if not parts or parts[0] != tag:
            continue
        if len(parts) != fields + 1:
            raise BenchError(f"{tag} line with {len(parts) - 1} fields, need {fields}: {line.strip()!r}")
        rows.append(parts[1:])
    return rows


def parse_gain(text):
    """Gain at 38 dB and 100 kHz, V/V, and the -3 dB frequency there, Hz."""
    rows = tagged(text, "gainpoint", 2)
    if len(rows) != 1:
        raise BenchError(f"{len(rows)} gainpoint lines, need one at 38 dB")
    setting = number(rows[0][0], "gain setting")
    if setting != SETTING_38DB:
        raise BenchError(f"gain of setting {rows[0][0]}, need setting {SETTING_38DB}")
    gain = number(rows[0][1], "gain at 38 dB")
    if gain <= 0:
        raise BenchError("gain at 38 dB is not positive")
    rows = tagged(text, "bandwidth", 1)
    if len(rows) != 1:
        raise BenchError(f"{len(rows)} bandwidth lines, need one")
    bandwidth = number(rows[0][0], "bandwidth")
    if bandwidth <= 100e3:
        raise BenchError(f"bandwidth {bandwidth:.4g} Hz is not above the 100 kHz start of the sweep")
    return gain, bandwidth


def parse_chain(text):
    """Input and output of every held index of the chain deck, V differential."""
    points = {}
    for index, applied, output in tagged(text, "chainpoint", 3):
        index = int(number(index, "chain index"))
        if not 0 <= index < CHAIN_POINTS or index in points:
            raise BenchError(f"chain index {index} out of range or repeated")
        points[index] = (number(applied, f"input at index {index}"), number(output, f"output at index {index}"))
    missing = sorted(set(range(CHAIN_POINTS)) - points.keys())
    if missing:
        raise BenchError(f"no chain point for indices {missing}")
    return [points[index] for index in range(CHAIN_POINTS)]


def parse_comparator(text):
    """Rising and falling trip points, V differential at the comparator inputs."""
    trips = {}
    for edge, value in tagged(text, "trippoint", 2):
        if edge not in ("rising", "falling") or edge in trips:
            raise BenchError(f"unknown or repeated trip point {edge!r}")
        trips[edge] = number(value, f"{edge} trip point")
    if len(trips) != 2:
        raise BenchError("need both a rising and a falling trip point")
    return trips["rising"], trips["falling"]


def dac_parameters(chain, gain):
    """Input-referred DAC base and line steps from the chain points at 38 dB."""
    referred = [output / gain - applied for applied, output in chain]
    reference = referred[0]
    drift = referred[REPEAT_INDEX] - reference
    if abs(drift) > REPEAT_TOLERANCE_V:
        raise BenchError(f"code 511 moved by {drift * 1e6:.2f} uV at the input between its two reads")
    steps = {}
    for position, line in enumerate(LINES):
        change = referred[position + 1] - reference
        steps[line] = -change if line in HIGH_AT_511 else change
    base = reference - sum(steps[line] for line in HIGH_AT_511)
    return base, steps


def clip_swing(chain, gain):
    """Differential output magnitude of the clipped chain, from the two clipping indices."""
    high_in, high_out = chain[CLIP_HIGH_INDEX]
    low_in, low_out = chain[CLIP_LOW_INDEX]
    reference_in, reference_out = chain[0]
    if not high_out > 0 > low_out:
        raise BenchError(f"clipping outputs {high_out:.4g} and {low_out:.4g} V do not straddle zero")
    for applied, output in ((high_in, high_out), (low_in, low_out)):
        linear = reference_out + gain * (applied - reference_in)
        if abs(output) > 0.9 * abs(linear):
            raise BenchError(f"output {output:.4g} V with {applied * 1e3:.1f} mV in is not clipped")
    return (high_out - low_out) / 2


def parameters(gain, bandwidth, chain, trips):
    """Model parameters; the gains of the other settings are left out, since no model run selects them."""
    base, steps = dac_parameters(chain, gain)
    rising, falling = trips
    if rising < falling:
        raise BenchError(f"rising trip point {rising:.4g} V below the falling one {falling:.4g} V")
    values = {f"gain_{SETTING_38DB}": gain}
    values["bandwidth_hz"] = bandwidth
    values["swing_v"] = clip_swing(chain, gain)
    values["dac_base_v"] = base
    values.update({f"dac_{line}": steps[line] for line in LINES})
    values["comparator_offset_v"] = (rising + falling) / 2
    values["comparator_deadband_v"] = rising - falling
    return values


def write_params(path, values, heading):
    with open(path, "w") as handle:
        for line in heading:
            handle.write(f"# {line}\n")
        for name, value in values.items():
            handle.write(f"{name} {value:.9g}\n")


# model

def build_model(root):
    """make -s model logic under a lock, since the corners of one sign-off run start together."""
    os.makedirs(os.path.join(root, "build"), exist_ok=True)
    with open(os.path.join(root, "build", ".model_bench.lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        status = subprocess.run(["make", "-s", "model", "logic"], cwd=root, stdin=subprocess.DEVNULL).returncode
    if status != 0:
        raise BenchError(f"make -s model logic exited with {status}")
    if not os.path.isfile(os.path.join(root, MODEL_IMAGE)):
        raise BenchError(f"{MODEL_IMAGE} was not built")


def run_model(root, directory, name, arguments):
    log_path = os.path.join(directory, f"{name}.log")
    command = ["vvp", "-n", MODEL_IMAGE] + arguments
    result = subprocess.run(command, cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    with open(log_path, "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: model exited with {result.returncode}, see {log_path}")
    return result.stdout


def model_figures(text, names):
    """name = value lines of a model run; every name must come exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match or match.group(1) not in names:
            continue
        if match.group(1) in found:
            raise BenchError(f"model printed {match.group(1)} twice")
        found[match.group(1)] = number(match.group(2), match.group(1))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"model printed no {', '.join(missing)}")
    return found


def model_dac(text):
    """Input-referred voltage of every code from the model's DAC record."""
    voltages = {}
    for line in text.splitlines():
        parts = line.split()
        if not parts or parts[0] != "code":
            continue
        if len(parts) != 4 or parts[2] != "vdac_v":
            raise BenchError(f"garbled DAC record line {line.strip()!r}")
        code = int(number(parts[1], "DAC code"))
        if not 0 <= code < CODES or code in voltages:
            raise BenchError(f"DAC code {code} out of range or repeated")
        voltages[code] = number(parts[3], f"vdac of code {code}")
    if len(voltages) != CODES:
        raise BenchError(f"DAC record has {len(voltages)} codes, need {CODES}")
    return [voltages[code] for code in range(CODES)]


def full_scale(voltages):
    """Smaller of the two input-referred full scales about midscale, as the dac bench defines it."""
    middle = (voltages[CODES // 2 - 1] + voltages[CODES // 2]) / 2
    positive = voltages[CODES - 1] - middle
    negative = middle - voltages[0]
    if positive <= 0 or negative <= 0:
        raise BenchError("model DAC voltage does not rise through midscale")
    return min(positive, negative)


def code_error(model, transistor):
    """Final-code difference of the model and the transistors, LSB."""
    for code in (model, transistor):
        if code != int(code) or not 0 <= code < CODES:
            raise BenchError(f"final code {code} is not a code")
    return abs(int(model) - int(transistor))


# transistor calibration

def transistor_code(root, directory, header, netlist, vos):
    deck = run_deck(os.path.join(root, "bench", "cal.sp"), root, header, netlist, {"vos": repr(vos)})
    ngspice(deck, "cal", directory)
    try:
        result = cal_measure.measure(cal_measure.load(os.path.join(directory, "cal.dat")))
    except cal_measure.MeasureError as error:
        raise BenchError(f"transistor calibration: {error}")
    return result


def record_and_track(root, directory, params_path):
    """DAC full scale from the model's record, and tracking at the normal thresholds and at RDT = RUT = 1/2."""
    started = time.monotonic()
    record = run_model(root, directory, "model_dac_record", [f"+params={params_path}", "+test=dac"])
    scale = full_scale(model_dac(record))
    names = ["track_residual_mv", "track_settle_us"]
    track_text = run_model(root, directory, "model_track", [
        f"+params={params_path}", "+test=track", f"+vos={TRACK_OFFSET_V!r}"])
    half_text = run_model(root, directory, "model_track_half", [
        f"+params={params_path}", "+test=track", f"+vos={TRACK_OFFSET_V!r}",
        f"+rdt={HALF_THRESHOLD}", f"+rut={HALF_THRESHOLD}"])
    track = model_figures(track_text, names)
    half = model_figures(half_text, names)

    # The model's own remarks, such as a settling time that is only the run length. An
    # equals sign would make signoff read the line as a figure.
    for label, text in (("tracking", track_text), ("tracking with RDT and RUT at 1/2", half_text)):
        for line in text.splitlines():
            if line.startswith("#"):
                print(f"model bench, {label}: {line.lstrip('# ').replace('=', ':')}")
    print(f"model bench: model record and tracking took {time.monotonic() - started:.1f} s")

    return [("dac_full_scale_mv", f"{scale * 1e3:.4f}"),
            ("track_residual_mv", f"{track['track_residual_mv']:.4f}"),
            ("track_settle_us", f"{track['track_settle_us']:.4f}"),
            ("track_residual_half_mv", f"{half['track_residual_mv']:.4f}"),
            ("track_settle_half_us", f"{half['track_settle_us']:.4f}")]


def agreement(root, directory, header, netlist, params_path, vos):
    """Final codes of the model's calibration and of one transistor calibration at the offset."""
    started = time.monotonic()
    model = model_figures(run_model(root, directory, "model_cal", [
        f"+params={params_path}", "+test=cal", f"+vos={vos!r}"]), ["final_code", "residual_mv", "settle_us"])
    print(f"model bench: model calibration took {time.monotonic() - started:.1f} s")
    transistor = transistor_code(root, directory, header, netlist, vos)
    error = code_error(model["final_code"], transistor["final_code"])
    print(f"model bench: model residual {model['residual_mv']:.3f} mV, settled {model['settle_us']:.3f} us")
    print(f"model bench: transistor residual {transistor['residual_mv']:.3f} mV")
    return [("model_code", f"{int(model['final_code'])}"),
            ("transistor_code", f"{transistor['final_code']}"),
            ("code_error_lsb", f"{error}")]


def main():
    root = os.getcwd()
    try:
        environment = {name: os.environ.get(f"SIGNOFF_{name.upper()}") for name in ("dir", "header", "netlist", "corner")}
        missing = [f"SIGNOFF_{name.upper()}" for name, value in environment.items() if not value]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set")
        directory, header, netlist = environment["dir"], environment["header"], environment["netlist"]
        for path in (header, netlist):
            if not os.path.isfile(path):
                raise BenchError(f"{path}: no such file")
        vos_text = os.environ.get("SIGNOFF_VOS")
        vos = number(vos_text, "SIGNOFF_VOS") if vos_text else None
        write_spiceinit(directory)

        # block simulations at the corner
        started = time.monotonic()
        decks = os.path.join(root, "bench", "model")
        gain, bandwidth = parse_gain(ngspice(run_deck(os.path.join(decks, "gain.sp"), root, header, netlist),
                                             "model_gain", directory))
        chain = parse_chain(ngspice(run_deck(os.path.join(decks, "dac.sp"), root, header, netlist),
                                    "model_dac", directory))
        trips = parse_comparator(ngspice(run_deck(os.path.join(decks, "comparator.sp"), root, header, netlist),
                                         "model_comparator", directory))
        values = parameters(gain, bandwidth, chain, trips)
        params_path = os.path.join(directory, "params.txt")
        write_params(params_path, values, [f"cahpga model parameters at {environment['corner']}, "
                                           "from the model bench's block simulations"])
        print(f"model bench: gain at 38 dB {values['gain_19']:.3f}, bandwidth {bandwidth / 1e6:.3f} MHz, "
              f"swing {values['swing_v']:.4f} V")
        print(f"model bench: comparator offset {values['comparator_offset_v'] * 1e3:.4f} mV, "
              f"dead band {values['comparator_deadband_v'] * 1e3:.4f} mV")
        print(f"model bench: block simulations took {time.monotonic() - started:.1f} s")

        # A run with no offset serves the full-scale and tracking rows, and a run at an offset
        # serves model_agreement alone, so each runs only the model tests that its rows read.
        build_model(root)
        if vos is None:
            figures = record_and_track(root, directory, params_path)
        else:
            figures = agreement(root, directory, header, netlist, params_path, vos)
    except BenchError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    for name, text in figures:
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
