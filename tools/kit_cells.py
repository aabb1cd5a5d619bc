#!/usr/bin/env python3
"""Kit cells of the controller for Icarus"""

import argparse
import os
import re
import sys
from pathlib import Path

# Cells that rtl/cal_ctrl.sv instantiates
CAL_CTRL_CELLS = ("sg13g2_inv_1", "sg13g2_lgcp_1")

VERILOG = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "verilog"
CELL_LIBRARY = "sg13g2_stdcell.v"
PRIMITIVES = "sg13g2_udp.v"

CELL_START = re.compile(r"^`timescale.*$", re.MULTILINE)
CELL_END = "`endcelldefine"


class KitError(Exception):
    pass


def kit_folder():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    folder = Path(pdk_root) / VERILOG
    for name in (CELL_LIBRARY, PRIMITIVES):
        if not (folder / name).is_file():
            raise KitError(f"the kit holds no {folder / name}")
    return folder


def licence(text):
    """Return the comment block that opens a kit file"""
    lines = []
    for line in text.splitlines():
        if not line.startswith("//"):
            break
        lines.append(line)
    return "\n".join(lines)


def cell_model(library, name):
    """Cut one cell's model from its timescale line to its endcelldefine"""
    declaration = re.compile(rf"^module {re.escape(name)}\s*\(", re.MULTILINE)
    starts = [match.start() for match in CELL_START.finditer(library)]
    found = []
    for index, start in enumerate(starts):
        stop = starts[index + 1] if index + 1 < len(starts) else len(library)
        block = library[start:stop]
        if declaration.search(block):
            found.append(block)
    if len(found) != 1:
        raise KitError(f"the kit's cell library holds {len(found)} models of {name}, expected 1")
    end = found[0].find(CELL_END)
    if end < 0:
        raise KitError(f"the model of {name} has no {CELL_END}")
    return found[0][:end + len(CELL_END)]


def write(cells, out):
    """Write the kit's primitives and the models of the given cells into one file"""
    folder = kit_folder()
    library = (folder / CELL_LIBRARY).read_text()
    primitives = (folder / PRIMITIVES).read_text()
    parts = [
        "// IHP SG13G2 cells of cal_ctrl",
        "",
        "// Copied from the kit's Verilog models, so that Icarus reads only these",
        "// cells and none of the library's unsupported timing paths.",
        "",
        licence(library),
        "",
    ]
    parts += [cell_model(library, name) + "\n" for name in cells]
    parts.append(primitives)
    Path(out).write_text("\n".join(parts))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="Verilog file to write")
    arguments = parser.parse_args()
    print(f"kit_cells: copying {', '.join(CAL_CTRL_CELLS)} from the kit into {arguments.out}", flush=True)
    try:
        write(CAL_CTRL_CELLS, arguments.out)
    except KitError as error:
        print(f"kit_cells: {error}", flush=True)
        sys.exit(1)


if __name__ == "__main__":
    main()
