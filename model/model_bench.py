#!/usr/bin/env python3
# ============================================================================
# model_bench.py   model parameters, figures and transistor agreement
# ============================================================================
"""Fit the rail model from block runs at one corner and compare it with the transistors.

Runs under signoff as a command bench, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST
and SIGNOFF_DIR. Every simulation is made here, at the corner given.
"""
import argparse
import csv
import os
import pathlib
import re
import subprocess
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench"))
import ain_esd_model as model
import measure

# pulsed I-V of the BigFET over the currents of 0.5 to 4 kV (0.667 A/kV)
PULSE_AMPERES = [0.3 + 0.2 * step for step in range(13)]
PULSE_WIDTH   = 20.0
PULSE_EDGE    = 2.0
PULSE_GAP     = 5.0

# driver runs on rail steps, GATE's shape from the 1.8 V step
STEP_LEVELS   = [0.6, 0.7, 0.8, 0.9, 1.0, 1.2, 1.5, 1.8, 2.4]
SHAPE_LEVEL   = 1.8
STEP_EDGE     = 0.1
STEP_WINDOW   = 30.0
TURNED_ON     = 0.9

RAIL_BIAS     = 1.0
LEAKAGE_VDD   = 1.32
LEAKAGE_TEMP  = 85.0
NOISE_POINTS  = 300

# Device currents are taken at 1.32 V at both temperatures, as in the pad
# leakage row. The top of the supply leaks most, so the shot noise bounds
# every supply at the corner's process.
SHOT_TEMPS    = [27.0, 85.0]

# sensed device currents must add up to the pad's own current this closely
SENSE_AGREEMENT = 1e-3
SENSE_FLOOR     = 1e-13

ZAPS          = [500, 2000, 4000]
CURVE_ZAPS    = [500, 1000, 1500, 2000, 2500, 3000, 3500, 4000]
RISES         = [2, 10]

# ngspice's own thermal noise of rppd must agree with 4kTR this closely
NOISE_AGREEMENT = 0.05


class BenchError(Exception):
    pass

# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

ERROR = re.compile(r"(?im)^\s*(error\b|.*\bmeas\w*.*failed|.*timestep too small|.*simulation\(s\) aborted)")
FIGURE = re.compile(r"(?m)^\s*(\w+)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)\b")


class Simulator:
    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = pathlib.Path(folder), pathlib.Path(header), pathlib.Path(netlist)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path}: no such file")

    def run(self, name, title, body, expect):
        """Run one deck in the bench folder and return the figures it prints."""
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"* {title}\n.include {self.header}\n.include {self.netlist}\n{body}\n.end\n")
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        failed = ERROR.search(log)
        if result.returncode != 0 or failed:
            reason = failed[0].strip() if failed else f"exit {result.returncode}"
            raise BenchError(f"{name}: ngspice failed ({reason}), see {name}.log")
        values = {match[1].lower(): float(match[2]) for match in FIGURE.finditer(result.stdout)}
        missing = [figure for figure in expect if figure not in values]
        if missing:
            raise BenchError(f"{name}: ngspice printed no {', '.join(missing)}, see {name}.log")
        return values

# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def bigfet_iv(simulator):
    """Drain voltage at the end of each current pulse, gate tied to drain."""
    points, probes, time = ["0 0"], [], 0.0
    for amperes in PULSE_AMPERES:
        start = time + PULSE_GAP
        flat = start + PULSE_EDGE
        end = flat + PULSE_WIDTH
        points += [f"{start:g}n 0", f"{flat:g}n {amperes:g}", f"{end:g}n {amperes:g}", f"{end + PULSE_EDGE:g}n 0"]
        probes.append(end - 1.0)
        time = end + PULSE_EDGE
    measures = "\n".join(f"meas tran drain_{index} find v(drain) at={moment:g}n" for index, moment in enumerate(probes))
    body = f"""
x_bigfet drain 0 drain clamp_bigfet
i_pulse  0 drain pwl({' '.join(points)})
.control
tran 0.05n {time + PULSE_GAP:g}n
{measures}
.endc"""
    values = simulator.run("bigfet_iv", "BigFET pulsed I-V, gate at the drain", body,
                           [f"drain_{index}" for index in range(len(probes))])
    return [values[f"drain_{index}"] for index in range(len(probes))], list(PULSE_AMPERES)


