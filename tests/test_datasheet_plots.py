"""Datasheet plot tests"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
SCRIPT = ROOT / "tools" / "datasheet_plots.py"
LIMITS = ROOT / "signoff" / "preamp.limits.toml"
sys.path.insert(0, str(ROOT / "tools"))

import datasheet_plots as plots  # noqa: E402

EXTRACTED_HEADER = "* The cells of bench test\n* gain_core, extracted by the project\n* gain_core\n.subckt gain_core a b\n"
SCHEMATIC_HEADER = "* The cells of bench test\n* gain_core\n.subckt gain_core a b\n"


# Synthetic run folder

def write_run(folder, header=EXTRACTED_HEADER, log=""):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(header)
    (folder / "run.log").write_text(log)


def write_sweep(path, frequency, value):
    path.write_text("".join(f" {f:.10e}  {v:.10e} \n" for f, v in zip(frequency, value)))


def make_run(root, noise_printed=1.5, gain_printed=4.0):
    """A sign-off output folder holding every input of the five plots."""
    spec = root / "spec"
    frequency = np.logspace(3, 10, 71)
    for run, _ in plots.GAIN_RUNS:
        write_run(spec / "ac" / run, log=f"gain_100k = {gain_printed}\n")
        write_sweep(spec / "ac" / run / "gain_sweep.txt", frequency, 4.0 / np.sqrt(1 + (frequency / 7e8) ** 2))
    for run, _ in plots.NOISE_RUNS:
        write_run(spec / "noise" / run, log=f"en_100k_nv = {noise_printed}\n")
        write_sweep(spec / "noise" / run / "noise_sweep.txt", frequency, np.full_like(frequency, 1.5e-9))
    for bench in ("thd", "thd_fast"):
        for corner in plots.CORNERS:
            write_run(spec / bench / corner)

    # Calibration trace: swap asserted from 1.0 to 1.5 us, start at 0.2 us and done at 1.8 us
    time = np.arange(0, 2.2e-6, 5e-9)
    swap = np.where((time >= 1.0e-6) & (time < 1.5e-6), 1.2, 0.0)
    code = np.where(time > 0.45e-6, 32.0, 0.0)
    columns = [time, 1e-3 * np.sin(time * 1e7), time, code, time, np.zeros_like(time),
               time, np.zeros_like(time), time, swap]
    write_run(spec / "calibrate" / "tt",
              log="start_time          =  2.000000e-07\ndone_time           =  1.800000e-06\n"
                  "first_clock         =  5.050000e-08\ncycles = 27\n")
    np.savetxt(spec / "calibrate" / "tt" / "calibrate_trace.txt", np.column_stack(columns), fmt="%.10e")

    # Values of the thd, offset and offset_pre rows
    lines = ["row,where,value,unit,netlist"]
    for number, corner in enumerate(plots.CORNERS):
        lines.append(f"thd,{corner},{-50 - number},dB,schematic")
        lines.append(f"thd_1m,{corner},{-49 - number},dB,schematic")
        for sample in range(1, plots.SAMPLES + 1):
            write_run(spec / "calibrate" / f"{corner}_sample_{sample}")
            lines.append(f"offset,{corner} sample {sample},{0.01 * sample},mV,schematic")
            lines.append(f"offset_pre,{corner} sample {sample},{0.5 * sample},mV,schematic")
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    return root


def run_cli(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    print(f"datasheet_plots.py {' '.join(arguments)} -> {result.returncode}")
    return result


# Values

def test_values_known_answer():
    rows = plots.read_values(CASES / "values.csv")
    assert len(rows) == 6
    assert plots.one_value(rows, "thd", "slow_cold") == pytest.approx(-50.3)
    assert plots.one_value(rows, "gain", "tt temp=27") == pytest.approx(4.0485, rel=1e-5)


def test_values_missing_row_fails():
    rows = plots.read_values(CASES / "values.csv")
    with pytest.raises(plots.DatasheetError, match="no row thd_1m"):
        plots.one_value(rows, "thd_1m", "tt")


def test_values_disagreeing_repeats_fail():
    rows = [("gain", "tt", 4.0, "V/V", "schematic"), ("gain", "tt", 8.0, "V/V", "schematic")]
    with pytest.raises(plots.DatasheetError, match="disagree"):
        plots.one_value(rows, "gain", "tt")


def test_values_garbled_fails():
    with pytest.raises(plots.DatasheetError, match="not a number"):
        plots.read_values(CASES / "values_garbled.csv")


def test_values_missing_fails(tmp_path):
    with pytest.raises(plots.DatasheetError, match="missing"):
        plots.read_values(tmp_path / "values.csv")


# Linearity record

def test_linearity_known_answer():
    sweeps = plots.read_linearity(CASES / "linearity.txt")
    assert sorted(sweeps) == [100e3, 1e6]
    amplitude, thd = sweeps[100e3]
    assert thd[list(amplitude).index(0.02)] == pytest.approx(-60.0)
    assert np.polyfit(np.log10(amplitude), thd, 1)[0] == pytest.approx(40.0, abs=0.01)
    assert sweeps[1e6][1][2] == pytest.approx(-56.0)


def test_linearity_missing_fails(tmp_path):
    with pytest.raises(plots.DatasheetError, match="make linearity"):
        plots.read_linearity(tmp_path / "linearity.txt")


def test_linearity_garbled_fails():
    with pytest.raises(plots.DatasheetError, match="2 columns"):
        plots.read_linearity(CASES / "linearity_garbled.txt")


def test_linearity_without_1mhz_fails():
    with pytest.raises(plots.DatasheetError, match="no sweep at 1e\\+06 Hz"):
        plots.read_linearity(CASES / "linearity_one_frequency.txt")


# Limits

def test_limits_from_the_lock():
    limits = plots.read_limits(LIMITS)
    assert limits["gain"] == (3.8, 4.2)
    assert limits["thd"][1] == -40
    assert limits["offset"][1] == 0.5


def test_limits_without_a_row_fail(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "gain"\nmin = 3.8\nmax = 4.2\n')
    with pytest.raises(plots.DatasheetError, match="no row thd"):
        plots.read_limits(tmp_path / "limits.toml")


def test_limits_garbled_fail(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]\nname = "gain"\n')
    with pytest.raises(plots.DatasheetError, match="limits.toml"):
        plots.read_limits(tmp_path / "limits.toml")


# Sweeps, logs and netlists

def test_sweep_known_answer(tmp_path):
    write_sweep(tmp_path / "sweep.txt", [1e3, 1e4, 1e5], [4.0, 3.0, 2.0])
    frequency, value = plots.read_sweep(tmp_path / "sweep.txt", least_points=3)
    assert list(frequency) == [1e3, 1e4, 1e5]
    assert list(value) == [4.0, 3.0, 2.0]


def test_sweep_falling_frequency_fails(tmp_path):
    write_sweep(tmp_path / "sweep.txt", [1e4, 1e3, 1e5], [4.0, 3.0, 2.0])
    with pytest.raises(plots.DatasheetError, match="does not rise"):
        plots.read_sweep(tmp_path / "sweep.txt", least_points=3)


def test_sweep_garbled_fails(tmp_path):
    (tmp_path / "sweep.txt").write_text(" 1e3 4.0\n 1e4 nan-ish\n")
    with pytest.raises(plots.DatasheetError, match="not a number"):
        plots.read_sweep(tmp_path / "sweep.txt", least_points=2)


def test_log_figures(tmp_path):
    (tmp_path / "run.log").write_text("gain_100k           =  4.048504e+00\ngain_100k = 4.0485\n"
                                      "output_up = 3.4e-03 from=  6.8e-06 to=  6.95e-06\nNote: x = y\n")
    figures = plots.read_log(tmp_path / "run.log")
    assert figures == {"gain_100k": 4.0485, "output_up": 3.4e-3}


def test_netlist_from_cells_header(tmp_path):
    write_run(tmp_path / "extracted")
    write_run(tmp_path / "schematic", header=SCHEMATIC_HEADER)
    write_run(tmp_path / "neither", header="* The cells of bench test\n* bias\n")
    assert plots.netlist_of(tmp_path / "extracted") == "extracted gain core, other blocks schematic"
    assert plots.netlist_of(tmp_path / "schematic") == "schematic"
    with pytest.raises(plots.DatasheetError, match="names no gain_core"):
        plots.netlist_of(tmp_path / "neither")


def test_command_from_folder(tmp_path):
    assert plots.command_of(tmp_path / "preamp" / "spec" / "ac") == "signoff run signoff/preamp.toml"
    assert plots.command_of(tmp_path / "preamp.sim.noise" / "spec" / "noise") == "signoff sim signoff/preamp.toml noise"


# Plot data

def test_noise_in_nanovolts(tmp_path):
    sources = plots.Sources(make_run(tmp_path / "preamp"), CASES / "linearity.txt", [], LIMITS)
    curves, limit, caption = plots.noise_data(sources)
    assert limit == 2.0
    assert [label for label, _, _ in curves] == ["tt, 27 C", "slow_cold, 105 C"]
    assert curves[1][2][20] == pytest.approx(1.5)
    assert "signoff run signoff/preamp.toml, bench noise" in caption
    assert "extracted gain core" in caption


def test_noise_sweep_off_by_two_fails(tmp_path):
    sources = plots.Sources(make_run(tmp_path / "preamp", noise_printed=3.0), CASES / "linearity.txt", [], LIMITS)
    with pytest.raises(plots.DatasheetError, match="at 100 kHz"):
        plots.noise_data(sources)


def test_gain_sweep_off_by_two_fails(tmp_path):
    sources = plots.Sources(make_run(tmp_path / "preamp", gain_printed=8.0), CASES / "linearity.txt", [], LIMITS)
    with pytest.raises(plots.DatasheetError, match="at 100 kHz"):
        plots.gain_data(sources)


def test_calibration_marks(tmp_path):
    sources = plots.Sources(make_run(tmp_path / "preamp"), CASES / "linearity.txt", [], LIMITS)
    (time, _, code, marks, cycles), _ = plots.calibration_data(sources)
    assert cycles == 27
    assert marks["start"] == pytest.approx(0.2e-6)
    assert marks["shunt closed"] == pytest.approx(0.4505e-6)
    assert marks["swap"] == pytest.approx(1.0e-6, abs=5e-9)
    assert marks["swap released"] == pytest.approx(1.5e-6, abs=5e-9)
    assert marks["done, shunt open"] == pytest.approx(1.8e-6)
    assert time[0] >= -0.1e-6 and time[-1] <= 2.4e-6


def test_calibration_extra_swap_fails(tmp_path):
    run = make_run(tmp_path / "preamp")
    trace = run / "spec" / "calibrate" / "tt" / "calibrate_trace.txt"
    table = np.loadtxt(trace)
    table[(table[:, 0] > 1.2e-6) & (table[:, 0] < 1.3e-6), 9] = 0.0
    np.savetxt(trace, table, fmt="%.10e")
    with pytest.raises(plots.DatasheetError, match="changes 4 times"):
        plots.calibration_data(plots.Sources(run, CASES / "linearity.txt", [], LIMITS))


def test_offset_sorted_by_corner_and_seed(tmp_path):
    sources = plots.Sources(make_run(tmp_path / "preamp"), CASES / "linearity.txt", [], LIMITS)
    table, limit, caption = plots.offset_data(sources)
    assert limit == 0.5
    before, after = table["fast_hot"]
    assert list(after) == pytest.approx([0.01 * n for n in range(1, 11)])
    assert list(before) == pytest.approx([0.5 * n for n in range(1, 11)])
    assert "tt, slow_cold, fast_hot, samples 1 to 10" in caption


def test_offset_missing_seed_fails(tmp_path):
    run = make_run(tmp_path / "preamp")
    values = run / "spec" / "values.csv"
    values.write_text("".join(line + "\n" for line in values.read_text().splitlines()
                              if not line.startswith("offset,tt sample 7,")))
    with pytest.raises(plots.DatasheetError, match="no row offset at tt sample 7"):
        plots.offset_data(plots.Sources(run, CASES / "linearity.txt", [], LIMITS))


# Whole script

def test_script_draws_every_plot(tmp_path):
    run = make_run(tmp_path / "preamp")
    result = run_cli(str(run), "--linearity", str(CASES / "linearity.txt"), "--limits", str(LIMITS),
                     "--out", str(tmp_path / "doc"))
    assert result.returncode == 0, result.stderr
    for name in plots.PLOTS:
        png = tmp_path / "doc" / f"datasheet_{name}.png"
        assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert png.stat().st_size < plots.SIZE_LIMIT


def test_script_missing_run_fails(tmp_path):
    result = run_cli(str(tmp_path / "nothing"), "--out", str(tmp_path / "doc"))
    assert result.returncode != 0
    assert "no such folder" in result.stderr
    assert not (tmp_path / "doc").exists()


def test_script_missing_linearity_draws_nothing(tmp_path):
    run = make_run(tmp_path / "preamp")
    result = run_cli(str(run), "--linearity", str(tmp_path / "linearity.txt"), "--limits", str(LIMITS),
                     "--out", str(tmp_path / "doc"))
    assert result.returncode != 0
    assert "make linearity" in result.stderr
    assert not (tmp_path / "doc").exists()
