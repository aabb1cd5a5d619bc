#!/usr/bin/env python3
"""Calibration controller through the stock OpenROAD flow"""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "cal_ctrl"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
THREADS = 2

# Flow stages and the files that mark their end
STAGES = (
    ("synthesis", "1_synth.odb"),
    ("floorplan", "2_floorplan.odb"),
    ("placement", "3_place.odb"),
    ("clock tree", "4_cts.odb"),
    ("global route", "5_1_grt.odb"),
    ("detailed route", "5_2_route.odb"),
    ("final", "6_final.odb"),
)

CONFIG = """\
export DESIGN_NAME = {design}
export DESIGN_NICKNAME = {design}
export PLATFORM = {platform}

export VERILOG_FILES = {rtl}
export SDC_FILE = {sdc}

export CORNERS = slow fast
export SLOW_LIB_FILES = {slow_lib}
export FAST_LIB_FILES = {fast_lib}

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export TNS_END_PERCENT = 100
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export MAKE_TRACKS = {tracks}
export FASTROUTE_TCL = {fastroute}
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = {threads}

export PLATFORM_TCL = {arcs}
"""

# Time the preset and clear arcs of flops
# Every stage of the flow sources PLATFORM_TCL before it loads the design, so
# that its repairs see the capture flop's clear paths as the final timing does.
ARCS = """\
set ::sta_preset_clear_arcs_enabled 1
"""

# Put every routing layer on the cells' grid
TRACKS = """\
make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
"""

FASTROUTE = """\
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
"""

# Time the routed design at one corner
# Load one corner a session, because a generated clock's latency mixes the
# corners of one session. Apply the derate again after reading the flow's
# SDC, so that the slacks carry it whatever that SDC kept. The flow's SDC
# does not keep the preset and clear arcs, so time every path without them
# first and then with them, as the flow's stages did.
REPORT = """\
read_db {odb}
read_liberty {liberty}
read_sdc {sdc}
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef {spef}
set_propagated_clock [all_clocks]

proc worst_slack {{label delay args}} {{
    set paths [find_timing_paths -path_delay $delay -group_path_count 1 -sort_by_slack {{*}}$args]
    if {{[llength $paths] == 0}} {{
        puts "$label {corner} $delay none"
        return
    }}
    puts "$label {corner} $delay [get_property [lindex $paths 0] slack]"
}}

# Every path without the preset and clear arcs
set ::sta_preset_clear_arcs_enabled 0
foreach delay {{max min}} {{
    worst_slack "slack without clear arcs" $delay
}}

# Every path with them
set ::sta_preset_clear_arcs_enabled 1
foreach delay {{max min}} {{
    worst_slack "slack" $delay
    report_checks -path_delay $delay -format full_clock_expanded -fields {{slew cap}} -digits 3
}}

# Paths through the capture flop's clear arc
# The capture flop is the one register on the start clock. Its paths from
# start are cut by the clock groups, so every timed path through its output
# starts on clk and passes its clear arc.
set capture [all_registers -clock start_edge]
if {{[llength $capture] != 1}} {{
    puts "found [llength $capture] registers on the start clock, expected 1"
    exit 1
}}
set capture_output [get_pins -of_objects $capture -filter "direction == output"]
foreach delay {{max min}} {{
    worst_slack "clear slack" $delay -through $capture_output
    report_checks -path_delay $delay -through $capture_output \
        -group_path_count 10 -endpoint_path_count 1 -format end -digits 3
}}

# Clock gate of the comparator clock
set gate [get_cells -filter "ref_name == sg13g2_lgcp_1" *]
if {{[llength $gate] != 1}} {{
    puts "found [llength $gate] clock-gating cells, expected 1"
    exit 1
}}
set gate_enable [get_pins -of_objects $gate -filter "direction == input && is_clock == 0"]
foreach delay {{max min}} {{
    worst_slack "gate slack" $delay -to $gate_enable
    report_checks -path_delay $delay -to $gate_enable -format full_clock_expanded -digits 3
}}

report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "report complete"
"""

