"""Datasheet plots"""

import argparse
import csv
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")

import matplotlib.pyplot as pyplot  # noqa: E402
from matplotlib.ticker import FuncFormatter, NullFormatter  # noqa: E402

from calibration import read_trace
from measure import MeasureError, load_columns

SIZE_LIMIT = 300_000
DPI = 100
FIGURE_SIZE = (7.0, 4.2)
CLOCK_PERIOD = 100e-9
SHUNT_CLOSING_EDGE = 3

# Calibration trace window, ended before the bench's 1 mV gain steps
TRACE_BEFORE = 0.3e-6
TRACE_AFTER = 0.25e-6
AGREEMENT = 1e-3

GAIN_RUNS = (("tt_temp_27", "tt, 27 C"), ("slow_cold_temp_-20", "slow_cold, -20 C"),
             ("fast_hot_temp_105", "fast_hot, 105 C"))
NOISE_RUNS = (("tt_temp_27", "tt, 27 C"), ("slow_cold_temp_105", "slow_cold, 105 C"))
CORNERS = ("tt", "slow_cold", "fast_hot")
SAMPLES = 10
LINEARITY_FREQUENCIES = (100e3, 1e6)
THD_AMPLITUDE_VPP = 0.02
THD_ROWS = (("thd", 100e3), ("thd_1m", 1e6))

PLOTS = ("gain", "thd", "noise", "calibration", "offset")
LIMIT_ROWS = {"gain": ("min", "max"), "thd": ("max",), "thd_1m": ("max",), "noise": ("max",), "offset": ("max",)}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LOG_LINE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})(?:\s|$)")


class DatasheetError(Exception):
    pass


# Readers

def require(path, what):
    """Fail with the file's role when it is missing."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing {what}")
    return path


def read_values(path):
    """Rows of a sign-off values.csv as (row, where, value, unit, netlist)."""
    path = require(path, "values.csv of a finished sign-off run")
    with path.open(newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: header {header} is not row, where, value, unit, netlist")
        rows = []
        for number, fields in enumerate(reader, 2):
            if not fields:
                continue
            if len(fields) != 5:
                raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected 5")
            try:
                value = float(fields[2])
            except ValueError:
                raise DatasheetError(f"{path}:{number}: value {fields[2]!r} is not a number")
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: value is not finite")
            rows.append((fields[0], fields[1], value, fields[3], fields[4]))
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


def one_value(rows, row, where):
    """The value of a row at one place, where repeated prints must agree."""
    values = [value for name, place, value, _, _ in rows if name == row and place == where]
    if not values:
        raise DatasheetError(f"values.csv has no row {row} at {where}")
    if max(values) - min(values) > AGREEMENT * max(abs(v) for v in values):
        raise DatasheetError(f"values.csv row {row} at {where} reads {values}, which disagree")
    return values[0]


def read_log(path):
    """Figures printed as name = value in a run's log."""
    path = require(path, "run log")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = LOG_LINE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def log_figure(figures, name, path):
    if name not in figures:
        raise DatasheetError(f"{path}: no figure {name}")
    return figures[name]


def read_sweep(path, least_points=10):
    """Frequency and value of a two-column wrdata sweep, rising in frequency and positive."""
    path = require(path, "sweep written by the bench")
    try:
        table = load_columns(str(path), 2)
    except MeasureError as error:
        raise DatasheetError(str(error))
    if table.shape[1] != 2:
        raise DatasheetError(f"{path}: {table.shape[1]} columns, expected frequency and one value")
    frequency, value = table[:, 0], table[:, 1]
    if len(frequency) < least_points:
        raise DatasheetError(f"{path}: {len(frequency)} points, need {least_points}")
    if not np.all(np.diff(frequency) > 0) or frequency[0] <= 0:
        raise DatasheetError(f"{path}: frequency does not rise from above zero")
    if not np.all(value > 0):
        raise DatasheetError(f"{path}: a value is zero or negative")
    return frequency, value


