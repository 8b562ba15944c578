#!/usr/bin/env python3
"""Merge the fingers and bar pieces of a Magic extraction into the schematic's devices."""

import argparse
import re
import sys
from collections import Counter, OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
MOS_AREAS = ("ad", "as", "pd", "ps")
TERMINALS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rsil": 3, "cap_cmim": 2}

# rsil in the kit's resistors_mod.lib: 7.0 ohm/sq at the typical corner, a body 0.02 um wider
# than drawn (weff plus the model's xw), and rzspec = 4.5 ohm um per head
RSIL_SHEET_TYP = 7.0
RSIL_WIDTH_OFFSET = 0.02e-6
RSIL_HEAD = 4.5e-6

LENGTH_TOLERANCE = 1e-4
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


class MergeError(Exception):
    pass


def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"{where}: not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


def spice_lines(path):
    """Logical lines with their first line number, continuations joined."""
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise MergeError(f"{path}: {error.strerror}")
    lines = []
    for index, text in enumerate(raw, start=1):
        if text.startswith("+"):
            if not lines:
                raise MergeError(f"{path}:{index}: continuation with no line before it")
            lines[-1][1] += " " + text[1:]
        else:
            lines.append([index, text])
    return lines


class Device:
    def __init__(self, name, model, nodes, params, where):
        self.name = name
        self.model = model
        self.nodes = nodes
        self.params = params
        self.where = where

    def value(self, key):
        if key not in self.params:
            raise MergeError(f"{self.where}: {self.name} has no {key}")
        return number(self.params[key], self.where)

    def line(self):
        params = " ".join(f"{key}={value}" for key, value in self.params.items())
        return f"{self.name} {' '.join(self.nodes)} {self.model} {params}"


class Netlist:
    def __init__(self):
        self.subckt = None
        self.ports = []
        self.devices = []
        self.floats = []
        self.capacitors = []
        self.places = []


def read_extraction(path):
    netlist = Netlist()
    ended = False
    for index, text in spice_lines(path):
        where = f"{path}:{index}"
        fields = text.split()
        if not fields:
            continue
        head = fields[0].lower()
        if head.startswith("*"):
            continue
        if ended:
            raise MergeError(f"{where}: line after .ends")
        if head == ".subckt":
            if netlist.subckt is not None or len(fields) < 3:
                raise MergeError(f"{where}: cannot parse {text.strip()!r}")
            netlist.subckt = fields[1]
            netlist.ports = fields[2:]
            continue
        if netlist.subckt is None:
            raise MergeError(f"{where}: {text.strip()!r} before .subckt")
        if head == ".ends":
            ended = True
        elif head.startswith("x"):
            netlist.devices.append(parse_device(fields, where))
        elif head.startswith("rfloat"):
            if len(fields) != 4 or fields[2] != "0":
                raise MergeError(f"{where}: cannot parse {text.strip()!r}")
            number(fields[3], where)
            netlist.floats.append((fields[1], text))
        elif head.startswith("c"):
            if len(fields) != 4:
                raise MergeError(f"{where}: cannot parse {text.strip()!r}")
            netlist.capacitors.append((fields[1], fields[2], number(fields[3], where)))
            netlist.places.append(where)
        else:
            raise MergeError(f"{where}: unknown element {fields[0]!r}")
    if netlist.subckt is None or not ended:
        raise MergeError(f"{path}: no complete .subckt")
    return netlist


def parse_device(fields, where):
    positional = [field for field in fields[1:] if "=" not in field]
    model = positional[-1] if positional else None
    if model not in TERMINALS:
        raise MergeError(f"{where}: unknown device {model!r} in {fields[0]}")
    nodes = positional[:-1]
    if len(nodes) != TERMINALS[model]:
        raise MergeError(f"{where}: {fields[0]} has {len(nodes)} terminals, {model} takes {TERMINALS[model]}")
    params = OrderedDict()
    for field in fields[1 + len(positional):]:
        key, _, value = field.partition("=")
        if "=" not in field or not key or not value:
            raise MergeError(f"{where}: cannot parse parameter {field!r} of {fields[0]}")
        params[key.lower()] = value
    device = Device(fields[0], model, nodes, params, where)
    needed = ("w", "l") + (MOS_AREAS if model in MOS_MODELS else ())
    for key in needed:
        device.value(key)
    return device


