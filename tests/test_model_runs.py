import os
import re
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
MODEL = os.path.join(ROOT, "build", "model", "cahpga_model.vvp")
NOMINAL = os.path.join(CASES, "model_nominal.params")
LSB = 2 * 39.66e-3 / 1023
GAIN_38 = 10 ** 1.9


@pytest.fixture(scope="module")
def model():
    subprocess.run(["make", "-s", "model"], cwd=ROOT, check=True)
    return MODEL


def run(model, *args):
    return subprocess.run(["vvp", "-n", model, *args], capture_output=True, text=True)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


@pytest.mark.parametrize("vos, code", [(0.02, 253), (-0.02, 769)])
def test_calibration_known_answer(model, vos, code):
    # the trip point sits at 511.5 - vos / LSB (253.6 and 769.4), and nine decisions end on the odd code next to it
    result = run(model, f"+params={NOMINAL}", "+test=cal", f"+vos={vos}")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["final_code"] == code
    residual = abs(vos + (code - 511.5) * LSB) * GAIN_38 * 1e3
    assert values["residual_mv"] == pytest.approx(residual, abs=0.01)
    # DCOC_DONE comes 288 clocks (14.4 us) after the enable, and the output is in the band before it
    assert 5 < values["settle_us"] < 14.4


def test_dac_end_codes(model):
    result = run(model, f"+params={NOMINAL}", "+test=dac")
    assert result.returncode == 0, result.stderr
    voltages = dict(re.findall(r"^code (\d+) vdac_v (\S+)$", result.stdout, re.MULTILINE))
    assert len(voltages) == 1024
    assert float(voltages["0"]) == pytest.approx(-39.66e-3, rel=1e-6)
    assert float(voltages["1023"]) == pytest.approx(39.66e-3, rel=1e-6)
    assert float(voltages["512"]) - float(voltages["511"]) == pytest.approx(LSB, rel=1e-6)


def test_track_at_normal_thresholds_holds(model):
    # the 79 mV of a 1 mV step lies inside the hold band of the 300 mV tone, so the code never moves
    result = run(model, f"+params={NOMINAL}", "+test=track", "+vos=0.02")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    start = abs(0.02 + (253 - 511.5) * LSB)
    assert values["track_residual_mv"] == pytest.approx((1e-3 - start) * GAIN_38 * 1e3, abs=0.05)
    assert values["track_settle_us"] == 100
    assert "# the offset part is still outside" in result.stdout


@pytest.mark.parametrize("params, message", [
    (os.path.join(CASES, "no_such.params"), "cannot open"),
    (os.path.join(CASES, "model_missing_gain.params"), "gives no gain_19"),
    (os.path.join(CASES, "model_garbled.params"), "is not a number"),
])
def test_bad_parameters_fail(model, params, message):
    result = run(model, f"+params={params}", "+test=cal", "+vos=0.02")
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert "final_code" not in result.stdout


@pytest.mark.parametrize("test", [["+test=cal", "+vos=0.02"], ["+test=cal", "+vos=-0.02"],
                                  ["+test=track", "+vos=0.02", "+rdt=16", "+rut=16"], ["+test=dac"]])
def test_gain_at_38db_alone_runs_the_same(model, test):
    # the model bench writes no gain of another setting, and no run selects one
    nominal = run(model, f"+params={NOMINAL}", *test)
    alone = run(model, f"+params={os.path.join(CASES, 'model_38db.params')}", *test)
    assert nominal.returncode == 0 and alone.returncode == 0, alone.stderr
    assert alone.stdout == nominal.stdout


def test_unknown_test_fails(model):
    result = run(model, f"+params={NOMINAL}", "+test=noise")
    assert result.returncode != 0
    assert "unknown test" in result.stdout + result.stderr
