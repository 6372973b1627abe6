#!/usr/bin/env python3
# ============================================================================
# junction.py   drain perimeter of the steering devices
# ============================================================================
"""Print the total junction perimeter on PAD of each steering device type.

The kit's junction model carries amperes only as far as its perimeter allows,
so the pad_steer netlist must carry explicit pd and m on the devices at PAD.
"""
import argparse
import re
import sys

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def subcircuit(text, name):
    lines = text.replace("\n+", " ").splitlines()
    start = [index for index, line in enumerate(lines) if re.match(rf"(?i)\s*\.subckt\s+{name}\s", line)]
    if len(start) != 1:
        raise ValueError(f"the netlist defines {name} {len(start)} times")
    body = []
    for line in lines[start[0] + 1:]:
        if re.match(r"(?i)\s*\.ends", line):
            return body
        if re.match(r"(?i)\s*\.subckt", line):
            break
        body.append(line)
    raise ValueError(f"{name} has no .ends")


def drain_perimeters(text, cell="pad_steer", pad="PAD"):
    """Total junction perimeter in um on PAD of the nmos and pmos devices, one side of each."""
    totals = {"nmos": 0.0, "pmos": 0.0}
    for line in subcircuit(text, cell):
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = next((word for word in words if re.fullmatch(r"(?i)sg13_lv_[np]mos", word)), None)
        if model is None:
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)

        # Magic may call either side the drain. A slice has both sides on
        # PAD, and its source is a stub of 1e-18 m2, so its drain counts.
        side = next(((position, key) for position, key in ((1, "pd"), (3, "ps"))
                     if words[position].lower() == pad.lower()), None)
        if side is None:
            continue
        key = side[1]
        if key not in values:
            raise ValueError(f"{words[0]} has no {key}, so the wrapper's finger formula sets its junction")
        totals[model[-4:].lower()] += number(values[key]) * number(values.get("m", "1")) * 1e6
    for kind, total in totals.items():
        if total == 0:
            raise ValueError(f"no {kind} device has a junction on {pad} in {cell}")
    return totals


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    args = parser.parse_args()
    try:
        with open(args.netlist) as handle:
            totals = drain_perimeters(handle.read())
    except (OSError, ValueError) as error:
        print(f"junction: {error}", file=sys.stderr)
        return 1
    for kind, total in totals.items():
        print(f"steer_{kind}_perimeter_um = {total:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
