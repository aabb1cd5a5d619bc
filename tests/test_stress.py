"""Device stress tests"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "stress"
SCRIPT = ROOT / "tools" / "stress.py"
sys.path.insert(0, str(ROOT / "tools"))

import stress  # noqa: E402
from printed import figures  # noqa: E402


def run_stress(folder, *arguments):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(SCRIPT), *arguments], env=env,
                            capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    return result


@pytest.fixture
def folder(tmp_path):
    for name in ("run.sp", "cells.spice", "points.raw"):
        shutil.copy(CASES / name, tmp_path / name)
    return tmp_path


# Known answers

def test_known_figures(folder):
    result = run_stress(folder, "points.raw", "--rest", "0")
    assert result.returncode == 0
    values = figures(result.stdout)
    assert values["vce_max_v"] == pytest.approx(1.9)
    assert values["vce_min_dummy_v"] == pytest.approx(1.0)
    assert values["vce_min_sense_v"] == pytest.approx(1.3)
    assert values["vsd_min_mirror_v"] == pytest.approx(1.3)
    assert values["vgs_max_hv_v"] == pytest.approx(2.3)
    assert values["vds_max_hv_v"] == pytest.approx(1.9)
    assert values["mos_stress_v"] == pytest.approx(2.3)


def binary_copy(source, target):
    """Write an ASCII raw file again in ngspice's binary form."""
    text = source.read_text()
    header, values = text.split("Values:\n")
    numbers = [float(line.split()[-1]) for line in values.splitlines() if line.strip()]
    target.write_bytes((header + "Binary:\n").encode() + np.array(numbers, dtype="<f8").tobytes())


def test_binary_raw_gives_the_same_figures(folder):
    binary_copy(folder / "points.raw", folder / "binary.raw")
    ascii_values = figures(run_stress(folder, "points.raw", "--rest", "0").stdout)
    binary_values = figures(run_stress(folder, "binary.raw", "--rest", "0").stdout)
    assert binary_values == ascii_values


def test_one_point_above_the_rail_sets_the_stress(folder):
    # Raise the gate of XMP (net in) at the middle point only, as a clock edge would
    text = (folder / "points.raw").read_text().splitlines()
    index = text.index(" 1\t1.000000000000000e+00") + 2
    text[index] = "\t5.300000000000000e+00"
    (folder / "edge.raw").write_text("\n".join(text) + "\n")
    binary_copy(folder / "edge.raw", folder / "edge_binary.raw")
    values = figures(run_stress(folder, "edge_binary.raw", "--rest", "0").stdout)
    assert values["vgs_max_hv_v"] == pytest.approx(5.3 - 2.9)
    assert values["mos_stress_v"] == pytest.approx(5.3 - 2.9)


def test_vds_can_set_the_stress(folder):
    text = (folder / "points.raw").read_text().replace("2.900000000000000e+00", "3.900000000000000e+00")
    (folder / "wide.raw").write_text(text)
    values = figures(run_stress(folder, "wide.raw", "--rest", "0").stdout)
    assert values["vds_max_hv_v"] > values["vgs_max_hv_v"]
    assert values["mos_stress_v"] == pytest.approx(values["vds_max_hv_v"])


def test_rest_point_moves_the_pair_figures(folder):
    values = figures(run_stress(folder, "points.raw", "--rest", "2").stdout)
    assert values["vce_min_dummy_v"] == pytest.approx(0.5)
    assert values["vce_min_sense_v"] == pytest.approx(1.5)
    assert values["vsd_min_mirror_v"] == pytest.approx(1.5)


def test_transient_raises_the_largest_vce(folder):
    text = (CASES / "points.raw").read_text().replace("2.900000000000000e+00", "3.100000000000000e+00")
    (folder / "steps.raw").write_text(text)
    values = figures(run_stress(folder, "points.raw", "--tran", "steps.raw").stdout)
    assert values["vce_max_v"] == pytest.approx(2.1)


