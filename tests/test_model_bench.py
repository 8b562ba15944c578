import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import model_bench  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(ROOT, "scripts", "model_bench.py")
LINES = model_bench.LINES


def ideal_steps(lsb=77e-6):
    steps = {f"t{k}": 64 * lsb for k in range(15)}
    steps.update({f"m{k}": 8 * lsb for k in range(7)})
    steps.update({f"b{k}": (1 << k) * lsb for k in range(3)})
    return steps


def chain_log(gain=79.0, base=-0.0394, steps=None, swing=1.16, shift=2.4e-3, clip=0.03):
    """Lines as bench/model/dac.sp prints them, for a chain with the given input-referred DAC."""
    steps = steps or ideal_steps()
    high = model_bench.HIGH_AT_511
    reference = base + sum(steps[line] for line in high)

    def output(applied, dac):
        return max(-swing, min(swing, gain * (applied + dac)))

    lines = [f"chainpoint 0 0 {output(0, reference)!r}"]
    for number, line in enumerate(LINES):
        dac = reference - steps[line] if line in high else reference + steps[line]
        applied = 0.0
        if line.startswith("t"):
            applied = shift if line in high else -shift
        lines.append(f"chainpoint {number + 1} {applied!r} {output(applied, dac)!r}")
    lines.append(f"chainpoint {len(LINES) + 1} 0 {output(0, reference)!r}")
    lines.append(f"chainpoint {len(LINES) + 2} {clip!r} {output(clip, reference)!r}")
    lines.append(f"chainpoint {len(LINES) + 3} {-clip!r} {output(-clip, reference)!r}")
    return "\n".join(lines) + "\n"


def gain_log(gain=10 ** 1.9, bandwidth=4.67e6, setting=19):
    lines = ["Note: Starting dynamic gmin stepping", f"gainpoint {setting} {gain!r}", f"bandwidth {bandwidth!r}"]
    return "\n".join(lines) + "\n"


def comparator_log(rising=0.35e-3, falling=0.15e-3):
    return f"trippoint rising {rising!r}\ntrippoint falling {falling!r}\n"


def model_dac_log(voltages):
    return "".join(f"code {code} vdac_v {value:.12e}\n" for code, value in enumerate(voltages))


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# gain deck

def test_gain_known_answer():
    gain, bandwidth = model_bench.parse_gain(gain_log(gain=78.9111, bandwidth=4.66842e6))
    assert gain == pytest.approx(78.9111) and bandwidth == pytest.approx(4.66842e6)


def test_gain_of_another_setting_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.parse_gain(gain_log(gain=63.11, setting=18))


def test_gain_read_twice_fails():
    text = gain_log() + "gainpoint 19 78.9\n"
    with pytest.raises(model_bench.BenchError):
        model_bench.parse_gain(text)


@pytest.mark.parametrize("name", ["model_gain_garbled.log", "model_gain_missing.log"])
def test_gain_bad_log_fails(name):
    with pytest.raises(model_bench.BenchError):
        model_bench.parse_gain(case(name))


def test_gain_without_bandwidth_fails():
    text = "".join(line + "\n" for line in gain_log().splitlines() if not line.startswith("bandwidth"))
    with pytest.raises(model_bench.BenchError):
        model_bench.parse_gain(text)


# chain deck: DAC lines, base and swing

def test_dac_known_answer():
    steps = ideal_steps()
    steps["t9"] *= 1.01
    steps["m3"] *= 0.98
    values = model_bench.parameters(79.0, 4.67e6, model_bench.parse_chain(chain_log(steps=steps)),
                                    model_bench.parse_comparator(comparator_log()))
    assert values["dac_base_v"] == pytest.approx(-0.0394, abs=1e-9)
    for line in LINES:
        assert values[f"dac_{line}"] == pytest.approx(steps[line], abs=1e-10)
    assert values["swing_v"] == pytest.approx(1.16)


