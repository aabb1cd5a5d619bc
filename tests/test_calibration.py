"""Calibration trace tests"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "calibration.py"
LOGIC = 1.2
STEP = 5e-9
PERIOD = 100e-9


def search(offset_code, comparator, shift):
    """Largest code whose output still reads below the comparator's trip point."""
    code = 0
    for bit in (32, 16, 8, 4, 2, 1):
        trial = code | bit
        if trial + shift - offset_code <= comparator:
            code = trial
    return code


def write_trace(path, lsb, offset_code, comparator, calibrations=2, invert_swapped=True):
    """A trace of whole calibrations: six straight decisions, six swapped, then the rounded average."""
    time = np.arange(0, 4e-6 * calibrations, STEP)
    output = np.zeros_like(time)
    code = np.full_like(time, 32.0)
    clock = np.zeros_like(time)
    result = np.zeros_like(time)
    swap = np.full_like(time, LOGIC / 2)
    finals = []
    for number in range(calibrations):
        start = number * 4e-6 + 0.5e-6
        first = search(offset_code, comparator, 0)
        second = search(offset_code, -comparator, -0.5)
        final = (first + second + 1) // 2
        finals.append(final)
        for index, (swapped, found, shift) in enumerate(((False, first, 0), (True, second, -0.5))):
            trial_code = 0
            for step, bit in enumerate((32, 16, 8, 4, 2, 1)):
                begin = start + (index * 8 + step) * PERIOD
                trial = trial_code | bit
                level = (trial + shift - offset_code) * lsb
                window = (time >= begin) & (time < begin + PERIOD)
                code[window] = trial
                output[window] = level
                swap[window] = LOGIC if swapped else 0
                clock[window & (time >= begin + PERIOD / 2)] = LOGIC
                reads_above = level > (comparator if not swapped else -comparator) * lsb
                high = reads_above != (swapped and invert_swapped)
                result[window & (time >= begin + PERIOD / 2 + 10e-9)] = LOGIC if high else 0
                if not reads_above:
                    trial_code = trial
            settle = (time >= start + (index * 8 + 6) * PERIOD) & (time < start + (index * 8 + 8) * PERIOD)
            swap[settle] = LOGIC if swapped else 0
        after = time >= start + 16 * PERIOD
        code[after] = final
        output[after] = (final - offset_code) * lsb
        swap[after] = 0
    columns = [time, output, time, code, time, clock, time, result, time, swap]
    np.savetxt(path, np.column_stack(columns))
    return finals


def windows(calibrations=2):
    arguments = []
    for number in range(calibrations):
        start = number * 4e-6 + 0.5e-6 + 17 * PERIOD
        arguments += ["--after", f"{start:g}", f"{start + 1e-6:g}"]
    return arguments


def run(trace, *arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), str(trace), *arguments], capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(trace.parent)), timeout=120)
    print(result.stdout, result.stderr)
    values = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return result.returncode, values


# Known answers

@pytest.mark.parametrize("offset_code, comparator", [(20.3, 0.0), (20.6, 0.4), (41.9, -0.7)])
def test_codes_lsb_and_residual(tmp_path, offset_code, comparator):
    finals = write_trace(tmp_path / "trace.txt", 1.1e-3, offset_code, comparator)
    code, values = run(tmp_path / "trace.txt", *windows())
    assert code == 0
    assert values["lsb_output_mv"] == pytest.approx(1.1, rel=1e-6)
    assert values["code_1"] == finals[0]
    assert values["residual_lsb"] == pytest.approx(abs(finals[0] - offset_code), rel=1e-6)


def test_trip_points_bracket_the_comparator(tmp_path):
    write_trace(tmp_path / "trace.txt", 1e-3, 30.25, 1.5)
    _, values = run(tmp_path / "trace.txt", *windows())
    assert values["trip_straight_1_low_mv"] <= 1.5 <= values["trip_straight_1_high_mv"]
    assert values["trip_swapped_1_low_mv"] <= -1.5 <= values["trip_swapped_1_high_mv"]
    assert values["trip_straight_1_high_mv"] - values["trip_straight_1_low_mv"] == pytest.approx(1.0)


def test_single_calibration(tmp_path):
    finals = write_trace(tmp_path / "trace.txt", 1.1e-3, 33.4, 0.3, calibrations=1)
    code, values = run(tmp_path / "trace.txt", *windows(1))
    assert code == 0
    assert values["code_1"] == finals[0]
    assert values["residual_lsb"] == pytest.approx(values["residual_1_lsb"])
    assert values["residual_lsb"] == pytest.approx(abs(finals[0] - 33.4), rel=1e-6)
    assert "code_2" not in values


def test_worst_residual_in_both_orders(tmp_path):
    finals = write_trace(tmp_path / "trace.txt", 1e-3, 20.3, 0.0)
    _, values = run(tmp_path / "trace.txt", *windows())
    first = values["residual_1_lsb"]
    assert values["residual_lsb"] == pytest.approx(max(first, values["residual_2_lsb"]))
    assert first == pytest.approx(abs(finals[0] - 20.3))


# Inputs that must fail

def test_missing_trace_fails(tmp_path):
    code, values = run(tmp_path / "absent.txt", *windows())
    assert code != 0 and not values


def test_garbled_trace_fails(tmp_path):
    (tmp_path / "trace.txt").write_text("0 1 2\nnot numbers here\n")
    code, values = run(tmp_path / "trace.txt", *windows())
    assert code != 0 and not values


def test_window_count_must_match(tmp_path):
    write_trace(tmp_path / "trace.txt", 1e-3, 20.3, 0.0)
    code, _ = run(tmp_path / "trace.txt", *windows(1))
    assert code != 0


def test_short_search_fails(tmp_path):
    write_trace(tmp_path / "trace.txt", 1e-3, 20.3, 0.0, calibrations=1)
    table = np.loadtxt(tmp_path / "trace.txt")
    table = table[table[:, 0] < 0.5e-6 + 10 * PERIOD]
    np.savetxt(tmp_path / "trace.txt", table)
    code, _ = run(tmp_path / "trace.txt", "--after", "0", "1e-7")
    assert code != 0
