"""Device voltage stress"""

import argparse
import os
import sys
from pathlib import Path

HBT_MODELS = {"npn13g2"}
HV_MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos"}
DUMMY_EMITTER = "e3"
SENSE_EMITTERS = ("dcp", "dcn")
MIRROR_DRAINS = ("sbp", "sbn")


class StressError(Exception):
    pass


# Netlist

def logical_lines(text):
    """Join continuation lines and drop comments."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise StressError("continuation line with nothing before it")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_netlist(paths):
    """Return the subcircuits and the top-level instance lines of the files."""
    subcircuits = {}
    top = []
    current = None
    for path in paths:
        for line in logical_lines(Path(path).read_text()):
            words = line.lower().split()
            if words[0] == ".subckt":
                current = (words[1], words[2:], [])
                subcircuits[words[1]] = current
            elif words[0] == ".ends":
                current = None
            elif words[0].startswith("."):
                continue
            elif current is not None:
                current[2].append(words)
            else:
                top.append(words)
    return subcircuits, top


def instance_nodes(words):
    """Nodes and model of an X instance line, parameters removed."""
    fields = [word for word in words[1:] if "=" not in word]
    if len(fields) < 2:
        raise StressError(f"instance without nodes: {' '.join(words)}")
    return fields[:-1], fields[-1]


def flatten(subcircuits, lines, prefix="", mapping=None, devices=None):
    """List every HBT and high-voltage MOS with its flat node names."""
    mapping = mapping or {}
    devices = [] if devices is None else devices
    for words in lines:
        if not words[0].startswith("x"):
            continue
        nodes, model = instance_nodes(words)
        flat = [node if node == "0" else mapping.get(node, f"{prefix}{node}") for node in nodes]
        name = f"{prefix}{words[0]}"
        if model in HBT_MODELS or model in HV_MOS_MODELS:
            devices.append((name, model, flat))
        elif model in subcircuits:
            _, ports, body = subcircuits[model]
            if len(ports) != len(nodes):
                raise StressError(f"{name}: {len(nodes)} nodes for {len(ports)} ports of {model}")
            inner = dict(zip(ports, flat))
            flatten(subcircuits, body, f"{name}.", inner, devices)
    return devices


# Raw files

def read_raw(path):
    """Read an ngspice ASCII raw file into a list of points, each a dict of node voltages."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise StressError(f"{path}: not an ASCII raw file") from error
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 3:
            raise StressError(f"{path}: garbled variable line '{line}'")
        name = fields[1].lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError as error:
            raise StressError(f"{path}: garbled value line '{line}'") from error
    if not numbers or len(numbers) % count:
        raise StressError(f"{path}: {len(numbers)} values for {count} variables")
    points = []
    for index in range(0, len(numbers), count):
        point = dict(zip(names, numbers[index:index + count]))
        point["0"] = 0.0
        points.append(point)
    return names[0], points


# Stress figures

def hbt_vce(devices, points):
    """VCE of each HBT at each point where both nodes are known."""
    for name, model, nodes in devices:
        if model not in HBT_MODELS:
            continue
        collector, emitter = nodes[0], nodes[2]
        for index, point in enumerate(points):
            if collector in point and emitter in point:
                yield name, index, point[collector] - point[emitter]


def mos_stress(devices, points):
    """Largest |VGS| and |VDS| of each high-voltage MOS, taking the gate to either diffusion."""
    for name, model, nodes in devices:
        if model not in HV_MOS_MODELS:
            continue
        drain, gate, source = nodes[0], nodes[1], nodes[2]
        for index, point in enumerate(points):
            missing = [node for node in (drain, gate, source) if node not in point]
            if missing:
                raise StressError(f"{name}: no voltage for {', '.join(missing)}")
            gate_voltage = max(abs(point[gate] - point[source]), abs(point[gate] - point[drain]))
            yield name, index, gate_voltage, abs(point[drain] - point[source])


def net(node):
    """Last part of a flat net name."""
    return node.split(".")[-1]


