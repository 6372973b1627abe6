#!/usr/bin/env python3
# ============================================================================
# slice_junctions.py   slice the extracted pad junctions as the schematic
# ============================================================================
"""Merge an extracted cell's fingers and slice its pad junctions.

Usage: slice_junctions.py SCHEMATIC.spice EXTRACTED.spice SLICED.spice

The kit's junction model turns linear above imax = 1.5 mA per instance, so a
junction that carries amperes reads what its instance count makes it read.
The schematic therefore nets each steering unit's drain as k slices: the
unit's own device with 1/k of the drain, and k - 1 gate-off instances with
drain, gate and source all on the pad net. Magic extracts each drawn unit
with its whole drain, so this step merges the extracted fingers
(merge_fingers.py) and moves each host device's pad-side area and perimeter
onto k instances in the same way. Hosts, k and the slice instances' own
sizes are read from the schematic, which LVS has matched to the layout.
"""

import sys
from pathlib import Path

import merge_fingers
from merge_fingers import NetlistError, joined_lines, parameters, value


def mos_lines(text, source):
    """(tokens, nets, model, params) of every MOS instance of the one subcircuit."""
    found = []
    for number, line in joined_lines(text, source):
        stripped = line.strip()
        if not stripped or stripped.startswith("*") or stripped[0] in ".+":
            continue
        tokens = stripped.split()
        if tokens[0][0].lower() != "x":
            continue
        parsed = parse_sized(tokens, f"{source}:{number}")
        if parsed is not None:
            found.append((tokens, *parsed))
    return found


def parse_sized(tokens, where):
    """Nets, model and parameters of a MOS line, which may carry m as the schematic's do."""
    positional = [t for t in tokens[1:] if "=" not in t]
    if not positional or not merge_fingers.MOS_MODEL.match(positional[-1]):
        return None
    if len(positional) != 5:
        raise NetlistError(f"{where}: {tokens[0]} has {len(positional) - 1} nets, expected 4")
    return positional[:4], positional[4], parameters(tokens[6:], where)


# ----------------------------------------------------------------------------
# Slices of the schematic
# ----------------------------------------------------------------------------

def schematic_slices(text, source="schematic"):
    """One entry per sliced host: model, bulk, gate, pad and other net, w, l, k and the slice device."""
    devices = mos_lines(text, source)
    dummies = [(tokens, nets, model, params) for tokens, nets, model, params in devices
               if nets[0] == nets[1] == nets[2]]
    if not dummies:
        raise NetlistError(f"{source}: no slice instance (drain, gate and source on one net)")

    hosts = []
    for dummy_tokens, dummy_nets, dummy_model, dummy in dummies:
        net, bulk = dummy_nets[2], dummy_nets[3]
        area = value(dummy["ad"], source)
        found = []
        for tokens, nets, model, params in devices:
            if model != dummy_model or nets[3] != bulk or nets[0] == nets[1] == nets[2]:
                continue
            for side, key in ((0, "ad"), (2, "as")):
                if nets[side] == net and key in params and abs(value(params[key], source) - area) <= 1e-3 * area:
                    found.append((tokens, nets, params, nets[2 - side]))
        if len(found) != 1:
            raise NetlistError(f"{source}: slice {dummy_tokens[0]} has {len(found)} host devices, expected 1")
        tokens, nets, params, other = found[0]
        count = value(params.get("m", "1"), source)
        ratio = value(dummy.get("m", "1"), source) / count
        if ratio != round(ratio) or ratio < 1:
            raise NetlistError(f"{source}: {dummy_tokens[0]} is not a whole number of slices of {tokens[0]}")
        hosts.append({"name": tokens[0], "model": dummy_model, "bulk": bulk, "gate": nets[1], "net": net, "other": other,
                      "w": value(params["w"], source), "l": value(params["l"], source),
                      "units": round(count), "k": round(ratio) + 1,
                      "slice_w": dummy["w"], "slice_l": dummy["l"],
                      "slice_as": dummy.get("as", "0"), "slice_ps": dummy.get("ps", "0")})
    return hosts


# ----------------------------------------------------------------------------
# Slicing of the merged extraction
# ----------------------------------------------------------------------------

def number(quantity):
    return f"{quantity:.6g}"


def slice_netlist(schematic, extracted, source="extracted"):
    """The merged, sliced netlist, and per host the extracted units, area and perimeter."""
    hosts = schematic_slices(schematic)
    merged = merge_fingers.merge(extracted, source)
    lines = merged.splitlines()
    report = {host["name"]: {"units": 0, "area": 0.0, "perimeter": 0.0} for host in hosts}

    output = []
    for line in lines:
        tokens = line.split()
        parsed = parse_sized(tokens, source) if tokens and tokens[0][0].lower() == "x" else None
        host = None
        if parsed is not None:
            nets, model, params = parsed
            for candidate in hosts:
                if (model == candidate["model"] and nets[3] == candidate["bulk"] and nets[1] == candidate["gate"]
                        and sorted([nets[0], nets[2]]) == sorted([candidate["net"], candidate["other"]])
                        and abs(value(params["w"], source) - candidate["w"]) <= 1e-3 * candidate["w"]
                        and abs(value(params["l"], source) - candidate["l"]) <= 1e-3 * candidate["l"]):
                    host = candidate
        if host is None:
            output.append(line)
            continue

        side = ("ad", "pd") if nets[0] == host["net"] else ("as", "ps")
        for key in side:
            if key not in params:
                raise NetlistError(f"{source}: {tokens[0]} has no {key} on {host['net']}")
        units = round(value(params.get("m", "1"), source))
        area, perimeter = (value(params[key], source) for key in side)
        entry = report[host["name"]]
        entry["units"] += units
        entry["area"] += units * area
        entry["perimeter"] += units * perimeter

        k = host["k"]
        params[side[0]] = number(area / k)
        params[side[1]] = number(perimeter / k)
        output.append(" ".join(tokens[:6] + [f"{key}={text}" for key, text in params.items()]))
        net = host["net"]
        output.append(f"{tokens[0]}_slice {net} {net} {net} {host['bulk']} {model} "
                      f"w={host['slice_w']} l={host['slice_l']} ad={number(area / k)} pd={number(perimeter / k)} "
                      f"as={host['slice_as']} ps={host['slice_ps']} m={units * (k - 1)}")

    for host in hosts:
        if report[host["name"]]["units"] != host["units"]:
            raise NetlistError(f"{source}: {report[host['name']]['units']} extracted units match "
                               f"{host['name']}, the schematic has {host['units']}")
    return "\n".join(output) + "\n", hosts, report


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv):
    if len(argv) != 4:
        print("usage: slice_junctions.py SCHEMATIC.spice EXTRACTED.spice SLICED.spice", file=sys.stderr)
        return 2
    schematic, source, target = (Path(name) for name in argv[1:])
    try:
        text, hosts, report = slice_netlist(schematic.read_text(), source.read_text(), str(source))
    except (NetlistError, OSError) as error:
        print(f"slice_junctions: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* merged and sliced from {source} by layout/slice_junctions.py\n" + text)
    for host in hosts:
        entry = report[host["name"]]
        print(f"{target}: {host['name']} {entry['units']} units, {host['k']} slices each, "
              f"drain {entry['area'] / entry['units'] * 1e12:.4g} um2 and "
              f"{entry['perimeter'] / entry['units'] * 1e6:.4g} um per unit")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
