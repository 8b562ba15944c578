import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import dac_measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "dac_measure.py")
CODES = [0] + [c for k in range(1, 16) for c in (64 * k - 1, 64 * k)] + \
    [c for k in range(1, 8) for c in (512 + 8 * k - 1, 512 + 8 * k)] + [1023]
EVERY_CARRY = [0] + [c for k in range(1, 128) for c in (8 * k - 1, 8 * k)] + [1023]


def log(gain=0.98, lsb_in=72e-6, offset=0.003, error_at=None, error_lsb=0.0, sign=1, codes=CODES):
    """Lines as the dac bench prints them, for an ideal DAC with one carry moved."""
    lines = [f"dacgain 0.004 {gain * 0.002 + offset} {-gain * 0.002 + offset}"]
    for code in codes:
        level = (code - 511.5) * lsb_in
        if error_at is not None and code >= error_at:
            level += error_lsb * lsb_in
        lines.append(f"dacpoint {code} {sign * gain * level + offset}")
    return lines


def test_known_answer():
    result = dac_measure.measure(*dac_measure.parse(log(error_at=512, error_lsb=-0.6)))
    # full scale: 511.5 LSB of 72 uV on the side without the shift; the other side loses 0.3 LSB
    assert result["positive_mv"] == pytest.approx(511.5 * 0.072 - 0.3 * 0.072, rel=2e-3)
    assert result["negative_mv"] == pytest.approx(511.5 * 0.072 - 0.3 * 0.072, rel=2e-3)
    assert result["dnl_carry_min_lsb"] == pytest.approx(-0.6, abs=0.01)
    assert result["worst_carry"] == 512


def test_gain_is_divided_out():
    wide = dac_measure.measure(*dac_measure.parse(log(gain=2.0)))
    unity = dac_measure.measure(*dac_measure.parse(log(gain=1.0)))
    assert wide["full_scale_mv"] == pytest.approx(unity["full_scale_mv"], rel=1e-6)
    assert unity["full_scale_mv"] == pytest.approx(511.5 * 0.072, rel=1e-3)


def test_worst_carry_either_order():
    low = dac_measure.measure(*dac_measure.parse(log(error_at=64, error_lsb=-0.8)))
    high = dac_measure.measure(*dac_measure.parse(log(error_at=960, error_lsb=-0.8)))
    assert low["worst_carry"] == 64 and high["worst_carry"] == 960
    assert low["dnl_carry_min_lsb"] == pytest.approx(-0.8, abs=0.01)
    assert high["dnl_carry_min_lsb"] == pytest.approx(-0.8, abs=0.01)


def test_smaller_full_scale_is_reported():
    up = dac_measure.measure(*dac_measure.parse(log(error_at=1023, error_lsb=-100)))
    lines = log()
    lines[1] = f"dacpoint 0 {0.98 * (-511.5 + 100) * 72e-6 + 0.003}"
    down = dac_measure.measure(*dac_measure.parse(lines))
    assert up["positive_mv"] < up["negative_mv"] and down["negative_mv"] < down["positive_mv"]
    assert up["full_scale_mv"] == pytest.approx((511.5 - 100) * 0.072, rel=2e-3)
    assert down["full_scale_mv"] == pytest.approx((511.5 - 100) * 0.072, rel=2e-3)


def test_reversed_polarity_fails():
    with pytest.raises(dac_measure.MeasureError):
        dac_measure.measure(*dac_measure.parse(log(sign=-1)))


def test_the_bench_reads_every_distinct_carry():
    # fifteen MSB carries and seven middle carries, both sides of each, and both ends
    assert set(CODES) == dac_measure.NEEDED and len(CODES) == 46
    result = dac_measure.measure(*dac_measure.parse(log()))
    assert sorted(result["carries"]) == sorted([512 + 8 * k for k in range(1, 8)] + [64 * k for k in range(1, 16)])


def test_middle_carry_known_answer():
    result = dac_measure.measure(*dac_measure.parse(log(error_at=536, error_lsb=-0.45)))
    assert result["worst_carry"] == 536
    assert result["dnl_carry_min_lsb"] == pytest.approx(-0.45, abs=0.01)


def test_middle_and_msb_carry_either_order():
    gain, points = dac_measure.parse(log())
    # a middle carry worse than an MSB carry, then the other way round
    for middle, msb, worst in ((-0.5, -0.2, 552), (-0.2, -0.5, 192)):
        moved = {code: value + ((middle if code >= 552 else 0) + (msb if code >= 192 else 0)) * 0.98 * 72e-6
                 for code, value in points.items()}
        result = dac_measure.measure(gain, moved)
        assert result["worst_carry"] == worst
        assert result["dnl_carry_min_lsb"] == pytest.approx(min(middle, msb), abs=0.01)


def test_every_carry_of_a_longer_log_is_read():
    # a middle carry at an MSB state that the bench does not read is still evaluated when it is printed
    result = dac_measure.measure(*dac_measure.parse(log(error_at=600, error_lsb=-0.7, codes=EVERY_CARRY)))
    assert len(result["carries"]) == 127
    assert result["worst_carry"] == 600 and result["dnl_carry_min_lsb"] == pytest.approx(-0.7, abs=0.01)


@pytest.mark.parametrize("code", [512, 511, 544, 543, 960, 1023, 0])
def test_missing_point_fails(code):
    lines = [line for line in log() if not line.startswith(f"dacpoint {code} ")]
    with pytest.raises(dac_measure.MeasureError):
        dac_measure.parse(lines)


@pytest.mark.parametrize("name", ["dac_garbled.log", "dac_no_gain.log", "absent.log"])
def test_bad_input_fails(name):
    run = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, name)], capture_output=True, text=True)
    assert run.returncode != 0
    assert "full_scale_mv" not in run.stdout


def test_script_prints_figures(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("\n".join(["Circuit: * dac"] + log()) + "\n")
    run = subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines() if " = " in line)
    assert float(figures["full_scale_mv"]) == pytest.approx(511.5 * 0.072, rel=1e-3)
