#!/usr/bin/env python3
# ============================================================================
# merge_fingers.py   merge parallel MOS fingers of an extracted netlist
# ============================================================================
"""Merge the parallel fingers that Magic extracts one by one.

Usage: merge_fingers.py EXTRACTED.spice MERGED.spice

The input holds one instance per finger, as Magic writes it. Fingers merge
when they share model, gate, bulk and the pair of source and drain nets,
length, finger width and every other parameter. The merged
instance carries ng fingers, the summed width and the summed junction areas
and perimeters, which the kit's wrapper hands unchanged to PSP when as is
given. Capacitors, resistors and every other line are kept as written.

Note that JUNCAP2 limits forward junction current per instance (imax), so a
merged junction that is forward-biased by amperes reads differently from the
fingers. The merge is exact while junctions stay reverse-biased or below
1.5 mA per finger.
"""

import re
import sys
from pathlib import Path

MOS_MODEL = re.compile(r"^sg13_(lv|hv)_[np]mos$")
SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def value(text, where):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    number = float(match.group(1))
    return number * SUFFIX.get(match.group(2), 1.0)


def joined_lines(text, source):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.rstrip()))
    return lines


def parse_mos(tokens, where):
    """Return (nets, model, params) of a MOS instance, or None for another subcircuit."""
    positional = [t for t in tokens[1:] if "=" not in t]
    named = [t for t in tokens[1:] if "=" in t]
    if not positional:
        raise NetlistError(f"{where}: instance {tokens[0]} has no nets or model")
    model = positional[-1]
    if not MOS_MODEL.match(model):
        return None
    if len(positional) != 5:
        raise NetlistError(f"{where}: {model} instance {tokens[0]} has "
                           f"{len(positional) - 1} nets, expected 4 (d g s b)")
    if tokens.index(model) != 5:
        raise NetlistError(f"{where}: parameters before the model in {tokens[0]}")
    params = {}
    for item in named:
        key, _, text = item.partition("=")
        if not key or not text:
            raise NetlistError(f"{where}: '{item}' is not a key=value parameter")
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: {tokens[0]} has no {key}")
    return positional[:4], model, params


# ----------------------------------------------------------------------------
# Merge
# ----------------------------------------------------------------------------

class Group:
    def __init__(self, name, nets, model, params):
        self.name = name
        self.nets = nets
        self.model = model
        self.fingers = 0
        self.sums = dict.fromkeys(SUMMED, 0.0)
        self.present = set()
        self.other = {k: v for k, v in params.items() if k not in SUMMED and k not in ("ng", "m")}

    def add(self, params, swapped, where):
        for key in SUMMED:
            if key in params:
                target = SWAPPED.get(key, key) if swapped else key
                self.sums[target] += value(params[key], where)
                self.present.add(target)
        self.fingers += 1

    def line(self):
        fields = [self.name, *self.nets, self.model]
        for key in ("ad", "pd", "as", "ps"):
            if key in self.present:
                fields.append(f"{key}={self.sums[key]:.6g}")
        fields.append(f"w={self.sums['w']:.6g}")
        fields.append(f"l={self.other['l']}")
        fields.append(f"ng={self.fingers}")
        fields += [f"{k}={v}" for k, v in self.other.items() if k != "l"]
        return " ".join(fields)


def group_key(nets, model, params, where):
    drain, gate, source, bulk = nets
    if drain > source:
        drain, source = source, drain
    fingers = value(params.get("ng", "1"), where)
    if fingers != 1:
        # signoff extract writes the cell's own netlist where a configuration
        # sets extracted, which would feed a stale merge back into this script
        raise NetlistError(f"{where}: ng={params['ng']}, but Magic writes one instance per finger, "
                           "so this netlist is merged already; extract with a configuration "
                           "that does not set extracted for the cell")
    if "m" in params and value(params["m"], where) != 1:
        raise NetlistError(f"{where}: m={params['m']} on an extracted finger is not handled")
    finger_width = round(value(params["w"], where) * 1e12)
    length = round(value(params["l"], where) * 1e12)
    rest = tuple(sorted((k, v) for k, v in params.items()
                        if k not in SUMMED and k not in ("ng", "m", "w", "l")))
    return model, drain, gate, source, bulk, length, finger_width, rest


def merge(text, source="netlist"):
    lines = joined_lines(text, source)
    if not any(line.strip() and not line.lstrip().startswith("*") for _, line in lines):
        raise NetlistError(f"{source}: empty netlist")

    output = []
    groups = {}
    inside = False
    subckts = 0
    for number, line in lines:
        where = f"{source}:{number}"
        stripped = line.strip()
        lowered = stripped.lower()
        if lowered.startswith(".subckt"):
            if inside:
                raise NetlistError(f"{where}: .subckt inside a .subckt")
            inside = True
            subckts += 1
            groups = {}
            output.append(line)
            continue
        if lowered.startswith(".ends"):
            if not inside:
                raise NetlistError(f"{where}: .ends with no .subckt")
            output.extend(("group", g) for g in groups.values())
            inside = False
            output.append(line)
            continue
        if not stripped or stripped.startswith("*") or not inside:
            output.append(line)
            continue
        tokens = stripped.split()
        if lowered[0] in "cr":
            if len(tokens) < 4:
                raise NetlistError(f"{where}: {tokens[0]} needs two nets and a value")
            value(tokens[3].partition("=")[2] or tokens[3], where)
        if lowered[0] != "x":
            output.append(line)
            continue

        parsed = parse_mos(tokens, where)
        if parsed is None:
            output.append(line)
            continue
        nets, model, params = parsed
        key = group_key(nets, model, params, where)
        if key not in groups:
            groups[key] = Group(tokens[0], nets, model, params)
        groups[key].add(params, nets[0] != groups[key].nets[0], where)

    if inside:
        raise NetlistError(f"{source}: .subckt with no .ends")
    if subckts == 0:
        raise NetlistError(f"{source}: no .subckt found")

    text_out = []
    for item in output:
        if isinstance(item, tuple):
            text_out.append(item[1].line())
        else:
            text_out.append(item)
    return "\n".join(text_out) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        merged = merge(source.read_text(), str(source))
    except (NetlistError, OSError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    header = f"* merged from {source} by layout/merge_fingers.py\n"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(header + merged)
    before = sum(1 for line in source.read_text().splitlines() if line[:1] in "Xx")
    after = sum(1 for line in merged.splitlines() if line[:1] in "Xx")
    print(f"{target}: {before} instances merged into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