def test_dac_gain_is_divided_out():
    # the same input-referred DAC read through twice the gain gives the same steps
    low = model_bench.dac_parameters(model_bench.parse_chain(chain_log(gain=40.0, swing=2.0)), 40.0)
    high = model_bench.dac_parameters(model_bench.parse_chain(chain_log(gain=80.0, swing=4.0)), 80.0)
    assert low[0] == pytest.approx(high[0], abs=1e-10)
    assert low[1]["t0"] == pytest.approx(high[1]["t0"], abs=1e-10)
    wrong = model_bench.dac_parameters(model_bench.parse_chain(chain_log(gain=80.0, swing=4.0)), 40.0)
    assert wrong[1]["m0"] == pytest.approx(2 * 8 * 77e-6, rel=1e-6)


def test_dac_line_sign_either_way():
    # a line high at code 511 and a line low there, each with a reversed step
    for line in ("t2", "t11"):
        steps = ideal_steps()
        steps[line] = -steps[line]
        _, found = model_bench.dac_parameters(model_bench.parse_chain(chain_log(steps=steps)), 79.0)
        assert found[line] == pytest.approx(-64 * 77e-6, abs=1e-10)
        assert found["t5" if line == "t11" else "t12"] == pytest.approx(64 * 77e-6, abs=1e-10)


def test_dac_drift_fails():
    lines = chain_log().splitlines()
    index, applied, output = lines[len(LINES) + 1].split()[1:]
    lines[len(LINES) + 1] = f"chainpoint {index} {applied} {float(output) + 79.0 * 20e-6!r}"
    with pytest.raises(model_bench.BenchError):
        model_bench.dac_parameters(model_bench.parse_chain("\n".join(lines)), 79.0)


def test_swing_takes_both_sides():
    chain = model_bench.parse_chain(chain_log())
    chain[model_bench.CLIP_HIGH_INDEX] = (0.03, 1.2)
    chain[model_bench.CLIP_LOW_INDEX] = (-0.03, -1.0)
    assert model_bench.clip_swing(chain, 79.0) == pytest.approx(1.1)
    chain[model_bench.CLIP_HIGH_INDEX] = (0.03, 1.0)
    chain[model_bench.CLIP_LOW_INDEX] = (-0.03, -1.2)
    assert model_bench.clip_swing(chain, 79.0) == pytest.approx(1.1)


def test_unclipped_swing_fails():
    chain = model_bench.parse_chain(chain_log(swing=10.0))
    with pytest.raises(model_bench.BenchError):
        model_bench.clip_swing(chain, 79.0)


@pytest.mark.parametrize("name", ["model_chain_garbled.log", "model_chain_missing.log"])
def test_chain_bad_log_fails(name):
    with pytest.raises(model_bench.BenchError):
        model_bench.parse_chain(case(name))


# comparator deck

def test_comparator_known_answer():
    values = model_bench.parameters(79.0, 4.67e6, model_bench.parse_chain(chain_log()),
                                    model_bench.parse_comparator(comparator_log(0.35e-3, -0.15e-3)))
    assert values["comparator_offset_v"] == pytest.approx(0.1e-3)
    assert values["comparator_deadband_v"] == pytest.approx(0.5e-3)


def test_comparator_trips_in_either_order():
    text = "trippoint falling -0.15e-3\ntrippoint rising 0.35e-3\n"
    assert model_bench.parse_comparator(text) == (pytest.approx(0.35e-3), pytest.approx(-0.15e-3))


def test_comparator_crossed_trips_fail():
    with pytest.raises(model_bench.BenchError):
        model_bench.parameters(79.0, 4.67e6, model_bench.parse_chain(chain_log()),
                               model_bench.parse_comparator(comparator_log(-0.15e-3, 0.35e-3)))


@pytest.mark.parametrize("text", ["trippoint rising 1e-4\n", "trippoint rising 1e-4\ntrippoint falling x\n",
                                  "trippoint rising 1e-4\ntrippoint rising 2e-4\ntrippoint falling 0\n"])
def test_comparator_bad_log_fails(text):
    with pytest.raises(model_bench.BenchError):
        model_bench.parse_comparator(text)


# parameter file

def test_parameter_file_round_trip(tmp_path):
    values = model_bench.parameters(79.0, 4.67e6, model_bench.parse_chain(chain_log()),
                                    model_bench.parse_comparator(comparator_log()))
    path = tmp_path / "params.txt"
    model_bench.write_params(path, values, ["test corner"])
    read = {}
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            continue
        name, value = line.split()
        read[name] = float(value)
    assert list(read) == list(values)
    # gain at 38 dB, bandwidth and swing, DAC base and lines, comparator; no other setting's gain
    assert len(read) == 3 + 1 + 25 + 2
    assert read["gain_19"] == pytest.approx(79.0) and "gain_0" not in read
    for name, value in values.items():
        assert read[name] == pytest.approx(value, rel=1e-8)