def schematic_lengths(paths):
    """Drawn (w, l) of every rsil in the schematic files."""
    lengths = []
    for path in paths:
        for index, text in spice_lines(path):
            fields = text.split("$")[0].split()
            positional = [field for field in fields if "=" not in field]
            if not fields or fields[0][0].lower() != "x" or positional[-1] != "rsil":
                continue
            params = dict(field.lower().split("=", 1) for field in fields if "=" in field)
            where = f"{path}:{index}"
            if "w" not in params or "l" not in params:
                raise MergeError(f"{where}: rsil without w and l")
            lengths.append((number(params["w"], where), number(params["l"], where)))
    if not lengths:
        raise MergeError(f"no rsil in {', '.join(paths)}")
    return lengths


def fmt(value):
    return f"{value:.6g}"


# parallel fingers

def merge_fingers(devices):
    """Parallel fingers as one instance of the finger with m set to their count.

    The kit's model cards divide the outer fringe capacitance by ng (cfrw = 2e-16/ng), so one
    device with ng fingers has about 5 % less gate capacitance than its fingers side by side.
    m repeats the finger's own model exactly, as Magic's netlist simulates it.
    """
    groups = OrderedDict()
    others = []
    for device in devices:
        if device.model not in MOS_MODELS:
            others.append(device)
            continue
        drain, gate, source, bulk = device.nodes
        key = (device.model, round(device.value("l"), 12), round(device.value("w"), 12), gate, bulk,
               frozenset((drain, source)))
        groups.setdefault(key, []).append(device)

    merged = []
    for fingers in groups.values():
        if len(fingers) == 1:
            merged.append(fingers[0])
            continue
        first = fingers[0]
        for finger in fingers:
            if "m" in finger.params or "ng" in finger.params:
                raise MergeError(f"{finger.where}: {finger.name} already carries m or ng")
        drains = [finger.nodes[0] for finger in fingers]
        drain = max(drains, key=lambda net: (drains.count(net), -drains.index(net)))
        source = first.nodes[2] if first.nodes[0] == drain else first.nodes[0]

        totals = dict.fromkeys(MOS_AREAS, 0.0)
        for finger in fingers:
            # a finger drawn the other way round gives its source side to our drain
            same = finger.nodes[0] == drain
            totals["ad"] += finger.value("ad" if same else "as")
            totals["as"] += finger.value("as" if same else "ad")
            totals["pd"] += finger.value("pd" if same else "ps")
            totals["ps"] += finger.value("ps" if same else "pd")

        count = len(fingers)
        params = OrderedDict()
        for key, value in first.params.items():
            params[key] = fmt(totals[key] / count) if key in totals else value
        params["m"] = str(count)
        merged.append(Device(first.name, first.model, [drain, first.nodes[1], source, first.nodes[3]],
                             params, first.where))
    return merged + others


# series pieces of one rsil bar

def resistance(piece):
    width = piece.value("w")
    head = number(piece.params.get("rzspec", str(RSIL_HEAD)), piece.where)
    return RSIL_SHEET_TYP * piece.value("l") / (width + RSIL_WIDTH_OFFSET) + 2 * head / width


