"""Waveform measurements"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

THD_HARMONICS = range(2, 10)
THD_POINTS_PER_PERIOD = 20
GAIN_POINTS_PER_PERIOD = 16
LEAST_PERIODS = 2
LEAST_FUNDAMENTAL_SHARE = 0.5
HANN_HALF_WIDTH = 2
THD_FLOOR_DB = -200.0


class MeasureError(Exception):
    pass


# Input files

def resolve(name):
    """Find a file in $SIGNOFF_DIR when it is set, else in the current folder."""
    path = Path(name)
    run_folder = os.environ.get("SIGNOFF_DIR")
    if run_folder and not path.is_absolute():
        candidate = Path(run_folder) / path
        if candidate.is_file():
            return candidate
    if path.is_file():
        return path
    where = f" or in SIGNOFF_DIR={run_folder}" if run_folder else ""
    raise MeasureError(f"{name}: no such file here{where}")


def load_columns(name, columns):
    """Read a wrdata file into an array of at least `columns` columns."""
    path = resolve(name)
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()[:60]!r}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite")
        if rows and len(values) != len(rows[0]):
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {len(rows[0])}")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no data")
    if len(rows[0]) < columns:
        raise MeasureError(f"{path}: {len(rows[0])} columns, need {columns}")
    return np.array(rows)


# Record checks

def _check_record(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape:
        raise MeasureError("time and signal differ in length")
    if len(t) < 2:
        raise MeasureError("fewer than two samples")
    if not np.all(np.diff(t) > 0):
        raise MeasureError("time does not increase")
    return t, y


def _periods_to_use(t, frequency, periods, least_points):
    """Return how many periods to take from the end of the record."""
    step = (t[-1] - t[0]) / (len(t) - 1)
    points_per_period = 1.0 / (frequency * step)
    if points_per_period < least_points:
        raise MeasureError(f"{points_per_period:.1f} points a period, need {least_points}")

    # Count each sample as one step of signal so that a record from 0 to N periods holds N periods
    available = math.floor((t[-1] - t[0] + step) * frequency + 1e-6)
    chosen = available if periods is None else periods
    if chosen < LEAST_PERIODS:
        raise MeasureError(f"{chosen} whole periods, need {LEAST_PERIODS}")
    if chosen > available:
        raise MeasureError(f"{chosen} periods asked, the record holds {available}")
    return chosen


def _check_uniform(t):
    # Allow for the 9 significant digits that wrdata prints
    count = len(t)
    step = (t[-1] - t[0]) / (count - 1)
    ideal = t[0] + step * np.arange(count)
    tolerance = 0.01 * step + 1e-8 * np.max(np.abs(t))
    if np.max(np.abs(t - ideal)) > tolerance:
        raise MeasureError("time is not uniformly stepped (use linearize)")
    return step


# Harmonic distortion

def thd_db(t, y, f0, periods=None):
    """THD of harmonics 2 to 9 in dB relative to the fundamental, over the last periods."""
    t, y = _check_record(t, y)
    step = _check_uniform(t)
    chosen = _periods_to_use(t, f0, periods, THD_POINTS_PER_PERIOD)

    # Cut the last whole periods
    samples_exact = chosen / (f0 * step)
    samples = round(samples_exact)
    whole = abs(samples_exact - samples) < 0.01
    if not whole:
        samples = math.floor(samples_exact)
    segment = y[-samples:] - np.mean(y[-samples:])

    # Take the spectrum
    if whole:
        power = np.abs(np.fft.rfft(segment)) ** 2
        half_width = 0
        first_ac_bin = 1
    else:
        power = np.abs(np.fft.rfft(segment * np.hanning(samples))) ** 2
        half_width = HANN_HALF_WIDTH
        first_ac_bin = HANN_HALF_WIDTH + 1
    bins_per_harmonic = f0 * samples * step

    # Sum each harmonic's bins
    def harmonic_power(order):
        centre = round(order * bins_per_harmonic)
        return power[max(centre - half_width, 0):centre + half_width + 1].sum()

    fundamental = harmonic_power(1)
    total = power[first_ac_bin:].sum()
    if total <= 0 or fundamental < LEAST_FUNDAMENTAL_SHARE * total:
        raise MeasureError(f"no fundamental at {f0:g} Hz in the signal")
    harmonics = sum(harmonic_power(order) for order in THD_HARMONICS)
    ratio = harmonics / fundamental
    if ratio <= 0:
        return THD_FLOOR_DB
    return max(10.0 * math.log10(ratio), THD_FLOOR_DB)


# Tone fitting

def tone_amplitude(t, y, f):
    """Complex amplitude c of the tone at f, so that y is near offset + Re(c exp(j 2 pi f t))."""
    t, y = _check_record(t, y)
    phase = 2.0 * np.pi * f * (t - t[0])
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(t)])
    (cosine, sine, _), *_ = np.linalg.lstsq(basis, y, rcond=None)
    amplitude = complex(cosine, -sine)

    # Refer the phase back to t = 0
    return amplitude * np.exp(-2j * np.pi * f * t[0])


def _tone_share(t, y, f):
    fitted = tone_amplitude(t, y, f)
    ac_power = np.var(y)
    if ac_power <= 0:
        return 0.0
    return (abs(fitted) ** 2 / 2.0) / ac_power


def _last_periods(t, frequency, chosen):
    start = t[-1] - chosen / frequency
    step = (t[-1] - t[0]) / (len(t) - 1)
    return t > start + 1e-3 * step


def gain(t, x, y, f, periods=None):
    """Signed gain of the tone at f from x to y, negative when the phase exceeds 90 degrees."""
    t, x = _check_record(t, x)
    _, y = _check_record(t, y)
    chosen = _periods_to_use(t, f, periods, GAIN_POINTS_PER_PERIOD)
    keep = _last_periods(t, f, chosen)
    t, x, y = t[keep], x[keep], y[keep]
    if len(t) < GAIN_POINTS_PER_PERIOD * chosen - 1:
        raise MeasureError(f"{len(t)} points in {chosen} periods, need {GAIN_POINTS_PER_PERIOD} a period")

    # Insist on the tone at the input
    if _tone_share(t, x, f) < LEAST_FUNDAMENTAL_SHARE:
        raise MeasureError(f"no tone at {f:g} Hz in the input")

    ratio = tone_amplitude(t, y, f) / tone_amplitude(t, x, f)
    sign = -1.0 if abs(np.angle(ratio)) > np.pi / 2 else 1.0
    return sign * abs(ratio)


# Command line

def _thd_command(arguments):
    data = load_columns(arguments.file, 2)
    print(f"measure.py thd: {len(data)} samples from {arguments.file}", file=sys.stderr)
    value = thd_db(data[:, 0], data[:, 1], arguments.fundamental, arguments.periods)
    return f"{value:.2f}"


def _gain_command(arguments):
    data = load_columns(arguments.file, 4)
    print(f"measure.py gain: {len(data)} samples from {arguments.file}", file=sys.stderr)
    if not np.allclose(data[:, 0], data[:, 2], rtol=1e-6, atol=0):
        raise MeasureError(f"{arguments.file}: columns 1 and 3 hold different times")
    value = gain(data[:, 0], data[:, 1], data[:, 3], arguments.frequency, arguments.periods)
    return f"{value:.6g}"


def _positive(text):
    value = float(text)
    if not value > 0 or not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.py", description="Measure THD or tone gain from an ngspice wrdata file.")
    commands = parser.add_subparsers(dest="command", required=True)

    thd = commands.add_parser("thd", help="THD of harmonics 2 to 9")
    thd.add_argument("file")
    thd.add_argument("--fundamental", type=_positive, required=True, help="fundamental in Hz")
    thd.add_argument("--name", required=True)
    thd.add_argument("--periods", type=int, help="last periods to use (default: all whole periods)")
    thd.set_defaults(run=_thd_command)

    tone = commands.add_parser("gain", help="gain of a tone from input to output")
    tone.add_argument("file")
    tone.add_argument("--frequency", type=_positive, required=True, help="tone in Hz")
    tone.add_argument("--name", required=True)
    tone.add_argument("--periods", type=int, help="last periods to use (default: all whole periods)")
    tone.set_defaults(run=_gain_command)

    arguments = parser.parse_args(argv)
    try:
        text = arguments.run(arguments)
    except (MeasureError, OSError) as error:
        print(f"measure.py {arguments.command}: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