# Slack lines of the timing report, and what each covers
SLACK_LABELS = {
    "slack": "every path",
    "slack without clear arcs": "every path with the preset and clear arcs off",
    "clear slack": "paths through the capture flop's clear arc",
    "gate slack": "the clock gate's enable",
}


def fail(message):
    print(f"logic_flow: {message}", flush=True)
    sys.exit(1)


def run_folder():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    if signoff_dir:
        return Path(signoff_dir).resolve() / "flow"
    return ROOT / "build" / "logic_flow"


def write_inputs(folder, platform_dir):
    libs = {corner: platform_dir / "lib" / name for corner, name in LIBERTY.items()}
    for path in list(libs.values()) + [ROOT / "rtl" / "cal_ctrl.sv", ROOT / "rtl" / "cal_ctrl.sdc"]:
        if not path.is_file():
            fail(f"missing {path}")

    tracks = folder / "make_tracks.tcl"
    fastroute = folder / "fastroute.tcl"
    arcs = folder / "timing_arcs.tcl"
    tracks.write_text(TRACKS)
    fastroute.write_text(FASTROUTE)
    arcs.write_text(ARCS)

    config = folder / "config.mk"
    config.write_text(CONFIG.format(
        design=DESIGN, platform=PLATFORM,
        rtl=ROOT / "rtl" / "cal_ctrl.sv", sdc=ROOT / "rtl" / "cal_ctrl.sdc",
        slow_lib=libs["slow"], fast_lib=libs["fast"],
        tracks=tracks, fastroute=fastroute, threads=THREADS, arcs=arcs))
    return config, libs


def run_flow(flow_home, folder, config):
    # Start from an empty work folder, so that make reuses nothing
    work = folder / "work"
    if work.exists():
        shutil.rmtree(work)
    variables = {
        "DESIGN_CONFIG": config,
        "WORK_HOME": work,
        "RESULTS_DIR": work / "results",
        "LOG_DIR": work / "logs",
        "REPORTS_DIR": work / "reports",
        "OBJECTS_DIR": work / "objects",
    }
    command = ["make", "-C", str(flow_home), "-f", str(flow_home / "Makefile")]
    command += [f"{name}={value}" for name, value in variables.items()]
    command.append("finish")

    # Follow the flow's log and report each stage as its result appears
    log_path = folder / "flow.log"
    print(f"logic_flow: running the flow in {folder}, log in {log_path}", flush=True)
    started = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT)
        reported = set()
        while process.poll() is None:
            time.sleep(5)
            for stage, marker in STAGES:
                if stage not in reported and (work / "results" / marker).is_file():
                    reported.add(stage)
                    print(f"logic_flow: {stage} done after {time.monotonic() - started:.0f} s", flush=True)
    elapsed = time.monotonic() - started
    if process.returncode != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail))
        fail(f"the flow stopped with exit code {process.returncode} after {elapsed:.0f} s")
    print(f"logic_flow: flow finished in {elapsed:.0f} s", flush=True)
    return work


def count_violations(log_text, report_text):
    """Take the router's count after its last iteration and check its report"""
    totals = re.findall(r"DRT-0199\]\s+Number of violations\s*=\s*(\d+)", log_text)
    if not totals:
        raise ValueError("no violation count in the detailed router's log")
    total = int(totals[-1])
    listed = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    if total != listed:
        raise ValueError(f"the router's log gives {total} violations and its report lists {listed}")
    return total


def read_violations(work):
    report = work / "reports" / "5_route_drc.rpt"
    log = work / "logs" / "5_2_route.log"
    if not report.is_file() or not log.is_file():
        fail("the detailed router's report or log is missing")
    try:
        return count_violations(log.read_text(errors="replace"), report.read_text(errors="replace"))
    except ValueError as error:
        fail(str(error))


