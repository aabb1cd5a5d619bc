#!/usr/bin/env python3
"""Calibration controller reset test"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import icarus  # noqa: E402
import kit_cells  # noqa: E402

SOURCES = [
    icarus.ROOT / "tests" / "logic" / "cal_ctrl_reset_tb.sv",
    icarus.ROOT / "tests" / "logic" / "trim_loop.sv",
    icarus.ROOT / "rtl" / "cal_ctrl.sv",
]
OUTPUT_BITS = 10

START = re.compile(r"^before start: (\d+) of (\d+) output bits unknown$", re.MULTILINE)
SUMMARY = re.compile(r"^cal_ctrl reset test: (\d+) unknown output bits, (\d+) unknown samples$",
                     re.MULTILINE)


def count_unknown_outputs(transcript):
    """Take the number of output bits seen unknown after the start from the closing line"""
    starts = START.findall(transcript)
    summaries = SUMMARY.findall(transcript)
    if len(starts) != 1 or len(summaries) != 1:
        raise ValueError("the reset test did not reach its summary")
    if starts[0] != (str(OUTPUT_BITS), str(OUTPUT_BITS)):
        raise ValueError("the reset test did not start with every output unknown")
    bits, samples = (int(value) for value in summaries[0])
    if bits > OUTPUT_BITS or (bits == 0) != (samples == 0):
        raise ValueError(f"summary of {bits} bits in {samples} samples cannot be right")
    return "unknown_outputs", bits


if __name__ == "__main__":
    icarus.main("logic_reset", SOURCES, count_unknown_outputs, kit_cells.CAL_CTRL_CELLS)
