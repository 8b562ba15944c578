#!/usr/bin/env python3
"""ngspice decks of the command benches, built as signoff builds its run decks."""

import glob
import os
import re
import subprocess
import time


class BenchError(Exception):
    pass


def expand(path, root, seen=()):
    """Deck lines with every $ROOT include inlined and $ROOT filled in, as signoff builds its run decks."""
    if path in seen:
        raise BenchError(f"{path}: includes itself")
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such file")
    with open(path) as handle:
        lines = handle.read().splitlines()
    result = []
    for line in lines:
        match = re.match(r"^\.include\s+\$ROOT/(\S+)\s*$", line, re.IGNORECASE)
        if match:
            result.extend(expand(os.path.join(root, match.group(1)), root, seen + (path,)))
        else:
            result.append(line.replace("$ROOT", root))
    return result


def run_deck(path, root, header, netlist, params=None):
    """Run deck text: title, the corner's header and cells, then the deck with its own parameters set."""
    lines = expand(path, root)
    title, body = lines[0], lines[1:]
    if title.startswith("*") or title.startswith("."):
        raise BenchError(f"{path}: first line is not a title")
    text = "\n".join(body)
    if "$SIGNOFF_HEADER" in text:
        if "$SIGNOFF_NETLIST" not in text:
            raise BenchError(f"{path}: includes the header but not the netlist")
        body = [line.replace("$SIGNOFF_HEADER", header).replace("$SIGNOFF_NETLIST", netlist) for line in body]
    else:
        body = [f".include {header}", f".include {netlist}"] + body

    # the deck's own value of each parameter is rewritten, and must be there exactly once
    for name, value in (params or {}).items():
        pattern = re.compile(rf"(^\.param\b.*?\s){re.escape(name)}=\S+", re.IGNORECASE)
        hits = [index for index, line in enumerate(body) if pattern.match(line)]
        if len(hits) != 1:
            raise BenchError(f"{path}: {len(hits)} .param lines set {name}, need exactly one")
        body[hits[0]] = pattern.sub(lambda m: f"{m.group(1)}{name}={value}", body[hits[0]], count=1)
    return "\n".join([title] + body) + "\n"


def write_spiceinit(directory):
    """ngspice start-up file of the run folder: one thread and the kit's compiled device models."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise BenchError("PDK_ROOT is not set")
    models = sorted(glob.glob(os.path.join(kit, "ihp-sg13g2", "libs.tech", "ngspice", "osdi", "*.osdi")))
    if not models:
        raise BenchError(f"no compiled device models under {kit}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {model}" for model in models]
    with open(os.path.join(directory, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def ngspice(deck, name, directory):
    """Run one deck in batch mode in the run folder and return what it printed on stdout."""
    deck_path = os.path.join(directory, f"{name}.sp")
    log_path = os.path.join(directory, f"{name}.log")
    error_path = os.path.join(directory, f"{name}.err")
    with open(deck_path, "w") as handle:
        handle.write(deck)
    # stderr goes to a file of its own, because ngspice's unbuffered notes on stderr
    # land in the middle of a buffered stdout line when both share one file
    started = time.monotonic()
    with open(log_path, "w") as log, open(error_path, "w") as errors:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=directory, stdout=log,
                                stderr=errors, stdin=subprocess.DEVNULL).returncode
    print(f"{name}: ngspice ran {time.monotonic() - started:.1f} s")
    with open(log_path) as handle:
        text = handle.read()
    with open(error_path) as handle:
        error_text = handle.read()
    if status != 0:
        raise BenchError(f"{name}: ngspice exited with {status}, see {log_path} and {error_path}")
    for line in (text + "\n" + error_text).splitlines():
        if re.match(r"^\s*(error|fatal)\b", line, re.IGNORECASE) or "simulation(s) aborted" in line:
            raise BenchError(f"{name}: {line.strip()} (see {log_path} and {error_path})")
    return text
