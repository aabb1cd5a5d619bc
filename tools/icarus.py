"""Icarus build and run"""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import kit_cells  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


class IcarusError(Exception):
    pass


def output_folder(name):
    """Work in $SIGNOFF_DIR under signoff, else in build/NAME"""
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    folder = Path(signoff_dir).resolve() if signoff_dir else ROOT / "build" / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def build(sources, image):
    missing = [str(path) for path in sources if not Path(path).is_file()]
    if missing:
        raise IcarusError(f"missing sources: {', '.join(missing)}")
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image)]
    command += [str(path) for path in sources]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise IcarusError("iverilog is not installed")
    if result.returncode != 0:
        raise IcarusError(f"iverilog stopped with exit code {result.returncode}:\n{result.stderr}")
    if result.stderr.strip():
        print(result.stderr.rstrip(), flush=True)


def run(image, log_path, prefix):
    """Run a compiled bench, echo its lines as they come, and return its transcript"""
    try:
        process = subprocess.Popen(["vvp", "-n", str(image)], stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise IcarusError("vvp is not installed")
    lines = []
    with open(log_path, "w") as log:
        for line in process.stdout:
            log.write(line)
            lines.append(line)
            print(f"{prefix}: {line.rstrip()}", flush=True)
    status = process.wait()
    if status != 0:
        raise IcarusError(f"vvp stopped with exit code {status}, see {log_path}")
    return "".join(lines)


def main(name, sources, read_figure, cells=()):
    """Build and run one bench, then print the figure that read_figure takes from it

    cells names the kit cells that the sources instantiate, whose models are
    copied from the kit into the bench's folder and built with it.
    """
    folder = output_folder(name)
    image = folder / f"{name}.vvp"
    try:
        sources = list(sources)
        if cells:
            cell_file = folder / "kit_cells.v"
            print(f"{name}: copying the kit's models of {', '.join(cells)}", flush=True)
            kit_cells.write(cells, cell_file)
            sources.append(cell_file)
        print(f"{name}: building in {folder}", flush=True)
        build(sources, image)
        print(f"{name}: running", flush=True)
        transcript = run(image, folder / f"{name}.log", name)
        figure, value = read_figure(transcript)
    except (IcarusError, kit_cells.KitError, ValueError) as error:
        print(f"{name}: {error}", flush=True)
        sys.exit(1)
    print(f"{figure} = {value}")
