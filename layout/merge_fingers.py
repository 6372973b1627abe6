#!/usr/bin/env python3
# ============================================================================
# merge_fingers.py   merge parallel MOS fingers of an extracted netlist
# ============================================================================
"""Merge the parallel fingers that Magic extracts one by one.

Usage: merge_fingers.py EXTRACTED.spice MERGED.spice

The input holds one instance per finger, as Magic writes it. Fingers that are
the same device in parallel (model, gate, bulk, the pair of source and drain
nets with their own junction area and perimeter, width, length and every other
parameter) become one instance with m set to their count. Source and drain may
be swapped between fingers, since PSP is symmetric. Capacitors, resistors and
every other line are kept as written.

The kit's sg13_lv_nmos and sg13_lv_pmos scale the outer fringe capacitance
(cfrw) by 1/ng, so summing fingers into one instance with ng would drop the
fringe of all fingers but one. PSP multiplies every current and charge by m,
which keeps the merge exact, and the kit's mismatch sigma scales with
1/sqrt(m w l) as it would for one device of the summed width.
"""

import re
import sys
from pathlib import Path

MOS_MODEL = re.compile(r"^sg13_(lv|hv)_[np]mos$")
SIDES = {"d": ("ad", "pd"), "s": ("as", "ps")}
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
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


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


def parameters(items, where):
    """key=value items of an instance line, keys in lower case."""
    params = {}
    for item in items:
        key, _, text = item.partition("=")
        if not key or not text:
            raise NetlistError(f"{where}: '{item}' is not a key=value parameter")
        params[key.lower()] = text
    return params


def parse_mos(tokens, where):
    """Return (nets, model, params) of a MOS instance, or None for another subcircuit."""
    positional = [t for t in tokens[1:] if "=" not in t]
    if not positional:
        raise NetlistError(f"{where}: instance {tokens[0]} has no nets or model")
    model = positional[-1]
    if not MOS_MODEL.match(model):
        return None
    if len(positional) != 5 or tokens.index(model) != 5:
        raise NetlistError(f"{where}: {model} instance {tokens[0]} has "
                           f"{len(positional) - 1} nets, expected 4 (d g s b) before the parameters")
    params = parameters(tokens[6:], where)
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: {tokens[0]} has no {key}")
    if value(params.get("ng", "1"), where) != 1:
        # signoff extract writes the cell's own netlist where a configuration
        # sets extracted, which would feed a merged netlist back into this script
        raise NetlistError(f"{where}: ng={params['ng']}, but Magic writes one instance per finger, "
                           "so this netlist is merged already; extract with a configuration "
                           "that does not set extracted for the cell")
    if value(params.get("m", "1"), where) != 1:
        raise NetlistError(f"{where}: m={params['m']}, so this netlist is merged already")
    return positional[:4], model, params


# ----------------------------------------------------------------------------
# Merge
# ----------------------------------------------------------------------------

def device_key(nets, model, params, where):
    """Same key for the same device, whichever side is called the drain."""
    drain, gate, source, bulk = nets

    def side(net, letter):
        area, perimeter = SIDES[letter]
        return (net,
                round(value(params[area], where) * 1e24) if area in params else None,
                round(value(params[perimeter], where) * 1e12) if perimeter in params else None)

    sides = tuple(sorted([side(drain, "d"), side(source, "s")], key=repr))
    sizes = tuple(round(value(params[key], where) * 1e12) for key in ("w", "l"))
    rest = tuple(sorted((key, text) for key, text in params.items()
                        if key not in ("ad", "pd", "as", "ps", "w", "l", "ng", "m")))
    return model, gate, bulk, sides, sizes, rest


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
            output += [f"{first} m={count}" for first, count in groups.values()]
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
        parsed = parse_mos(tokens, where) if lowered[0] == "x" else None
        if parsed is None:
            output.append(line)
            continue

        key = device_key(*parsed, where)
        first, count = groups.get(key, (stripped, 0))
        groups[key] = (first, count + 1)

    if inside:
        raise NetlistError(f"{source}: .subckt with no .ends")
    if subckts == 0:
        raise NetlistError(f"{source}: no .subckt found")
    return "\n".join(output) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        text = source.read_text()
        merged = merge(text, str(source))
    except (NetlistError, OSError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* merged from {source} by layout/merge_fingers.py\n" + merged)
    before = sum(1 for line in text.splitlines() if line[:1] in "Xx")
    after = sum(1 for line in merged.splitlines() if line[:1] in "Xx")
    print(f"{target}: {before} instances merged into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
