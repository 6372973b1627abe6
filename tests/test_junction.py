# ============================================================================
# test_junction.py   drain perimeter measurement of pad_steer
# ============================================================================
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import junction

CASE = ROOT / "tests/cases/pad_steer_units.spice"


def test_known_perimeters():
    totals = junction.drain_perimeters(CASE.read_text())
    assert totals["pmos"] == pytest.approx(90.0)
    # XMNR has its source on PAD, as Magic may name a drain
    assert totals["nmos"] == pytest.approx(12 * 3.0 + 0.5 + 4 * 1.5)


def test_command_prints_both():
    done = subprocess.run([sys.executable, ROOT / "bench/junction.py", CASE], capture_output=True, text=True)
    assert done.returncode == 0
    assert "steer_nmos_perimeter_um = 42.5" in done.stdout
    assert "steer_pmos_perimeter_um = 90" in done.stdout


def test_missing_ps_on_pad_fails():
    text = CASE.read_text().replace("as=1.1p ps=1.5u", "as=1.1p")
    with pytest.raises(ValueError, match="no ps"):
        junction.drain_perimeters(text)


def test_missing_pd_fails():
    text = CASE.read_text().replace("ad=1.1p pd=4.5u", "ad=1.1p")
    with pytest.raises(ValueError, match="no pd"):
        junction.drain_perimeters(text)


@pytest.mark.parametrize("text", ["", "* no cell here\n", CASE.read_text().replace(".ends\n.subckt other", ".subckt other")])
def test_garbled_netlist_fails(tmp_path, text):
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    done = subprocess.run([sys.executable, ROOT / "bench/junction.py", path], capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, ROOT / "bench/junction.py", tmp_path / "absent.spice"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