def read_linearity(path):
    """Output amplitude and THD of the model's sweep, one pair of arrays a frequency."""
    path = require(path, "linearity record of the model (make linearity)")
    sweeps = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 3:
            raise DatasheetError(f"{path}:{number}: {len(fields)} columns, expected frequency_hz, output_vpp, thd_db")
        try:
            frequency, amplitude, thd = (float(field) for field in fields)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: not a number in {text[:60]!r}")
        if not all(math.isfinite(value) for value in (frequency, amplitude, thd)):
            raise DatasheetError(f"{path}:{number}: value is not finite")
        if frequency <= 0 or amplitude <= 0:
            raise DatasheetError(f"{path}:{number}: frequency and amplitude must be positive")
        sweeps.setdefault(frequency, []).append((amplitude, thd))
    result = {}
    for wanted in LINEARITY_FREQUENCIES:
        found = [frequency for frequency in sweeps if abs(frequency / wanted - 1) < 1e-6]
        if not found:
            raise DatasheetError(f"{path}: no sweep at {wanted:g} Hz")
        points = sorted(sweeps[found[0]])
        if len(points) < 2:
            raise DatasheetError(f"{path}: the sweep at {wanted:g} Hz has fewer than two points")
        amplitudes = np.array([point[0] for point in points])
        if not np.all(np.diff(amplitudes) > 0):
            raise DatasheetError(f"{path}: the sweep at {wanted:g} Hz repeats an amplitude")
        result[wanted] = (amplitudes, np.array([point[1] for point in points]))
    return result


def read_limits(path):
    """Bounds of the locked rows that the plots draw, by row name."""
    path = require(path, "locked limits file")
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}")
    limits = {row.get("name"): (row.get("min"), row.get("max")) for row in rows}
    for name, bounds in LIMIT_ROWS.items():
        if name not in limits:
            raise DatasheetError(f"{path}: no row {name}")
        for bound, value in zip(("min", "max"), limits[name]):
            if bound in bounds and not isinstance(value, (int, float)):
                raise DatasheetError(f"{path}: row {name} has no {bound}")
    return limits


def netlist_of(run):
    """Which netlists a run simulated, from the header of its cells.spice."""
    header = require(Path(run) / "cells.spice", "cells.spice of the run").read_text(errors="replace")
    if re.search(r"^\* gain_core, extracted", header, re.MULTILINE):
        return "extracted gain core, other blocks schematic"
    if re.search(r"^\* gain_core$", header, re.MULTILINE):
        return "schematic"
    raise DatasheetError(f"{run}/cells.spice names no gain_core")


def command_of(bench_folder):
    """The signoff command that left a bench folder, from the folder's name."""
    output = Path(bench_folder).resolve().parent.parent.name
    match = re.fullmatch(r"(\w+)\.sim\.(\w+)", output)
    if match:
        return f"signoff sim signoff/{match.group(1)}.toml {match.group(2)}"
    return f"signoff run signoff/{output}.toml"


# Sources

class Sources:
    """Folders and files behind the plots."""

    def __init__(self, run, linearity, benches, limits):
        self.limits = read_limits(limits)
        self.run = Path(run)
        if not self.run.is_dir():
            raise DatasheetError(f"{self.run}: no such folder; a finished make check leaves it")
        self.spec = self.run / "spec"
        self.linearity = Path(linearity)
        self.benches = dict(benches)

    def bench(self, name):
        folder = Path(self.benches.get(name, self.spec / name))
        if not folder.is_dir():
            raise DatasheetError(f"{folder}: no such folder for bench {name}")
        return folder

    def values(self):
        return read_values(self.spec / "values.csv")

    def caption(self, benches, runs):
        """The command, benches, runs and netlists behind a plot."""
        folders = [self.bench(bench) for bench in benches]
        commands = {command_of(folder) for folder in folders}
        netlists = {netlist_of(folder / run) for folder in folders for run in runs}
        if len(commands) != 1 or len(netlists) != 1:
            raise DatasheetError(f"benches {', '.join(benches)} come from different runs or netlists")
        command = commands.pop()
        if len(benches) > 1 or not command.endswith(f" {benches[0]}"):
            command += f", bench{'es' if len(benches) > 1 else ''} {' and '.join(benches)}"
        return f"{command}, runs {', '.join(runs)}; {netlists.pop()}"


# Data

