"""Verilog-A model against the transistors"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, load_columns  # noqa: E402
from stress import StressError, instance_nodes, read_netlist  # noqa: E402
from core_wiring import core_net  # noqa: E402

ROOT = Path.cwd()
MODEL_OSDI = ROOT / "build" / "model" / "preamp.osdi"
KIT_OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
BOLTZMANN_OVER_CHARGE = 1.380649e-23 / 1.602176634e-19
CELSIUS_ZERO = 273.15
FREQUENCY = 100e3
OVERLOAD_INPUT = 0.1
INJECTION_FREQUENCY = 10e6
LOAD_CAPACITANCE = 1e-12
TRIM_CODE = 32
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*([A-Za-z_][\w]*)\s*=\s*({NUMBER})\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)|simulation\(s\) aborted|timestep too small|no convergence|singular matrix",
                     re.IGNORECASE)


class BenchError(Exception):
    pass


def report(text):
    print(f"model_bench: {text}", file=sys.stderr, flush=True)


# Environment

def environment():
    names = ["SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)} (run through signoff sim or signoff run)")
    settings = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(settings[name]).is_file():
            raise BenchError(f"{name}={settings[name]}: no such file")
    if not MODEL_OSDI.is_file():
        raise BenchError(f"{MODEL_OSDI.relative_to(ROOT)} is missing: build it with make model")
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise BenchError("PDK_ROOT is not set")
    osdi_folder = Path(kit) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    for name in KIT_OSDI:
        if not (osdi_folder / name).is_file():
            raise BenchError(f"{osdi_folder / name}: no such file")
    settings["osdi_folder"] = osdi_folder
    settings["temperature"] = float(settings["SIGNOFF_TEMP"])
    settings["vdd"] = float(settings["SIGNOFF_VDD"])
    return settings


# Netlist

def subcircuits(path):
    """Read each subcircuit of a SPICE file as a list of (instance, model, nets, parameters)."""
    try:
        found, _ = read_netlist([path])
    except StressError as error:
        raise BenchError(f"{path}: {error}")
    cells = {}
    for name, (_, _, lines) in found.items():
        cells[name] = []
        for words in lines:
            if not words[0].startswith("x"):
                continue
            try:
                nets, model = instance_nodes(words)
            except StressError as error:
                raise BenchError(f"{path}: {error}")
            # Read the nodes that make extract splits off for the wiring as their core nets
            nets = [core_net(net) for net in nets]
            cells[name].append((words[0], model, nets, [word for word in words[1:] if "=" in word]))
    return cells


def pick(devices, model, test, least=1):
    chosen = [device for device in devices if device[1] == model and test(*device[2])]
    if len(chosen) < least:
        raise BenchError(f"found {len(chosen)} {model} devices where at least {least} are expected")
    return chosen


def device_groups(cells):
    """Group the core's and the DAC's devices by the nets that they join."""
    for name in ("gain_core", "trim_dac"):
        if name not in cells:
            raise BenchError(f"the netlist holds no subcircuit {name}")
    core = cells["gain_core"]
    dac = cells["trim_dac"]
    npn = "npn13g2"
    pmos = "sg13_hv_pmos"
    nmos = "sg13_hv_nmos"
    groups = {}
    for side, node, other in (("ap", "ap", "an"), ("an", "an", "ap")):
        out_node = {"ap": "outp", "an": "outn"}[side]
        base_node = {"ap": "inn", "an": "inp"}[side]
        mirror_node = {"ap": "rp", "an": "rn"}[side]
        mirror_gate = {"ap": "gp", "an": "gn"}[side]
        groups[f"first_pair_{side}"] = pick(core, npn, lambda c, b, e, s: c == node and b == base_node and e == "e1", 2)
        groups[f"first_diode_{side}"] = pick(core, npn, lambda c, b, e, s: c == "vcc" and b == "vcc" and e == node, 2)
        groups[f"second_pair_base_{side}"] = pick(core, npn, lambda c, b, e, s: b == node and e == "e2", 2)
        groups[f"dummy_base_{side}"] = pick(core, npn, lambda c, b, e, s: b == node and e == "e3")
        groups[f"second_diode_{out_node}"] = pick(core, npn, lambda c, b, e, s: c == "vcc" and b == "vcc" and e == out_node, 2)
        groups[f"second_pair_{out_node}"] = pick(core, npn, lambda c, b, e, s: c == out_node and e == "e2", 2)
        groups[f"first_bleed_{side}"] = pick(core, pmos, lambda d, g, s, b: g == "vbpf" and {d, s} == {"vcc", node})
        groups[f"second_bleed_{out_node}"] = pick(core, pmos, lambda d, g, s, b: g == "vbpf" and {d, s} == {"vcc", out_node})
        groups[f"first_clamp_{side}"] = pick(core, pmos, lambda d, g, s, b: g == "vclamp" and {d, s} == {"gnd", node})
        groups[f"second_clamp_{out_node}"] = pick(core, pmos, lambda d, g, s, b: g == "vclamp" and {d, s} == {"gnd", out_node})
        groups[f"return_source_{side}"] = pick(core, pmos, lambda d, g, s, b: g == mirror_gate and {d, s} == {"vcc", mirror_node})
        groups[f"return_sink_{side}"] = pick(core, nmos, lambda d, g, s, b: g == "vbn" and {d, s} == {"gnd", mirror_node})
        groups[f"dac_{side}"] = pick(dac, pmos, lambda d, g, s, b: node in (d, s) and other not in (d, s))
    groups["dac_sources"] = pick(dac, pmos, lambda d, g, s, b: g == "vbpf" and "vcc" in (d, s) and not {"ap", "an"} & {d, s}, 6)
    return groups


def probe(prefix, device, quantity):
    instance, model = device[0], device[1]
    if model == "npn13g2":
        return f"@q.{prefix}.{instance}.qnpn13g2[{quantity}]"
    return f"@n.{prefix}.{instance}.n{model}[{quantity}]"


def current_sum(groups, key, quantity, prefix="xdut.xcore"):
    """Sum one quantity of a group, written as an ngspice expression."""
    return " + ".join(probe(prefix, device, quantity) for device in groups[key])


# Simulation

def write_spiceinit(settings, folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {settings['osdi_folder'] / name}" for name in KIT_OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(folder, name, text):
    """Run one ngspice deck in batch mode and return its printed values."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    print(f"ngspice: running {deck.name} in {folder}", file=sys.stderr, flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    failures = [line.strip() for line in output.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or failures:
        shown = failures[0] if failures else f"exit status {result.returncode}"
        raise BenchError(f"{deck.name} failed ({shown}); see {log}")
    values = {}
    for line in output.splitlines():
        match = PRINTED.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def need(values, names, deck):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise BenchError(f"{deck} printed no value for {', '.join(missing)}")
    return [values[name] for name in names]