def mirror_vsd(devices, point):
    """Source-drain voltage of each return-mirror input, whichever diffusion the netlist names first."""
    for name, model, nodes in devices:
        if model != "sg13_hv_pmos":
            continue
        diffusions = {net(nodes[0]): nodes[0], net(nodes[2]): nodes[2]}
        drain = next((diffusions[key] for key in MIRROR_DRAINS if key in diffusions), None)
        if drain is not None and "vcc" in diffusions:
            yield name, point[diffusions["vcc"]] - point[drain]


def worst(items, key, pick):
    """Pick the item with the largest or smallest key."""
    items = list(items)
    if not items:
        raise StressError("no device voltages to judge")
    return pick(items, key=key)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("points_raw", help="ASCII raw file with every node, through the operating point and each overdrive")
    parser.add_argument("--tran", help="ASCII raw file of a transient with the HBT nodes")
    parser.add_argument("--netlist", nargs="+", default=["run.sp", "cells.spice"])
    parser.add_argument("--rest", type=float, default=0.0,
                        help="sweep value or time of the operating point, nearest point taken")
    args = parser.parse_args(argv)

    # Find the files in the run folder
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    def locate(name):
        path = folder / name
        if not path.is_file():
            raise StressError(f"{path}: no such file")
        return path

    try:
        print("reading the netlist")
        subcircuits, top = read_netlist([locate(name) for name in args.netlist])
        devices = flatten(subcircuits, top)
        hbts = sum(1 for device in devices if device[1] in HBT_MODELS)
        mos = len(devices) - hbts
        print(f"found {hbts} npn13G2 and {mos} sg13_hv devices")
        if not hbts or not mos:
            raise StressError("the netlist holds no npn13G2 or no sg13_hv device")

        print("reading the node voltages")
        sweep, points = read_raw(locate(args.points_raw))
        rest = min(range(len(points)), key=lambda i: abs(points[i][sweep] - args.rest))
        print(f"operating point at {sweep} = {points[rest][sweep]:g}")
        vce = list(hbt_vce(devices, points))
        if args.tran:
            print("reading the transient")
            _, tran_points = read_raw(locate(args.tran))
            vce += [(name, -1, value) for name, _, value in hbt_vce(devices, tran_points)]

        # Judge every HBT at every point, and the dummy and sense pairs at the operating point
        name, index, vce_max = worst(vce, key=lambda item: item[2], pick=max)
        where = "in the transient" if index < 0 else f"at {sweep} = {points[index][sweep]:g}"
        print(f"largest VCE on {name} {where}")
        print(f"vce_max_v = {vce_max:.4f}")

        # Find the dummy, sense and mirror-input devices by their nets, because an extraction renames devices
        emitters = {name: net(nodes[2]) for name, model, nodes in devices if model in HBT_MODELS}
        at_rest = [item for item in vce if item[1] == rest]
        dummy = [item for item in at_rest if emitters[item[0]] == DUMMY_EMITTER]
        sense = [item for item in at_rest if emitters[item[0]] in SENSE_EMITTERS]
        print(f"vce_min_dummy_v = {worst(dummy, key=lambda item: item[2], pick=min)[2]:.4f}")
        print(f"vce_min_sense_v = {worst(sense, key=lambda item: item[2], pick=min)[2]:.4f}")

        vsd = list(mirror_vsd(devices, points[rest]))
        if not vsd:
            raise StressError("no return-mirror input (PMOS from vcc to sbp or sbn) in the netlist")
        print(f"vsd_min_mirror_v = {worst(vsd, key=lambda item: item[1], pick=min)[1]:.4f}")

        stress = list(mos_stress(devices, points))
        name, index, vgs, _ = worst(stress, key=lambda item: item[2], pick=max)
        print(f"largest VGS on {name} at {sweep} = {points[index][sweep]:g}")
        print(f"vgs_max_hv_v = {vgs:.4f}")
        name, index, _, vds = worst(stress, key=lambda item: item[3], pick=max)
        print(f"largest VDS on {name} at {sweep} = {points[index][sweep]:g}")
        print(f"vds_max_hv_v = {vds:.4f}")
    except (StressError, OSError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