def turn_on(simulator):
    """Driver delay against rail voltage, and GATE's shape, from rail steps."""
    copies = []
    for index, level in enumerate(STEP_LEVELS):
        copies.append(f"""
v_rail{index}    vdd{index} 0 pwl(0 0 {STEP_EDGE:g}n {level:g})
x_trigger{index} vdd{index} 0 trig{index}              clamp_trigger
x_driver{index}  vdd{index} 0 trig{index} gate{index}  clamp_driver
x_bigfet{index}  vdd{index} 0 gate{index}              clamp_bigfet""")
    vectors = " ".join(f"v(vdd{index}) v(gate{index})" for index in range(len(STEP_LEVELS)))
    body = "\n".join(copies) + f"""
.control
tran 0.01n {STEP_WINDOW:g}n
meas tran gate_end find v(gate0) at={STEP_WINDOW:g}n
wrdata turn_on.txt {vectors}
.endc"""
    simulator.run("turn_on", "clamp turn-on on rail steps", body, ["gate_end"])
    time, vectors = measure.read_record(simulator.folder / "turn_on.txt", 2 * len(STEP_LEVELS))

    rates, shape = [], None
    for level, rail, gate in zip(STEP_LEVELS, vectors[0::2], vectors[1::2]):
        fraction = gate / numpy.maximum(rail, 1e-3)
        settled = time > STEP_EDGE * 1e-9
        on = measure.first_rise(time[settled], fraction[settled], TURNED_ON)
        rates.append(0.0 if on is None else 1.0 / on)
        if level == SHAPE_LEVEL:
            if on is None:
                raise BenchError(f"turn_on: GATE never reached {TURNED_ON:g} of a {level:g} V rail")
            shape = (time / on, fraction)
    if sum(rate > 0 for rate in rates) < 4:
        raise BenchError(f"turn_on: GATE reached {TURNED_ON:g} of the rail at only {sum(rate > 0 for rate in rates)} steps")
    return model.TurnOn(([0.0, *STEP_LEVELS], [0.0, *rates]), shape)


def rail_capacitance(simulator):
    """Rail capacitance at 100 MHz, the IP and its decoupling, the clamp off."""
    body = f"""
.include {ROOT}/design/ain_esd.spice
.include {ROOT}/bench/loads.spice
v_rail vdd 0 dc {RAIL_BIAS:g} ac 1
x_dut  pad core vdd 0 ain_esd
.control
ac lin 1 100meg 100meg
let c_rail = -imag(i(v_rail)) / (2 * pi * real(frequency))
print c_rail
.endc"""
    return simulator.run("rail_capacitance", "rail capacitance", body, ["c_rail"])["c_rail"]


PAD_CELL = f"""
.include {ROOT}/bench/loads.spice
v_supply vdd 0 dc {{supply}}
v_pad    pad 0 dc {{pad}} ac 1
v_gate   gate 0 dc 0
* rail-side ports on the rails: their series resistance carries nanoamperes here
x_steer     pad vdd 0 vdd 0 vdd 0  pad_steer
x_secondary pad core gate vdd 0  pad_secondary"""


# ----------------------------------------------------------------------------
# Pad device currents
# ----------------------------------------------------------------------------

# Kit resistors carry ohmic current, which makes no shot noise, so the pad's
# nodes are followed through them to the devices behind.
RESISTORS  = {"rppd", "rhigh", "rsil"}
NODE_COUNT = {"r": 2, "c": 2, "d": 2, "m": 4}

# top-level nets of the pad-cell ports, CORE through v_load to the front-end gate;
# the steering cell's rail-side ports sit on their rails, since their series
# resistance (under an ohm, ain_esd.spice) carries only nanoamperes here
CONNECTIONS = {"pad": "pad", "vdd": "vdd", "vss": "0", "core": "core_cell", "gate": "gate", "trig": "vdd",
               "nwell": "vdd", "pwell": "0", "psource": "vdd", "nsource": "0"}


def subcircuit(text, cell):
    """Ports and element lines of one subcircuit, continuation lines joined."""
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\s+([^\n]*)$(.*?)^\.ends\b", text)
    if found is None:
        raise BenchError(f"no {cell} subcircuit in the netlist")
    ports = [token for token in found[1].split() if "=" not in token]
    lines = []
    for line in found[2].splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"{cell}: continuation line with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return ports, lines


def element_nodes(cell, line):
    """Nodes of one element line, and whether it is a resistor."""
    tokens = line.split()
    kind = tokens[0][0].lower()
    if kind == "x":
        positional = []
        for token in tokens[1:]:
            if "=" in token:
                break
            positional.append(token)
        if len(positional) < 2:
            raise BenchError(f"{cell}: cannot read the instance '{line}'")
        return positional[:-1], positional[-1].lower() in RESISTORS
    if kind in NODE_COUNT and len(tokens) >= NODE_COUNT[kind] + 2:
        return tokens[1:1 + NODE_COUNT[kind]], kind == "r"
    raise BenchError(f"{cell}: cannot read the element '{line}'")


