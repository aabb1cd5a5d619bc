"""Layout PNG rendering"""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SIZE_LIMIT = 300_000
WIDTHS = (2400, 1800, 1200, 900, 600)


def render(gds, top, png, properties):
    """Draw the top cell with the kit's layer colours, as wide as fits under the size limit."""
    import pya

    view = pya.LayoutView()
    view.set_config("drawing-workers", "1")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    if not layout.has_cell(top):
        raise RuntimeError(f"{gds} has no cell {top}")
    view.cellview(index).cell_name = top
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # Match the image to the cell's aspect ratio
    box = layout.cell(top).dbbox()
    if box.empty():
        raise RuntimeError(f"cell {top} is empty")
    for width in WIDTHS:
        height = max(1, round(width * box.height() / box.width()))
        view.save_image_with_options(png, width, height, 0, 1, 0, pya.DBox(), False)
        size = os.path.getsize(png)
        print(f"rendered {width} x {height} pixels, {size} bytes")
        if size < SIZE_LIMIT:
            return
    raise RuntimeError(f"no width gives a PNG under {SIZE_LIMIT} bytes")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("top", help="top cell")
    parser.add_argument("png", help="PNG to write")
    args = parser.parse_args(argv)

    klayout = shutil.which("klayout")
    properties = Path(os.environ.get("PDK_ROOT", "")) / LAYER_PROPERTIES
    problems = []
    if not Path(args.gds).is_file():
        problems.append(f"no GDS file at {args.gds}")
    if klayout is None:
        problems.append("klayout is not on the PATH")
    if not properties.is_file():
        problems.append(f"no layer properties at {properties}")
    for problem in problems:
        print(f"layout_png: {problem}", file=sys.stderr)
    if problems:
        return 1

    # Remove the old PNG so a failed run leaves none behind
    png = Path(args.png)
    png.parent.mkdir(parents=True, exist_ok=True)
    png.unlink(missing_ok=True)

    print(f"rendering {args.gds}, cell {args.top}, to {png}")
    command = [klayout, "-zz", "-r", str(Path(__file__).resolve()),
               "-rd", f"render_gds={Path(args.gds).resolve()}", "-rd", f"render_top={args.top}",
               "-rd", f"render_png={png.resolve()}", "-rd", f"render_properties={properties}"]
    result = subprocess.run(command)
    if result.returncode != 0 or not png.is_file():
        print(f"layout_png: klayout failed with code {result.returncode}", file=sys.stderr)
        png.unlink(missing_ok=True)
        return 1
    with png.open("rb") as stream:
        signature = stream.read(8)
    size = png.stat().st_size
    if signature != b"\x89PNG\r\n\x1a\n" or size >= SIZE_LIMIT:
        print(f"layout_png: {png} is not a PNG under {SIZE_LIMIT} bytes", file=sys.stderr)
        png.unlink(missing_ok=True)
        return 1
    print(f"wrote {png}, {size} bytes")
    return 0


# KLayout runs this file with the render_ variables set, and Python runs main
if "render_png" in globals():
    render(render_gds, render_top, render_png, render_properties)  # noqa: F821
elif __name__ == "__main__":
    sys.exit(main())
