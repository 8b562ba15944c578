import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import step_measure  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "step_measure.py")
CASES = os.path.join(os.path.dirname(__file__), "cases")
T_STEP = 3e-6
T_LSB = 6e-6
LSB = 5.7e-3


def record(clip=1.0, final_lsb=-2.0, slew_s=0.2e-6, tau_s=60e-9, kick_at=None):
    """Clipped output, a linear slew to 0.1 V short of the final value, then an exponential tail."""
    time = np.linspace(0, 7.5e-6, 15001)
    final = final_lsb * LSB
    sign = 1.0 if clip > final else -1.0
    after = time - T_STEP
    tail = final + sign * 0.1 * np.exp(-(after - slew_s) / tau_s)
    slew = clip + (final + sign * 0.1 - clip) * after / slew_s
    vdiff = np.where(after < 0, clip, np.where(after < slew_s, slew, tail))
    vdiff = np.where(time >= T_LSB, final - sign * LSB * (1 - np.exp(-(time - T_LSB) / tau_s)), vdiff)
    if kick_at is not None:
        vdiff[np.abs(time - kick_at) < 1e-9] = final + LSB
    mark = np.where(time >= T_LSB, 2.0, np.where(time >= T_STEP, 1.0, 0.0))
    return {"time": time, "vdiff": vdiff, "v(mark)": mark}


def expected_recovery(slew_s=0.2e-6, tau_s=60e-9):
    return (slew_s + tau_s * math.log(0.1 / (LSB / 2))) * 1e6


def test_known_answer():
    result = step_measure.measure(record())
    assert result["recovery_us"] == pytest.approx(expected_recovery(), abs=0.002)
    assert result["lsb_mv"] == pytest.approx(5.7, rel=0.01)
    assert result["final_lsb"] == pytest.approx(-2.0, abs=0.02)
    assert result["before_mv"] == pytest.approx(1000.0, abs=0.5)
    assert result["recovery_clocks"] == math.ceil(expected_recovery() / 0.05)


def test_slower_tail_and_slew():
    slow = step_measure.measure(record(tau_s=120e-9))["recovery_us"]
    assert slow == pytest.approx(expected_recovery(tau_s=120e-9), abs=0.002)
    long_slew = step_measure.measure(record(slew_s=0.4e-6))["recovery_us"]
    assert long_slew == pytest.approx(expected_recovery(slew_s=0.4e-6), abs=0.002)


def test_negative_clip():
    result = step_measure.measure(record(clip=-1.0, final_lsb=2.0))
    assert result["recovery_us"] == pytest.approx(expected_recovery(), abs=0.002)
    assert result["final_lsb"] == pytest.approx(2.0, abs=0.02)


def test_tail_in_lsb():
    tail = step_measure.measure(record())["tail_lsb"]
    # 16 clocks is 0.8 us after the step, 0.6 us into the tail
    assert tail[16] == pytest.approx(0.1 * math.exp(-0.6e-6 / 60e-9) / LSB, rel=0.02)
    assert tail[4] > 1.0


def test_last_exit_wins():
    early = step_measure.measure(record(kick_at=3.9e-6))["recovery_us"]
    late = step_measure.measure(record(kick_at=4.6e-6))["recovery_us"]
    assert early == pytest.approx(0.9, abs=0.002)
    assert late == pytest.approx(1.6, abs=0.002)


def test_not_settled_before_the_lsb_step():
    with pytest.raises(step_measure.MeasureError):
        step_measure.measure(record(tau_s=1e-6))


def test_marker_missing():
    data = record()
    data["v(mark)"][:] = 0.0
    with pytest.raises(step_measure.MeasureError):
        step_measure.measure(data)


def test_script_prints_figures(tmp_path):
    data = record()
    path = tmp_path / "step.dat"
    with open(path, "w") as handle:
        handle.write("time vdiff v(mark)\n")
        np.savetxt(handle, np.column_stack([data["time"], data["vdiff"], data["v(mark)"]]), fmt="%.9e")
    run = subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines() if " = " in line)
    assert float(figures["recovery_us"]) == pytest.approx(expected_recovery(), abs=0.002)


@pytest.mark.parametrize("name", ["step_garbled.dat", "step_no_mark.dat", "absent.dat"])
def test_bad_input_fails(name):
    run = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, name)], capture_output=True, text=True)
    assert run.returncode != 0
    assert "recovery_us" not in run.stdout