def sensed_cell(text, cell, signals):
    """Copy of a cell with every device terminal on the pad's nodes brought out as a port.

    The pad's nodes are the signal ports and the internal nodes reached from
    them through resistors. Returns the copy, the cell's own ports, the
    internal pad nodes and (device, node, port) for each sensed terminal, in
    the order in which the copy adds them to its ports.
    """
    ports, lines = subcircuit(text, cell)
    port_names = {port.lower() for port in ports}
    network = {signal.lower() for signal in signals}
    if not network <= port_names:
        raise BenchError(f"{cell} has no port {', '.join(sorted(network - port_names))}")

    elements = [(line, *element_nodes(cell, line)) for line in lines if not line.startswith(".")]
    grown = True
    while grown:
        grown = False
        for _, nodes, resistor in elements:
            ends = [node.lower() for node in nodes[:2]]
            if resistor and any(end in network for end in ends):
                for end in ends:
                    if end not in network and end not in port_names and end != "0":
                        network.add(end)
                        grown = True

    internal = sorted(network - port_names)
    body, senses = [], []
    for line in lines:
        if line.startswith("."):
            body.append(line)
            continue
        tokens = line.split()
        nodes, resistor = element_nodes(cell, line)
        if not resistor:
            for position, node in enumerate(nodes):
                if node.lower() in network:
                    port = f"sense_{len(senses)}"
                    senses.append((tokens[0].lower(), node.lower(), port))
                    tokens[1 + position] = port
        body.append(" ".join(tokens))
    if not senses:
        raise BenchError(f"{cell}: no device on {', '.join(signals)}")

    added = internal + [port for _, _, port in senses]
    copy = "\n".join([f".subckt {cell}_sensed {' '.join(ports + added)}", *body, f".ends {cell}_sensed"])
    return copy, ports, internal, senses


def pad_leakage(simulator, temperature):
    """Net pad current and each pad device's current, 1.32 V, pad at mid-supply, GATE held low."""
    text = simulator.netlist.read_text()
    cells, instances, sources, devices = [], [], [], []
    for cell, prefix, signals in (("pad_steer", "steer", ["PAD"]), ("pad_secondary", "secondary", ["PAD", "CORE"])):
        copy, ports, internal, senses = sensed_cell(text, cell, signals)
        unknown = [port for port in ports if port.lower() not in CONNECTIONS]
        if unknown:
            raise BenchError(f"{cell} has port {', '.join(unknown)}, which the pad leakage deck does not connect")
        top = {**{port.lower(): CONNECTIONS[port.lower()] for port in ports},
               **{node: f"{prefix}_{node}" for node in internal}}
        nets = [CONNECTIONS[port.lower()] for port in ports] + [top[node] for node in internal]
        nets += [f"{prefix}_{port}" for _, _, port in senses]
        cells.append(copy)
        instances.append(f"x_{prefix} {' '.join(nets)} {cell}_sensed")
        for index, (device, node, port) in enumerate(senses):
            sources.append(f"v_{prefix}_{index} {top[node]} {prefix}_{port} 0")
            devices.append((f"{cell}.{device}", f"i_{prefix}_{index}", f"v_{prefix}_{index}"))

    names = ["i_pad_net", "i_load"] + [name for _, name, _ in devices]
    lets = "\n".join(f"let {name} = i({source})" for _, name, source in devices)
    body = "\n".join([
        f".include {ROOT}/bench/loads.spice",
        *cells,
        f"v_supply vdd 0 dc {LEAKAGE_VDD:g}",
        f"v_pad    pad 0 dc {LEAKAGE_VDD / 2:g}",
        "v_gate   gate 0 dc 0",
        "v_load   core_cell core 0",
        "* The configuration's node shunts would be an unsensed path from the pad,",
        "* so this later option raises them out of the operating point.",
        ".options rshunt=1e30",
        *instances,
        *sources,
        f".temp {temperature:g}",
        ".control",
        "op",
        "let i_pad_net = -i(v_pad)",
        "let i_load = i(v_load)",
        lets,
        *(f"print {name}" for name in names),
        ".endc"])
    name = f"pad_leakage_{temperature:g}c"
    values = simulator.run(name, f"pad leakage at {temperature:g} C", body, names)

    currents = {}
    for device, vector, _ in devices:
        currents[device] = currents.get(device, 0.0) + values[vector]
    residual = values["i_pad_net"] - values["i_load"] - sum(currents.values())
    scale = sum(abs(current) for current in currents.values()) + abs(values["i_load"])
    if abs(residual) > SENSE_AGREEMENT * scale + SENSE_FLOOR:
        raise BenchError(f"{name}: the pad devices carry {residual * 1e9:.4g} nA less than the pad, "
                         "so a path from the pad was not sensed")
    return values["i_pad_net"], currents


