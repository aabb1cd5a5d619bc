"""npn13G2 unit table"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
TEMPERATURES = (-20, 27, 105)
CURRENTS_UA = (5, 10, 20, 40, 62.5, 100, 200, 400, 700, 1000, 1400, 2000)
OPERATING_UA = 62.5
ASSUMED_VBE = {-20: 0.82, 27: 0.77, 105: 0.68}
VCE = 0.85
SWEEP = (0.40, 1.10, 0.002)
AC_SWEEP = "dec 20 1e5 2e12"
NOISE_FREQUENCY = 1e5
FT_LEVEL = 10.0
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
DEVICE = "q.xq.qnpn13g2"
BASE_RESISTORS = ("rb", "rbi")
EMITTER_RESISTORS = ("re",)
NGSPICE_MINUTES = 2


class TableError(Exception):
    pass


# Extraction

def vbe_at_currents(vbe, collector, targets):
    """Interpolate VBE at the target collector currents, monotone in log current."""
    vbe = np.asarray(vbe, dtype=float)
    collector = np.asarray(collector, dtype=float)
    keep = collector > 0
    vbe, collector = vbe[keep], collector[keep]
    if len(vbe) < 4 or np.any(np.diff(collector) <= 0):
        raise TableError("collector current does not rise steadily with VBE")
    targets = np.asarray(targets, dtype=float)
    if targets.min() < collector[0] or targets.max() > collector[-1]:
        raise TableError(f"sweep covers {collector[0]:.3g} A to {collector[-1]:.3g} A only")
    return PchipInterpolator(np.log(collector), vbe)(np.log(targets))


def transit_frequency(frequency, h21, level=FT_LEVEL):
    """fT as f |h21| where |h21| falls through level, checked to lie on the -20 dB/decade slope."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(h21))
    if magnitude[0] < 3 * level:
        raise TableError(f"low-frequency |h21| of {magnitude[0]:.3g} is too small for fT")
    below = np.nonzero(magnitude < level)[0]
    if len(below) == 0:
        raise TableError(f"|h21| never falls below {level:g}")
    index = below[0]

    # Interpolate the crossing in log-log
    log_f = np.log(frequency[index - 1:index + 1])
    log_h = np.log(magnitude[index - 1:index + 1])
    crossing = math.exp(np.interp(math.log(level), log_h[::-1], log_f[::-1]))

    # Check the slope over half a decade each side
    around = (frequency > crossing / 3.2) & (frequency < crossing * 3.2)
    slope = np.polyfit(np.log10(frequency[around]), np.log10(magnitude[around]), 1)[0]
    if not -1.15 < slope < -0.85:
        raise TableError(f"|h21| falls {20 * slope:.1f} dB/decade near fT, not -20")
    return crossing * level


def noise_resistance(contributions, transconductance, temperature_c):
    """Resistance whose thermal noise at the base equals the given collector noise densities."""
    density = math.sqrt(sum(value ** 2 for value in contributions))
    return (density / transconductance) ** 2 / (4 * BOLTZMANN * (temperature_c + KELVIN))


def interpolate_at(currents, values, target):
    """Interpolate a column of the table at one collector current, in log current."""
    return float(PchipInterpolator(np.log(currents), values)(math.log(target)))


# Decks

def deck_header(title, temperature):
    return (f"* {title}\n"
            f".lib cornerHBT.lib hbt_typ\n"
            f".temp {temperature}\n"
            f"vc c 0 {VCE}\n"
            f"vb b 0 0.75 ac 1\n"
            f"xq c b 0 0 npn13G2\n")


def sweep_deck(temperature):
    start, stop, step = SWEEP
    return (deck_header(f"npn13G2 unit VBE sweep at {temperature} C", temperature)
            + ".control\n"
            + "set num_threads=1\n"
            + f"dc vb {start} {stop} {step}\n"
            + "wrdata sweep.txt vc#branch vb#branch\n"
            + ".endc\n.end\n")


