# ============================================================================
# test_flat_ip.py   flat copy of the IP against its hierarchy
# ============================================================================
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[1]


def resistors(path):
    """Value text of every named resistor line, by name."""
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^(r\w+)\s+\S+\s+\S+\s+(.+?)\s*$", line, re.I)
        if match:
            found[match[1].lower()] = match[2].replace(" ", "")
    return found


def test_flat_copy_carries_the_series_resistance_of_the_hierarchy():
    # The leakage and ramp benches need the leaves at the top level, so
    # bench/flat_ip.spice repeats the resistors of the two SPICE levels.
    hierarchy = {**resistors(ROOT / "design/rail_clamp.spice"), **resistors(ROOT / "design/ain_esd.spice")}
    flat = resistors(ROOT / "bench/flat_ip.spice")
    assert sorted(flat) == sorted(hierarchy) == ["rnc", "rns", "rpc", "rps", "rvdd_bus", "rvss_bus"]
    assert flat == hierarchy