def test_mirror_input_either_way_round(folder):
    text = (CASES / "cells.spice").read_text().replace("XMI sbp gp vcc vcc", "XMI vcc gp sbp vcc")
    (folder / "cells.spice").write_text(text)
    values = figures(run_stress(folder, "points.raw", "--rest", "0").stdout)
    assert values["vsd_min_mirror_v"] == pytest.approx(1.3)


def test_hierarchy_names_and_ports():
    subcircuits, top = stress.read_netlist([CASES / "run.sp", CASES / "cells.spice"])
    devices = {name: nodes for name, _, nodes in stress.flatten(subcircuits, top)}
    assert devices["xdut.xpair.xqa"] == ["out", "vcc", "xdut.mid", "0"]
    assert devices["xdut.xs.xq7_01"] == ["vcc", "vcc", "xdut.dcp", "0"]
    assert devices["xdut.xmp"] == ["out", "in", "vcc", "vcc"]


# Worst picks in both orders

@pytest.mark.parametrize("items", [[("a", 0, 1.0), ("b", 1, 2.0)], [("b", 1, 2.0), ("a", 0, 1.0)]])
def test_worst_in_both_orders(items):
    assert stress.worst(items, key=lambda item: item[2], pick=max)[0] == "b"
    assert stress.worst(items, key=lambda item: item[2], pick=min)[0] == "a"


def test_mos_gate_to_either_diffusion():
    devices = [("m", "sg13_hv_nmos", ["d", "g", "s", "0"])]
    forward = list(stress.mos_stress(devices, {"d": np.array([3.0]), "g": np.array([0.5]), "s": np.array([0.0])}))
    backward = list(stress.mos_stress(devices, {"d": np.array([0.0]), "g": np.array([0.5]), "s": np.array([3.0])}))
    assert forward[0][1][0] == pytest.approx(2.5)
    assert backward[0][1][0] == pytest.approx(2.5)


# Inputs that must fail

def test_missing_raw_fails(folder):
    result = run_stress(folder, "absent.raw")
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_garbled_raw_fails(folder):
    (folder / "bad.raw").write_text((CASES / "points.raw").read_text().replace("2.500000000000000e+00", "2.5e+0x"))
    result = run_stress(folder, "bad.raw")
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_short_raw_fails(folder):
    lines = (CASES / "points.raw").read_text().splitlines()
    (folder / "short.raw").write_text("\n".join(lines[:-3]) + "\n")
    result = run_stress(folder, "short.raw")
    assert result.returncode != 0


def test_short_binary_raw_fails(folder):
    binary_copy(folder / "points.raw", folder / "binary.raw")
    data = (folder / "binary.raw").read_bytes()
    (folder / "short.raw").write_bytes(data[:-8])
    result = run_stress(folder, "short.raw")
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_complex_raw_fails(folder):
    text = (folder / "points.raw").read_text().replace("Flags: real", "Flags: complex")
    (folder / "complex.raw").write_text(text)
    assert run_stress(folder, "complex.raw").returncode != 0


def test_missing_node_fails(folder):
    text = (CASES / "cells.spice").read_text().replace("XMP out in vcc vcc", "XMP out nowhere vcc vcc")
    (folder / "cells.spice").write_text(text)
    result = run_stress(folder, "points.raw")
    assert result.returncode != 0
    assert "nowhere" in result.stderr


def test_missing_netlist_fails(folder):
    (folder / "cells.spice").unlink()
    result = run_stress(folder, "points.raw")
    assert result.returncode != 0


def test_missing_mirror_input_fails(folder):
    cells = folder / "cells.spice"
    cells.write_text("\n".join(line for line in cells.read_text().splitlines() if not line.startswith("XMI ")) + "\n")
    result = run_stress(folder, "points.raw")
    assert result.returncode != 0
    assert "vsd_min_mirror_v" not in result.stdout
