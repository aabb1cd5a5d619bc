"""Merge of parallel MOS fingers"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from merge_fingers import MergeError, merge, value  # noqa: E402


def words_of(line):
    nodes = [word for word in line.split() if "=" not in word]
    parameters = dict(word.split("=") for word in line.split() if "=" in word)
    return nodes, parameters


def test_fingers_with_swapped_drain_and_source_merge():
    print("three fingers of one bleed, the middle one turned")
    lines = [
        ".subckt core vcc out g",
        "X0 vcc g out vcc sg13_hv_pmos ad=3.8p pd=20.38u as=1.9p ps=10.38u w=10u l=3u pre_layout=0",
        "X1 out g vcc vcc sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=3u pre_layout=0",
        "X2 vcc g out vcc sg13_hv_pmos ad=1.9p pd=10.38u as=3.8p ps=20.38u w=10u l=3u pre_layout=0",
        ".ends core",
    ]
    written, before, after = merge(lines)
    assert (before, after) == (3, 1)
    nodes, parameters = words_of(written[1])
    assert nodes == ["X0", "vcc", "g", "out", "vcc", "sg13_hv_pmos"]
    assert value(parameters["w"]) == pytest.approx(30e-6)
    assert parameters["ng"] == "3"
    assert parameters["l"] == "3u" and parameters["pre_layout"] == "0"

    # Credit each diffusion to its own net
    assert value(parameters["ad"]) == pytest.approx((3.8 + 1.9 + 1.9) * 1e-12)
    assert value(parameters["as"]) == pytest.approx((1.9 + 1.9 + 3.8) * 1e-12)
    assert value(parameters["pd"]) == pytest.approx((20.38 + 10.38 + 10.38) * 1e-6)
    assert written[0] == lines[0] and written[-1] == lines[-1]


def test_devices_that_differ_stay_apart():
    print("fingers of another length, gate or net, and an HBT")
    lines = [
        "X0 a g b 0 sg13_hv_nmos w=10u l=1.5u",
        "X1 a g b 0 sg13_hv_nmos w=10u l=0.5u",
        "X2 a h b 0 sg13_hv_nmos w=10u l=1.5u",
        "X3 a g c 0 sg13_hv_nmos w=10u l=1.5u",
        "X4 a g b 0 sg13_hv_nmos w=5u l=1.5u",
        "X5 a g b 0 sg13_hv_nmos w=10u l=1.5u",
        "X6 c b e 0 npn13g2 nx=1 selft=0",
        "Cw0 a b 1f",
    ]
    written, before, after = merge(lines)
    assert (before, after) == (6, 5)
    assert written[-2:] == lines[-2:]
    _, parameters = words_of(written[0])
    assert value(parameters["w"]) == pytest.approx(20e-6) and parameters["ng"] == "2"


def test_multi_finger_lines_keep_their_finger_width():
    print("a line that already holds two fingers beside a single finger")
    written, before, after = merge(["X0 d g s 0 sg13_hv_nmos w=20u l=1u ng=2", "X1 s g d 0 sg13_hv_nmos w=10u l=1u"])
    assert (before, after) == (2, 1)
    _, parameters = words_of(written[0])
    assert value(parameters["w"]) == pytest.approx(30e-6) and parameters["ng"] == "3"


def test_capacitor_with_drain_on_source_splits_its_diffusion():
    print("a MOS capacitor with drain, source and bulk on one net")
    lines = ["X0 s g s s sg13_hv_pmos ad=2p pd=8u as=2p ps=8u w=10u l=10u",
             "X1 s g s s sg13_hv_pmos ad=2p pd=8u as=2p ps=8u w=10u l=10u"]
    written, _, after = merge(lines)
    assert after == 1
    _, parameters = words_of(written[0])
    assert value(parameters["ad"]) + value(parameters["as"]) == pytest.approx(8e-12)


@pytest.mark.parametrize("line", ["X0 a g b 0 sg13_hv_nmos w=ten l=1u", "X0 a g b sg13_hv_nmos w=1u l=1u",
                                  "X0 a g b 0 sg13_hv_nmos l=1u"])
def test_unreadable_lines_fail(line):
    print(f"refusing {line!r}")
    with pytest.raises(MergeError):
        merge([line])


def test_missing_netlist_fails(tmp_path):
    print("a netlist that does not exist")
    result = subprocess.run([sys.executable, str(ROOT / "tools/merge_fingers.py"), str(tmp_path / "none.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "does not exist" in result.stderr
