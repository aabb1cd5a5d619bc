"""Calibration trace figures"""

import argparse
import sys

import numpy as np

from measure import MeasureError, load_columns

SETTLE_BEFORE_DECISION = 2e-9
DECISION_READ_DELAY = 30e-9
CALIBRATION_GAP = 1e-6
SEARCH_STEPS = 6


# Trace

def read_trace(name):
    """Time, output, code, comparator clock, comparator result and swap from a wrdata file."""
    table = load_columns(name, 10)
    time = table[:, 0]
    if not np.all(np.diff(time) > 0):
        raise MeasureError(f"{name}: time does not increase")
    output, code, clock, result, swap = (table[:, column] for column in (1, 3, 5, 7, 9))
    return time, output, code, clock, result, swap


def at(time, values, instant):
    """Linear interpolation of a trace at one instant."""
    if instant < time[0] or instant > time[-1]:
        raise MeasureError(f"{instant:g} s lies outside the trace")
    return float(np.interp(instant, time, values))


def decisions(time, output, code, clock, result, swap):
    """One row a comparator decision: instant, output before it, code, swap and whether it read above."""
    level = (clock.max() + clock.min()) / 2
    rising = np.nonzero((clock[:-1] < level) & (clock[1:] >= level))[0]
    rows = []
    for index in rising:
        edge = time[index] + (level - clock[index]) / (clock[index + 1] - clock[index]) * (time[index + 1] - time[index])
        before = edge - SETTLE_BEFORE_DECISION

        # Skip decisions while the controller's outputs are still unknown, which the bridge shows at mid-level
        swap_level = at(time, swap, before)
        if abs(swap_level - level) < (clock.max() - clock.min()) / 4:
            continue
        swapped = swap_level > level
        high = at(time, result, edge + DECISION_READ_DELAY) > level

        # Read the swapped search's result inverted, because its comparator sees the output reversed
        above = high != swapped
        rows.append((edge, at(time, output, before), round(at(time, code, before)), swapped, above))
    return rows


def searches(rows):
    """Split the decisions into calibrations and each calibration into its straight and swapped search."""
    calibrations = []
    for row in rows:
        if not calibrations or row[0] - calibrations[-1][-1][0] > CALIBRATION_GAP:
            calibrations.append([])
        calibrations[-1].append(row)
    split = []
    for decisions_of_one in calibrations:
        straight = [row for row in decisions_of_one if not row[3]]
        swapped = [row for row in decisions_of_one if row[3]]
        if len(straight) != SEARCH_STEPS or len(swapped) != SEARCH_STEPS:
            raise MeasureError(f"a calibration has {len(straight)} straight and {len(swapped)} swapped decisions, "
                               f"expected {SEARCH_STEPS} each")
        split.append((straight, swapped))
    if not split:
        raise MeasureError("no comparator decisions in the trace")
    return split


# Figures

def trip_interval(search):
    """Highest output read below and lowest read above, in volts, None where a side is missing."""
    below = [row[1] for row in search if not row[4]]
    above = [row[1] for row in search if row[4]]
    return (max(below) if below else None), (min(above) if above else None)


def lsb_slope(search):
    """Output change for one code, a least-squares line through the search's steps."""
    codes = np.array([row[2] for row in search], dtype=float)
    outputs = np.array([row[1] for row in search])
    if np.ptp(codes) == 0:
        raise MeasureError("the search never changed the code")
    slope = np.polyfit(codes, outputs, 1)[0]
    if slope <= 0:
        raise MeasureError(f"the output falls as the code rises ({slope:g} V a code)")
    return slope


def millivolts(value):
    return "nan" if value is None else f"{value * 1000:.4f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trace", help="wrdata file: output, code, comparator clock, result and swap against time")
    parser.add_argument("--after", nargs=2, type=float, action="append", required=True, metavar=("FROM", "TO"),
                        help="window after a calibration with the sensor signal removed, one a calibration")
    args = parser.parse_args(argv)

    try:
        print(f"reading {args.trace}")
        time, output, code, clock, result, swap = read_trace(args.trace)
        rows = decisions(time, output, code, clock, result, swap)
        print(f"found {len(rows)} comparator decisions")
        calibrations = searches(rows)
        if len(calibrations) != len(args.after):
            raise MeasureError(f"{len(calibrations)} calibrations in the trace for {len(args.after)} windows")

        # Trip points of each search
        for number, (straight, swapped) in enumerate(calibrations, 1):
            for label, search in (("straight", straight), ("swapped", swapped)):
                low, high = trip_interval(search)
                print(f"trip_{label}_{number}_low_mv = {millivolts(low)}")
                print(f"trip_{label}_{number}_high_mv = {millivolts(high)}")

        # LSB at the output from the first search
        lsb = lsb_slope(calibrations[0][0])
        print(f"lsb_output_mv = {lsb * 1000:.4f}")

        # Final code and residual of each calibration
        residuals = []
        for number, (start, stop) in enumerate(args.after, 1):
            window = (time >= start) & (time <= stop)
            if window.sum() < 2:
                raise MeasureError(f"window {start:g} to {stop:g} s holds fewer than two samples")
            final = round(float(np.median(code[window])))
            residual = abs(float(output[window].mean())) / lsb
            residuals.append(residual)
            print(f"code_{number} = {final}")
            print(f"residual_{number}_lsb = {residual:.4f}")
        print(f"residual_lsb = {max(residuals):.4f}")
    except (MeasureError, OSError, ValueError) as error:
        print(f"calibration: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