def read_slacks(work, libs):
    results = work / "results"
    odb = results / "6_final.odb"
    sdc = results / "6_final.sdc"
    spef = results / "6_final.spef"
    for path in (odb, sdc, spef):
        if not path.is_file():
            fail(f"missing {path}")

    # Time each corner in a session of its own
    transcripts = []
    for corner in CORNERS:
        script = work / f"report_slack_{corner}.tcl"
        script.write_text(REPORT.format(odb=odb, sdc=sdc, spef=spef, liberty=libs[corner], corner=corner))
        log_path = work / f"report_slack_{corner}.log"
        print(f"logic_flow: timing the routed design at the {corner} corner", flush=True)
        with open(log_path, "w") as log:
            status = subprocess.run(["openroad", "-no_init", "-exit", "-threads", str(THREADS), str(script)],
                                    stdout=log, stderr=subprocess.STDOUT).returncode
        text = log_path.read_text(errors="replace")
        if status != 0 or "report complete" not in text:
            print("\n".join(text.splitlines()[-30:]))
            fail(f"the timing report stopped, see {log_path}")
        transcripts.append(text)
    text = "".join(transcripts)

    try:
        slacks = {label: worst_slacks(text, label) for label in SLACK_LABELS}
    except ValueError as error:
        fail(str(error))

    # Report each corner and what the clear arcs add
    for corner in CORNERS:
        for delay, check in (("max", "setup"), ("min", "hold")):
            print(f"logic_flow: {corner} corner, {check} slack {slacks['slack'][corner, delay]:.3f} ns, "
                  f"{slacks['slack without clear arcs'][corner, delay]:.3f} ns with the preset and clear arcs off",
                  flush=True)
        for label in ("clear slack", "gate slack"):
            print(f"logic_flow: {corner} corner, {SLACK_LABELS[label]}, "
                  f"setup slack {slacks[label][corner, 'max']:.3f} ns, "
                  f"hold slack {slacks[label][corner, 'min']:.3f} ns", flush=True)
    return worst_over_corners(slacks["slack"])


def worst_over_corners(slacks):
    """Return the worst setup and the worst hold slack over both corners, each with its corner"""
    worst = []
    for delay in ("max", "min"):
        corner = min(CORNERS, key=lambda name: slacks[name, delay])
        worst.append((slacks[corner, delay], corner))
    return tuple(worst)


def figure_lines(worst, violations):
    """Give the figures, each slack after a line that names its corner"""
    (setup, setup_corner), (hold, hold_corner) = worst
    return [
        f"logic_flow: setup_slack_ns is the worst setup slack, at the {setup_corner} corner",
        f"setup_slack_ns = {setup:.4f}",
        f"logic_flow: hold_slack_ns is the worst hold slack, at the {hold_corner} corner",
        f"hold_slack_ns = {hold:.4f}",
        f"drc_violations = {violations}",
    ]


def worst_slacks(text, label="slack"):
    """Read the worst setup and hold slack of each corner under one label of the report"""
    slacks = {}
    for corner in CORNERS:
        for delay in ("max", "min"):
            found = re.findall(rf"^{label} {corner} {delay} (\S+)$", text, re.MULTILINE)
            if len(found) != 1:
                raise ValueError(f"no single {delay} {label} at the {corner} corner in the report")
            try:
                slack = float(found[0])
            except ValueError:
                slack = math.nan
            if not math.isfinite(slack):
                raise ValueError(f"unreadable {delay} {label} at the {corner} corner: {found[0]}")
            slacks[corner, delay] = slack
    return slacks


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        fail("FLOW_HOME does not hold the OpenROAD flow")
    flow_home = Path(flow_home)
    platform_dir = flow_home / "platforms" / PLATFORM

    folder = run_folder()
    folder.mkdir(parents=True, exist_ok=True)
    config, libs = write_inputs(folder, platform_dir)

    work = run_flow(flow_home, folder, config)
    violations = read_violations(work)
    worst = read_slacks(work, libs)
    for line in figure_lines(worst, violations):
        print(line, flush=True)


if __name__ == "__main__":
    main()