def pad_currents(currents):
    """Current into the pad and out of it, from device currents signed out of the pad."""
    into = -sum(current for current in currents.values() if current < 0)
    out = sum(current for current in currents.values() if current > 0)
    return into, out


def isolation_size(netlist):
    """Parameters of the rppd instance in pad_secondary, for a copy of it alone."""
    # The steering cell holds an rppd of its own, so only pad_secondary is read.
    cell = re.search(r"(?ims)^\.subckt\s+pad_secondary\b.*?^\.ends\b", pathlib.Path(netlist).read_text())
    if cell is None:
        raise BenchError(f"{netlist}: no pad_secondary subcircuit")
    found = re.findall(r"(?im)^x\w*\s+\S+\s+\S+\s+\S+\s+rppd\s+(.*)$", cell[0])
    if len(found) != 1:
        raise BenchError(f"{netlist}: expected one rppd instance in pad_secondary, found {len(found)}")
    return found[0].strip()


def isolation(simulator, supply):
    """Noise at CORE from 0.5 to 150 Hz, the isolation resistor and rppd alone."""
    low, high = model.NOISE_BAND_HZ
    body = PAD_CELL.format(supply=supply, pad=supply / 2) + f"""
x_alone end_a end_b 0 rppd {isolation_size(simulator.netlist)}
v_alone end_a 0 dc 0 ac 1
r_open  end_b 0 1e15
.control
tf v(core) v_pad
let r_core = output_impedance_at_v(core)
print r_core
tf v(end_b) v_alone
let r_alone = output_impedance_at_v(end_b)
print r_alone
noise v(core) v_pad lin {NOISE_POINTS} {low:g} {high:g}
let noise_core = onoise_total
print noise_core
noise v(end_b) v_alone lin {NOISE_POINTS} {low:g} {high:g}
let noise_alone = onoise_total
print noise_alone
.endc"""
    return simulator.run("isolation", "isolation resistor noise", body, ["r_core", "r_alone", "noise_core", "noise_alone"])


def transistor_peak(simulator, zap, rise):
    """Peak rail of the hbm_vdd bench itself, on this run's netlist."""
    deck = (ROOT / "bench" / "hbm_vdd.spice").read_text()
    deck = deck.replace("$ROOT", str(ROOT))
    deck, count = re.subn(r"(?m)^\.param zap=\S+ rise=\S+$", f".param zap={zap} rise={rise}", deck)
    if count != 1:
        raise BenchError("bench/hbm_vdd.spice has no single '.param zap=... rise=...' line")
    deck = re.sub(r"(?im)^wrdata .*$", "", deck)
    deck = re.sub(r"(?im)^\s*\.end\s*$", "", deck)
    deck = "\n".join(line for line in deck.splitlines()[1:])
    name = f"hbm_vdd_{zap}_rise_{rise}"
    return simulator.run(name, f"hbm_vdd at {zap} V, rise {rise} ns", deck, ["vdd_peak"])["vdd_peak"]

# ----------------------------------------------------------------------------
# Bus resistance
# ----------------------------------------------------------------------------

