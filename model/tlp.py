#!/usr/bin/env python3
# ============================================================================
# tlp.py   transmission-line-pulse I-V of clamp and pad
# ============================================================================
import argparse
import csv
import os
import pathlib
import resource
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench"))
import kit
from measure import MeasureError, read_record

RUNS   = ROOT / "build/tlp"

# ----------------------------------------------------------------------------
# Circuit
# ----------------------------------------------------------------------------

CELLS = [
    ("clamp_trigger", "build/extracted/clamp_trigger.spice", "extracted"),
    ("clamp_driver",  "build/extracted/clamp_driver.spice",  "extracted"),
    ("clamp_bigfet",  "build/merged/clamp_bigfet.spice",     "extracted"),
    ("pad_steer",     "build/netlist/pad_steer.spice",       "schematic"),
    ("pad_secondary", "build/netlist/pad_secondary.spice",   "schematic"),
]
LEVELS = ["design/ain_esd.spice", "bench/loads.spice"]

# tester node of each device under test
DUTS = {"clamp": "vdd", "pad": "pad"}

# ----------------------------------------------------------------------------
# Pulse and window
# ----------------------------------------------------------------------------
# The pulse is 100 ns wide between its 50 % points, with 2 ns linear edges.
# It reaches the DUT when its edge starts there, after the source delay and
# the line delay.

LINE_OHM           = 50
LINE_DELAY_NS      = 10
PULSE_DELAY_NS     = 5
EDGE_NS            = 2
WIDTH_NS           = 100
WINDOW_NS          = (70, 90)
STOP_NS            = 160
MAX_STEP_NS        = 0.2
MIN_WINDOW_SAMPLES = 10

ARRIVAL_NS = PULSE_DELAY_NS + LINE_DELAY_NS

# open-circuit source voltage of each level
SOURCE_V = [4, 7, 11, 16, 22, 30, 38, 46, 55, 65, 75, 85, 95, 110, 125, 140]

# ----------------------------------------------------------------------------
# Window average
# ----------------------------------------------------------------------------

def window_average(time, values, start, stop):
    """Time-weighted mean of a sampled waveform from start to stop, linear between samples."""
    if not start < stop:
        raise MeasureError(f"window {start:g} to {stop:g} s is empty or reversed")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record, "
                           f"{time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    if numpy.count_nonzero(inside) < MIN_WINDOW_SAMPLES:
        raise MeasureError(f"{numpy.count_nonzero(inside)} samples between {start:g} and {stop:g} s, "
                           f"at least {MIN_WINDOW_SAMPLES} needed")
    span = numpy.concatenate([[start], time[inside], [stop]])
    level = numpy.interp(span, time, values)
    area = numpy.sum(0.5 * (level[1:] + level[:-1]) * numpy.diff(span))
    return area / (stop - start)


def pulse_figures(path):
    """DUT voltage, DUT current and CORE voltage averaged over the window of one record."""
    time, (v_dut, i_dut, v_core) = read_record(path, 3)
    start, stop = ((ARRIVAL_NS + edge) * 1e-9 for edge in WINDOW_NS)
    return [window_average(time, vector, start, stop) for vector in (v_dut, i_dut, v_core)]

# ----------------------------------------------------------------------------
# Corner and options
# ----------------------------------------------------------------------------

def corner_setting(name):
    corners = kit.locked_corners()
    if name not in corners:
        raise SystemExit(f"tlp.py: no corner {name} in {kit.LIMITS.relative_to(ROOT)}, "
                         f"only {', '.join(corners)}")
    corner = corners[name]
    return {"process": corner["process"], "temp": corner["temp"],
            "res": corner.get("res", "typ"), "cap": corner.get("cap", "typ")}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck(dut, source_v, corner, record):
    includes = [ROOT / path for _, path, _ in CELLS] + [ROOT / path for path in LEVELS]
    missing = [str(path) for path in includes if not path.is_file()]
    if missing:
        raise SystemExit(f"tlp.py: missing {' '.join(missing)} (make tlp builds them)")

    flat = WIDTH_NS - EDGE_NS
    return "\n".join([
        f"* tlp {dut}, {source_v} V pulse from a {LINE_OHM} ohm line",
        kit.corner_libraries(corner["process"], corner["res"], corner["cap"]),
        f".option {kit.spice_options()}",
        f".temp {corner['temp']}",
        *(f".include {path}" for path in includes),
        "",
        "* tester",
        f"vpulse  charge 0    pulse(0 {source_v} {PULSE_DELAY_NS}n {EDGE_NS}n {EDGE_NS}n {flat}n)",
        f"rsource charge line {LINE_OHM}",
        f"tline   line 0 probe 0 z0={LINE_OHM} td={LINE_DELAY_NS}n",
        f"vprobe  probe {DUTS[dut]} 0",
        "",
        "* device, unpowered",
        "x_dut   pad core vdd 0 ain_esd",
        "",
        ".control",
        f"tran 0.1n {STOP_NS}n 0 {MAX_STEP_NS}n",
        f"wrdata {record} v({DUTS[dut]}) i(vprobe) v(core)",
        ".endc",
        ".end",
        "",
    ])