def transistor_fixture(settings, source_lines):
    return "\n".join([
        f".include {settings['SIGNOFF_HEADER']}",
        f".include {settings['SIGNOFF_NETLIST']}",
        "",
        "* Sensor source, 50 ohm a leg",
        "Vcm cm 0 {vdd-0.85}",
        *source_lines,
        "",
        f".include {ROOT / 'benches' / 'include' / 'static.spice'}",
    ])


def operating_deck(settings, groups):
    """Operating points at three codes and at overload, and the ac gain at 100 kHz."""
    sums = {}
    for side, out_node in (("ap", "outp"), ("an", "outn")):
        sums[f"first_collector_{side}"] = current_sum(groups, f"first_pair_{side}", "ic")
        sums[f"first_base_{side}"] = current_sum(groups, f"first_pair_{side}", "ib")
        sums[f"first_emitter_{side}"] = "-(" + current_sum(groups, f"first_pair_{side}", "ie") + ")"
        sums[f"first_diode_{side}"] = "-(" + current_sum(groups, f"first_diode_{side}", "ie") + ")"
        sums[f"second_base_{side}"] = current_sum(groups, f"second_pair_base_{side}", "ib")
        sums[f"dummy_base_{side}"] = current_sum(groups, f"dummy_base_{side}", "ib")
        sums[f"first_bleed_{side}"] = current_sum(groups, f"first_bleed_{side}", "ids")
        sums[f"first_conductance_{side}"] = (current_sum(groups, f"first_bleed_{side}", "gds") + " - ("
                                             + current_sum(groups, f"first_pair_{side}", "go") + ")")
        sums[f"first_clamp_{side}"] = current_sum(groups, f"first_clamp_{side}", "ids")
        sums[f"return_{side}"] = (current_sum(groups, f"return_source_{side}", "ids") + " - ("
                                  + current_sum(groups, f"return_sink_{side}", "ids") + ")")
        sums[f"dac_{side}"] = current_sum(groups, f"dac_{side}", "ids", prefix="xdut.xdac")
        sums[f"second_collector_{out_node}"] = current_sum(groups, f"second_pair_{out_node}", "ic")
        sums[f"second_base_{out_node}"] = current_sum(groups, f"second_pair_{out_node}", "ib")
        sums[f"second_emitter_{out_node}"] = "-(" + current_sum(groups, f"second_pair_{out_node}", "ie") + ")"
        sums[f"second_diode_{out_node}"] = "-(" + current_sum(groups, f"second_diode_{out_node}", "ie") + ")"
        sums[f"second_bleed_{out_node}"] = current_sum(groups, f"second_bleed_{out_node}", "ids")
        sums[f"second_conductance_{out_node}"] = (current_sum(groups, f"second_bleed_{out_node}", "gds") + " - ("
                                                  + current_sum(groups, f"second_pair_{out_node}", "go") + ")")
        sums[f"second_clamp_{out_node}"] = current_sum(groups, f"second_clamp_{out_node}", "ids")

    def measure(suffix, names):
        lines = []
        for name in names:
            lines.append(f"let {name}{suffix} = {sums[name]}")
            lines.append(f"print {name}{suffix}")
        return lines

    nodes = {"node_ap": "v(xdut.ap)", "node_an": "v(xdut.an)", "node_outp": "v(outp)", "node_outn": "v(outn)",
             "node_vclamp": "v(xdut.vclamp)", "node_vcc": "v(vcc)"}
    for index, device in enumerate(groups["dac_sources"]):
        nodes[f"dac_source_{index}_gm_over_id"] = f"{probe('xdut.xdac', device, 'gm')} / {probe('xdut.xdac', device, 'ids')}"
    bleed = groups["first_bleed_ap"][0]
    nodes["bleed_gm_over_id"] = f"{probe('xdut.xcore', bleed, 'gm')} / {probe('xdut.xcore', bleed, 'ids')}"
    node_lines = []
    for name, expression in nodes.items():
        node_lines += [f"let {name} = {expression}", f"print {name}"]
    dac_names = ["dac_ap", "dac_an"]
    control = [
        ".control",
        "* Measure the operating point at the held code",
        "op",
        *measure("", list(sums)),
        *node_lines,
        "",
        "* Measure the gain at 100 kHz",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "let transistor_gain = mag(v(outp) - v(outn))",
        "print transistor_gain",
        "",
        "* Step the code for the LSB",
        f"alterparam code={TRIM_CODE - 1}",
        "reset",
        "op",
        *measure("_low", dac_names),
        f"alterparam code={TRIM_CODE + 1}",
        "reset",
        "op",
        *measure("_high", dac_names),
        "",
        "* Move the half unit with the swap",
        f"alterparam code={TRIM_CODE}",
        "alterparam swap_level=1",
        "reset",
        "op",
        *measure("_swap", dac_names),
        "alterparam swap_level=0",
        "reset",
        "",
        "* Overdrive the input",
        f"alter vsigp dc={OVERLOAD_INPUT / 2:g}",
        f"alter vsign dc={-OVERLOAD_INPUT / 2:g}",
        "op",
        "let overload_transistor = v(outp) - v(outn)",
        "print overload_transistor",
        ".endc",
        ".end",
    ]
    sources = [
        "Vsigp srcp cm dc 0 ac 0.5",
        "Vsign srcn cm dc 0 ac 0.5 180",
        "Rsrcp srcp inp 50",
        "Rsrcn srcn inn 50",
    ]
    return "Operating points of the amplifier blocks\n\n" + transistor_fixture(settings, sources) + "\n\n" + "\n".join(control) + "\n"