def inner_nodes(devices, ports, bodies):
    """Nets that only two pieces of equal width and bulk touch, capacitors aside."""
    touches = {}
    for device in devices:
        for terminal, net in enumerate(device.nodes):
            role = "end" if device.model == "rsil" and terminal < 2 else "other"
            touches.setdefault(net, []).append((role, device))
    inner = {}
    for net, users in touches.items():
        if net in ports or net in bodies or len(users) != 2:
            continue
        if any(role != "end" for role, _ in users):
            continue
        first, second = users[0][1], users[1][1]
        if first is second:
            continue
        if first.nodes[2] != second.nodes[2] or abs(first.value("w") - second.value("w")) > 1e-12:
            continue
        for piece in (first, second):
            unknown = [key for key in piece.params if key not in ("w", "l", "rzspec")]
            if unknown:
                raise MergeError(f"{piece.where}: cannot merge an rsil with {unknown[0]}=")
        inner[net] = (first, second)
    return inner


def chains(inner):
    """Runs of pieces joined at inner nodes, each in order from one outer end."""
    neighbours = {}
    for net, (first, second) in inner.items():
        neighbours.setdefault(id(first), []).append((net, second))
        neighbours.setdefault(id(second), []).append((net, first))
    pieces = {}
    for first, second in inner.values():
        pieces[id(first)] = first
        pieces[id(second)] = second
    seen = set()
    runs = []
    for key, piece in pieces.items():
        if key in seen or len(neighbours[key]) != 1:
            continue
        run, nets = [piece], []
        seen.add(key)
        current = piece
        while True:
            step = [(net, other) for net, other in neighbours[id(current)] if id(other) not in seen]
            if not step:
                break
            net, current = step[0]
            nets.append(net)
            run.append(current)
            seen.add(id(current))
        runs.append((run, nets))
    loose = [piece for key, piece in pieces.items() if key not in seen]
    if loose:
        raise MergeError(f"{loose[0].where}: rsil {loose[0].name} is in a closed ring of pieces")
    return runs


def split_into_bars(run, lengths):
    """The one way to cut a run into groups whose lengths are schematic rsil lengths."""
    width = run[0].value("w")
    drawn = sorted({l for w, l in lengths if abs(w - width) <= 1e-3 * width})

    def is_bar(total):
        return any(abs(total - l) <= LENGTH_TOLERANCE * l for l in drawn)

    count = len(run)
    ways = [0] * (count + 1)
    cut = [None] * (count + 1)
    ways[count] = 1
    for start in range(count - 1, -1, -1):
        total = 0.0
        for stop in range(start + 1, count + 1):
            total += run[stop - 1].value("l")
            if is_bar(total) and ways[stop]:
                ways[start] += ways[stop]
                cut[start] = stop
    names = f"{run[0].name} to {run[-1].name}"
    if ways[0] == 0:
        raise MergeError(f"{run[0].where}: cannot place the {count} pieces {names} into schematic rsil bars")
    if ways[0] > 1:
        raise MergeError(f"{run[0].where}: the {count} pieces {names} split into schematic bars in {ways[0]} ways")
    bars, start = [], 0
    while start < count:
        bars.append((start, cut[start]))
        start = cut[start]
    return bars


def merge_bars(devices, ports, bodies, lengths):
    """Merged devices, and where each removed inner net goes: [(end net, share)]."""
    inner = inner_nodes(devices, ports, bodies)
    replaced = set()
    moves = {}
    added = []
    for run, nets in chains(inner):
        # ends[k] and ends[k + 1] are the two nets of run[k]
        ends = [next(net for net in run[0].nodes[:2] if net != nets[0])]
        for piece in run:
            a, b = piece.nodes[:2]
            ends.append(b if a == ends[-1] else a)
        for start, stop in split_into_bars(run, lengths):
            pieces = run[start:stop]
            replaced.update(id(piece) for piece in pieces)
            if len(pieces) == 1:
                added.append(pieces[0])
                continue
            values = [resistance(piece) for piece in pieces]
            total = sum(values)
            left, right = ends[start], ends[stop]
            position = 0.0
            for k in range(start, stop - 1):
                position += values[k - start]
                share = position / total
                moves[ends[k + 1]] = [(left, 1 - share), (right, share)]
            head = sum(number(piece.params.get("rzspec", str(RSIL_HEAD)), piece.where) for piece in pieces)
            first = pieces[0]
            params = OrderedDict()
            for key, value in first.params.items():
                params[key] = fmt(sum(piece.value("l") for piece in pieces)) if key == "l" else value
            params["rzspec"] = fmt(head)
            added.append(Device(first.name, "rsil", [left, right, first.nodes[2]], params, first.where))
    kept = [device for device in devices if id(device) not in replaced]
    return kept + added, moves


