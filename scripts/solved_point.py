#!/usr/bin/env python3
"""Run an AC deck from a solved operating point: solve once, then rerun with every node as a nodeset."""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spice_deck import BenchError, ngspice, run_deck, write_spiceinit  # noqa: E402

# ngspice's own notes on how an operating point was reached
PATH_NOTES = ("Starting dynamic gmin stepping", "Starting true gmin stepping", "Starting source stepping",
              "Transient op started")
IC_LINE = re.compile(r"^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

# pass one: the deck's circuit with its control block replaced, one operating point for each
# value of a parameter that the deck steps, if it steps one
SOLVE_START = """.control
optran 1 1 1 10n 10u 2u
"""
SOLVE_POINT = """alterparam {name} = {value}
reset
"""
SOLVE_WRITE = """op
wrnodev {path}
"""


def node_voltages(text):
    """Node voltages as wrnodev writes them; a line it did not write fails."""
    voltages = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = IC_LINE.match(line)
        if not match or not NUMBER.match(match.group(2)) or match.group(1) in voltages:
            raise BenchError(f"node voltages, line {number}: cannot read {line!r}")
        voltages[match.group(1)] = float(match.group(2))
    if not voltages:
        raise BenchError("node voltages: no node in the file")
    return voltages


def nodesets(voltages):
    return "".join(f".nodeset v({node})={value!r}\n" for node, value in voltages.items())


def floating_nets(netlist):
    """Nets that the extraction ties to ground only through its 1e15 ohm Rfloat resistors."""
    nets = set()
    for line in netlist.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("rfloat"):
            if len(fields) != 4 or fields[2] != "0":
                raise BenchError(f"netlist: cannot read {line.strip()!r}")
            nets.add(fields[1].lower())
    return nets


def largest_shift(solved, reached, floating=frozenset()):
    """Largest difference between two operating points, and its node; both must hold the same nodes.

    A floating net (an rsil body that Magic leaves with no DC path) is left out, because any
    value satisfies ngspice there.
    """
    if solved.keys() != reached.keys():
        missing = sorted(solved.keys() ^ reached.keys())
        raise BenchError(f"operating points differ in their nodes, first {missing[0]}")
    nodes = [name for name in solved if name.rsplit(".", 1)[-1].lower() not in floating]
    if not nodes:
        raise BenchError("operating points hold no node with a DC path")
    node = max(nodes, key=lambda name: abs(solved[name] - reached[name]))
    return abs(solved[node] - reached[node]), node


def parse_each(text):
    """NAME=V1,V2,... into the name and its values; the values must be plain numbers."""
    name, _, values = text.partition("=")
    values = values.split(",")
    if not re.match(r"^[a-z_]\w*$", name, re.IGNORECASE) or not all(NUMBER.match(value) for value in values):
        raise BenchError(f"cannot read {text!r}, need NAME=V1,V2,...")
    if len(set(values)) != len(values):
        raise BenchError(f"{text!r} repeats a value")
    return name, values


def solve_deck(each):
    """Control block of the solve: one operating point, or one for each value of a parameter."""
    if each is None:
        return SOLVE_START + SOLVE_WRITE.format(path="solved.ic") + ".endc\n.end\n"
    name, values = each
    points = "".join(SOLVE_POINT.format(name=name, value=value) +
                     SOLVE_WRITE.format(path=f"solved_{index}.ic") for index, value in enumerate(values))
    return SOLVE_START + points + ".endc\n.end\n"


def nodeset_include(each):
    """Lines that pick the nodeset of the parameter's value, which ngspice reads again on every reset."""
    if each is None:
        return ".include solved.nodeset\n"
    name, values = each
    lines = []
    for index, value in enumerate(values):
        lines.append(f"{'.if' if index == 0 else '.elseif'} ({name} == {value})")
        lines.append(f".include solved_{index}.nodeset")
    lines.append(".endif")
    return "\n".join(lines) + "\n"


def split_control(deck):
    """The deck's circuit and its control block, which must come once and last."""
    starts = [m.start() for m in re.finditer(r"^\.control\s*$", deck, re.MULTILINE | re.IGNORECASE)]
    if len(starts) != 1:
        raise BenchError(f"deck has {len(starts)} control blocks, need one")
    return deck[:starts[0]], deck[starts[0]:]


def path_counts(directory, name):
    """How often ngspice took each way to an operating point, from both of its outputs."""
    text = ""
    for suffix in ("log", "err"):
        with open(os.path.join(directory, f"{name}.{suffix}")) as handle:
            text += handle.read()
    return {note: text.count(note) for note in PATH_NOTES}


def main(argv):
    if len(argv) not in (2, 4) or (len(argv) == 4 and argv[2] != "--each"):
        print("usage: solved_point.py DECK [--each NAME=V1,V2,...]", file=sys.stderr)
        return 2
    root = os.getcwd()
    try:
        each = parse_each(argv[3]) if len(argv) == 4 else None
        directory = os.environ.get("SIGNOFF_DIR")
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not (directory and header and netlist):
            raise BenchError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        write_spiceinit(directory)
        circuit, control = split_control(run_deck(os.path.join(root, argv[1]), root, header, netlist))

        # The supplies are ramped in over 2 us if ngspice has to fall back to a transient,
        # since a transient from full supply stops with a too small step at fast_hot and -40 C.
        ngspice(circuit + solve_deck(each), "solve", directory)
        names = ["solved"] if each is None else [f"solved_{index}" for index in range(len(each[1]))]
        solved = []
        for name in names:
            path = os.path.join(directory, f"{name}.ic")
            if not os.path.isfile(path):
                raise BenchError(f"the operating point run wrote no {name}.ic")
            with open(path) as handle:
                solved.append(node_voltages(handle.read()))
            with open(os.path.join(directory, f"{name}.nodeset"), "w") as handle:
                handle.write(nodesets(solved[-1]))

        # pass two: the deck itself, every node starting at a solved point, with a first
        # operating point of its own (at the first value) to show that it lands there
        first_line, rest = control.split("\n", 1)
        start = "" if each is None else SOLVE_POINT.format(name=each[0], value=each[1][0])
        check = f"{first_line}\n{start}op\nwrnodev reached.ic\n{rest}"
        log = ngspice(circuit + nodeset_include(each) + check, "deck", directory)
        path = os.path.join(directory, "reached.ic")
        if not os.path.isfile(path):
            raise BenchError("the deck wrote no node voltages")
        with open(path) as handle:
            reached = node_voltages(handle.read())
        with open(netlist) as handle:
            floating = floating_nets(handle.read())
        shift, node = largest_shift(solved[0], reached, floating)

        first = path_counts(directory, "solve")
        second = path_counts(directory, "deck")

        # Newton's method from the solved point gives the true operating point, even where the
        # solve itself ended in the transient fallback. A fallback in the deck would not.
        if second["Transient op started"]:
            raise BenchError("an operating point of the deck came from the transient fallback")
    except BenchError as error:
        print(f"solved_point: {error}", file=sys.stderr)
        return 1

    print(f"deck's operating point {shift * 1e6:.1f} uV from the solved one at most (at {node}), "
          f"{len(floating)} floating nets left out")
    for label, counts in (("solve", first), ("deck", second)):
        taken = [f"{note.lower().replace('starting ', '').replace(' op started', ' fallback')} x{count}"
                 for note, count in counts.items() if count]
        print(f"{label}: " + (", ".join(taken) if taken else "Newton's method alone"))
    # ngspice's notes keep their wording, so that a transient operating point is seen in the run log
    for note in PATH_NOTES:
        if second[note]:
            print(f"Note: {note} (the deck from the solved point)")
    sys.stdout.write(log)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