def small_signal_deck(settings):
    """Input noise at 100 kHz and the node capacitances from injected currents."""
    sources = [
        "* The source resistors are noiseless, because the figure excludes their own noise.",
        "Vsigp srcp cm dc 0 ac 1",
        "Rsrcp srcp inp 50 noisy=0",
        "Rsrcn cm inn 50 noisy=0",
        "",
        "* Test currents into the stage outputs, off until the capacitance runs",
        "Iinjap 0 xdut.ap dc 0 ac 0",
        "Iinjan 0 xdut.an dc 0 ac 0",
        "Iinjoutp 0 outp dc 0 ac 0",
        "Iinjoutn 0 outn dc 0 ac 0",
    ]
    control = [
        ".control",
        "* Measure the input noise",
        f"noise v(outp,outn) vsigp lin 1 {FREQUENCY:g} {FREQUENCY:g} 1",
        "let input_noise_density = noise1.inoise_spectrum",
        "print input_noise_density",
        "setplot const",
        "",
        "* Inject a differential current into the first stage outputs",
        "alter vsigp acmag=0",
        "alter iinjap acmag=0.5",
        "alter iinjan acmag=0.5",
        "alter iinjan acphase=180",
        f"ac lin 1 {INJECTION_FREQUENCY:g} {INJECTION_FREQUENCY:g}",
        "let first_node_admittance = 1 / (v(xdut.ap) - v(xdut.an))",
        f"let first_node_capacitance = imag(first_node_admittance) / (2 * pi * {INJECTION_FREQUENCY:g})",
        "print first_node_capacitance",
        "",
        "* Inject a differential current into the outputs",
        "alter iinjap acmag=0",
        "alter iinjan acmag=0",
        "alter iinjoutp acmag=0.5",
        "alter iinjoutn acmag=0.5",
        "alter iinjoutn acphase=180",
        f"ac lin 1 {INJECTION_FREQUENCY:g} {INJECTION_FREQUENCY:g}",
        "let second_node_admittance = 1 / (v(outp) - v(outn))",
        f"let second_node_capacitance = imag(second_node_admittance) / (2 * pi * {INJECTION_FREQUENCY:g})",
        "print second_node_capacitance",
        ".endc",
        ".end",
    ]
    return "Input noise and node capacitances\n\n" + transistor_fixture(settings, sources) + "\n\n" + "\n".join(control) + "\n"