def gain_data(sources):
    folder = sources.bench("ac")
    curves = []
    for run, label in GAIN_RUNS:
        frequency, gain = read_sweep(folder / run / "gain_sweep.txt")

        # Check the sweep against the figure that the run printed
        printed = log_figure(read_log(folder / run / "run.log"), "gain_100k", folder / run / "run.log")
        swept = float(np.interp(math.log10(100e3), np.log10(frequency), gain))
        if abs(swept / printed - 1) > AGREEMENT:
            raise DatasheetError(f"{folder / run}: sweep reads {swept:g} at 100 kHz, the log {printed:g}")
        curves.append((label, frequency, gain))
    return curves, sources.limits["gain"], sources.caption(["ac"], [run for run, _ in GAIN_RUNS])


def noise_data(sources):
    folder = sources.bench("noise")
    curves = []
    for run, label in NOISE_RUNS:
        frequency, density = read_sweep(folder / run / "noise_sweep.txt")

        # Check the sweep against the figure that the run printed
        printed = log_figure(read_log(folder / run / "run.log"), "en_100k_nv", folder / run / "run.log")
        swept = float(np.interp(math.log10(100e3), np.log10(frequency), density)) * 1e9
        if abs(swept / printed - 1) > AGREEMENT:
            raise DatasheetError(f"{folder / run}: sweep reads {swept:g} nV/rtHz at 100 kHz, the log {printed:g}")
        curves.append((label, frequency, density * 1e9))
    return curves, sources.limits["noise"][1], sources.caption(["noise"], [run for run, _ in NOISE_RUNS])


def thd_data(sources):
    model = read_linearity(sources.linearity)
    rows = sources.values()
    points = {}
    for row, frequency in THD_ROWS:
        points[frequency] = [(corner, one_value(rows, row, corner)) for corner in CORNERS]
    caption = (f"Model: {sources.linearity}. Transistors at {THD_AMPLITUDE_VPP * 1e3:g} mVpp, 100 kHz and 1 MHz: "
               f"{sources.caption(['thd', 'thd_fast'], CORNERS)}")
    return model, points, (sources.limits["thd"][1], sources.limits["thd_1m"][1]), caption


def calibration_data(sources):
    run = sources.bench("calibrate") / "tt"
    trace = require(run / "calibrate_trace.txt", "calibration trace")
    try:
        time, output, code, _, _, swap = read_trace(str(trace))
    except MeasureError as error:
        raise DatasheetError(str(error))
    figures = read_log(run / "run.log")
    start, done, first_clock = (log_figure(figures, name, run / "run.log")
                                for name in ("start_time", "done_time", "first_clock"))
    if not start < done:
        raise DatasheetError(f"{run / 'run.log'}: done at {done:g} s does not follow start at {start:g} s")

    # Place the shunt closing at the controller's clear, which the trace does not record
    first_edge = first_clock + math.ceil((start - first_clock) / CLOCK_PERIOD) * CLOCK_PERIOD
    shunt = first_edge + (SHUNT_CLOSING_EDGE - 1) * CLOCK_PERIOD

    # Find the swap's edges during the calibration
    level = (swap.max() + swap.min()) / 2
    during = (time > start) & (time < done)
    crossings = np.nonzero(np.diff((swap > level).astype(int)) != 0)[0]
    edges = [time[index + 1] for index in crossings if during[index + 1]]
    if len(edges) != 2:
        raise DatasheetError(f"{trace}: the swap changes {len(edges)} times during the calibration, expected 2")

    window = (time >= start - TRACE_BEFORE) & (time <= done + TRACE_AFTER)
    marks = {"start": start, "shunt closed": shunt, "swap": edges[0], "swap released": edges[1],
             "done, shunt open": done}
    cycles = log_figure(figures, "cycles", run / "run.log")
    return (time[window], output[window], code[window], marks, cycles), sources.caption(["calibrate"], ["tt"])


def offset_data(sources):
    rows = sources.values()
    table = {}
    for corner in CORNERS:
        before = [one_value(rows, "offset_pre", f"{corner} sample {n}") for n in range(1, SAMPLES + 1)]
        after = [one_value(rows, "offset", f"{corner} sample {n}") for n in range(1, SAMPLES + 1)]
        table[corner] = (np.array(before), np.array(after))
    runs = [f"{corner}_sample_{n}" for corner in CORNERS for n in range(1, SAMPLES + 1)]
    caption = sources.caption(["calibrate"], runs)
    caption = caption.replace(", ".join(runs), f"{', '.join(CORNERS)}, samples 1 to {SAMPLES}")
    return table, sources.limits["offset"][1], caption


# Drawing