def move_capacitors(capacitors, moves):
    """Capacitors with inner ends moved out and summed per pair of nets; and what was dropped."""
    pairs = OrderedDict()
    dropped = 0.0
    for a, b, value in capacitors:
        for end_a, share_a in moves.get(a, [(a, 1.0)]):
            for end_b, share_b in moves.get(b, [(b, 1.0)]):
                part = value * share_a * share_b
                if end_a == end_b:
                    dropped += part
                    continue
                key = tuple(sorted((end_a, end_b)))
                pairs[key] = pairs.get(key, 0.0) + part
    return pairs, dropped


def nets_of(devices, floats, capacitors):
    nets = set()
    for device in devices:
        nets.update(device.nodes)
    nets.update(net for net, _ in floats)
    for a, b, _ in capacitors:
        nets.update((a, b))
    nets.discard("0")
    return nets


def counts(devices, floats, capacitors):
    kinds = Counter("mos" if device.model in MOS_MODELS else device.model for device in devices)
    return {"mos": kinds["mos"], "rsil": kinds["rsil"], "cap_cmim": kinds["cap_cmim"],
            "capacitors": len(capacitors), "nodes": len(nets_of(devices, floats, capacitors)),
            "capacitance_ff": sum(value for _, _, value in capacitors) * 1e15}


def merge(netlist, lengths):
    bodies = {net for net, _ in netlist.floats}
    ports = set(netlist.ports)
    known = nets_of(netlist.devices, netlist.floats, []) | ports | {"0"}
    for (a, b, _), where in zip(netlist.capacitors, netlist.places):
        for net in (a, b):
            if net not in known:
                raise MergeError(f"{where}: cannot place net {net!r}, which no device, port or body holds")
    devices = merge_fingers(netlist.devices)
    devices, moves = merge_bars(devices, ports, bodies, lengths)
    pairs, dropped = move_capacitors(netlist.capacitors, moves)
    capacitors = [(a, b, value) for (a, b), value in pairs.items()]
    return devices, capacitors, dropped


def write(path, netlist, devices, capacitors, source):
    with open(path, "w") as handle:
        handle.write(f"* {netlist.subckt}: {source} with its fingers and bar pieces merged"
                     " by scripts/merge_extraction.py\n")
        handle.write(f".subckt {netlist.subckt} {' '.join(netlist.ports)}\n")
        for device in devices:
            handle.write(device.line() + "\n")
        for _, text in netlist.floats:
            handle.write(text.strip() + "\n")
        for index, (a, b, value) in enumerate(capacitors):
            handle.write(f"C{index} {a} {b} {value:.6g}\n")
        handle.write(f".ends {netlist.subckt}\n")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extraction")
    parser.add_argument("output")
    parser.add_argument("--schematic", nargs="+", required=True, help="files that hold the cell's rsil devices")
    args = parser.parse_args(argv)
    try:
        netlist = read_extraction(args.extraction)
        lengths = schematic_lengths(args.schematic)
        devices, capacitors, dropped = merge(netlist, lengths)
    except MergeError as error:
        print(f"merge_extraction: {error}", file=sys.stderr)
        return 1
    write(args.output, netlist, devices, capacitors, args.extraction)
    before = counts(netlist.devices, netlist.floats, netlist.capacitors)
    after = counts(devices, netlist.floats, capacitors)
    for key in before:
        print(f"{key} {fmt(before[key])} -> {fmt(after[key])}")
    print(f"dropped_ff {dropped * 1e15:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