def unit_deck(settings, groups, currents):
    """One npn13G2 unit as a diode and as a pair transistor, and each clamp alone."""
    lines = [
        "Units of the gain core alone",
        "",
        f".include {settings['SIGNOFF_HEADER']}",
        f".include {settings['SIGNOFF_NETLIST']}",
        "Vcc vcc 0 {vdd}",
        "",
        "* Diode unit, emitter current swept",
        "Xdiode vcc vcc ediode 0 npn13G2 selft=0",
        "Idiode ediode 0 dc 60u",
        "",
        "* Pair unit at the pair's collector and base voltages",
        f"Vbase base 0 {currents['pair_base_voltage']:.6f}",
        f"Vcollector collector 0 {currents['pair_collector_voltage']:.6f}",
        "Xpair collector base epair 0 npn13G2 selft=0",
        "Ipair epair 0 dc 60u",
        "",
        "* Clamps alone at their gate voltage, node voltage swept",
        f"Vclampgate clampgate 0 {currents['clamp_gate']:.6f}",
    ]
    for stage, side in (("first", "ap"), ("second", "outp")):
        node = f"{stage}_clamp_node"
        lines.append(f"V{stage}node {node} 0 dc {currents['node_ap']:.6f}")
        for index, device in enumerate(groups[f"{stage}_clamp_{side}"]):
            _, model, nets, parameters = device
            mapped = {"gnd": "0", "vclamp": "clampgate", side: node, "vcc": "vcc"}
            terminals = [mapped.get(net, net) for net in nets]
            lines.append(f"X{stage}clamp{index} {' '.join(terminals)} {model} {' '.join(parameters)}")
    sweep_points = currents["sweep_points"]
    clamp_from = currents["node_ap"] - 0.02
    clamp_to = settings["vdd"] - 0.1
    lines += [
        "",
        ".control",
        "* Sweep the unit currents",
        f"dc idiode {sweep_points[0]:.6e} {sweep_points[1]:.6e} {sweep_points[2]:.6e}",
        "let unit_voltage = v(vcc) - v(ediode)",
        "wrdata diode_unit.txt unit_voltage",
        f"dc ipair {sweep_points[0]:.6e} {sweep_points[1]:.6e} {sweep_points[2]:.6e}",
        "let unit_voltage = v(base) - v(epair)",
        "wrdata pair_unit.txt unit_voltage",
        "",
        "* Sweep the clamp nodes towards vcc",
        f"dc vfirstnode {clamp_from:.6f} {clamp_to:.6f} 0.002",
        "let clamp_current = -i(vfirstnode)",
        "wrdata first_clamp.txt clamp_current",
        f"dc vsecondnode {clamp_from:.6f} {clamp_to:.6f} 0.002",
        "let clamp_current = -i(vsecondnode)",
        "wrdata second_clamp.txt clamp_current",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_sweep(path):
    try:
        rows = [(row[0], row[1]) for row in load_columns(str(path), 2)]
    except MeasureError as error:
        raise BenchError(str(error))
    if len(rows) < 3:
        raise BenchError(f"{path}: fewer than three sweep points")
    return rows


def emission_at(rows, current, thermal_voltage):
    """Local emission coefficient and saturation current of a unit at one current."""
    for (current_low, voltage_low), (current_high, voltage_high) in zip(rows, rows[1:]):
        if current_low <= current <= current_high:
            break
    else:
        raise BenchError(f"unit current {current:.3e} A lies outside the sweep")
    ideality = (voltage_high - voltage_low) / (thermal_voltage * math.log(current_high / current_low))
    share = (current - current_low) / (current_high - current_low)
    voltage = voltage_low + share * (voltage_high - voltage_low)
    saturation = current / math.exp(voltage / (ideality * thermal_voltage))
    return ideality, saturation, voltage


def voltage_at(rows, current):
    """Voltage at which a rising current sweep reaches one current, interpolated in log current."""
    for (voltage_low, current_low), (voltage_high, current_high) in zip(rows, rows[1:]):
        if 0 < current_low <= current <= current_high:
            share = math.log(current / current_low) / math.log(current_high / current_low)
            return voltage_low + share * (voltage_high - voltage_low)
    raise BenchError(f"clamp current {current:.3e} A lies outside the sweep")


def soft_square(x):
    soft = max(x, 0.0) + math.log1p(math.exp(-abs(x)))
    return soft * soft


def clamp_fit(rows, supply, operating_current, feed_current, thermal_voltage):
    """Specific current, threshold and slope of a clamp from three points of its sweep."""
    rise = [(voltage - supply, current) for voltage, current in rows]
    low = voltage_at(rise, operating_current)
    high = voltage_at(rise, feed_current)
    middle_current = math.sqrt(operating_current * feed_current)
    middle = voltage_at(rise, middle_current)
    ratio = feed_current / operating_current

    def through_ends(slope):
        # Find the threshold that meets both end points
        def excess(threshold):
            scale = 2.0 * slope * thermal_voltage
            return soft_square((high - threshold) / scale) / soft_square((low - threshold) / scale) - ratio
        bottom, top = low - 3.0, high + 1.0
        if excess(top) < 0 or excess(bottom) > 0:
            return None
        for _ in range(200):
            centre = 0.5 * (bottom + top)
            if excess(centre) > 0:
                top = centre
            else:
                bottom = centre
        threshold = 0.5 * (bottom + top)
        specific = operating_current / soft_square((low - threshold) / (2.0 * slope * thermal_voltage))
        return threshold, specific

    best = None
    for step in range(1, 480):
        slope = 0.6 + 0.005 * step
        fit = through_ends(slope)
        if fit is None:
            continue
        threshold, specific = fit
        predicted = specific * soft_square((middle - threshold) / (2.0 * slope * thermal_voltage))
        error = abs(math.log(predicted / middle_current))
        if best is None or error < best[0]:
            best = (error, slope, threshold, specific)
    if best is None or best[0] > 0.05:
        raise BenchError("the clamp sweep fits no weak-to-strong inversion law")
    _, slope, threshold, specific = best
    return {"slope": slope, "threshold": threshold, "specific": specific, "hold": high}


# Model parameters

def model_parameters(settings, groups, operating, small_signal, units):
    thermal_voltage = BOLTZMANN_OVER_CHARGE * (settings["temperature"] + CELSIUS_ZERO)
    value = operating

    def both(name):
        return 0.5 * (value[f"{name}_ap"] + value[f"{name}_an"])

    def outputs(name):
        return 0.5 * (value[f"{name}_outp"] + value[f"{name}_outn"])

    first_units = len(groups["first_diode_ap"])
    second_units = len(groups["second_diode_outp"])
    pair_units = len(groups["first_pair_ap"])
    second_pair_units = len(groups["second_pair_outp"])
    first_diode = both("first_diode")
    second_diode = outputs("second_diode")

    diode_rows = read_sweep(Path(settings["SIGNOFF_DIR"]) / "diode_unit.txt")
    pair_rows = read_sweep(Path(settings["SIGNOFF_DIR"]) / "pair_unit.txt")
    first_diode_ideality, first_unit_saturation, _ = emission_at(diode_rows, first_diode / first_units, thermal_voltage)
    second_diode_ideality, second_unit_saturation, _ = emission_at(diode_rows, second_diode / second_units, thermal_voltage)
    first_ideality, _, _ = emission_at(pair_rows, both("first_emitter") / pair_units, thermal_voltage)
    second_ideality, _, _ = emission_at(pair_rows, outputs("second_emitter") / second_pair_units, thermal_voltage)

    first_saturation = first_units * first_unit_saturation
    second_saturation = second_units * second_unit_saturation
    # Fit each clamp, and put each diode's floor a decade below its current at the clamp's hold voltage
    folder = Path(settings["SIGNOFF_DIR"])
    first_feed = both("first_bleed") + both("dac") + both("return")
    second_feed = outputs("second_bleed")
    first_clamp = clamp_fit(read_sweep(folder / "first_clamp.txt"), settings["vdd"], both("first_clamp"),
                            first_feed, thermal_voltage)
    second_clamp = clamp_fit(read_sweep(folder / "second_clamp.txt"), settings["vdd"], outputs("second_clamp"),
                             second_feed, thermal_voltage)
    first_floor = 0.1 * first_saturation * math.exp(-first_clamp["hold"] / (first_diode_ideality * thermal_voltage))
    second_floor = 0.1 * second_saturation * math.exp(-second_clamp["hold"] / (second_diode_ideality * thermal_voltage))

    dac_unit = ((value["dac_ap_high"] - value["dac_an_high"]) - (value["dac_ap_low"] - value["dac_an_low"])) / 4.0
    dac_half = 0.5 * ((value["dac_ap"] - value["dac_an"]) - (value["dac_ap_swap"] - value["dac_an_swap"]))

    base_loads = both("second_base") + both("dummy_base")
    parameters = {
        "first_tail": value["first_emitter_ap"] + value["first_emitter_an"],
        "first_beta": both("first_collector") / both("first_base"),
        "first_ideality": first_ideality,
        "first_diode_ideality": first_diode_ideality,
        "first_diode_saturation": first_saturation,
        "first_bleed": both("first_bleed"),
        "first_clamp_specific": first_clamp["specific"],
        "first_clamp_threshold": first_clamp["threshold"],
        "first_clamp_slope": first_clamp["slope"],
        "first_floor": first_floor,
        "first_conductance": both("first_conductance"),
        "first_capacitance": small_signal["first_node_capacitance"],
        "second_tail": value["second_emitter_outp"] + value["second_emitter_outn"],
        "second_beta": outputs("second_collector") / outputs("second_base"),
        "second_ideality": second_ideality,
        "second_diode_ideality": second_diode_ideality,
        "second_diode_saturation": second_saturation,
        "second_bleed": outputs("second_bleed"),
        "second_clamp_specific": second_clamp["specific"],
        "second_clamp_threshold": second_clamp["threshold"],
        "second_clamp_slope": second_clamp["slope"],
        "second_floor": second_floor,
        "second_conductance": outputs("second_conductance"),
        "second_capacitance": max(small_signal["second_node_capacitance"] - LOAD_CAPACITANCE, 0.0),
        "dummy_share": both("dummy_base") / both("second_base"),
        "return_ratio": both("return") / base_loads,
        "dac_unit": dac_unit,
        "dac_half": dac_half,
        "input_offset": 0.0,
        "input_noise": small_signal["input_noise_density"],
    }

    # Close each node's current sum as a check on the groups
    closure = {}
    for side, out_node in (("ap", "outp"), ("an", "outn")):
        sources = value[f"first_bleed_{side}"] + value[f"dac_{side}"] + value[f"return_{side}"]
        loads = (value[f"first_collector_{side}"] + value[f"second_base_{side}"] + value[f"dummy_base_{side}"]
                 + value[f"first_clamp_{side}"])
        closure[f"closure_{side}_ua"] = (sources + value[f"first_diode_{side}"] - loads) * 1e6
        sources = value[f"second_bleed_{out_node}"] + value[f"second_diode_{out_node}"]
        loads = value[f"second_collector_{out_node}"] + value[f"second_clamp_{out_node}"]
        closure[f"closure_{out_node}_ua"] = (sources - loads) * 1e6
    return parameters, closure


def model_deck(settings, parameters, analysis):
    card = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    source = {
        "ac": ["Vsigp srcp cm dc 0 ac 0.5", "Vsign srcn cm dc 0 ac 0.5 180"],
        "overload": [f"Vsigp srcp cm dc {OVERLOAD_INPUT / 2:g}", f"Vsign srcn cm dc {-OVERLOAD_INPUT / 2:g}"],
    }[analysis]
    lines = [
        "Verilog-A model in the ac fixture",
        "",
        f".include {settings['SIGNOFF_HEADER']}",
        "",
        "* Supply, held code and sensor source, 50 ohm a leg",
        "Vcc vcc 0 {vdd}",
        f"Vcode code 0 {TRIM_CODE}",
        "Vswap swap 0 0",
        "Vcm cm 0 {vdd-0.85}",
        *source,
        "Rsrcp srcp inp 50",
        "Rsrcn srcn inn 50",
        "",
        "* Model with its next stage",
        "Nmodel vcc 0 inp inn outp outn code swap preamp",
        f".model preamp preamp_model {card}",
        "Cloadp outp 0 1p",
        "Cloadn outn 0 1p",
        "",
        ".control",
        f"pre_osdi {MODEL_OSDI}",
        "op",
    ]
    if analysis == "overload":
        lines += ["let overload_model = v(outp) - v(outn)", "print overload_model"]
    else:
        lines += [
            "let model_offset_output = v(outp) - v(outn)",
            "print model_offset_output",
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            "let model_gain = mag(v(outp) - v(outn))",
            "print model_gain",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Main

def main():
    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    report(f"corner {settings['SIGNOFF_CORNER']}, {settings['vdd']:g} V, {settings['temperature']:g} C")
    write_spiceinit(settings, folder)

    # Find the devices by net
    cells = subcircuits(settings["SIGNOFF_NETLIST"])
    groups = device_groups(cells)
    report("devices: " + ", ".join(f"{key} {len(devices)}" for key, devices in groups.items()))

    # Simulate the blocks
    operating = run_deck(folder, "blocks_operating", operating_deck(settings, groups))
    operating_names = ["transistor_gain", "overload_transistor", "node_ap", "node_vcc", "node_vclamp",
                       "dac_ap", "dac_an", "dac_ap_low", "dac_an_low", "dac_ap_high", "dac_an_high",
                       "dac_ap_swap", "dac_an_swap", "first_diode_ap", "second_diode_outp"]
    need(operating, operating_names, "blocks_operating.sp")
    small_signal = run_deck(folder, "blocks_small_signal", small_signal_deck(settings))
    need(small_signal, ["input_noise_density", "first_node_capacitance", "second_node_capacitance"], "blocks_small_signal.sp")

    unit_current = operating["first_diode_ap"] / len(groups["first_diode_ap"])
    conditions = {
        "pair_base_voltage": settings["vdd"] - 0.85,
        "pair_collector_voltage": operating["node_ap"],
        "clamp_gate": operating["node_vclamp"],
        "node_ap": operating["node_ap"],
        "sweep_points": (0.5 * unit_current, 1.5 * unit_current, 0.01 * unit_current),
    }
    units = run_deck(folder, "blocks_units", unit_deck(settings, groups, conditions))

    # Write the parameters
    parameters, closure = model_parameters(settings, groups, operating, small_signal, units)
    for name, number in parameters.items():
        if not math.isfinite(number):
            raise BenchError(f"parameter {name} is not finite")
    lines = [f"* Model parameters at {settings['SIGNOFF_CORNER']}, from tools/model_bench.py"]
    lines += [f"{name} = {number:.9g}" for name, number in parameters.items()]
    (folder / "model_parameters.txt").write_text("\n".join(lines) + "\n")
    report(f"wrote {folder / 'model_parameters.txt'}")
    sources = [operating[f"dac_source_{index}_gm_over_id"] for index in range(len(groups["dac_sources"]))]
    record_conditions = {
        "supply": settings["vdd"],
        "temperature": settings["temperature"],
        "dac_gm_over_id": sum(sources) / len(sources),
        "bleed_gm_over_id": operating["bleed_gm_over_id"],
        "first_pair_units": len(groups["first_pair_ap"]),
        "first_diode_units": len(groups["first_diode_ap"]),
        "second_pair_units": len(groups["second_pair_outp"]),
        "second_diode_units": len(groups["second_diode_outp"]),
    }
    lines = [f"* Conditions of the model parameters at {settings['SIGNOFF_CORNER']}, from tools/model_bench.py"]
    lines += [f"{name} = {number:.9g}" for name, number in record_conditions.items()]
    (folder / "model_conditions.txt").write_text("\n".join(lines) + "\n")

    # Run the model
    model = run_deck(folder, "model_ac", model_deck(settings, parameters, "ac"))
    model_gain, = need(model, ["model_gain"], "model_ac.sp")
    overload = run_deck(folder, "model_overload", model_deck(settings, parameters, "overload"))
    overload_model, = need(overload, ["overload_model"], "model_overload.sp")

    # Print the figures
    # Leave out the model's noise, because its white noise is the transistors'
    # .noise figure copied in as the input_noise parameter and compares with nothing.
    transistor_gain = operating["transistor_gain"]
    figures = {
        "gain_error_pct": abs(model_gain - transistor_gain) / transistor_gain * 100.0,
        "model_gain": model_gain,
        "transistor_gain": transistor_gain,
        "overload_model_mv": overload_model * 1e3,
        "overload_transistor_mv": operating["overload_transistor"] * 1e3,
        "dac_unit_ua": parameters["dac_unit"] * 1e6,
        **closure,
    }
    lines = [f"* Model bench figures at {settings['SIGNOFF_CORNER']}, from tools/model_bench.py"]
    lines += [f"{name} = {number:.6g}" for name, number in figures.items()]
    (folder / "model_figures.txt").write_text("\n".join(lines) + "\n")
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        report(f"error: {error}")
        sys.exit(1)
