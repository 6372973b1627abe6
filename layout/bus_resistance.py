#!/usr/bin/env python3
# ============================================================================
# bus_resistance.py   supply wiring resistance from an rc extraction
# ============================================================================
"""Usage: bus_resistance.py RC_EXTRACTED.spice NET [NET ...]

For each NET, 1 A is spread evenly over the MOS source and drain terminals
on that net, the port node is grounded, and the mean terminal voltage of an
operating point is the effective resistance in ohms. Only the net's own
resistors are simulated.
"""

import collections
import re
import subprocess
import sys
import tempfile
from pathlib import Path

VOLTAGE = re.compile(r"^v\((\S+)\)\s*=\s*(\S+)")


def on_net(node, net):
    return node == net or node.startswith(net + "__")


def source_drain_terminals(lines, net):
    terminals = []
    for line in lines:
        if line[:1] in "Xx":
            fields = line.split()
            terminals += [node for node in (fields[1], fields[3]) if on_net(node, net)]
    return terminals


def deck(lines, net, terminals):
    resistors = [line for line in lines
                 if line[:1] in "Rr" and all(on_net(node, net) for node in line.split()[1:3])]
    if not resistors or not terminals:
        raise ValueError(f"no resistors or no device terminals on {net}; is the netlist an rc extraction?")

    text = [f"* {net} wiring, 1 A over {len(terminals)} terminals", *resistors, f"vport {net} 0 0"]
    text += [f"itap{index} 0 {node} {1 / len(terminals)}" for index, node in enumerate(terminals)]
    text += [".control", "op", "set width=2000"]
    nodes = sorted(set(terminals))
    text += ["print " + " ".join(f"v({node})" for node in nodes[start:start + 40])
             for start in range(0, len(nodes), 40)]
    text += [".endc", ".end"]
    return "\n".join(text) + "\n", collections.Counter(terminals)


def resistance(lines, net, folder, terminals=None):
    """Mean, lowest and highest terminal voltage at 1 A, by default over every source and drain on net."""
    if terminals is None:
        terminals = source_drain_terminals(lines, net)
    text, terminals = deck(lines, net, terminals)
    path = Path(folder) / f"{net}_{abs(hash(tuple(terminals)))}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True)
    voltages = {}
    for line in done.stdout.splitlines():
        match = VOLTAGE.match(line.strip())
        if match:
            voltages[match.group(1).lower()] = float(match.group(2))
    missing = [node for node in terminals if node.lower() not in voltages]
    if done.returncode != 0 or missing:
        raise RuntimeError(f"ngspice gave no voltage for {len(missing)} terminals of {net}")
    total = sum(terminals.values())
    mean = sum(voltages[node.lower()] * count for node, count in terminals.items()) / total
    values = [voltages[node.lower()] for node in terminals]
    return mean, min(values), max(values)


def main(argv):
    if len(argv) < 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    lines = Path(argv[1]).read_text().splitlines()
    with tempfile.TemporaryDirectory() as folder:
        for net in argv[2:]:
            try:
                mean, low, high = resistance(lines, net, folder)
            except (ValueError, RuntimeError) as error:
                print(f"bus_resistance: {error}", file=sys.stderr)
                return 1
            print(f"{net}_ohm = {mean:.4f}   (terminals from {low:.4f} to {high:.4f})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
