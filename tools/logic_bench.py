#!/usr/bin/env python3
"""Calibration controller bench"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import icarus  # noqa: E402
import kit_cells  # noqa: E402

SOURCES = [
    icarus.ROOT / "tests" / "logic" / "cal_ctrl_tb.sv",
    icarus.ROOT / "tests" / "logic" / "calibration_rig.sv",
    icarus.ROOT / "tests" / "logic" / "trim_loop.sv",
    icarus.ROOT / "rtl" / "cal_ctrl.sv",
]

SUMMARY = re.compile(r"^cal_ctrl bench: (\d+) cases, (\d+) failed$", re.MULTILINE)
VERDICT = re.compile(r"^cal_ctrl bench (PASS|FAIL)$", re.MULTILINE)
FAILED_CHECK = re.compile(r"^\s*FAIL ", re.MULTILINE)


def count_failures(transcript):
    """Take the number of failed cases from the bench's closing lines"""
    summaries = SUMMARY.findall(transcript)
    verdicts = VERDICT.findall(transcript)
    if len(summaries) != 1 or len(verdicts) != 1:
        raise ValueError("the bench did not reach its summary")
    cases, failed = (int(value) for value in summaries[0])
    if cases == 0 or failed > cases:
        raise ValueError(f"summary of {failed} failed in {cases} cases cannot be right")

    # Cross-check the summary against the checks that failed
    checks = len(FAILED_CHECK.findall(transcript))
    if (failed == 0) != (checks == 0) or (failed == 0) != (verdicts[0] == "PASS"):
        raise ValueError(f"summary of {failed} failed cases disagrees with {checks} failed checks "
                         f"and verdict {verdicts[0]}")
    return "failures", failed


if __name__ == "__main__":
    icarus.main("logic_bench", SOURCES, count_failures, kit_cells.CAL_CTRL_CELLS)