# model runs

def test_model_figures_known_answer():
    text = "# cal at vos 0.02 V\nfinal_code = 253\nresidual_mv = 3.3324\nsettle_us = 10.4906\n"
    found = model_bench.model_figures(text, ["final_code", "residual_mv", "settle_us"])
    assert found == {"final_code": 253, "residual_mv": 3.3324, "settle_us": 10.4906}


@pytest.mark.parametrize("text", ["final_code = 253\nresidual_mv = 3.3\n",
                                  "final_code = 253\nresidual_mv = 3.3\nsettle_us = nan\n",
                                  "final_code = 25x\nresidual_mv = 3.3\nsettle_us = 1\n",
                                  "final_code = 253\nfinal_code = 254\nresidual_mv = 3.3\nsettle_us = 1\n"])
def test_model_figures_bad_output_fails(text):
    with pytest.raises(model_bench.BenchError):
        model_bench.model_figures(text, ["final_code", "residual_mv", "settle_us"])


def ideal_dac(lsb=77e-6, offset=0.0):
    return [(code - 511.5) * lsb + offset for code in range(1024)]


def test_full_scale_known_answer():
    voltages = model_bench.model_dac(model_dac_log(ideal_dac(offset=1e-3)))
    assert model_bench.full_scale(voltages) == pytest.approx(511.5 * 77e-6, rel=1e-9)


def test_full_scale_smaller_side_either_way():
    short_top = ideal_dac()
    short_top[1023] -= 100 * 77e-6
    short_bottom = ideal_dac()
    short_bottom[0] += 100 * 77e-6
    for voltages in (short_top, short_bottom):
        assert model_bench.full_scale(voltages) == pytest.approx(411.5 * 77e-6, rel=1e-9)


def test_full_scale_reversed_dac_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.full_scale([-value for value in ideal_dac()])


@pytest.mark.parametrize("drop", ["missing", "garbled", "repeated"])
def test_model_dac_bad_record_fails(drop):
    lines = model_dac_log(ideal_dac()).splitlines()
    if drop == "missing":
        del lines[700]
    elif drop == "garbled":
        lines[700] = "code 700 vdac_v 1.2e-3.4"
    else:
        lines[701] = lines[700]
    with pytest.raises(model_bench.BenchError):
        model_bench.model_dac("\n".join(lines))


def test_code_error_either_order():
    assert model_bench.code_error(253, 250) == 3
    assert model_bench.code_error(250, 253) == 3
    assert model_bench.code_error(769, 769) == 0


@pytest.mark.parametrize("model, transistor", [(253.5, 253), (1024, 1000), (-1, 0)])
def test_code_error_not_a_code_fails(model, transistor):
    with pytest.raises(model_bench.BenchError):
        model_bench.code_error(model, transistor)


# run decks

def test_cal_deck_gets_header_netlist_and_offset(tmp_path):
    deck = model_bench.run_deck(os.path.join(ROOT, "bench", "cal.sp"), ROOT, "/h/header.spice", "/h/cells.spice",
                                {"vos": "-0.02"})
    lines = deck.splitlines()
    assert lines[0].startswith("cahpga fast-mode calibration")
    assert lines[1] == ".include /h/header.spice" and lines[2] == ".include /h/cells.spice"
    assert ".param vos=-0.02" in lines and ".param vos=0.02" not in lines
    assert "$ROOT" not in deck
    assert f"{ROOT}/build/logic/cahpga_logic.vvp" in deck
    assert ".subckt pga_core " in deck and ".subckt cahpga_logic_wrap " in deck


def test_block_deck_fills_its_includes():
    deck = model_bench.run_deck(os.path.join(ROOT, "bench", "model", "gain.sp"), ROOT, "/h/header.spice",
                                "/h/cells.spice")
    assert ".include /h/header.spice" in deck and ".include /h/cells.spice" in deck
    assert "$SIGNOFF" not in deck and "$ROOT" not in deck


