import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import decision_noise  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "decision_noise.py")


def flat(corner_hz, density=1e-6, top_hz=1e9, points=4000):
    """A flat density up to corner_hz and nearly nothing above it."""
    frequency = np.logspace(3, math.log10(top_hz), points)
    shaped = np.where(frequency <= corner_hz, density, density * 1e-9)
    return frequency, shaped


def test_uncorrelated_decisions():
    # A flat band up to 10 MHz has its first zero of correlation at exactly one 50 ns period.
    frequency, density = flat(10e6, points=20000)
    result = decision_noise.window_noise(frequency, density)
    sigma = 1e-6 * math.sqrt(10e6 - 10e3)
    assert result["sigma"] == pytest.approx(sigma, rel=0.01)
    assert abs(result["rho"][1]) < 0.02
    assert result["window"] == pytest.approx(sigma * math.sqrt(math.pi / 2) / 4, rel=0.03)


def test_fully_correlated_decisions():
    # A band that ends at 50 kHz barely moves over 16 decisions (0.8 us).
    frequency, density = flat(50e3, points=20000)
    result = decision_noise.window_noise(frequency, density)
    assert result["rho"][15] > 0.95
    assert result["window"] == pytest.approx(result["sigma"] * math.sqrt(math.pi / 2), rel=0.03)


def test_window_scales_with_density():
    frequency, density = flat(3e6)
    low = decision_noise.window_noise(frequency, density)
    high = decision_noise.window_noise(frequency, 2 * density)
    assert high["window"] == pytest.approx(2 * low["window"], rel=1e-6)


def test_more_decisions_average_more():
    frequency, density = flat(10e6, points=20000)
    four = decision_noise.window_noise(frequency, density, decisions=4)
    sixteen = decision_noise.window_noise(frequency, density, decisions=16)
    assert sixteen["window"] == pytest.approx(four["window"] / 2, rel=0.05)


def test_spectrum_must_cover_the_low_edge():
    frequency = np.logspace(5, 9, 100)
    with pytest.raises(decision_noise.MeasureError):
        decision_noise.window_noise(frequency, np.full(100, 1e-6))


def test_missing_file_fails(tmp_path):
    with pytest.raises(decision_noise.MeasureError):
        decision_noise.load(str(tmp_path / "none.dat"))
    run = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.dat")], capture_output=True, text=True)
    assert run.returncode != 0
    assert "window_sigma_mv" not in run.stdout


def test_garbled_file_fails():
    path = os.path.join(CASES, "decision_noise_garbled.dat")
    with pytest.raises(decision_noise.MeasureError):
        decision_noise.load(path)
    run = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)
    assert run.returncode != 0


def test_negative_density_fails(tmp_path):
    path = tmp_path / "negative.dat"
    path.write_text("".join(f"{1e3 * 10 ** (k / 4)} {-1e-6 if k == 5 else 1e-6}\n" for k in range(30)))
    with pytest.raises(decision_noise.MeasureError):
        decision_noise.load(str(path))
