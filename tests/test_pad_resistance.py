# ============================================================================
# test_pad_resistance.py   steering wiring from an rc extraction
# ============================================================================
import pathlib
import subprocess
import sys

import pytest

ROOT      = pathlib.Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests/cases"
SCHEMATIC = CASES / "slice_schematic.spice"
EXTRACTED = CASES / "pad_rc_extracted.spice"


def run(tmp_path, extracted_text=None, *options):
    extracted = EXTRACTED
    if extracted_text is not None:
        extracted = tmp_path / "rc.spice"
        extracted.write_text(extracted_text)
    return subprocess.run([sys.executable, str(ROOT / "layout/pad_resistance.py"), str(SCHEMATIC), str(extracted),
                           *options], capture_output=True, text=True)


def table(text):
    lines = [line.split(",") for line in text.splitlines() if line and not line.startswith("device")]
    return {(row[0], row[1]): row for row in lines}


def test_per_unit_wiring(tmp_path):
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    rows = table(done.stdout)
    # three PMOS units behind 0.3 ohm each, the diode-connected X8 left out
    assert float(rows[("XMP", "pad")][6]) == pytest.approx(0.3, abs=1e-3)
    assert float(rows[("XMN", "pad")][6]) == pytest.approx(0.4, abs=1e-3)
    # one well node for all PMOS units, 0.05 ohm for the array
    assert rows[("XMP", "tap")][4] == "1"
    assert float(rows[("XMP", "tap")][5]) == pytest.approx(0.05, abs=1e-4)
    # 0.5 A into 1 and 3 ohm: 0.5 and 1.5 V, mean 1.0 V, 2.0 ohm per unit
    assert float(rows[("XMN", "tap")][6]) == pytest.approx(2.0, abs=1e-3)
    assert (float(rows[("XMN", "tap")][7]), float(rows[("XMN", "tap")][8])) == pytest.approx((0.5, 1.5), abs=1e-4)


def test_channel_source_net(tmp_path):
    # the NMOS sources on VSS behind 0.2 and 0.6 ohm: 0.1 and 0.3 V, mean 0.2 V
    text = EXTRACTED.read_text().replace("X7 PAD__5 VDD__2 VSS PWELL__2", "X7 PAD__5 VDD__2 VSS__2 PWELL__2")
    text = text.replace("X6 PAD__4 VDD VSS PWELL__1", "X6 PAD__4 VDD VSS__1 PWELL__1")
    text = text.replace(".ends", "R10 VSS VSS__1 0.2\nR11 VSS VSS__2 0.6\n.ends")
    done = run(tmp_path, text, "--source", "VSS")
    assert done.returncode == 0, done.stderr
    row = table(done.stdout)[("", "channel")]
    assert (row[2], row[3]) == ("VSS", "2")
    assert float(row[5]) == pytest.approx(0.2, abs=1e-4) and float(row[6]) == pytest.approx(0.4, abs=1e-3)


def test_missing_unit_fails(tmp_path):
    text = EXTRACTED.read_text().replace("X7 PAD__5 VDD__2 VSS PWELL__2", "X7 PAD__5 other VSS PWELL__2")
    done = run(tmp_path, text)
    assert done.returncode != 0 and "1 units of XMN" in done.stderr


def test_capacitance_only_netlist_fails(tmp_path):
    text = "\n".join(line for line in EXTRACTED.read_text().splitlines() if not line.startswith("R"))
    done = run(tmp_path, text + "\n")
    assert done.returncode != 0 and "rc extraction" in done.stderr