def views():
    extracted = [cell for cell, _, view in CELLS if view == "extracted"]
    schematic = [cell for cell, _, view in CELLS if view == "schematic"]
    return f"extracted {' '.join(extracted)}, schematic {' '.join(schematic)}"

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def sweep(corner_name, levels):
    corner = corner_setting(corner_name)
    folder = RUNS / corner_name
    folder.mkdir(parents=True, exist_ok=True)
    rows = []
    for dut in DUTS:
        for level in levels:
            source_v = SOURCE_V[level]
            record = folder / f"{dut}_{level:02d}.txt"
            record.unlink(missing_ok=True)
            kit.run(deck(dut, source_v, corner, record))
            try:
                v_dut, i_dut, v_core = pulse_figures(record)
            except MeasureError as error:
                raise SystemExit(f"tlp.py: {dut} level {level} at {corner_name}: {error}")
            rows.append([corner_name, dut, level, source_v, v_dut, i_dut, v_core])
            print(f"{corner_name:8s} {dut:5s} {level:2d} {source_v:5g} V  "
                  f"v_dut {v_dut:7.4f} V  i_dut {i_dut:7.4f} A  v_core {v_core:7.4f} V", flush=True)
    return rows

# ----------------------------------------------------------------------------
# Table and plot
# ----------------------------------------------------------------------------

def write_table(path, rows, corners, command):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by {command}\n")
        for name in corners:
            setting = corner_setting(name)
            handle.write(f"# corner {name}: {setting['process']}, {setting['temp']} C, "
                         f"res {setting['res']}, cap {setting['cap']}, unpowered\n")
        handle.write(f"# views: {views()}\n")
        handle.write(f"# {WIDTH_NS} ns pulses with {EDGE_NS} ns edges from a {LINE_OHM} ohm source "
                     f"through a {LINE_OHM} ohm line, source_V open-circuit\n")
        handle.write(f"# v_dut, i_dut and v_core averaged {WINDOW_NS[0]} to {WINDOW_NS[1]} ns "
                     f"after the pulse reaches the DUT\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "dut", "level", "source_V", "v_dut_V", "i_dut_A", "v_core_V"])
        for corner, dut, level, source_v, v_dut, i_dut, v_core in rows:
            writer.writerow([corner, dut, level, source_v, f"{v_dut:.5g}", f"{i_dut:.5g}", f"{v_core:.5g}"])


def plot(path, rows, corners):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    titles = {"clamp": "rail clamp, VDD to VSS, PAD open", "pad": "PAD to VSS, VDD floating"}
    figure, axes = plt.subplots(1, len(DUTS), figsize=(8, 3.4))
    for axis, dut in zip(axes, DUTS):
        for corner in corners:
            points = [(row[4], row[5]) for row in rows if row[0] == corner and row[1] == dut]
            axis.plot(*zip(*points), "o-", markersize=4, label=corner)
        axis.set(xlabel="V (V)", ylabel="I (A)", title=titles[dut])
        axis.set_xlim(left=0)
        axis.set_ylim(bottom=0)
        axis.grid(True, alpha=0.3)
        axis.legend(loc="upper left", fontsize=8)
    figure.text(0.01, 0.01, f"TLP {WIDTH_NS} ns, {WINDOW_NS[0]}-{WINDOW_NS[1]} ns average; {views()}; model/tlp.py",
                fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=80)
    plt.close(figure)

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="TLP I-V of the rail clamp and of the pad to VSS")
    parser.add_argument("--corner", action="append",
                        help="corner of the locked limits, repeatable (default tt)")
    parser.add_argument("--level", action="append", type=int,
                        help=f"level index 0 to {len(SOURCE_V) - 1}, repeatable (default all)")
    parser.add_argument("--csv", default="doc/tlp.csv")
    parser.add_argument("--plot", default="doc/plots/tlp.png")
    args = parser.parse_args()

    corners = args.corner or ["tt"]
    levels = args.level if args.level is not None else list(range(len(SOURCE_V)))
    for level in levels:
        if not 0 <= level < len(SOURCE_V):
            raise SystemExit(f"tlp.py: level {level} is not in 0 to {len(SOURCE_V) - 1}")

    rows = []
    for corner in corners:
        rows += sweep(corner, levels)

    command = " ".join(["model/tlp.py", *sys.argv[1:]])
    if os.environ.get("MAKELEVEL"):
        command += " (make tlp)"
    write_table(ROOT / args.csv, rows, corners, command)
    plot(ROOT / args.plot, rows, corners)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{len(rows)} pulses, ngspice CPU {used.ru_utime + used.ru_stime:.1f} s, "
          f"written to {args.csv} and {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