def bus_resistance(path=ROOT / "design" / "rail_clamp.spice"):
    """Sum of the VDD and VSS bus resistors of the rail clamp level."""
    text = pathlib.Path(path).read_text()
    values = {}
    for name in ("rvdd_bus", "rvss_bus"):
        found = re.findall(rf"(?im)^{name}\s+\S+\s+\S+\s+([\d.]+(?:e[-+]?\d+)?)\s*$", text)
        if len(found) != 1:
            raise BenchError(f"{path}: expected one plain {name} resistor, found {len(found)}")
        values[name] = float(found[0])
    return sum(values.values())

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def worse_edge(peaks):
    """The rise time whose peak is the highest, from a mapping of rise to peak."""
    if not peaks:
        raise BenchError("no peaks to compare")
    return max(peaks, key=peaks.get)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--curve", action="store_true",
                        help="also write the 0.5 to 4 kV curve and transistor points at both edges")
    options = parser.parse_args()

    try:
        environment = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "vdd", "temp")}
    except KeyError as missing:
        print(f"model_bench.py: {missing.args[0]} is not set; run it as a signoff command bench", file=sys.stderr)
        return 2

    try:
        simulator = Simulator(environment["dir"], environment["header"], environment["netlist"])
        supply, temperature = float(environment["vdd"]), float(environment["temp"])

        # parameters
        volts, amperes = bigfet_iv(simulator)
        bigfet, fit_error = model.fit_power_law(volts, amperes)
        clamp = model.RailClamp(bigfet, bus_resistance(), rail_capacitance(simulator), turn_on(simulator))

        # model peaks
        peaks = {(zap, rise): model.peak_rail(model.HbmNetwork(zap, rise), clamp) for zap in ZAPS for rise in RISES}

        # transistors at 2 kV, the worse edge compared
        transistor = {(2000, rise): transistor_peak(simulator, 2000, rise) for rise in RISES}
        worse = worse_edge({rise: transistor[(2000, rise)] for rise in RISES})
        spot_rises = RISES if options.curve else [worse]
        for zap in (500, 4000):
            for rise in spot_rises:
                transistor[(zap, rise)] = transistor_peak(simulator, zap, rise)

        # electrode, shot and isolation noise
        leakage = {temperature: pad_leakage(simulator, temperature) for temperature in SHOT_TEMPS}
        electrode = model.electrode_error(leakage[LEAKAGE_TEMP][0])
        shot = {temperature: model.shot_noise(list(currents.values())) for temperature, (_, currents) in leakage.items()}
        noise = isolation(simulator, supply)
        alone = model.thermal_noise(noise["r_alone"], temperature)
        if abs(noise["noise_alone"] / alone - 1) > NOISE_AGREEMENT:
            raise BenchError(f"rppd alone gives {noise['noise_alone'] * 1e9:.2f} nV against 4kTR {alone * 1e9:.2f} nV, "
                             "so ngspice does not model its thermal noise")
        thermal_core = model.thermal_noise(noise["r_core"], temperature)
    except (BenchError, model.ModelError, measure.MeasureError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1

    def agreement(zap, rise):
        return abs(peaks[(zap, rise)] - transistor[(zap, rise)]) / transistor[(zap, rise)] * 100

    figures = {
        "agreement_pct":            agreement(2000, worse),
        "rail_peak_4kv":            peaks[(4000, worse_edge({rise: peaks[(4000, rise)] for rise in RISES}))],
        "electrode_error_mv":       electrode * 1e3,
        "isolation_noise_nv":       noise["noise_core"] * 1e9,
        "shot_noise_27c_nv":        shot[27.0] * 1e9,
        "shot_noise_85c_nv":        shot[85.0] * 1e9,
        "pad_in_27c_na":            pad_currents(leakage[27.0][1])[0] * 1e9,
        "pad_out_27c_na":           pad_currents(leakage[27.0][1])[1] * 1e9,
        "pad_in_85c_na":            pad_currents(leakage[85.0][1])[0] * 1e9,
        "pad_out_85c_na":           pad_currents(leakage[85.0][1])[1] * 1e9,
        "isolation_4ktr_nv":        thermal_core * 1e9,
        "rail_peak_model_2kv":      peaks[(2000, worse)],
        "rail_peak_transistor_2kv": transistor[(2000, worse)],
        "worse_rise_ns":            worse,
        "agreement_0p5kv_pct":      agreement(500, worse),
        "agreement_4kv_pct":        agreement(4000, worse),
        "rail_peak_model_0p5kv":    peaks[(500, worse)],
        "rail_peak_transistor_0p5kv": transistor[(500, worse)],
        "rail_peak_model_4kv":      peaks[(4000, worse)],
        "rail_peak_transistor_4kv": transistor[(4000, worse)],
        "bigfet_k":                 bigfet.k,
        "bigfet_vth":               bigfet.vth,
        "bigfet_alpha":             bigfet.alpha,
        "bigfet_fit_error_pct":     fit_error * 100,
        "bus_ohm":                  clamp.bus_ohm,
        "rail_capacitance_pf":      clamp.capacitance * 1e12,
        "isolation_ohm":            noise["r_core"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    if options.curve:
        with open(pathlib.Path(environment["dir"]) / "rail_peak_curve.csv", "w", newline="") as file:
            writer = csv.writer(file)
            writer.writerow(["view", "rise_ns", "zap_v", "rail_peak_v"])
            for rise in RISES:
                for zap, peak in zip(CURVE_ZAPS, model.peak_curve(clamp, CURVE_ZAPS, rise)):
                    writer.writerow(["model", rise, zap, f"{peak:.4f}"])
                for zap in ZAPS:
                    writer.writerow(["extracted", rise, zap, f"{transistor[(zap, rise)]:.4f}"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
