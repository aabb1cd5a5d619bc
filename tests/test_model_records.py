"""Model record and model bench measurement tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "tools"))

import model_bench  # noqa: E402
import model_records  # noqa: E402

SAMPLES = 4096
PERIODS = 31
THERMAL = 0.025852


def tone(harmonics):
    """Coherent record of a sum of harmonics {order: amplitude}."""
    n = np.arange(SAMPLES)
    y = np.full(SAMPLES, 2.5)
    for order, amplitude in harmonics.items():
        y += amplitude * np.sin(2 * np.pi * order * PERIODS * n / SAMPLES + 0.3 * order)
    return y


# Coherent spectrum

def test_third_harmonic_at_one_percent():
    print("spectrum: 1 % third harmonic")
    result = model_records.coherent_spectrum(tone({1: 1.0, 3: 0.01}), PERIODS)
    assert result["harmonics"][3] == pytest.approx(-40.0, abs=0.01)
    assert result["spur_free_db"] == pytest.approx(40.0, abs=0.01)
    assert result["largest_spur_bin"] == 3 * PERIODS


def test_second_harmonic_twice_as_large():
    print("spectrum: 0.2 % second harmonic beside 0.1 % third")
    result = model_records.coherent_spectrum(tone({1: 0.5, 2: 0.001, 3: 0.0005}), PERIODS)
    assert result["harmonics"][2] == pytest.approx(-53.98, abs=0.01)
    assert result["harmonics"][3] == pytest.approx(-60.0, abs=0.01)
    assert result["thd_db"] == pytest.approx(10 * math.log10(0.002 ** 2 + 0.001 ** 2), abs=0.01)


def test_harmonic_folds_past_nyquist():
    print("spectrum: ninth harmonic folded into the first zone")
    periods = 301
    n = np.arange(SAMPLES)
    y = np.sin(2 * np.pi * periods * n / SAMPLES) + 0.01 * np.sin(2 * np.pi * 9 * periods * n / SAMPLES)
    result = model_records.coherent_spectrum(y, periods)
    assert result["harmonics"][9] == pytest.approx(-40.0, abs=0.01)


def test_spectrum_refuses_incoherent_record():
    print("spectrum: periods sharing a factor with the samples")
    with pytest.raises(model_records.RecordError):
        model_records.coherent_spectrum(tone({1: 1.0}), 32)


def test_spectrum_refuses_missing_tone():
    print("spectrum: no tone at the stated periods")
    with pytest.raises(model_records.RecordError):
        model_records.coherent_spectrum(tone({1: 0.001, 5: 1.0}), PERIODS)


def test_spectrum_refuses_nan():
    print("spectrum: a value that is not finite")
    y = tone({1: 1.0})
    y[10] = np.nan
    with pytest.raises(model_records.RecordError):
        model_records.coherent_spectrum(y, PERIODS)


# Calibration search

def straight_and_swapped(crossing, lsb=1e-3):
    codes = np.arange(64)
    return (codes - crossing) * lsb, (codes - crossing - 0.5) * lsb


def test_search_truncates_to_the_code_below_the_trip():
    print("search: output crossing zero at code 20.3")
    straight, _ = straight_and_swapped(20.3)
    assert model_records.sar_search(straight, 0.0, swapped=False) == 20


def test_searches_cancel_the_comparator_offset():
    print("search: comparator offset of +1.5 and -1.5 LSB")
    straight, swapped = straight_and_swapped(20.3)
    for offset, first, second in ((1.5e-3, 21, 19), (-1.5e-3, 18, 22)):
        assert model_records.sar_search(straight, offset, swapped=False) == first
        assert model_records.sar_search(swapped, offset, swapped=True) == second
        assert model_records.rounded_average(first, second) == 20


def test_search_clips_at_both_ends():
    print("search: outputs of one sign at every code")
    assert model_records.sar_search(np.full(64, 1e-3), 0.0, swapped=False) == 0
    assert model_records.sar_search(np.full(64, -1e-3), 0.0, swapped=False) == 63
    assert model_records.sar_search(np.full(64, 1e-3), 0.0, swapped=True) == 0


def test_average_rounds_half_up():
    print("search: rounded average")
    assert model_records.rounded_average(20, 21) == 21
    assert model_records.rounded_average(21, 20) == 21
    assert model_records.rounded_average(20, 20) == 20
    assert model_records.rounded_average(0, 63) == 32


# Parameter files

def test_parameters_garbled_line_fails():
    print("parameters: a value that is not a number")
    with pytest.raises(model_records.RecordError):
        model_records.read_values(CASES / "parameters_garbled.txt")


def test_parameters_missing_file_fails(tmp_path):
    print("parameters: no file")
    with pytest.raises(model_records.RecordError):
        model_records.read_values(tmp_path / "model_parameters.txt")


def test_parameters_read(tmp_path):
    print("parameters: two values and a comment")
    path = tmp_path / "model_parameters.txt"
    path.write_text("* comment\nfirst_tail = 1.8e-3\nfirst_beta = 800\n")
    assert model_records.read_values(path) == {"first_tail": 1.8e-3, "first_beta": 800.0}


# Model bench fits

def diode_rows(ideality, saturation, resistance=0.0):
    currents = np.linspace(30e-6, 90e-6, 61)
    return [(current, ideality * THERMAL * math.log(current / saturation) + resistance * current) for current in currents]


def test_emission_of_an_ideal_diode():
    print("unit fit: ideal diode with n = 1.1")
    ideality, saturation, _ = model_bench.emission_at(diode_rows(1.1, 2e-17), 56e-6, THERMAL)
    assert ideality == pytest.approx(1.1, rel=1e-3)
    assert saturation == pytest.approx(2e-17, rel=0.02)


def test_emission_takes_series_resistance_into_the_slope():
    print("unit fit: 40 ohm in series raises the local slope")
    ideality, _, _ = model_bench.emission_at(diode_rows(1.0, 2e-17, resistance=40.0), 50e-6, THERMAL)
    assert ideality == pytest.approx(1.0 + 40.0 * 50e-6 / THERMAL, rel=2e-3)


def test_emission_outside_the_sweep_fails():
    print("unit fit: current outside the sweep")
    with pytest.raises(model_bench.BenchError):
        model_bench.emission_at(diode_rows(1.1, 2e-17), 200e-6, THERMAL)


def test_clamp_fit_recovers_its_law():
    print("clamp fit: known specific current, threshold and slope")
    slope, threshold, specific = 0.95, -0.74, 5e-6
    rows = []
    for rise in np.arange(-0.80, -0.20, 0.002):
        rows.append((3.3 + rise, specific * model_bench.soft_square((rise - threshold) / (2 * slope * THERMAL))))
    operating = specific * model_bench.soft_square((-0.774 - threshold) / (2 * slope * THERMAL))
    fit = model_bench.clamp_fit(rows, 3.3, operating, 4.6e-4, THERMAL)
    assert fit["slope"] == pytest.approx(slope, abs=0.006)
    assert fit["threshold"] == pytest.approx(threshold, abs=0.005)
    assert fit["specific"] == pytest.approx(specific, rel=0.05)


def test_netlist_groups_by_nets():
    print("netlist: continuation lines and comments")
    cells = model_bench.subcircuits(CASES / "cells.spice")
    assert [device[0] for device in cells["gain_core"]] == ["xq1", "xq2", "xd1", "xm1"]
    assert cells["gain_core"][1][2] == ["ap", "inn", "e1", "gnd"]
    assert cells["gain_core"][3][3] == ["w=10u", "l=1.5u"]
    with pytest.raises(model_bench.BenchError):
        model_bench.device_groups(cells)


def test_netlist_without_core_fails():
    print("netlist: no gain_core")
    with pytest.raises(model_bench.BenchError):
        model_bench.device_groups({"trim_dac": []})
