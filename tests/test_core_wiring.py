"""Core wiring tool tests"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

# Hold numpy's BLAS to one thread before gdstk loads it
os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"

import gdstk  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "core_wiring.py"
CASES = ROOT / "tests" / "cases" / "wiring"
sys.path.insert(0, str(ROOT / "tools"))

import core_wiring  # noqa: E402
from printed import figures  # noqa: E402

METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0)}
VIA = {"Via1": (19, 0), "Via2": (29, 0)}
SHEET_METAL2 = 0.088
VIA_CUT = 9.0


# Drawing

def rectangle(kind, left, bottom, right, top):
    return kind, gdstk.rectangle((left, bottom), (right, top))


def cuts(kind, left, bottom, columns, rows, pitch=0.41, size=0.19):
    """Via array from its lower left cut."""
    return [rectangle(kind, left + pitch * column, bottom + pitch * row,
                      left + pitch * column + size, bottom + pitch * row + size)
            for column in range(columns) for row in range(rows)]


def path(shapes, port, terminals, step=core_wiring.STEP):
    resistance, mesh = core_wiring.path_resistance(shapes, port, terminals, step)
    print(f"{len(terminals)} terminals, {mesh.nodes} nodes, {resistance:.6f} ohm")
    return resistance


# Known answers on small shapes

@pytest.mark.parametrize("step", [0.1, 0.2])
def test_straight_metal2_track(step):
    length, width, pad = 50.3, 0.8, 0.8
    track = rectangle("Metal2", 0, 0.013, length, 0.013 + width)
    port = rectangle("Metal2", 0, 0.013, pad, 0.013 + width)
    end = rectangle("Metal2", length - pad, 0.013, length, 0.013 + width)
    expected = SHEET_METAL2 * (length - 2 * pad) / width
    assert path([track], port, [end], step) == pytest.approx(expected, rel=1e-9)


def test_via_array():
    lower = rectangle("Metal1", 0, 0, 3, 3)
    upper = rectangle("Metal2", 0, 0, 3, 3)
    array = cuts("Via1", 0.2, 0.2, 6, 5)

    # Draw one cut twice, as overlapping cells do, which must still count once
    shapes = array + [array[0]]
    assert path(shapes, upper, [lower]) == pytest.approx(VIA_CUT / 30, rel=1e-9)


def test_two_tracks_in_parallel():
    length = 40.0
    narrow = rectangle("Metal2", 0, 0, length, 0.8)
    wide = rectangle("Metal2", 0, 3, length, 5)
    port = rectangle("Metal2", -1, 0, 0, 5)
    end = rectangle("Metal2", length, 0, length + 1, 5)
    expected = SHEET_METAL2 * length / (0.8 + 2.0)
    assert path([narrow, wide], port, [end]) == pytest.approx(expected, rel=1e-9)


def test_track_on_two_layers_joined_at_both_ends():
    length, width, pad = 100.0, 2.0, 0.4
    lower = rectangle("Metal2", 0, 0, length, width)
    upper = rectangle("Metal3", 0, 0, length, width)
    port = rectangle("Metal2", 0, 0, pad, width)
    end = rectangle("Metal2", length - pad, 0, length, width)

    # Put one column of four cuts in each end pad, centred across the track
    bottom = (width - (4 * 0.19 + 3 * 0.22)) / 2
    vias = cuts("Via2", 0.105, bottom, 1, 4) + cuts("Via2", length - 0.295, bottom, 1, 4)
    direct = SHEET_METAL2 * (length - 2 * pad) / width
    bridge = SHEET_METAL2 * (length - 0.4) / width + 2 * VIA_CUT / 4
    expected = 1 / (1 / direct + 1 / bridge)
    assert path([lower, upper] + vias, port, [end]) == pytest.approx(expected, rel=0.01)


def test_equal_injection_along_a_comb():
    width, pad = 0.8, 0.8
    segments = [10.0, 20.0, 5.0, 15.0]
    shapes, terminals, x = [], [], pad
    port = rectangle("Metal2", 0, 0, pad, width)
    for segment in segments:
        shapes.append(rectangle("Metal2", x, 0, x + segment, width))
        x += segment
        terminals.append(rectangle("Metal2", x, 0, x + pad, width))
        x += pad

    # Sum each segment's drop under the current of the terminals beyond it
    count = len(segments)
    voltages = np.cumsum([SHEET_METAL2 * segment / width * (count - index) / count
                          for index, segment in enumerate(segments)])
    expected = voltages.mean()
    print(f"expected {expected:.6f} ohm, parallel paths would give "
          f"{1 / np.sum(1 / (SHEET_METAL2 * np.cumsum(segments) / width)):.6f} ohm")
    assert path(shapes, port, terminals) == pytest.approx(expected, rel=1e-9)


def test_comb_with_teeth():
    width, pitch, tooth = 0.8, 20.0, 10.0
    spine = rectangle("Metal2", 0, 0, 4 * pitch + width / 2, width)
    port = rectangle("Metal2", -width, 0, 0, width)
    teeth, ends = [], []
    for index in range(1, 5):
        x = index * pitch
        teeth.append(rectangle("Metal2", x - width / 2, width, x + width / 2, width + tooth))
        ends.append(rectangle("Metal2", x - width / 2, width + tooth, x + width / 2, width + tooth + width))

    # Count the spine from the port to each tooth's centre line, and each tooth from the spine's edge
    drops = [SHEET_METAL2 * pitch / width * (4 - index) / 4 for index in range(4)]
    expected = np.mean(np.cumsum(drops)) + SHEET_METAL2 * tooth / width / 4
    assert path([spine] + teeth, port, ends) == pytest.approx(expected, rel=0.02)


def test_bend_converges():
    shapes = [rectangle("Metal2", 0, 0, 10, 0.8), rectangle("Metal2", 9.2, 0, 10, 10)]
    port = rectangle("Metal2", -0.8, 0, 0, 0.8)
    end = rectangle("Metal2", 9.2, 10, 10, 10.8)
    coarse = path(shapes, port, [end], step=0.1)
    fine = path(shapes, port, [end], step=0.025)
    assert coarse == pytest.approx(fine, rel=0.01)

    # Expect about 0.56 squares for the corner square
    corner = fine / SHEET_METAL2 - (10 - 0.8) / 0.8 * 2
    print(f"corner square counts {corner:.3f} squares")
    assert 0.5 < corner < 0.65


def test_differential_between_two_groups():
    # Two emitters at each end of a track, 1 A in at one end and out at the other
    track = rectangle("Metal2", 0, 0, 30, 0.8)
    positive = [rectangle("Metal2", 0, 0, 0.8, 0.8), rectangle("Metal2", 1.6, 0, 2.4, 0.8)]
    negative = [rectangle("Metal2", 27.6, 0, 28.4, 0.8), rectangle("Metal2", 29.2, 0, 30, 0.8)]
    resistance, _ = core_wiring.differential_resistance([track], positive, negative)

    # Average the drops, each group splitting its current on the short pieces
    middle = SHEET_METAL2 * (27.6 - 2.4) / 0.8
    piece = SHEET_METAL2 * 0.8 / 0.8
    expected = middle + piece / 4 + piece / 4
    assert resistance == pytest.approx(expected, rel=1e-9)


def line_of_pads(lengths, width=0.8, pad=0.8):
    """Metal2 segments of the given lengths between square pads, the first pad at the left end."""
    segments, pads, x = [], [rectangle("Metal2", 0, 0, pad, width)], pad
    for length in lengths:
        segments.append(rectangle("Metal2", x, 0, x + length, width))
        x += length
        pads.append(rectangle("Metal2", x, 0, x + pad, width))
        x += pad
    return segments, pads


def test_three_group_comb():
    # Draw port, collector, diode, collector, diode, base and base pads along one track
    lengths = [10.0, 20.0, 5.0, 15.0, 8.0, 12.0]
    segments, pads = line_of_pads(lengths)
    port, hub = pads[0], [pads[1], pads[3]]
    groups = {"diodes": [pads[2], pads[4]], "bases": [pads[5], pads[6]]}
    figures, mesh = core_wiring.star_resistances(segments, port, hub, groups)
    print(f"{mesh.nodes} nodes, {figures}")

    # Follow each half ampere along the line by hand
    r1, r2, r3, r4, r5, r6 = (SHEET_METAL2 * length / 0.8 for length in lengths)
    assert figures["diodes"] == pytest.approx(r2 / 4 + r4 / 4, rel=1e-9)
    assert figures["bases"] == pytest.approx(r2 / 4 + r3 / 4 + r4 + r5 + r6 / 4, rel=1e-9)
    assert figures["port"] == pytest.approx(r1 + r2 / 4 + r3 / 4, rel=1e-9)


def test_comb_without_bases():
    lengths = [10.0, 20.0, 5.0, 15.0]
    segments, pads = line_of_pads(lengths)
    figures, _ = core_wiring.star_resistances(segments, pads[0], [pads[1], pads[3]], {"diodes": [pads[2], pads[4]]})
    print(figures)
    r1, r2, r3, r4 = (SHEET_METAL2 * length / 0.8 for length in lengths)
    assert set(figures) == {"diodes", "port"}
    assert figures["diodes"] == pytest.approx(r2 / 4 + r4 / 4, rel=1e-9)
    assert figures["port"] == pytest.approx(r1 + r2 / 4 + r3 / 4, rel=1e-9)


# Small drawn core with the kit's units

def kit_unit(library):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, and the kit's npn13G2 cell is needed"
    kit = gdstk.read_gds(str(Path(root) / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
    unit = next(cell for cell in kit.cells if cell.name == "npn13G2")
    for cell in [unit, *unit.dependencies(True)]:
        library.add(cell)
    return unit


def box(cell, kind, left, bottom, right, top):
    layer, datatype = {**METAL, **VIA}[kind]
    cell.add(gdstk.rectangle((left, bottom), (right, top), layer=layer, datatype=datatype))


def via_array(cell, kind, x, y, count=2):
    """Square via array centred on x and y."""
    span = count * 0.19 + (count - 1) * 0.22
    for column in range(count):
        for row in range(count):
            left = x - span / 2 + 0.41 * column
            bottom = y - span / 2 + 0.41 * row
            box(cell, kind, left, bottom, left + 0.19, bottom + 0.19)


def unit_row(cell, unit, y, sides, base_track, collector_track=None):
    """Units at the given x places with their bases down to a Metal2 track, emitters on one strip.

    With a collector track, each collector goes up to a Metal2 track of its own side.
    """
    for x in sides:
        cell.add(gdstk.Reference(unit, (x, y)))
        box(cell, "Metal1", x - 0.4, y + base_track - 0.4, x + 0.4, y - 1.1)
        via_array(cell, "Via1", x, y + base_track)
        if collector_track:
            box(cell, "Metal1", x - 0.4, y + 1.1, x + 0.4, y + collector_track + 0.4)
            via_array(cell, "Via1", x, y + collector_track)
    box(cell, "Metal2", min(sides) - 0.925, y - 0.4, max(sides) + 0.925, y + 0.4)


PORTS = {"inp": ((-17, -3), METAL["Metal2"]), "inn": ((17, -3), METAL["Metal2"]),
         "an": ((-16, 27), METAL["Metal3"]), "ap": ((16, 27), METAL["Metal3"]),
         "outp": ((-14, 23), METAL["Metal2"]), "outn": ((14, 23), METAL["Metal2"])}


def draw_core(path, labels=tuple(PORTS), extra=None, detach=None, turned=False):
    """Core of two S1 and two S2 units a side, one dummy unit a side and one diode unit on each load net.

    The left half carries inp, an and outp, the right half its mirror image.
    """
    library = gdstk.Library()
    cell = library.new_cell("gain_core")
    unit = kit_unit(library)
    left, right = [-12.0, -4.0], [4.0, 12.0]
    if extra == "inp":
        left = [-20.0] + left

    # S1 on two base tracks, left to inp and right to inn
    unit_row(cell, unit, 0, left + right, -3, 3)
    for net, places, pad in (("inp", left, -18), ("inn", right, 16)):
        ends = places if detach == net else places + [pad + 1]
        box(cell, "Metal2", min(ends) - 0.4, -3.4, max(ends) + 0.4, -2.6)
        box(cell, "Metal2", pad, -4, pad + 2, -2)
    if detach == "short":
        box(cell, "Metal2", -4, -3.4, 4, -2.6)

    # S2 and the dummy
    unit_row(cell, unit, 20, [-12, -4, 4, 12], -3, 3)
    unit_row(cell, unit, 40, [-4, 4], -3)

    # Join the S1 collectors, a diode's emitter and the S2 and dummy bases by a Metal3 spine each
    for net, collectors, bases, spine in (("an", left, [-12, -4], -16), ("ap", right, [4, 12], 16)):
        diode = bases[0] if spine < 0 else bases[-1]
        cell.add(gdstk.Reference(unit, (diode, 10)))
        dummy = bases[-1] if spine < 0 else bases[0]
        for y, xs in ((3, collectors), (10, [diode]), (17, bases), (37, [dummy])):
            box(cell, "Metal2", min(xs + [spine]) - 0.4, y - 0.4, max(xs + [spine]) + 0.4, y + 0.4)
            via_array(cell, "Via2", spine, y)
        box(cell, "Metal3", spine - 0.4, 2.6, spine + 0.4, 37.4)
        box(cell, "Metal3", spine - 1, 26, spine + 1, 28)

    # Join the S2 collectors to a diode's emitter and a port pad on each side
    for net, collectors, diode, pad in (("outp", [-12, -4], -8, -15), ("outn", [4, 12], 8, 13)):
        cell.add(gdstk.Reference(unit, (diode, 30)))
        box(cell, "Metal2", min(collectors + [pad + 2]) - 0.4, 22.6, max(collectors + [pad]) + 0.4, 23.4)
        box(cell, "Metal2", pad, 22, pad + 2, 24)
        box(cell, "Metal2", diode - 0.4, 23, diode + 0.4, 30)

    # Label the ports on their pads
    for net in labels:
        origin, (layer, _) = PORTS[net]
        cell.add(gdstk.Label(net, origin, layer=layer, texttype=25))

    # Turn the whole core, units and all, to check the placement of the unit terminals
    if turned:
        outer = library.new_cell("outer")
        outer.add(gdstk.Reference(cell, (100, 50), rotation=np.pi / 2, x_reflection=True))
        cell.name, outer.name = "inner", "gain_core"
    library.write_gds(str(path))
    return path


def run(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    return result


@pytest.fixture
def core(tmp_path):
    return draw_core(tmp_path / "core.gds")


@pytest.fixture(scope="module")
def small_report(tmp_path_factory):
    """Report on the small core, run once for the tests that read it."""
    return run("report", draw_core(tmp_path_factory.mktemp("small") / "core.gds"), CASES / "small_core.spice")


LOAD_FIGURES = ["load_wiring_ap_diodes_ohm", "load_wiring_ap_bases_ohm", "load_wiring_ap_port_ohm",
                "load_wiring_outp_diodes_ohm", "load_wiring_outp_port_ohm"]


def test_report_on_the_small_core(small_report):
    result = small_report
    assert result.returncode == 0
    values = figures(result.stdout)
    assert "2 unit bases reached" in result.stdout
    assert "emitter groups of 2, 1 units" in result.stdout
    assert "2 collectors, 1 diodes, 3 bases" in result.stdout
    assert "2 collectors, 1 diodes, 0 bases" in result.stdout

    # Expect mirror images on the two sides
    for first, second in (("inp", "inn"), ("ap", "an"), ("outp", "outn")):
        for name, value in values.items():
            if f"_{first}_" in name and "wiring" in name:
                assert value == pytest.approx(values[name.replace(f"_{first}_", f"_{second}_")], rel=1e-6), name
    for name in ["input_wiring_inp_ohm", "emitter_wiring_s1_ohm", "emitter_wiring_s2_ohm"] + LOAD_FIGURES:
        assert 0 < values[name] < 10, name
    assert "load_wiring_outp_bases_ohm" not in values

    # Sum every C line on each net, ground included
    assert values["capacitance_inp_ff"] == pytest.approx(11.0)
    assert values["capacitance_inn_ff"] == pytest.approx(11.5)
    assert values["capacitance_mismatch_inp_inn_pct"] == pytest.approx(100 * 0.5 / 11.5, rel=1e-3)
    assert values["capacitance_mismatch_outp_outn_pct"] == pytest.approx(20.0, rel=1e-3)
    assert values["capacitance_mismatch_largest_pct"] == pytest.approx(20.0, rel=1e-3)


def test_load_figures_of_the_small_core(small_report):
    values = figures(small_report.stdout)

    # Add up the outp net from its two collectors to its diode's emitter
    stubs = 0.110 * (3 - 1.25) / 0.8 / 2
    collector_vias = VIA_CUT / 4 / 2
    track = SHEET_METAL2 * (4 - 0.8) / 0.8 / 2
    riser = SHEET_METAL2 * (30 - 0.785 - 23.4) / 0.8
    diode_vias = VIA_CUT / 8
    expected = stubs + collector_vias + track + riser + diode_vias
    print(f"outp diodes {values['load_wiring_outp_diodes_ohm']:.4f} ohm, by hand {expected:.4f} ohm")
    assert values["load_wiring_outp_diodes_ohm"] == pytest.approx(expected, rel=0.1)


def test_turned_core_gives_the_same_figures(tmp_path, small_report):
    plain = figures(small_report.stdout)
    turned = run("report", draw_core(tmp_path / "turned.gds", turned=True), CASES / "small_core.spice")
    assert turned.returncode == 0
    for name, value in figures(turned.stdout).items():
        assert value == pytest.approx(plain[name], rel=1e-6), name
    assert set(plain) >= set(LOAD_FIGURES)


def small_figures():
    """Made-up figures of the small core, all different so that a swapped resistor shows."""
    values = {"input_wiring_inp_ohm": 1.5, "input_wiring_inn_ohm": 1.6, "emitter_wiring_s1_ohm": 0.2,
              "emitter_wiring_s2_ohm": 0.4}
    for index, net in enumerate(core_wiring.LOAD_NETS):
        values[f"load_wiring_{net}_diodes_ohm"] = 5.0 + index
        if net in ("ap", "an"):
            values[f"load_wiring_{net}_bases_ohm"] = 30.0 + index
        values[f"load_wiring_{net}_port_ohm"] = 20.0 + index
    counts = {"s1": 2, "s2": 2}
    for net, bases in (("ap", 3), ("an", 3), ("outp", 0), ("outn", 0)):
        counts |= {("collector", net): 2, ("emitter", net): 1, ("base", net): bases}
    return values, counts


def test_rewrite_composes_every_move(tmp_path):
    out = tmp_path / "core.spice"
    values, counts = small_figures()
    core_wiring.rewrite(CASES / "small_core.spice", out, values, counts, "small.gds")
    lines = out.read_text().splitlines()
    print("\n".join(lines))

    # Check S1, S2, the dummy, the diodes and what stays
    for line in ["X1 an_collectors inp_bases e1_p gnd npn13g2 nx=1 selft=0",
                 "X4 ap_collectors inn_bases e1_n gnd npn13g2 nx=1 selft=0",
                 "X5 outn_collectors ap_bases e2_p gnd npn13g2 nx=1 selft=0",
                 "X8 outp_collectors an_bases e2_n gnd npn13g2 nx=1 selft=0",
                 "X9 dcp ap_bases e3 gnd npn13g2 nx=1 selft=0",
                 "X10 dcn an_bases e3 gnd npn13g2 nx=1 selft=0",
                 "X12 vcc vcc ap_diodes gnd npn13g2 nx=1 selft=0",
                 "X13 vcc vcc an_diodes gnd npn13g2 nx=1 selft=0",
                 "X14 vcc vcc outp_diodes gnd npn13g2 nx=1 selft=0",
                 "X15 vcc vcc outn_diodes gnd npn13g2 nx=1 selft=0",
                 "X16 vcc sbp dcp gnd npn13g2 nx=1 selft=0",
                 "X17 ap vbpf vcc vcc sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=3u pre_layout=0",
                 "X18 gnd vclamp outn vcc sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0",
                 "Cw3 ap gnd 20f", "Cw6 outn gnd 8f"]:
        assert lines.count(line) == 1, line

    # Check the resistors, in the subcircuit and one a node
    resistors = [line for line in lines if line.startswith("Rwiring_")]
    assert resistors[6:] == [
        "Rwiring_ap_diodes ap_collectors ap_diodes 5 tc1=0.0035",
        "Rwiring_ap_bases ap_collectors ap_bases 30 tc1=0.0035",
        "Rwiring_ap_port ap_collectors ap 20 tc1=0.0035",
        "Rwiring_an_diodes an_collectors an_diodes 6 tc1=0.0035",
        "Rwiring_an_bases an_collectors an_bases 31 tc1=0.0035",
        "Rwiring_an_port an_collectors an 21 tc1=0.0035",
        "Rwiring_outp_diodes outp_collectors outp_diodes 7 tc1=0.0035",
        "Rwiring_outp_port outp_collectors outp 22 tc1=0.0035",
        "Rwiring_outn_diodes outn_collectors outn_diodes 8 tc1=0.0035",
        "Rwiring_outn_port outn_collectors outn 23 tc1=0.0035",
    ]
    assert lines.index(resistors[-1]) == lines.index(".ends gain_core") - 1

    # Check the header
    assert lines[1].startswith("* Wiring resistors generated by tools/core_wiring.py from the drawn GDS small.gds")
    assert ("* Load net ap from its 2 collectors at ap_collectors, 5.0000 ohm to its 1 diodes, "
            "30.0000 ohm to its 3 bases, 20.0000 ohm to the port") in lines
    assert ("* Load net outp from its 2 collectors at outp_collectors, 7.0000 ohm to its 1 diodes, "
            "22.0000 ohm to the port") in lines


@pytest.mark.parametrize("change, words", [
    (("X12 vcc vcc ap", "X12 vcc vcc vcc"), "has 0 npn13G2 units with the emitter on ap, the GDS 1"),
    (("X16 vcc sbp dcp", "X16 vcc outp dcp"), "has 1 npn13G2 units with the base on outp, the GDS 0"),
    (("X7 outp an e2", "X7 outn an e2"), "has 1 npn13G2 units with the collector on outp, the GDS 2"),
])
def test_rewrite_refuses_other_unit_counts(tmp_path, change, words):
    netlist = tmp_path / "core.spice"
    netlist.write_text((CASES / "small_core.spice").read_text().replace(*change))
    values, counts = small_figures()
    with pytest.raises(core_wiring.WiringError, match=words):
        core_wiring.rewrite(netlist, tmp_path / "out.spice", values, counts, "small.gds")
    assert not (tmp_path / "out.spice").exists()


def test_rewrite_of_the_netlist(tmp_path, core):
    netlist = tmp_path / "core.spice"
    netlist.write_text((CASES / "small_core.spice").read_text())
    result = run("rewrite", core, netlist)
    assert result.returncode == 0
    assert "with 16 wiring resistors, 14 units moved" in result.stdout
    values = figures(result.stdout)
    lines = netlist.read_text().splitlines()
    assert lines[1].startswith("* Wiring resistors generated by tools/core_wiring.py from the drawn GDS")

    # Check the moved units and the resistors
    assert lines.count("X1 an_collectors inp_bases e1_p gnd npn13g2 nx=1 selft=0") == 1
    assert lines.count("X3 ap_collectors inn_bases e1_n gnd npn13g2 nx=1 selft=0") == 1
    assert lines.count("X5 outn_collectors ap_bases e2_p gnd npn13g2 nx=1 selft=0") == 1
    assert lines.count("X8 outp_collectors an_bases e2_n gnd npn13g2 nx=1 selft=0") == 1
    assert lines.count("X9 dcp ap_bases e3 gnd npn13g2 nx=1 selft=0") == 1
    assert lines.count("X14 vcc vcc outp_diodes gnd npn13g2 nx=1 selft=0") == 1
    resistors = {line.split()[0]: line.split() for line in lines if line.startswith("Rwiring")}
    assert resistors["Rwiring_inp"][1:3] == ["inp", "inp_bases"]
    assert float(resistors["Rwiring_inp"][3]) == pytest.approx(values["input_wiring_inp_ohm"], rel=1e-4)
    assert float(resistors["Rwiring_e1_p"][3]) == pytest.approx(values["emitter_wiring_s1_ohm"] / 2, rel=1e-4)
    assert float(resistors["Rwiring_e2_n"][3]) == pytest.approx(values["emitter_wiring_s2_ohm"] / 2, rel=1e-4)
    for net in core_wiring.LOAD_NETS:
        for name in ("diodes", "bases", "port"):
            key = f"load_wiring_{net}_{name}_ohm"
            if key in values:
                assert float(resistors[f"Rwiring_{net}_{name}"][3]) == pytest.approx(values[key], rel=1e-4)
    assert "Rwiring_outn_bases" not in resistors
    assert resistors["Rwiring_e2_n"][4] == "tc1=0.0035"
    assert resistors["Rwiring_outn_port"][4] == "tc1=0.0035"
    assert lines.index(" ".join(resistors["Rwiring_outn_port"])) < lines.index(".ends gain_core")

    # Refuse a second pass over the same netlist
    again = run("rewrite", core, netlist)
    assert again.returncode == 1
    assert "already holds wiring nodes" in again.stderr


# Cases the tool must refuse

def refused(result, words):
    assert result.returncode != 0
    assert words in result.stderr


def test_missing_gds(tmp_path):
    refused(run("report", tmp_path / "absent.gds", CASES / "small_core.spice"), "no GDS file")


def test_garbled_gds(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(np.random.default_rng(7).integers(0, 256, 24, dtype=np.uint8).tobytes())
    refused(run("report", garbled, CASES / "small_core.spice"), "is not a GDS file")


def test_truncated_gds(tmp_path, core):
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(core.read_bytes()[:200])
    result = run("report", truncated, CASES / "small_core.spice")
    assert result.returncode != 0
    assert "core_wiring:" in result.stderr


@pytest.mark.parametrize("net", ["inn", "ap", "outp"])
def test_port_label_absent(tmp_path, net):
    gds = draw_core(tmp_path / "core.gds", labels=[label for label in PORTS if label != net])
    refused(run("report", gds, CASES / "small_core.spice"), f"port {net} has no label")


def test_no_unit_reached(tmp_path):
    gds = draw_core(tmp_path / "core.gds", detach="inp")
    refused(run("report", gds, CASES / "small_core.spice"), "port inp reaches no npn13G2 base")


def test_unequal_sides(tmp_path):
    gds = draw_core(tmp_path / "core.gds", extra="inp")
    refused(run("report", gds, CASES / "small_core.spice"), "S1 has 3 units on one side and 2 on the other")


def test_shorted_inputs(tmp_path):
    gds = draw_core(tmp_path / "core.gds", detach="short")
    refused(run("report", gds, CASES / "small_core.spice"), "ports inp and inn are joined")


def test_unparsed_netlist_line(core):
    refused(run("report", core, CASES / "unparsed_line.spice"), "line 5: cannot parse")


def test_netlist_of_another_layout(tmp_path, core):
    netlist = tmp_path / "core.spice"
    text = (CASES / "small_core.spice").read_text()
    netlist.write_text(text.replace("X2 an inp e1", "X2 an inp e3"))
    refused(run("rewrite", core, netlist), "has 1 npn13G2 units with base inp and emitter e1, the GDS 2")


def test_missing_pair_net(tmp_path, core):
    netlist = tmp_path / "core.spice"
    lines = (CASES / "small_core.spice").read_text().splitlines()
    netlist.write_text("\n".join(line for line in lines if " rn " not in line) + "\n")
    refused(run("report", core, netlist), "no capacitance on rn")
