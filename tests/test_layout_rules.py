"""Layout rule script tests"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

# Hold numpy's BLAS to one thread before gdstk loads it
os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"

import gdstk  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "layout_rules.py"

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)

# Drawing

def tie(left, bottom, right, top, contact=True):
    """P+ active with a contact in the middle."""
    middle_x, middle_y = (left + right) / 2, (bottom + top) / 2
    shapes = [(ACTIV, left, bottom, right, top), (PSD, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)]
    if contact:
        shapes.append((CONT, middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08))
    return shapes


def background(latchup=True, metal=True):
    """Shapes 1 mm away that pass, so every file holds the layers the script needs."""
    shapes = []
    if latchup:
        shapes += tie(-1000, -1000, -999, -998) + [(ACTIV, -997, -1000, -996, -998)]
    if metal:
        shapes += [(METAL1, -1000, -990, -990, -989.8)]
    return shapes


def place(shapes, mirror=False, turn=False, reverse=False):
    """Mirror in x, turn by 90 degrees and reverse the drawing order."""
    placed = []
    for layer, left, bottom, right, top in shapes:
        if mirror:
            left, right = -right, -left
        if turn:
            left, bottom, right, top = -top, left, -bottom, right
        placed.append((layer, left, bottom, right, top))
    return placed[::-1] if reverse else placed


def write_gds(path, shapes, top="top"):
    library = gdstk.Library()
    cell = library.new_cell(top)
    for (layer, datatype), left, bottom, right, top_edge in shapes:
        cell.add(gdstk.rectangle((left, bottom), (right, top_edge), layer=layer, datatype=datatype))
    library.write_gds(str(path))
    return path


def run_rules(path, top="top"):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), top],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def violations(output):
    """Violation count of each rule line."""
    counts = {}
    for line in output.splitlines():
        match = re.match(r"(\S+): .*?(\d+) violations", line)
        if match:
            counts[match.group(1)] = int(match.group(2))
    return counts


def figure(output, words):
    """Number printed after the words."""
    match = re.search(re.escape(words) + r" ([0-9.]+)", output)
    assert match, f"no '{words}' in the output"
    return float(match.group(1))


def check(tmp_path, shapes, **placement):
    path = write_gds(tmp_path / "case.gds", place(shapes, **placement))
    return run_rules(path)


PLACEMENTS = [
    {},
    {"reverse": True},
    {"mirror": True},
    {"mirror": True, "reverse": True},
    {"turn": True},
    {"turn": True, "mirror": True, "reverse": True},
]
PLACEMENT_NAMES = ["drawn", "reversed", "mirrored", "mirrored-reversed", "turned", "turned-mirrored-reversed"]


def placements(count=len(PLACEMENTS)):
    return pytest.mark.parametrize("placement", PLACEMENTS[:count], ids=PLACEMENT_NAMES[:count])


# Latch-up

@placements()
@pytest.mark.parametrize("farthest, passes", [(19.0, True), (21.0, False)])
def test_farthest_nplus_point_from_a_tie(tmp_path, placement, farthest, passes):
    shapes = tie(-1, 0, 0, 2) + [(ACTIV, farthest - 2, 0, farthest, 2)] + background(latchup=False)
    result = check(tmp_path, shapes, **placement)
    assert result.returncode == (0 if passes else 1)
    assert violations(result.stdout)["LU.b"] == (0 if passes else 1)
    assert figure(result.stdout, "farthest N+ point") == pytest.approx(farthest, abs=0.002)


def test_long_nplus_area_fails_past_the_distance(tmp_path):
    shapes = tie(-1, 0, 0, 2) + [(ACTIV, 1, 0, 30, 2)] + background(latchup=False)
    result = check(tmp_path, shapes)
    assert result.returncode == 1
    assert violations(result.stdout)["LU.b"] == 1


def test_tie_without_contact_is_no_tie(tmp_path):
    shapes = tie(-1, 0, 0, 2, contact=False) + [(ACTIV, 1, 0, 3, 2)] + background(latchup=False)
    result = check(tmp_path, shapes)
    assert result.returncode == 1
    assert "no substrate tie" in result.stdout


def test_nplus_inside_nwell_is_not_judged(tmp_path):
    shapes = tie(-1, 0, 0, 2) + [(ACTIV, 28, 0, 30, 2), (NWELL, 27, -1, 31, 3)] + background(latchup=False)
    result = check(tmp_path, shapes)
    assert result.returncode == 0
    assert violations(result.stdout)["LU.b"] == 0


# Wide-line spacing

def pair(layer, wide_width, narrow_width, gap, run, length=None):
    """A wide line along x and a narrower one above it at the gap over the run."""
    length = length or run + 4
    return [(layer, 0, 0, length, wide_width),
            (layer, 2, wide_width + gap, 2 + run, wide_width + gap + narrow_width)]


@placements()
@pytest.mark.parametrize("gap, passes", [(0.21, False), (0.23, True)])
def test_metal1_beside_a_wide_line(tmp_path, placement, gap, passes):
    shapes = pair(METAL1, 0.5, 0.16, gap, 2.0) + background(metal=False)
    result = check(tmp_path, shapes, **placement)
    assert result.returncode == (0 if passes else 1)
    assert violations(result.stdout)["M1.e"] == (0 if passes else 1)
    assert figure(result.stdout, "closest") == pytest.approx(gap, abs=0.001)


@placements()
@pytest.mark.parametrize("run", [0.8, 1.0])
def test_short_run_is_not_judged(tmp_path, placement, run):
    shapes = pair(METAL1, 0.5, 0.16, 0.21, run) + background(metal=False)
    result = check(tmp_path, shapes, **placement)
    assert result.returncode == 0
    assert violations(result.stdout)["M1.e"] == 0


@placements()
def test_two_wide_lines(tmp_path, placement):
    shapes = pair(METAL1, 0.5, 0.5, 0.21, 2.0) + background(metal=False)
    result = check(tmp_path, shapes, **placement)
    assert result.returncode == 1
    assert violations(result.stdout)["M1.e"] == 1


def test_notch_within_one_line_is_not_judged(tmp_path):
    shapes = [(METAL1, 0, 0, 0.5, 4), (METAL1, 0.7, 0, 0.86, 4), (METAL1, 0, -0.5, 0.86, 0)]
    result = check(tmp_path, shapes + background(metal=False))
    assert result.returncode == 0
    assert violations(result.stdout)["M1.e"] == 0


def test_line_of_exactly_the_width_is_not_wide(tmp_path):
    shapes = pair(METAL1, 0.3, 0.3, 0.21, 2.0) + background(metal=False)
    result = check(tmp_path, shapes)
    assert result.returncode == 0
    assert "M1.e: 0 Metal1 parts" in result.stdout


@placements()
@pytest.mark.parametrize("gap, passes", [(0.5, False), (0.6, True)])
def test_ten_micron_lines(tmp_path, placement, gap, passes):
    shapes = pair(METAL1, 10.5, 10.5, gap, 12.0) + background(metal=False)
    result = check(tmp_path, shapes, **placement)
    counts = violations(result.stdout)
    assert result.returncode == (0 if passes else 1)
    assert counts["M1.f"] == (0 if passes else 1)
    assert counts["M1.e"] == 0


def test_ten_micron_lines_over_a_short_run(tmp_path):
    shapes = pair(METAL1, 10.5, 10.5, 0.5, 9.0) + background(metal=False)
    result = check(tmp_path, shapes)
    assert result.returncode == 0
    assert violations(result.stdout)["M1.f"] == 0


@placements()
@pytest.mark.parametrize("gap, passes", [(0.23, False), (0.24, True)])
def test_metal3_beside_a_wide_line(tmp_path, placement, gap, passes):
    shapes = pair(METAL3, 0.5, 0.2, gap, 2.0) + background()
    result = check(tmp_path, shapes, **placement)
    assert result.returncode == (0 if passes else 1)
    assert violations(result.stdout)["M3.e"] == (0 if passes else 1)


@placements()
@pytest.mark.parametrize("gap, run, passes", [(4.9, 55.0, False), (5.0, 55.0, True), (4.9, 50.0, True)])
def test_topmetal2_beside_a_wide_line(tmp_path, placement, gap, run, passes):
    shapes = pair(TOPMETAL2, 6.0, 2.0, gap, run) + background()
    result = check(tmp_path, shapes, **placement)
    assert result.returncode == (0 if passes else 1)
    assert violations(result.stdout)["TM2.bR"] == (0 if passes else 1)


# Every metal and every spacing value

# Layers from the kit's layer map and values from its rule deck, typed here apart from the script
METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM2": (134, 0)}
KIT_RULES = [
    ("M1.e", "M1", 0.3, 1.0, 0.22),
    ("M1.f", "M1", 10.0, 10.0, 0.6),
    ("M2.e", "M2", 0.39, 1.0, 0.24),
    ("M2.f", "M2", 10.0, 10.0, 0.6),
    ("M3.e", "M3", 0.39, 1.0, 0.24),
    ("M3.f", "M3", 10.0, 10.0, 0.6),
    ("M4.e", "M4", 0.39, 1.0, 0.24),
    ("M4.f", "M4", 10.0, 10.0, 0.6),
    ("M5.e", "M5", 0.39, 1.0, 0.24),
    ("M5.f", "M5", 10.0, 10.0, 0.6),
    ("TM2.bR", "TM2", 5.0, 50.0, 5.0),
]


def rule_case(metal, width, run, gap):
    """A line just wider than the rule's width beside a neighbour over a run just longer than its run."""
    wide = width + 0.5
    narrow = wide if width >= 10.0 else 2.0 if metal == "TM2" else 0.2
    return pair(METALS[metal], wide, narrow, gap, run + 2.0) + background()