def figure(rows=1):
    shape = FIGURE_SIZE if rows == 1 else (FIGURE_SIZE[0], FIGURE_SIZE[1] * 1.3)
    canvas, axes = pyplot.subplots(rows, 1, figsize=shape, sharex=True, squeeze=False)
    return pyplot, canvas, [row[0] for row in axes]


def plain_ticks():
    return FuncFormatter(lambda value, _: f"{value:g}")


def finish(pyplot, canvas, caption, path):
    lines = textwrap.wrap(caption, 130)
    canvas.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, color="0.3", ha="left", va="bottom")
    canvas.tight_layout(rect=(0, 0.02 + 0.025 * len(lines), 1, 1))
    canvas.savefig(path, dpi=DPI, metadata={"Software": "tools/datasheet_plots.py",
                                            "Description": f"Generated by tools/datasheet_plots.py from {caption}"})
    pyplot.close(canvas)
    size = path.stat().st_size
    if size > SIZE_LIMIT:
        raise DatasheetError(f"{path}: {size} bytes, above {SIZE_LIMIT}")
    print(f"wrote {path}, {size} bytes")


def draw_gain(data, path):
    curves, (low, high), caption = data
    pyplot, canvas, (axes,) = figure()
    for label, frequency, gain in curves:
        axes.loglog(frequency, gain, label=label)
    axes.axhspan(low, high, color="0.85", zorder=0, label=f"limit at 100 kHz, {low:g} to {high:g} V/V")
    axes.set_xlim(1e3, 1e10)
    axes.set_ylim(0.01, 10)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Differential gain (V/V)")
    axes.set_title("Gain, source EMF to output, 50 ohm a leg, 1 pF a side")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    finish(pyplot, canvas, caption, path)


def draw_noise(data, path):
    curves, limit, caption = data
    pyplot, canvas, (axes,) = figure()
    for label, frequency, density in curves:
        axes.loglog(frequency, density, label=label)
    axes.plot([100e3], [limit], "v", color="tab:red", label=f"limit at 100 kHz, {limit:g} nV/rtHz")
    axes.set_xlim(1e3, 1e10)
    axes.set_ylim(1, 50)
    axes.set_yticks([1, 2, 5, 10, 20, 50])
    axes.set_yticklabels(["1", "2", "5", "10", "20", "50"])
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input-referred noise (nV/rtHz)")
    axes.set_title("Input noise density, trim at mid-code, source resistors noiseless")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="upper center")
    finish(pyplot, canvas, caption, path)


def frequency_label(frequency):
    return f"{frequency / 1e6:g} MHz" if frequency >= 1e6 else f"{frequency / 1e3:g} kHz"


def draw_thd(data, path):
    model, points, (limit, stretch), caption = data
    pyplot, canvas, (axes,) = figure()
    colours = {100e3: "tab:blue", 1e6: "tab:orange"}
    markers = {"tt": "o", "slow_cold": "s", "fast_hot": "^"}
    for frequency, (amplitude, thd) in model.items():
        axes.semilogx(amplitude * 1e3, thd, color=colours[frequency], label=f"model, {frequency_label(frequency)}")

    # Draw the 100 kHz points filled and the 1 MHz points open and larger, because they nearly coincide
    for frequency, values in points.items():
        filled = frequency == THD_ROWS[0][1]
        for corner, thd in values:
            axes.plot(THD_AMPLITUDE_VPP * 1e3, thd, markers[corner], color=colours[frequency],
                      fillstyle="full" if filled else "none", markersize=5 if filled else 9,
                      label=f"transistors, {frequency_label(frequency)}, {corner}")
    axes.plot(THD_AMPLITUDE_VPP * 1e3, limit, "_", color="tab:red", markersize=14, markeredgewidth=2,
              label="limit, 100 kHz")
    axes.plot(THD_AMPLITUDE_VPP * 1e3, stretch, "_", color="tab:purple", markersize=14, markeredgewidth=2,
              label="stretch limit, 1 MHz")
    axes.set_xticks([2, 5, 10, 20, 50, 100, 200, 500])
    axes.xaxis.set_major_formatter(plain_ticks())
    axes.xaxis.set_minor_formatter(NullFormatter())
    amplitudes = np.concatenate([amplitude for amplitude, _ in model.values()]) * 1e3
    axes.set_xlim(min(amplitudes.min(), 20) / 1.2, max(amplitudes.max(), 20) * 1.2)
    axes.set_xlabel("Differential output amplitude (mVpp)")
    axes.set_ylabel("THD (dB)")
    axes.set_title("Total harmonic distortion against output amplitude")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6.5, loc="lower right", ncol=2)
    finish(pyplot, canvas, caption, path)