def test_parameter_not_in_deck_fails(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text("title\n.param vos=0 code=1\n.param vos=1\n.end\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.run_deck(str(path), ROOT, "h", "n", {"vos": "0.02"})
    with pytest.raises(model_bench.BenchError):
        model_bench.run_deck(str(path), ROOT, "h", "n", {"gain": "19"})


def test_parameter_rewritten_in_place(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text("title\n.param gain=19 vos=0.02 window=4\n.end\n")
    deck = model_bench.run_deck(str(path), ROOT, "h", "n", {"vos": "-0.02"})
    assert ".param gain=19 vos=-0.02 window=4" in deck.splitlines()


def test_missing_include_fails(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text("title\n.include $ROOT/spice/absent.spice\n.end\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.run_deck(str(path), ROOT, "h", "n")


def test_script_without_run_folder_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert run.returncode != 0
    assert "=" not in run.stdout


def test_script_with_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(tmp_path / "absent.spice"), SIGNOFF_CORNER="tt")
    run = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert run.returncode != 0
    assert "=" not in run.stdout


# runs with and without an offset

def canned_run(monkeypatch, tmp_path, vos=None):
    """One bench run with the block decks, the model and the transistor calibration answered from canned logs."""
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    for name in ("DIR", "HEADER", "NETLIST", "CORNER", "VOS"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    if vos is not None:
        monkeypatch.setenv("SIGNOFF_VOS", vos)

    logs = {"model_gain": gain_log(gain=79.0), "model_dac": chain_log(), "model_comparator": comparator_log()}
    answers = {"model_dac_record": model_dac_log(ideal_dac()),
               "model_cal": "final_code = 253\nresidual_mv = 3.3\nsettle_us = 10.5\n",
               "model_track": "track_residual_mv = 76.0\n# not back\ntrack_settle_us = 100\n",
               "model_track_half": "track_residual_mv = 26.7\ntrack_settle_us = 24.0\n"}
    ran = []

    def ngspice(deck, name, directory):
        ran.append(name)
        return logs[name]

    def run_model(root, directory, name, arguments):
        ran.append(name)
        return answers[name]

    def transistor_code(root, directory, header, netlist, offset):
        ran.append("cal")
        return {"final_code": 250, "residual_mv": 3.0}

    monkeypatch.setattr(model_bench, "write_spiceinit", lambda directory: None)
    monkeypatch.setattr(model_bench, "build_model", lambda root: None)
    monkeypatch.setattr(model_bench, "ngspice", ngspice)
    monkeypatch.setattr(model_bench, "run_model", run_model)
    monkeypatch.setattr(model_bench, "transistor_code", transistor_code)
    return ran


def printed_figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_run_without_offset_records_and_tracks(monkeypatch, tmp_path, capsys):
    ran = canned_run(monkeypatch, tmp_path)
    assert model_bench.main() == 0
    figures = printed_figures(capsys.readouterr().out)
    assert figures == {"dac_full_scale_mv": f"{511.5 * 77e-3:.4f}", "track_residual_mv": "76.0000",
                       "track_settle_us": "100.0000", "track_residual_half_mv": "26.7000",
                       "track_settle_half_us": "24.0000"}
    assert ran == ["model_gain", "model_dac", "model_comparator", "model_dac_record", "model_track", "model_track_half"]
    params = (tmp_path / "params.txt").read_text()
    assert "gain_19 79\n" in params and "gain_18" not in params


@pytest.mark.parametrize("vos", ["0.02", "-0.02"])
def test_run_at_an_offset_compares_codes_only(monkeypatch, tmp_path, capsys, vos):
    ran = canned_run(monkeypatch, tmp_path, vos)
    assert model_bench.main() == 0
    figures = printed_figures(capsys.readouterr().out)
    assert figures == {"model_code": "253", "transistor_code": "250", "code_error_lsb": "3"}
    assert ran == ["model_gain", "model_dac", "model_comparator", "model_cal", "cal"]


def test_run_with_a_garbled_block_log_fails(monkeypatch, tmp_path, capsys):
    ran = canned_run(monkeypatch, tmp_path, "0.02")
    monkeypatch.setattr(model_bench, "ngspice", lambda deck, name, directory: case("model_gain_garbled.log"))
    assert model_bench.main() != 0
    assert " = " not in capsys.readouterr().out
    assert "cal" not in ran
