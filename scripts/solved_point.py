#!/usr/bin/env python3
"""Run an AC deck from a solved operating point: solve once, then rerun with every node as a nodeset."""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from model_bench import BenchError, ngspice, run_deck, write_spiceinit  # noqa: E402

# ngspice's own notes on how an operating point was reached
PATH_NOTES = ("Starting dynamic gmin stepping", "Starting true gmin stepping", "Starting source stepping",
              "Transient op started")
IC_LINE = re.compile(r"^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

# pass one: the deck's circuit with its control block replaced
SOLVE = """.control
optran 1 1 1 10n 10u 2u
op
wrnodev {name}
.endc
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
    if len(argv) != 2:
        print("usage: solved_point.py DECK", file=sys.stderr)
        return 2
    root = os.getcwd()
    try:
        directory = os.environ.get("SIGNOFF_DIR")
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not (directory and header and netlist):
            raise BenchError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        write_spiceinit(directory)
        circuit, control = split_control(run_deck(os.path.join(root, argv[1]), root, header, netlist))

        # The supplies are ramped in over 2 us if ngspice has to fall back to a transient,
        # since a transient from full supply stops with a too small step at fast_hot and -40 C.
        ngspice(circuit + SOLVE.format(name="solved.ic") + ".end\n", "solve", directory)
        path = os.path.join(directory, "solved.ic")
        if not os.path.isfile(path):
            raise BenchError("the operating point run wrote no node voltages")
        with open(path) as handle:
            solved = node_voltages(handle.read())
        with open(os.path.join(directory, "solved.nodeset"), "w") as handle:
            handle.write(nodesets(solved))

        # pass two: the deck itself, every node starting at the solved point, with a first
        # operating point of its own to show that it lands there
        first_line, rest = control.split("\n", 1)
        check = f"{first_line}\nop\nwrnodev reached.ic\n{rest}"
        log = ngspice(circuit + ".include solved.nodeset\n" + check, "deck", directory)
        path = os.path.join(directory, "reached.ic")
        if not os.path.isfile(path):
            raise BenchError("the deck wrote no node voltages")
        with open(path) as handle:
            reached = node_voltages(handle.read())
        with open(netlist) as handle:
            floating = floating_nets(handle.read())
        shift, node = largest_shift(solved, reached, floating)

        first = path_counts(directory, "solve")
        second = path_counts(directory, "deck")

        # Newton's method from the solved point gives the true operating point, even where the
        # solve itself ended in the transient fallback. A fallback in the deck would not.
        if second["Transient op started"]:
            raise BenchError("an operating point of the deck came from the transient fallback")
    except BenchError as error:
        print(f"solved_point: {error}", file=sys.stderr)
        return 1

    # ngspice's notes keep their wording, so that a transient operating point is seen in the run log
    print(f"deck's operating point {shift * 1e6:.1f} uV from the solved one at most (at {node}), "
          f"{len(floating)} floating nets left out")
    for label, counts in (("solve", first), ("deck", second)):
        taken = [f"{note.lower().replace('starting ', '').replace(' op started', ' fallback')} x{count}"
                 for note, count in counts.items() if count]
        print(f"{label}: " + (", ".join(taken) if taken else "Newton's method alone"))
    for note in PATH_NOTES:
        if second[note]:
            print(f"Note: {note} (the deck from the solved point)")
    sys.stdout.write(log)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