def draw_calibration(data, path):
    (time, output, code, marks, cycles), caption = data
    pyplot, canvas, (upper, lower) = figure(rows=2)
    micro = time * 1e6
    upper.step(micro, code, where="post", color="tab:blue")
    upper.set_ylabel("Trim code")
    upper.set_ylim(-2, 66)
    upper.set_yticks([0, 16, 32, 48, 63])
    lower.plot(micro, output * 1e3, color="tab:green", linewidth=0.8)
    lower.set_ylabel("Differential output (mV)")
    lower.set_xlabel("Time (us)")
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
        for label, instant in marks.items():
            axes.axvline(instant * 1e6, color="0.4", linestyle=":", linewidth=0.9)
    for number, (label, instant) in enumerate(marks.items()):
        upper.annotate(label, (instant * 1e6, 66), xytext=(2, -10 - 9 * (number % 2)), textcoords="offset points",
                       fontsize=7, color="0.25")
    upper.set_title(f"Power-up calibration at tt, 27 C, {cycles:g} clock cycles from start to done")
    finish(pyplot, canvas, caption, path)


def draw_offset(data, path):
    table, limit, caption = data
    pyplot, canvas, (axes,) = figure()
    for position, corner in enumerate(CORNERS):
        before, after = table[corner]
        seeds = position * (SAMPLES + 2) + np.arange(1, SAMPLES + 1)
        axes.semilogy(seeds, before, "o", color="tab:orange", fillstyle="none",
                      label="before calibration" if position == 0 else None)
        axes.semilogy(seeds, after, "o", color="tab:blue", label="after calibration" if position == 0 else None)
        axes.text(seeds.mean(), 15, corner, ha="center", fontsize=8)
    axes.axhline(limit, color="tab:red", linestyle="--", linewidth=0.8, label="limit after calibration")
    axes.set_xticks([position * (SAMPLES + 2) + n for position in range(len(CORNERS)) for n in (1, SAMPLES)])
    axes.set_xticklabels(["1", str(SAMPLES)] * len(CORNERS))
    axes.set_ylim(3e-4, 50)
    axes.set_xlabel("Mismatch seed")
    axes.set_ylabel("Input offset magnitude (mV)")
    axes.set_title("Input offset before and after calibration, 10 fixed seeds a corner")
    axes.grid(True, which="both", axis="y", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower center", ncol=3)
    finish(pyplot, canvas, caption, path)


READERS = {"gain": gain_data, "thd": thd_data, "noise": noise_data,
           "calibration": calibration_data, "offset": offset_data}
DRAWERS = {"gain": draw_gain, "thd": draw_thd, "noise": draw_noise,
           "calibration": draw_calibration, "offset": draw_offset}


def bench_folder(text):
    name, separator, folder = text.partition("=")
    if not separator or not name or not folder:
        raise argparse.ArgumentTypeError(f"{text!r} is not BENCH=FOLDER")
    return name, folder


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/preamp",
                        help="output folder of signoff run signoff/preamp.toml")
    parser.add_argument("--linearity", default="doc/records/linearity.txt", help="the model's THD sweep")
    parser.add_argument("--limits", default="signoff/preamp.limits.toml", help="the locked limits file")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    parser.add_argument("--bench", type=bench_folder, action="append", default=[], metavar="BENCH=FOLDER",
                        help="take one bench's runs from another folder, such as a signoff sim's")
    parser.add_argument("--only", nargs="+", choices=PLOTS, default=list(PLOTS), help="draw only these plots")
    args = parser.parse_args(argv)

    try:
        sources = Sources(args.run, args.linearity, args.bench, args.limits)

        # Read every input before drawing, so that a missing file leaves no partial set
        data = {}
        for name in args.only:
            print(f"reading the inputs of the {name} plot")
            data[name] = READERS[name](sources)

        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for name in args.only:
            DRAWERS[name](data[name], out / f"datasheet_{name}.png")
    except DatasheetError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
