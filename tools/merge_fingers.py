"""Parallel MOS fingers merged"""

import argparse
import os
import re
import sys
from pathlib import Path

# Kit MOS models whose parallel fingers are merged
MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}

# Diffusion geometry, which belongs to the drain or the source net
GEOMETRY = {"ad": "drain", "pd": "drain", "as": "source", "ps": "source"}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


class MergeError(Exception):
    pass


def value(text):
    """A SPICE number with its scale suffix."""
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"cannot read the number {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def parse(words, where):
    """Terminals, model and parameters of one kit MOS instance line."""
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) != 5 or nodes[4] not in MOS_MODELS:
        raise MergeError(f"{where}: expected drain, gate, source, bulk and a kit MOS model")
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            name, _, text = word.partition("=")
            parameters[name.lower()] = text
    for name in ("w", "l"):
        if name not in parameters:
            raise MergeError(f"{where}: no {name}=")
    return nodes[:4], nodes[4], parameters


def merge(lines, where="netlist"):
    """Lines with each set of parallel MOS fingers written as one multi-finger device."""
    out, groups, order = [], {}, []
    for number, text in enumerate(lines, 1):
        words = text.split()
        if not words or not words[0].lower().startswith("x") or not set(word.lower() for word in words) & MOS_MODELS:
            out.append(text)
            continue
        if text.lstrip().startswith("+"):
            raise MergeError(f"{where} line {number}: continuation lines are not read")
        (drain, gate, source, bulk), model, parameters = parse(words, f"{where} line {number}")

        # Group fingers that join the same nets with the same length and finger width
        # A finger with drain and source swapped is the same device, since the MOS is symmetric.
        fixed = tuple(sorted((name, text) for name, text in parameters.items()
                             if name not in GEOMETRY and name not in ("w", "ng")))
        key = (model, gate, bulk, frozenset((drain, source)), value(parameters["l"]),
               value(parameters["w"]) / int(parameters.get("ng", "1")), fixed)
        if key not in groups:
            groups[key] = {"name": words[0], "drain": drain, "source": source, "gate": gate, "bulk": bulk,
                           "model": model, "w": 0.0, "ng": 0, "fixed": fixed, "fingers": 0,
                           "area": {}, "perimeter": {}}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["w"] += value(parameters["w"])
        group["ng"] += int(parameters.get("ng", "1"))
        group["fingers"] += 1

        # Credit each diffusion to its net
        for name, side in GEOMETRY.items():
            if name in parameters:
                net = drain if side == "drain" else source
                table = group["area"] if name[0] == "a" else group["perimeter"]
                table[net] = table.get(net, 0.0) + value(parameters[name])

    # Write one device a group
    written = []
    for item in out:
        if not isinstance(item, tuple):
            written.append(item)
            continue
        group = groups[item]
        drain, source = group["drain"], group["source"]
        share = 0.5 if drain == source else 1.0
        words = [group["name"], drain, group["gate"], source, group["bulk"], group["model"]]
        if group["area"]:
            words += [f"ad={group['area'].get(drain, 0.0) * share:.6g}", f"pd={group['perimeter'].get(drain, 0.0) * share:.6g}",
                      f"as={group['area'].get(source, 0.0) * share:.6g}", f"ps={group['perimeter'].get(source, 0.0) * share:.6g}"]
        words += [f"w={group['w']:.6g}", f"ng={group['ng']}"] + [f"{name}={text}" for name, text in group["fixed"]]
        written.append(" ".join(words))
    before = sum(groups[key]["fingers"] for key in order)
    return written, before, len(order)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="extracted netlist, rewritten in place")
    args = parser.parse_args(argv)
    path = Path(args.netlist)
    try:
        if not path.is_file():
            raise MergeError(f"{path} does not exist")
        lines, before, after = merge(path.read_text().splitlines(), str(path))
    except MergeError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    temporary = path.with_name(path.name + ".merged")
    temporary.write_text("\n".join(lines) + "\n")
    os.replace(temporary, path)
    print(f"merged {before} MOS fingers into {after} devices in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