@pytest.mark.parametrize("rule, metal, width, run, space", KIT_RULES, ids=[rule[0] for rule in KIT_RULES])
@pytest.mark.parametrize("short", [0.01, 0.0], ids=["closer", "at-space"])
def test_every_rule_at_its_space(tmp_path, rule, metal, width, run, space, short):
    result = check(tmp_path, rule_case(metal, width, run, round(space - short, 3)))
    counts = violations(result.stdout)
    assert rule in counts, f"{rule} is not printed"
    assert counts[rule] == (1 if short else 0)
    assert sum(counts.values()) == counts[rule]
    assert result.returncode == (1 if short else 0)


def test_every_rule_is_printed(tmp_path):
    result = check(tmp_path, background())
    printed = set(violations(result.stdout)) | set(re.findall(r"^(\S+): no \S+ shapes", result.stdout, re.M))
    assert printed == {rule[0] for rule in KIT_RULES} | {"LU.b"}


# Inputs that must fail

def test_missing_file(tmp_path):
    result = run_rules(tmp_path / "absent.gds")
    assert result.returncode == 1
    assert "no GDS file" in result.stderr


@pytest.mark.parametrize("content", [b"", b"not a layout\n" * 20, b"\x00\x06\x00\x02\x00\x02\xff\xff"],
                         ids=["empty", "text", "truncated"])
def test_garbled_file(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    result = run_rules(path)
    assert result.returncode == 1
    assert "layout_rules:" in result.stderr


def test_missing_top_cell(tmp_path):
    path = write_gds(tmp_path / "case.gds", background())
    result = run_rules(path, top="nocell")
    assert result.returncode == 1
    assert "no cell nocell" in result.stderr


@pytest.mark.parametrize("shapes, missing", [
    ([((63, 0), 0, 0, 1, 1)], "no Activ"),
    (background(metal=False), "no metal"),
    (background(latchup=False), "no Activ"),
], ids=["other layer", "no metal", "no active"])
def test_cell_without_the_layers(tmp_path, shapes, missing):
    path = write_gds(tmp_path / "case.gds", shapes)
    result = run_rules(path)
    assert result.returncode == 1
    assert missing in result.stderr
