"""Logic bench, reset test and flow script tests"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"
sys.path.insert(0, str(ROOT / "tools"))

import icarus  # noqa: E402
import kit_cells  # noqa: E402
import logic_bench  # noqa: E402
import logic_flow  # noqa: E402
import logic_reset  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# Bench summary

def test_bench_pass_gives_zero():
    assert logic_bench.count_failures(case("bench_pass.log")) == ("failures", 0)


def test_bench_counts_failed_cases_not_checks():
    assert logic_bench.count_failures(case("bench_failed.log")) == ("failures", 2)


@pytest.mark.parametrize("name", ["bench_truncated.log", "bench_garbled.log", "bench_disagrees.log"])
def test_bench_unfinished_or_garbled_fails(name):
    with pytest.raises(ValueError):
        logic_bench.count_failures(case(name))


def test_bench_empty_transcript_fails():
    with pytest.raises(ValueError):
        logic_bench.count_failures("")


# Reset summary

def test_reset_clean_gives_zero():
    assert logic_reset.count_unknown_outputs(case("reset_clean.log")) == ("unknown_outputs", 0)


def test_reset_counts_unknown_bits():
    assert logic_reset.count_unknown_outputs(case("reset_unknown.log")) == ("unknown_outputs", 3)


@pytest.mark.parametrize("name", ["reset_truncated.log", "reset_known_at_start.log"])
def test_reset_unfinished_or_warm_start_fails(name):
    with pytest.raises(ValueError):
        logic_reset.count_unknown_outputs(case(name))


# Icarus runs

def test_missing_source_fails():
    with pytest.raises(icarus.IcarusError):
        icarus.build([CASES / "no_such_bench.sv"], CASES / "never.vvp")


def test_compile_error_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        icarus.main("logic_bench", [CASES / "broken.sv"], logic_bench.count_failures)
    assert stop.value.code != 0
    assert " = " not in capsys.readouterr().out


# Route violations

def test_clean_route_gives_zero():
    assert logic_flow.count_violations(case("route_clean.log"), case("route_clean.rpt")) == 0


def test_route_takes_last_iteration():
    assert logic_flow.count_violations(case("route_violations.log"), case("route_violations.rpt")) == 3


def test_route_log_and_report_must_agree():
    with pytest.raises(ValueError):
        logic_flow.count_violations(case("route_violations.log"), case("route_clean.rpt"))


def test_route_without_count_fails():
    with pytest.raises(ValueError):
        logic_flow.count_violations(case("route_unfinished.log"), case("route_violations.rpt"))


# Slack over corners

def test_each_slack_names_its_corner():
    slacks = logic_flow.worst_slacks(case("slack_report.log"))
    assert logic_flow.worst_over_corners(slacks) == ((8.424984, "slow"), (0.113663, "fast"))


def test_fast_corner_worse():
    slacks = logic_flow.worst_slacks(case("slack_fast_worse.log"))
    assert logic_flow.worst_over_corners(slacks) == ((-1.25, "fast"), (-0.02, "fast"))


def test_every_label_read_at_both_corners():
    text = case("slack_report.log")
    slacks = {label: logic_flow.worst_slacks(text, label) for label in logic_flow.SLACK_LABELS}
    assert slacks["slack without clear arcs"]["slow", "min"] == 0.415587
    assert slacks["clear slack"]["slow", "min"] == 1.134085
    assert slacks["clear slack"]["fast", "max"] == 58.65102
    assert slacks["gate slack"]["fast", "min"] == 50.017105


def test_figures_follow_their_corners():
    lines = logic_flow.figure_lines(((8.424984, "slow"), (0.113663, "fast")), 0)
    assert lines.index("hold_slack_ns = 0.1137") == lines.index("setup_slack_ns = 8.4250") + 2
    assert "at the slow corner" in lines[lines.index("setup_slack_ns = 8.4250") - 1]
    assert "at the fast corner" in lines[lines.index("hold_slack_ns = 0.1137") - 1]
    assert lines[-1] == "drc_violations = 0"


@pytest.mark.parametrize("name", ["slack_missing_corner.log", "slack_no_paths.log"])
def test_missing_slack_fails(name):
    with pytest.raises(ValueError):
        logic_flow.worst_slacks(case(name))


def test_untimed_clock_gate_fails():
    with pytest.raises(ValueError):
        logic_flow.worst_slacks(case("slack_no_gate.log"), "gate slack")


# Kit cells

def test_cell_cut_from_its_timescale_to_its_end():
    model = kit_cells.cell_model(case("kit_library.v"), "kit_inv")
    assert model.startswith("`timescale 1ns/10ps\n`celldefine\nmodule kit_inv (Y, A);")
    assert model.endswith("endmodule\n`endcelldefine")
    assert "kit_buf" not in model


@pytest.mark.parametrize("name", ["kit_buf", "kit_and2"])
def test_cell_twice_or_missing_fails(name):
    with pytest.raises(kit_cells.KitError):
        kit_cells.cell_model(case("kit_library.v"), name)


def test_kit_cells_without_pdk_root_fail(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit_cells.KitError):
        kit_cells.write(kit_cells.CAL_CTRL_CELLS, tmp_path / "cells.v")


def test_kit_cells_of_a_wrong_kit_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit_cells.KitError):
        kit_cells.write(kit_cells.CAL_CTRL_CELLS, tmp_path / "cells.v")


def test_controller_builds_with_the_kit_cells(tmp_path):
    cells = tmp_path / "kit_cells.v"
    kit_cells.write(kit_cells.CAL_CTRL_CELLS, cells)
    text = cells.read_text()
    for name in kit_cells.CAL_CTRL_CELLS:
        assert f"module {name} (" in text
    icarus.build([ROOT / "rtl" / "cal_ctrl.sv", cells], tmp_path / "cal_ctrl.vvp")


def test_flow_without_flow_home_fails(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "noflow"), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "logic_flow.py")], env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert " = " not in result.stdout
