import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
sys.path.insert(0, os.path.dirname(__file__))

import cal_measure  # noqa: E402
from cal_signal import T_ENABLE, record, write  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "cal_measure.py")


def test_known_answer():
    result = cal_measure.measure(record(offset_v=-0.004))
    # 0.05 exp(-x / 1 us) - 4 mV leaves the 15 mV band at x = ln(50 / 19) us
    expected_settle = 8.0 - 3.0 + math.log(50 / 19)
    assert result["settle_us"] == pytest.approx(expected_settle, abs=0.01)
    assert result["residual_mv"] == pytest.approx(4.0, abs=0.05)
    assert result["idd_ma"] == pytest.approx(2.5, abs=0.01)
    assert result["t_enable"] == pytest.approx(T_ENABLE, abs=2e-9)
    assert [code for _, code in result["steps"]] == [256, 384, 320]
    assert result["final_code"] == 320


def test_residual_sign_and_size():
    positive = cal_measure.measure(record(offset_v=0.004))["residual_mv"]
    negative = cal_measure.measure(record(offset_v=-0.008))["residual_mv"]
    assert positive == pytest.approx(4.0, abs=0.05)
    assert negative == pytest.approx(8.0, abs=0.05)


def test_last_exit_wins():
    # a late excursion after settling sets the time, whichever comes first
    early = cal_measure.measure(record(spike_at=11e-6))["settle_us"]
    late = cal_measure.measure(record(spike_at=16e-6))["settle_us"]
    assert early == pytest.approx(11.0 - 3.0, abs=0.02)
    assert late == pytest.approx(16.0 - 3.0, abs=0.02)


def test_read_with_dcoc_valid_low():
    # the record drops DCOC_VALID and DONE at 18 us and reads the last microsecond
    data = record(offset_v=0.006)
    assert data["v(dcoc_valid)"][-1] == 0.0 and data["v(done)"][-1] == 0.0
    result = cal_measure.measure(data)
    assert result["residual_mv"] == pytest.approx(6.0, abs=0.05)
    assert result["t_done"] == pytest.approx(14e-6, abs=2e-9)


def test_residual_window_with_the_comparator_or_dcoc_valid_up():
    # the residual of a frame is read with DCOC_VALID low and the latch in reset
    with pytest.raises(cal_measure.MeasureError):
        cal_measure.measure(record(enabled_until=24e-6))
    data = record()
    data["v(dcoc_valid)"][-10:] = 1.2
    with pytest.raises(cal_measure.MeasureError):
        cal_measure.measure(data)


def test_comparator_enabled_time():
    # 11 us of search with the comparator up 0.2 us in every microsecond
    assert cal_measure.measure(record())["enabled_s"] == pytest.approx(2.2e-6, abs=2e-9)


def test_code_moved_after_done():
    # a code put back at the fall is not the calibrated one, wherever it moves
    for when in (18e-6, 22.5e-6):
        with pytest.raises(cal_measure.MeasureError):
            cal_measure.measure(record(code_moves_at=when))
    assert cal_measure.measure(record(code_moves_at=14e-6 - 1e-9))["final_code"] == 512


def test_not_at_38db():
    with pytest.raises(cal_measure.MeasureError):
        cal_measure.measure(record(taps_drop_at=22.9e-6))


def test_current_only_while_calibrating():
    low = cal_measure.measure(record(idd_ma=1.0))["idd_ma"]
    high = cal_measure.measure(record(idd_ma=3.0))["idd_ma"]
    assert low == pytest.approx(1.0, abs=0.01)
    assert high == pytest.approx(3.0, abs=0.01)


def test_never_settles():
    data = record(offset_v=0.03)
    assert cal_measure.measure(data)["settle_us"] is None


def test_done_missing():
    data = record()
    data["v(done)"][:] = 0.0
    with pytest.raises(cal_measure.MeasureError):
        cal_measure.measure(data)


def test_script_prints_figures(tmp_path):
    path = tmp_path / "cal.dat"
    write(record(), path)
    run = subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines() if " = " in line)
    assert float(figures["residual_mv"]) == pytest.approx(4.0, abs=0.05)


@pytest.mark.parametrize("name", ["cal_garbled.dat", "cal_short_row.dat", "cal_no_done.dat", "absent.dat"])
def test_bad_input_fails(name):
    run = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, name)], capture_output=True, text=True)
    assert run.returncode != 0
    assert "residual_mv" not in run.stdout
