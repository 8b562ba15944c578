import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import merge_extraction  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "merge_extraction.py")
CASES = os.path.join(os.path.dirname(__file__), "cases")
SCHEMATIC = os.path.join(CASES, "merge_schematic.spice")


def run(case, tmp_path):
    output = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, case), str(output),
                             "--schematic", SCHEMATIC], capture_output=True, text=True)
    return result, output


def merged(case, tmp_path):
    result, output = run(case, tmp_path)
    assert result.returncode == 0, result.stderr
    netlist = merge_extraction.read_extraction(str(output))
    devices = {device.name: device for device in netlist.devices}
    capacitors = {tuple(sorted((a, b))): value for a, b, value in netlist.capacitors}
    return netlist, devices, capacitors


def reordered(tmp_path, first):
    """The stage with one device line moved to the top of the subcircuit."""
    lines = open(os.path.join(CASES, "merge_stage.spice")).read().splitlines()
    line = next(text for text in lines if text.startswith(first + " "))
    lines.remove(line)
    lines.insert(2, line)
    path = tmp_path / "reordered.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_counts(tmp_path):
    result, output = run("merge_stage.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    summary = dict(line.split(" ", 1) for line in result.stdout.splitlines())
    assert summary["mos"] == "8 -> 5"
    assert summary["rsil"] == "5 -> 3"
    assert summary["cap_cmim"] == "1 -> 1"
    assert summary["nodes"] == "13 -> 11"


def total(device, key):
    return device.value(key) * int(device.params["m"])


def test_parallel_fingers_summed(tmp_path):
    _, devices, _ = merged("merge_stage.spice", tmp_path)
    nmos = devices["X0"]
    assert nmos.nodes == ["da", "g1", "sa", "AVSS"]
    assert nmos.params["m"] == "3"
    assert "ng" not in nmos.params
    assert nmos.value("w") == pytest.approx(2e-6)
    assert nmos.value("l") == pytest.approx(1e-6)
    pmos = devices["X6"]
    assert pmos.params["m"] == "2"
    assert total(pmos, "w") == pytest.approx(8e-6)
    assert total(pmos, "ad") == pytest.approx(4.5e-12)
    assert total(pmos, "ps") == pytest.approx(19e-6)
    assert "X1" not in devices and "X2" not in devices and "X7" not in devices


def test_swapped_finger_areas_on_their_own_side(tmp_path):
    # X2 has drain and source the other way round: its as (4p) is on the shared drain net da
    _, devices, _ = merged("merge_stage.spice", tmp_path)
    nmos = devices["X0"]
    assert total(nmos, "ad") == pytest.approx(6e-12)
    assert total(nmos, "as") == pytest.approx(7e-12)
    assert total(nmos, "pd") == pytest.approx(18e-6)
    assert total(nmos, "ps") == pytest.approx(19e-6)


def test_swapped_finger_first(tmp_path):
    output = tmp_path / "merged.spice"
    path = reordered(tmp_path, "X2")
    result = subprocess.run([sys.executable, SCRIPT, str(path), str(output), "--schematic", SCHEMATIC],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    devices = {device.name: device for device in merge_extraction.read_extraction(str(output)).devices}
    nmos = devices["X2"]
    assert nmos.nodes == ["da", "g1", "sa", "AVSS"]
    assert total(nmos, "ad") == pytest.approx(6e-12)
    assert total(nmos, "as") == pytest.approx(7e-12)


def test_unequal_fingers_left_apart(tmp_path):
    _, devices, _ = merged("merge_stage.spice", tmp_path)
    assert devices["X3"].value("l") == pytest.approx(0.5e-6)
    assert devices["X4"].nodes[1] == "g2"
    assert devices["X5"].value("w") == pytest.approx(3e-6)
    for name in ("X3", "X4", "X5"):
        assert "m" not in devices[name].params


def test_bar_resistance_kept(tmp_path):
    _, devices, _ = merged("merge_stage.spice", tmp_path)
    bar = devices["X8"]
    assert bar.nodes == ["IN", "da", "AVSS"]
    assert bar.value("l") == pytest.approx(273e-6)
    assert bar.value("rzspec") == pytest.approx(13.5e-6)
    # each 91 um piece: 7 ohm/sq over 0.52 um plus two 9 ohm heads, 1243 ohm
    assert merge_extraction.resistance(bar) == pytest.approx(3 * 1243.0, rel=1e-6)
    assert "X9" not in devices and "X10" not in devices


def test_string_bars_left_apart(tmp_path):
    # the joint of two bars looks like an inner node, but each bar is a schematic device
    _, devices, capacitors = merged("merge_stage.spice", tmp_path)
    assert devices["X11"].nodes[:2] == ["sa", "joint"]
    assert devices["X12"].nodes[:2] == ["joint", "OUT"]
    assert capacitors[("AVSS", "joint")] == pytest.approx(2e-15)


def test_capacitance_moved_to_bar_ends(tmp_path):
    netlist, _, capacitors = merged("merge_stage.spice", tmp_path)
    # mid1 sits a third of the way from IN, mid2 two thirds
    expected = {
        ("AVSS", "IN"): 1e-15 + 2e-15,
        ("AVSS", "da"): 1e-15,
        ("IN", "OUT"): 2e-15,
        ("OUT", "da"): 4e-15,
        ("IN", "da"): 0.5e-15,
        ("IN", "body0"): 1e-15,
        ("body0", "da"): 0.5e-15,
        ("AVSS", "joint"): 2e-15,
        ("body0", "body1"): 0.5e-15,
        ("AVSS", "body1"): 4e-15,
    }
    assert set(capacitors) == set(expected)
    for pair, value in expected.items():
        assert capacitors[pair] == pytest.approx(value, rel=1e-5), pair
    assert not any(net.startswith("mid") for pair in capacitors for net in pair)
    # 0.4 fF of the 0.9 fF between mid1 and mid2 lands across one end and is dropped
    assert sum(capacitors.values()) == pytest.approx(18.9e-15 - 0.4e-15, rel=1e-5)
    assert [net for net, _ in netlist.floats] == ["body0", "body1"]


@pytest.mark.parametrize("case, message", [
    ("merge_garbled.spice", "cannot parse"),
    ("merge_unknown_device.spice", "unknown device 'cap_rfcmim'"),
    ("merge_unplaced_net.spice", "cannot place net 'nowhere'"),
    ("merge_unplaced_bar.spice", "cannot place the 3 pieces"),
    ("no_such_file.spice", "No such file"),
])
def test_bad_input_fails(tmp_path, case, message):
    result, output = run(case, tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()
