import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import solved_point  # noqa: E402
from spice_deck import BenchError  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_node_voltages_of_wrnodev_file():
    voltages = solved_point.node_voltages(read("solved_point.ic"))
    assert voltages == {"avdd": 1.2, "mid": 0.6, "xcore.vcm": 0.569999, "xcore.x16.1": -2.5e-05}
    text = solved_point.nodesets(voltages)
    assert ".nodeset v(xcore.vcm)=0.569999\n" in text
    assert ".nodeset v(xcore.x16.1)=-2.5e-05\n" in text
    assert text.count(".nodeset") == 4


@pytest.mark.parametrize("text", [read("solved_point_garbled.ic"), "", "* only a comment\n",
                                  ".ic v(a) = 1\n.ic v(a) = 2\n", ".ic i(v1) = 1\n"])
def test_node_voltages_refuse_garbled_or_empty(text):
    with pytest.raises(BenchError):
        solved_point.node_voltages(text)


def test_largest_shift_either_way():
    solved = {"a": 0.6, "b": 0.57, "c": 1.2}
    reached = {"a": 0.6003, "b": 0.5680, "c": 1.2}
    assert solved_point.largest_shift(solved, reached) == (pytest.approx(2e-3), "b")
    assert solved_point.largest_shift(reached, solved) == (pytest.approx(2e-3), "b")
    reached = {"a": 0.6003, "b": 0.5699, "c": 1.1990}
    assert solved_point.largest_shift(solved, reached) == (pytest.approx(1e-3), "c")


def test_largest_shift_needs_the_same_nodes():
    with pytest.raises(BenchError):
        solved_point.largest_shift({"a": 0.6, "b": 0.5}, {"a": 0.6})
    with pytest.raises(BenchError):
        solved_point.largest_shift({"a": 0.6}, {"a": 0.6, "b": 0.5})


def test_floating_nets_left_out():
    netlist = "* cell\nRfloat0 net_130_0_95 0 1e15\nrfloat1 NET_9 0 1e15\nR1 a b 1k\n"
    assert solved_point.floating_nets(netlist) == {"net_130_0_95", "net_9"}
    solved = {"xcoarse.net_130_0_95": 0.0, "xcoarse.net_9": 0.0, "xcoarse.outp": 0.6}
    reached = {"xcoarse.net_130_0_95": 0.08, "xcoarse.net_9": -0.02, "xcoarse.outp": 0.6002}
    assert solved_point.largest_shift(solved, reached, {"net_130_0_95", "net_9"}) == \
        (pytest.approx(2e-4), "xcoarse.outp")
    assert solved_point.largest_shift(solved, reached) == (pytest.approx(0.08), "xcoarse.net_130_0_95")
    with pytest.raises(BenchError):
        solved_point.floating_nets("Rfloat0 net_1 vss 1e15\n")
    with pytest.raises(BenchError):
        solved_point.largest_shift({"x.net_9": 0.0}, {"x.net_9": 0.1}, {"net_9"})


def test_split_control():
    circuit, control = solved_point.split_control("t\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    assert circuit == "t\nr1 a 0 1k\n"
    assert control.startswith(".control\nop\n")
    with pytest.raises(BenchError):
        solved_point.split_control("t\nr1 a 0 1k\n.end\n")
    with pytest.raises(BenchError):
        solved_point.split_control("t\n.control\nop\n.endc\n.control\nop\n.endc\n")


def test_parse_each():
    assert solved_point.parse_each("coarse=0,1,2,3,4") == ("coarse", ["0", "1", "2", "3", "4"])
    for text in ("coarse", "coarse=", "coarse=0,,1", "coarse=0,1,0", "1coarse=0", "coarse=a,b"):
        with pytest.raises(BenchError):
            solved_point.parse_each(text)


def test_solve_and_include_for_each_value():
    each = ("coarse", ["0", "3"])
    solve = solved_point.solve_deck(each)
    assert solve.index("alterparam coarse = 0") < solve.index("wrnodev solved_0.ic") \
        < solve.index("alterparam coarse = 3") < solve.index("wrnodev solved_1.ic")
    assert solve.count("reset") == 2 and solve.count("op\n") == 2
    assert solved_point.nodeset_include(each) == (".if (coarse == 0)\n.include solved_0.nodeset\n"
                                                  ".elseif (coarse == 3)\n.include solved_1.nodeset\n.endif\n")
    assert "alterparam" not in solved_point.solve_deck(None)
    assert solved_point.nodeset_include(None) == ".include solved.nodeset\n"


def run(tmp_path, deck, *options):
    header = tmp_path / "header.spice"
    header.write_text("* no corner\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist))
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "solved_point.py"), deck, *options],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def test_deck_runs_from_its_solved_point(tmp_path):
    result = run(tmp_path, "tests/cases/solved_point_divider.sp")
    assert result.returncode == 0, result.stderr
    figures = [line for line in result.stdout.splitlines() if line.startswith("mid_v = ")]
    assert len(figures) == 1
    # a 10k/10k divider whose diode takes about 0.1 nA at 0.6 V
    assert float(figures[0].split("=")[1]) == pytest.approx(0.6, abs=1e-4)
    assert (tmp_path / "solved.nodeset").read_text().count(".nodeset") == 2
    assert "deck: Newton's method alone" in result.stdout


def test_missing_deck_fails(tmp_path):
    result = run(tmp_path, "tests/cases/no_such_deck.sp")
    assert result.returncode != 0


def test_deck_runs_from_a_solved_point_for_each_value(tmp_path):
    result = run(tmp_path, "tests/cases/solved_point_steps.sp", "--each", "lower=10k,30k")
    assert result.returncode != 0
    result = run(tmp_path, "tests/cases/solved_point_steps.sp", "--each", "lower=10e3,30e3")
    assert result.returncode == 0, result.stderr
    levels = [float(line.split()[3]) for line in result.stdout.splitlines() if line.startswith("mid at")]
    # 10k over 10k, then 30k over 10k
    assert levels == [pytest.approx(0.6, abs=1e-6), pytest.approx(0.9, abs=1e-6)]
    assert (tmp_path / "solved_0.nodeset").read_text() == ".nodeset v(top)=1.2\n.nodeset v(mid)=0.6\n"
    assert (tmp_path / "solved_1.nodeset").read_text() == ".nodeset v(top)=1.2\n.nodeset v(mid)=0.9\n"
    assert "deck: Newton's method alone" in result.stdout
