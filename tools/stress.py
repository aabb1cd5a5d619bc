"""Device voltage stress"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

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

def read_header(data, path):
    """Variable names, point count and the offset of the values in an ngspice raw file."""
    marks = [(data.find(mark), mark) for mark in (b"Values:\n", b"Binary:\n")]
    marks = [(offset, mark) for offset, mark in marks if offset >= 0]
    if not marks:
        raise StressError(f"{path}: not an ngspice raw file")
    offset, mark = min(marks)
    lines = data[:offset].decode("ascii", "replace").splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        flags = next((l for l in lines if l.startswith("Flags:")), "Flags: real")
        start = lines.index("Variables:") + 1
    except (StopIteration, ValueError) as error:
        raise StressError(f"{path}: garbled raw header") from error
    if "complex" in flags:
        raise StressError(f"{path}: complex data, not a transient or sweep")
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 3:
            raise StressError(f"{path}: garbled variable line '{line}'")
        name = fields[1].lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)
    if len(names) != count:
        raise StressError(f"{path}: {len(names)} variable lines for {count} variables")
    return names, points, mark == b"Binary:\n", offset + len(mark)


def read_raw(path):
    """Read an ngspice raw file, ASCII or binary, into its sweep name and a column of values a node."""
    data = Path(path).read_bytes()
    names, points, binary, offset = read_header(data, path)
    count = len(names)
    if binary:
        body = data[offset:]
        if points < 1 or len(body) != 8 * count * points:
            raise StressError(f"{path}: {len(body)} bytes for {points} points of {count} variables")
        values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    else:
        numbers = []
        for line in data[offset:].decode("ascii", "replace").splitlines():
            fields = line.split()
            if not fields:
                continue
            try:
                numbers.append(float(fields[-1]))
            except ValueError as error:
                raise StressError(f"{path}: garbled value line '{line}'") from error
        if not numbers or len(numbers) % count:
            raise StressError(f"{path}: {len(numbers)} values for {count} variables")
        values = np.array(numbers).reshape(-1, count)
    if not np.all(np.isfinite(values)):
        raise StressError(f"{path}: values that are not finite numbers")
    columns = {name: values[:, index] for index, name in enumerate(names)}
    columns["0"] = np.zeros(len(values))
    return names[0], columns


def column(columns, name, node):
    """Values of one node, refusing a node the record does not hold."""
    if node not in columns:
        raise StressError(f"{name}: no voltage for {node}")
    return columns[node]


# Stress figures

def hbt_vce(devices, columns):
    """VCE of each HBT at every point."""
    for name, model, nodes in devices:
        if model in HBT_MODELS:
            yield name, column(columns, name, nodes[0]) - column(columns, name, nodes[2])


def mos_stress(devices, columns):
    """Largest |VGS| (gate to either diffusion) and |VDS| of each high-voltage MOS at every point."""
    for name, model, nodes in devices:
        if model not in HV_MOS_MODELS:
            continue
        drain, gate, source = (column(columns, name, node) for node in nodes[:3])
        gate_voltage = np.maximum(np.abs(gate - source), np.abs(gate - drain))
        yield name, gate_voltage, np.abs(drain - source)


def net(node):
    """Last part of a flat net name."""
    return node.split(".")[-1]


def mirror_vsd(devices, columns, index):
    """Source-drain voltage of each return-mirror input, whichever diffusion the netlist names first."""
    for name, model, nodes in devices:
        if model != "sg13_hv_pmos":
            continue
        diffusions = {net(nodes[0]): nodes[0], net(nodes[2]): nodes[2]}
        drain = next((diffusions[key] for key in MIRROR_DRAINS if key in diffusions), None)
        if drain is not None and "vcc" in diffusions:
            yield name, column(columns, name, diffusions["vcc"])[index] - column(columns, name, drain)[index]


def worst(items, key, pick):
    """Pick the item with the largest or smallest key."""
    items = list(items)
    if not items:
        raise StressError("no device voltages to judge")
    return pick(items, key=key)


def peak(series):
    """Each device's largest value with the index of its point."""
    for name, values in series:
        index = int(np.argmax(values))
        yield name, index, float(values[index])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("points_raw", help="ngspice raw file with every node, through the operating point and each overdrive")
    parser.add_argument("--tran", help="ngspice raw file of a transient with the HBT nodes")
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
        sweep, columns = read_raw(locate(args.points_raw))
        times = columns[sweep]
        rest = int(np.argmin(np.abs(times - args.rest)))
        print(f"{len(times)} points, operating point at {sweep} = {times[rest]:g}")
        vce = dict(hbt_vce(devices, columns))
        worst_vce = list(peak(vce.items()))
        if args.tran:
            print("reading the transient")
            _, steps = read_raw(locate(args.tran))

            # Judge only the HBTs whose nodes the transient keeps, because it saves a few nets
            kept = [device for device in devices if all(node in steps for node in device[2][:3])]
            print(f"the transient keeps the nodes of {sum(1 for d in kept if d[1] in HBT_MODELS)} HBTs")
            worst_vce += [(name, -1, value) for name, _, value in peak(hbt_vce(kept, steps))]

        # Judge every HBT at every point, and the dummy and sense pairs at the operating point
        name, index, vce_max = worst(worst_vce, key=lambda item: item[2], pick=max)
        where = "in the transient" if index < 0 else f"at {sweep} = {times[index]:g}"
        print(f"largest VCE on {name} {where}")
        print(f"vce_max_v = {vce_max:.4f}")

        # Find the dummy, sense and mirror-input devices by their nets, because an extraction renames devices
        emitters = {name: net(nodes[2]) for name, model, nodes in devices if model in HBT_MODELS}
        dummy = [(name, float(values[rest])) for name, values in vce.items() if emitters[name] == DUMMY_EMITTER]
        sense = [(name, float(values[rest])) for name, values in vce.items() if emitters[name] in SENSE_EMITTERS]
        print(f"vce_min_dummy_v = {worst(dummy, key=lambda item: item[1], pick=min)[1]:.4f}")
        print(f"vce_min_sense_v = {worst(sense, key=lambda item: item[1], pick=min)[1]:.4f}")

        vsd = list(mirror_vsd(devices, columns, rest))
        if not vsd:
            raise StressError("no return-mirror input (PMOS from vcc to sbp or sbn) in the netlist")
        print(f"vsd_min_mirror_v = {worst(vsd, key=lambda item: item[1], pick=min)[1]:.4f}")

        # Judge every high-voltage MOS at every point
        stress = list(mos_stress(devices, columns))
        name, index, vgs = worst(peak((name, gate) for name, gate, _ in stress), key=lambda item: item[2], pick=max)
        print(f"largest VGS on {name} at {sweep} = {times[index]:g}")
        print(f"vgs_max_hv_v = {vgs:.4f}")
        name, index, vds = worst(peak((name, drain) for name, _, drain in stress), key=lambda item: item[2], pick=max)
        print(f"largest VDS on {name} at {sweep} = {times[index]:g}")
        print(f"vds_max_hv_v = {vds:.4f}")
        print(f"mos_stress_v = {max(vgs, vds):.4f}")
    except (StressError, OSError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
