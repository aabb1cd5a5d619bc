"""Measurement code tests"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "measure.py"
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402

F0 = 1e5


def record(harmonics, periods=8, points=50, phase=0.0):
    """Sample a sum of harmonics {order: amplitude} the way linearize does, end point included."""
    t = np.linspace(0, periods / F0, periods * points + 1)
    y = np.full_like(t, 1.65)
    for order, amplitude in harmonics.items():
        y += amplitude * np.sin(2 * np.pi * order * F0 * t + order * phase)
    return t, y


def run_cli(*arguments, cwd=ROOT, env=None):
    result = subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=cwd, env=env,
                            capture_output=True, text=True, timeout=60)
    print(f"measure.py {' '.join(arguments)} -> {result.returncode}")
    return result


def assert_fails(result):
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert result.stderr.strip()


# THD known answers

def test_thd_third_harmonic_one_percent():
    t, y = record({1: 0.01, 3: 1e-4})
    assert measure.thd_db(t, y, F0) == pytest.approx(-40.0, abs=0.1)


def test_thd_second_and_third():
    expected = 20 * math.log10(math.sqrt(0.0125))
    t, y = record({1: 1.0, 2: 0.10, 3: 0.05}, phase=0.4)
    assert measure.thd_db(t, y, F0) == pytest.approx(expected, abs=0.05)

    # Swap the two harmonics
    t, y = record({1: 1.0, 2: 0.05, 3: 0.10}, phase=0.4)
    assert measure.thd_db(t, y, F0) == pytest.approx(expected, abs=0.05)


def test_thd_counts_ninth_not_tenth():
    t, y = record({1: 1.0, 9: 0.01})
    assert measure.thd_db(t, y, F0) == pytest.approx(-40.0, abs=0.1)
    t, y = record({1: 1.0, 10: 0.01})
    assert measure.thd_db(t, y, F0) < -100


def test_thd_ignores_offset_and_scale():
    t, y = record({1: 2e-3, 2: 2e-5})
    assert measure.thd_db(t, y + 3.0, F0) == pytest.approx(-40.0, abs=0.1)


def test_thd_hann_when_periods_not_whole():
    # Give 50.3 points a period, so no count of samples spans whole periods
    t = np.arange(0, 8 / F0, 1 / (50.3 * F0))
    w = 2 * np.pi * F0 * t
    y = 0.01 * np.sin(w) + 1e-4 * np.sin(3 * w)
    assert measure.thd_db(t, y, F0) == pytest.approx(-40.0, abs=0.3)


def test_thd_last_periods_both_orders():
    clean_t, clean = record({1: 1.0}, periods=4)
    _, dirty = record({1: 1.0, 2: 0.1}, periods=4)

    # Join a distorted half and a clean half in each order
    t = np.linspace(0, 8 / F0, 401)
    dirty_first = np.concatenate([dirty[:-1], clean])
    clean_first = np.concatenate([clean[:-1], dirty])
    assert measure.thd_db(t, dirty_first, F0, periods=4) < -100
    assert measure.thd_db(t, clean_first, F0, periods=4) == pytest.approx(-20.0, abs=0.1)
    assert measure.thd_db(t, clean_first, F0, periods=2) == pytest.approx(-20.0, abs=0.1)


@pytest.mark.parametrize("frequency", [2 * F0, 1.5 * F0, F0 / 3])
def test_thd_wrong_frequency_fails(frequency):
    t = np.linspace(0, 8 / F0, 401)
    y = 0.01 * np.sin(2 * np.pi * frequency * t)
    with pytest.raises(measure.MeasureError):
        measure.thd_db(t, y, F0)


def test_thd_rejects_short_sparse_and_uneven():
    t, y = record({1: 1.0}, periods=1)
    with pytest.raises(measure.MeasureError):
        measure.thd_db(t, y, F0)
    t, y = record({1: 1.0}, points=15)
    with pytest.raises(measure.MeasureError):
        measure.thd_db(t, y, F0)
    t, y = record({1: 1.0})
    uneven = t.copy()
    uneven[200:] += 0.2 * (t[1] - t[0])
    with pytest.raises(measure.MeasureError):
        measure.thd_db(uneven, y, F0)
    with pytest.raises(measure.MeasureError):
        measure.thd_db(t, y, F0, periods=9)


# Tone gain known answers

@pytest.mark.parametrize("expected", [4.0, -4.0, 0.25, -0.25])
def test_gain_signed(expected):
    t, x = record({1: 2.5e-3}, periods=10, points=32)
    y = 1.2 + expected * (x - 1.65)
    assert measure.gain(t, x, y, F0) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("degrees, sign", [(80, 1), (100, -1), (-80, 1), (-100, -1)])
def test_gain_sign_follows_phase(degrees, sign):
    t = np.linspace(0, 10 / F0, 321)
    w = 2 * np.pi * F0 * t
    x = 1e-3 * np.sin(w)
    y = 4e-3 * np.sin(w + math.radians(degrees))
    assert measure.gain(t, x, y, F0) == pytest.approx(4.0 * sign, rel=1e-6)


def test_gain_last_periods_both_orders():
    t = np.linspace(0, 10 / F0, 321)
    w = 2 * np.pi * F0 * t
    x = 1e-3 * np.sin(w)
    early = t < 5 / F0
    low_then_high = np.where(early, 2.0, 4.0) * x
    high_then_low = np.where(early, 4.0, 2.0) * x
    assert measure.gain(t, x, low_then_high, F0, periods=4) == pytest.approx(4.0, rel=1e-6)
    assert measure.gain(t, x, high_then_low, F0, periods=4) == pytest.approx(2.0, rel=1e-6)


def test_tone_amplitude_and_phase():
    t = np.linspace(1e-5, 9e-5, 257)
    y = 0.3 + 2e-3 * np.cos(2 * np.pi * F0 * t + 0.7)
    amplitude = measure.tone_amplitude(t, y, F0)
    assert abs(amplitude) == pytest.approx(2e-3, rel=1e-9)
    assert np.angle(amplitude) == pytest.approx(0.7, abs=1e-9)


def test_gain_wrong_frequency_fails():
    t = np.linspace(0, 10 / F0, 321)
    x = 1e-3 * np.sin(2 * np.pi * 1.5 * F0 * t)
    with pytest.raises(measure.MeasureError):
        measure.gain(t, x, 4 * x, F0)


# Loader

def test_loader_reads_wrdata_columns():
    data = measure.load_columns(CASES / "gain_minus4.txt", 4)
    assert data.shape == (321, 4)


@pytest.mark.parametrize("name", ["empty.txt", "garbled.txt", "ragged.txt", "missing.txt"])
def test_loader_rejects_broken_files(name):
    with pytest.raises(measure.MeasureError):
        measure.load_columns(CASES / name, 2)


# Command line

def test_cli_thd_prints_figure():
    result = run_cli("thd", "tests/cases/thd_third_1pct.txt", "--fundamental", "1e5", "--name", "thd_100k_db")
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "thd_100k_db"
    assert float(value) == pytest.approx(-40.0, abs=0.1)


def test_cli_gain_prints_signed_figure():
    result = run_cli("gain", "tests/cases/gain_minus4.txt", "--frequency", "1e5", "--name", "gain_100k")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "gain_100k = -4"


def test_cli_finds_file_in_signoff_dir(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES))
    result = run_cli("gain", "gain_minus4.txt", "--frequency", "1e5", "--name", "gain_100k",
                     cwd=tmp_path, env=environment)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "gain_100k = -4"


@pytest.mark.parametrize("command, name", [
    ("thd", "empty.txt"),
    ("thd", "garbled.txt"),
    ("thd", "missing.txt"),
    ("thd", "one_period.txt"),
    ("thd", "thd_sparse.txt"),
    ("thd", "thd_uneven_step.txt"),
    ("thd", "thd_wrong_frequency.txt"),
    ("gain", "empty.txt"),
    ("gain", "ragged.txt"),
    ("gain", "one_period.txt"),
    ("gain", "thd_third_1pct.txt"),
    ("gain", "gain_wrong_frequency.txt"),
])
def test_cli_broken_input_fails(command, name):
    option = "--fundamental" if command == "thd" else "--frequency"
    assert_fails(run_cli(command, f"tests/cases/{name}", option, "1e5", "--name", "figure"))


def test_cli_missing_file_outside_signoff_dir_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    assert_fails(run_cli("thd", "thd_third_1pct.txt", "--fundamental", "1e5", "--name", "figure",
                         cwd=tmp_path, env=environment))


def test_cli_too_many_periods_fails():
    assert_fails(run_cli("thd", "tests/cases/thd_third_1pct.txt", "--fundamental", "1e5",
                         "--name", "figure", "--periods", "9"))
