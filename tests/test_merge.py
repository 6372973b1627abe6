# ============================================================================
# test_merge.py   finger merge of extracted netlists
# ============================================================================
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers

CASES = ROOT / "tests/cases"


def canonical(device):
    """Sort key of a device. A frozenset's repr follows its hash order, which varies between runs."""
    model, gate, bulk, sides, *rest = device
    return repr((model, gate, bulk, sorted(sides), rest))


def devices(text):
    """Merged devices by content, each side with its own junction, names and order left out."""
    found = []
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        fields = line.split()
        drain, gate, source, bulk, model = fields[1:6]
        params = dict(item.split("=") for item in fields[6:])
        sides = frozenset([(drain, params["ad"], params["pd"]), (source, params["as"], params["ps"])])
        found.append((model, gate, bulk, sides, params["w"], params["l"], int(params["m"])))
    return sorted(found, key=canonical)


def capacitors(text):
    return sorted(line for line in text.splitlines() if line.startswith("C"))


def stack_device(top, junction, count):
    return ("sg13_lv_nmos", "GATE", "VSS", frozenset([top + junction, ("mid", "0.38p", "2.38u")]),
            "2u", "0.13u", count)


# ----------------------------------------------------------------------------
# Known result
# ----------------------------------------------------------------------------

def test_stack_merges_to_three_devices():
    merged = merge_fingers.merge((CASES / "merge_fingers.spice").read_text())
    expected = [stack_device(("VDD",), ("0.96p", "2.96u"), 2),
                stack_device(("VSS",), ("0.38p", "2.38u"), 2),
                stack_device(("VDD",), ("1.26p", "5.26u"), 1)]
    assert devices(merged) == sorted(expected, key=canonical)
    assert merged.count("pre_layout=0") == 3


def test_order_does_not_matter():
    forward = merge_fingers.merge((CASES / "merge_fingers.spice").read_text())
    reverse = merge_fingers.merge((CASES / "merge_fingers_reversed.spice").read_text())
    assert devices(forward) == devices(reverse)
    assert capacitors(forward) == capacitors(reverse)


def test_capacitors_kept():
    source = (CASES / "merge_fingers.spice").read_text()
    assert capacitors(merge_fingers.merge(source)) == capacitors(source)


# ----------------------------------------------------------------------------
# Devices that must stay apart
# ----------------------------------------------------------------------------

def test_net_length_width_and_junction_kept_apart():
    merged = devices(merge_fingers.merge((CASES / "merge_distinct.spice").read_text()))
    assert len(merged) == 5
    assert sorted(device[6] for device in merged) == [1, 1, 1, 1, 2]
    assert sorted((device[4], device[5]) for device in merged if device[6] == 1) == [
        ("2u", "0.13u"), ("2u", "0.13u"), ("2u", "0.26u"), ("4u", "0.13u")]


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    ("", "empty netlist"),
    ("* only a comment\n", "empty netlist"),
    ((CASES / "merge_garbled.spice").read_text(), "expected 4"),
    ("X0 A G B VSS sg13_lv_nmos w=2u l=0.13u\n", "no .subckt"),
    (".subckt a A B G VSS\nX0 A G B VSS sg13_lv_nmos w=2u l=0.13u\n", "no .ends"),
    (".subckt a A B G VSS\nX0 A G B VSS sg13_lv_nmos w=abc l=0.13u\n.ends\n", "not a number"),
    (".subckt a A B G VSS\nC0 A B\n.ends\n", "needs two nets"),
    (".subckt a A B G VSS\nX0 A G B VSS sg13_lv_nmos w=4u l=0.13u ng=2\n.ends\n", "merged already"),
    (".subckt a A B G VSS\nX0 A G B VSS sg13_lv_nmos w=2u l=0.13u m=2\n.ends\n", "merged already"),
])
def test_bad_netlist_fails(tmp_path, text, message):
    path = tmp_path / "bad.spice"
    path.write_text(text)
    done = subprocess.run([sys.executable, ROOT / "layout/merge_fingers.py", path, tmp_path / "out.spice"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert message in done.stderr
    assert not (tmp_path / "out.spice").exists()