def point_deck(temperature, vbe_values):
    lines = [deck_header(f"npn13G2 unit points at {temperature} C", temperature)]

    # Sense the collector current as a voltage because .noise needs a voltage output
    lines.append("hsense sense 0 vc 1\n")
    lines.append(".control\nset num_threads=1\n")
    noise_names = " ".join(f"$&onoise_{DEVICE}_{name}" for name in BASE_RESISTORS + EMITTER_RESISTORS)

    # Destroy the plots after each point so that its noise plot is the current one at the next
    for index, vbe in enumerate(vbe_values):
        lines.append(
            f"alter vb dc={vbe:.6f}\n"
            f"op\n"
            f'echo "point {index} op $&vc#branch $&vb#branch"\n'
            f"ac {AC_SWEEP}\n"
            f"wrdata ac_{index}.txt vc#branch vb#branch\n"
            f"noise v(sense) vb lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g} 1\n"
            f'echo "point {index} noise $&onoise_spectrum $&inoise_spectrum {noise_names}"\n'
            f"destroy all\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


# Simulation

def kit_folder(kit):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set")
    folder = Path(root) / kit / "libs.tech" / "ngspice"
    if not (folder / ".spiceinit").is_file() or not (folder / "models" / "cornerHBT.lib").is_file():
        raise TableError(f"kit {kit} has no ngspice models under {root}")
    return folder


def run_ngspice(folder, deck_name, kit, ngspice):
    environment = dict(os.environ, PDK=kit)
    try:
        result = subprocess.run([ngspice, "-b", deck_name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=NGSPICE_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise TableError(f"{deck_name} ran longer than {NGSPICE_MINUTES} minutes")
    log = result.stdout + result.stderr
    (folder / f"{Path(deck_name).stem}.log").write_text(log)

    # Treat any error line as a failure since ngspice exits 0 after errors in .control
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {result.returncode}"
        raise TableError(f"{deck_name} failed in {folder}: {detail}")
    return log


def parse_points(log, count):
    """Collect the op and noise figures echoed for each point."""
    points = {}
    for line in log.splitlines():
        match = re.match(r"point (\d+) (op|noise)\s+(.*)$", line.strip())
        if not match:
            continue
        index, kind, text = int(match[1]), match[2], match[3]
        try:
            values = [float(field) for field in text.split()]
        except ValueError:
            raise TableError(f"point {index}: unreadable {kind} line {text!r}")
        expected = 2 if kind == "op" else 2 + len(BASE_RESISTORS) + len(EMITTER_RESISTORS)
        if len(values) != expected:
            raise TableError(f"point {index}: {len(values)} {kind} figures, expected {expected}")
        points.setdefault(index, {})[kind] = values
    missing = [index for index in range(count) if len(points.get(index, {})) != 2]
    if missing:
        raise TableError(f"no figures for points {missing}")
    return points


def characterise(folder, temperature, kit, ngspice):
    """Simulate one temperature and return the table rows."""
    print(f"hbt_table: {temperature} C VBE sweep", flush=True)
    (folder / "sweep.sp").write_text(sweep_deck(temperature))
    run_ngspice(folder, "sweep.sp", kit, ngspice)
    sweep = np.loadtxt(folder / "sweep.txt", ndmin=2)

    # Convert source currents to device currents
    vbe_grid, collector = sweep[:, 0], -sweep[:, 1]
    targets = np.array(CURRENTS_UA) * 1e-6
    vbe_values = vbe_at_currents(vbe_grid, collector, targets)

    print(f"hbt_table: {temperature} C op, ac and noise at {len(targets)} currents", flush=True)
    (folder / "points.sp").write_text(point_deck(temperature, vbe_values))
    points = parse_points(run_ngspice(folder, "points.sp", kit, ngspice), len(targets))

    rows = []
    for index, vbe in enumerate(vbe_values):
        collector_current, base_current = (-value for value in points[index]["op"])
        output_noise, input_noise, *contributions = points[index]["noise"]
        base_noise = contributions[:len(BASE_RESISTORS)]
        emitter_noise = contributions[len(BASE_RESISTORS):]
        transconductance = output_noise / input_noise

        data = np.loadtxt(folder / f"ac_{index}.txt", ndmin=2)
        h21 = (data[:, 1] + 1j * data[:, 2]) / (data[:, 4] + 1j * data[:, 5])

        row = {
            "ic": collector_current,
            "vbe": vbe,
            "beta": collector_current / base_current,
            "ft": transit_frequency(data[:, 0], h21),
            "rbb": noise_resistance(base_noise, transconductance, temperature),
            "re": noise_resistance(emitter_noise, transconductance, temperature),
        }
        print(f"hbt_table: {temperature:4d} C  IC {row['ic'] * 1e6:7.1f} uA  VBE {row['vbe']:.4f} V  "
              f"beta {row['beta']:6.0f}  fT {row['ft'] / 1e9:6.1f} GHz  rbb' {row['rbb']:5.1f} ohm  "
              f"re {row['re']:5.1f} ohm", flush=True)
        rows.append(row)
    return rows


# Report

def format_document(tables):
    lines = [
        "Generated by tools/hbt_table.py. Run it again rather than editing this file.",
        "",
        "# npn13G2 unit characteristics",
        "",
        "This table describes one npn13G2 unit (Nx = 1) of the kit's typical HBT corner with its emitter "
        f"grounded and VCE held at {VCE} V. You can use it to size the pairs, diodes and sense devices and "
        "to check the noise budget. Self-heating is on, as in the kit's model, so the rows at the highest "
        "currents include the unit's own temperature rise.",
        "",
        "## How the columns are found",
        "",
        "| Column | Method |",
        "|---|---|",
        "| IC | Collector current at the operating point, with VBE set from a DC sweep to reach the grid value |",
        "| VBE | Base-emitter voltage at that operating point |",
        "| beta | DC current gain IC / IB |",
        f"| fT | f times \\|h21\\| where \\|h21\\| falls through {FT_LEVEL:g}, with the collector AC-shorted, "
        "checked to lie on the -20 dB/decade slope |",
        f"| rbb' | Thermal noise of the model's external and internal base resistances at "
        f"{NOISE_FREQUENCY / 1e3:g} kHz, referred to the base and expressed as a resistance |",
        "| re | Thermal noise of the emitter resistance, referred to the base in the same way |",
        "",
        "Take rbb' and re from this table rather than from Re(h11). With the collector AC-shorted, the "
        "base-collector capacitance shunts part of the base resistance above the beta corner, so Re(h11) "
        "there reads about half of rbb' plus re.",
        "",
        "## Running it again",
        "",
        "From the project root, run `.venv/bin/python tools/hbt_table.py`. It writes this file in a few "
        "seconds and prints each row as it goes. The decks and logs of a failed run stay under "
        "build/hbt_table/ for you to inspect.",
        "",
    ]

    for temperature, rows in tables.items():
        lines += [f"## {temperature} C", "",
                  "| IC (uA) | VBE (V) | beta | fT (GHz) | rbb' (ohm) | re (ohm) |",
                  "|---:|---:|---:|---:|---:|---:|"]
        for row in rows:
            lines.append(f"| {row['ic'] * 1e6:.1f} | {row['vbe']:.4f} | {row['beta']:.0f} | "
                         f"{row['ft'] / 1e9:.1f} | {row['rbb']:.1f} | {row['re']:.1f} |")
        lines.append("")

    lines += ["## At the operating density", "",
              f"Every HBT in the amplifier runs at {OPERATING_UA:g} uA per unit. Beside the simulated VBE "
              "you find the one that the architecture assumes in its Operating point section.", "",
              "| Temperature (C) | VBE (V) | Assumed VBE (V) | beta | fT (GHz) | rbb' (ohm) | re (ohm) |",
              "|---:|---:|---:|---:|---:|---:|---:|"]
    for temperature, figures in operating_figures(tables).items():
        lines.append(f"| {temperature} | {figures['vbe']:.4f} | {ASSUMED_VBE[temperature]:.2f} | "
                     f"{figures['beta']:.0f} | {figures['ft'] / 1e9:.1f} | {figures['rbb']:.1f} | "
                     f"{figures['re']:.1f} |")
    lines.append("")
    return "\n".join(lines)


def operating_figures(tables):
    figures = {}
    for temperature, rows in tables.items():
        currents = [row["ic"] for row in rows]
        figures[temperature] = {key: interpolate_at(currents, [row[key] for row in rows], OPERATING_UA * 1e-6)
                                for key in ("vbe", "beta", "ft", "rbb", "re")}
    return figures


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Tabulate the npn13G2 unit from ngspice.")
    parser.add_argument("--out", default="doc/hbt_table.md", help="markdown table to write")
    parser.add_argument("--kit", default=KIT, help="kit folder under PDK_ROOT")
    arguments = parser.parse_args(argv)

    try:
        ngspice = shutil.which("ngspice")
        if not ngspice:
            raise TableError("ngspice is not on PATH")
        spiceinit = kit_folder(arguments.kit) / ".spiceinit"

        # Work in a fresh folder with the kit's start-up file beside the decks
        scratch = ROOT / "build" / "hbt_table"
        scratch.mkdir(parents=True, exist_ok=True)
        folder = Path(tempfile.mkdtemp(prefix="run-", dir=scratch))
        print(f"hbt_table: kit {arguments.kit}, decks in {folder}", flush=True)

        tables = {}
        for temperature in TEMPERATURES:
            subfolder = folder / f"t{temperature}"
            subfolder.mkdir()
            shutil.copy(spiceinit, subfolder / ".spiceinit")
            tables[temperature] = characterise(subfolder, temperature, arguments.kit, ngspice)
    except (TableError, OSError, ValueError) as error:
        print(f"hbt_table: {error}", file=sys.stderr)
        return 1

    out = Path(arguments.out)
    if not out.is_absolute():
        out = Path.cwd() / out
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(format_document(tables))
    print(f"hbt_table: wrote {out}")

    # Compare with the assumed VBE at the operating density
    for temperature, figures in operating_figures(tables).items():
        print(f"hbt_table: at {OPERATING_UA:g} uA and {temperature} C  VBE {figures['vbe']:.4f} V "
              f"(assumed {ASSUMED_VBE[temperature]:.2f} V)  beta {figures['beta']:.0f}  "
              f"fT {figures['ft'] / 1e9:.1f} GHz  rbb' {figures['rbb']:.1f} ohm  re {figures['re']:.1f} ohm")
    shutil.rmtree(folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
