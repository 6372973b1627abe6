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


def devices(text):
    """Merged devices keyed by name-free content, each side with its own junction."""
    found = []
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        fields = line.split()
        drain, gate, source, bulk, model = fields[1:6]
        params = dict(item.split("=") for item in fields[6:])
        number = lambda key: round(merge_fingers.value(params[key], line) * 1e18)
        sides = frozenset([(drain, number("ad"), number("pd")), (source, number("as"), number("ps"))])
        found.append((model, gate, bulk, sides, number("w"), params["l"], int(params["ng"])))
    return sorted(found, key=repr)


def capacitors(text):
    return sorted(line for line in text.splitlines() if line.startswith("C"))


# ----------------------------------------------------------------------------
# Known result
# ----------------------------------------------------------------------------

def test_stack_merges_to_two_devices():
    merged = merge_fingers.merge((CASES / "merge_fingers.spice").read_text())
    upper = ("sg13_lv_nmos", "GATE", "VSS",
             frozenset([("VDD", 2220000, 8220000000000), ("mid", 760000, 4760000000000)]),
             4000000000000, "0.13u", 2)
    lower = ("sg13_lv_nmos", "GATE", "VSS",
             frozenset([("mid", 760000, 4760000000000), ("VSS", 760000, 4760000000000)]),
             4000000000000, "0.13u", 2)
    assert devices(merged) == sorted([upper, lower], key=repr)
    assert "pre_layout=0" in merged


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

def test_net_length_and_finger_width_kept_apart():
    merged = devices(merge_fingers.merge((CASES / "merge_distinct.spice").read_text()))
    assert len(merged) == 4
    widths = sorted((params[4], params[5], params[6]) for params in merged)
    assert widths == [(2000000000000, "0.13u", 1), (2000000000000, "0.26u", 1),
                      (4000000000000, "0.13u", 1), (4000000000000, "0.13u", 2)]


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
])
def test_bad_netlist_fails(tmp_path, text, message):
    path = tmp_path / "bad.spice"
    path.write_text(text)
    done = subprocess.run([sys.executable, ROOT / "layout/merge_fingers.py", path, tmp_path / "out.spice"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert message in done.stderr
    assert not (tmp_path / "out.spice").exists()
