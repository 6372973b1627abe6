# ============================================================================
# test_slice.py   junction slicing of extracted pad cells
# ============================================================================
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers
import slice_junctions

CASES     = ROOT / "tests/cases"
SCHEMATIC = (CASES / "slice_schematic.spice").read_text()
EXTRACTED = (CASES / "slice_extracted.spice").read_text()


def instances(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            params = dict(item.split("=") for item in fields[6:])
            found[fields[0]] = (fields[1:6], params)
    return found


def area(text, net, model):
    """Summed junction area and perimeter on net of every instance of model (um2, um)."""
    total_area = total_perimeter = 0.0
    for nets, params in instances(text).values():
        if nets[4] != model:
            continue
        count = int(params.get("m", "1"))
        for side, keys in ((0, ("ad", "pd")), (2, ("as", "ps"))):
            if nets[side] == net:
                total_area += count * merge_fingers.value(params[keys[0]], "test") * 1e12
                total_perimeter += count * merge_fingers.value(params[keys[1]], "test") * 1e6
    return round(total_area, 6), round(total_perimeter, 6)


# ----------------------------------------------------------------------------
# Known result
# ----------------------------------------------------------------------------

def test_hosts_from_the_schematic():
    hosts = {host["name"]: host for host in slice_junctions.schematic_slices(SCHEMATIC)}
    assert sorted(hosts) == ["XMN", "XMP"]
    assert (hosts["XMP"]["k"], hosts["XMP"]["units"], hosts["XMP"]["other"]) == (4, 3, "mid")
    assert (hosts["XMN"]["k"], hosts["XMN"]["units"], hosts["XMN"]["gate"]) == (4, 2, "VDD")


def test_units_merged_and_sliced():
    text, _, report = slice_junctions.slice_netlist(SCHEMATIC, EXTRACTED)
    devices = instances(text)
    nets, params = devices["X0"]
    assert nets[:4] == ["PAD", "gate", "mid", "NWELL"]
    assert (params["ad"], params["pd"], params["m"]) == ("2.6e-12", "5.2e-06", "3")
    nets, params = devices["X0_slice"]
    assert nets == ["PAD", "PAD", "PAD", "NWELL", "sg13_lv_pmos"]
    assert (params["w"], params["l"], params["ad"], params["m"]) == ("0.15u", "0.13u", "2.6e-12", "9")
    assert (params["as"], params["ps"]) == ("1e-18", "1n")
    assert devices["X6_slice"][1]["m"] == "6" and devices["X6"][1]["ad"] == "6e-12"
    assert report["XMP"] == pytest.approx({"units": 3, "area": 31.2e-12, "perimeter": 62.4e-6})


def test_pad_junction_is_kept():
    text, _, _ = slice_junctions.slice_netlist(SCHEMATIC, EXTRACTED)
    pmos_pad = area(EXTRACTED, "PAD", "sg13_lv_pmos")
    sliced_pad = area(text, "PAD", "sg13_lv_pmos")
    # the slices add their 1e-18 source on PAD, and the diode-connected X8 keeps its own
    assert sliced_pad[0] == pytest.approx(pmos_pad[0], abs=1e-4)
    assert area(text, "PAD", "sg13_lv_nmos")[0] == pytest.approx(48.0, abs=1e-4)


def test_lookalike_device_is_not_a_host():
    # X8 has the host's model, bulk, gate and size and a terminal on PAD, but not on mid
    text, _, _ = slice_junctions.slice_netlist(SCHEMATIC, EXTRACTED)
    devices = instances(text)
    assert "X8_slice" not in devices
    assert devices["X8"][1]["as"] == "0.1p"


def test_capacitors_kept():
    text, _, _ = slice_junctions.slice_netlist(SCHEMATIC, EXTRACTED)
    assert "Cw0 PAD VSS 1.5e-14" in text.splitlines()


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_unit_fails():
    short = EXTRACTED.replace("X2 PAD gate mid NWELL sg13_lv_pmos ad=10.4p pd=20.8u as=0.2p ps=1.8u w=0.3u l=0.4u pre_layout=0\n", "")
    with pytest.raises(slice_junctions.NetlistError, match="2 extracted units"):
        slice_junctions.slice_netlist(SCHEMATIC, short)


def test_missing_junction_fails():
    bare = EXTRACTED.replace("X6 PAD VDD VSS PWELL sg13_lv_nmos ad=24p pd=48u", "X6 PAD VDD VSS PWELL sg13_lv_nmos")
    bare = bare.replace("X7 PAD VDD VSS PWELL sg13_lv_nmos ad=24p pd=48u", "X7 PAD VDD VSS PWELL sg13_lv_nmos")
    with pytest.raises(slice_junctions.NetlistError, match="no ad"):
        slice_junctions.slice_netlist(SCHEMATIC, bare)


def test_schematic_without_slices_fails():
    plain = "\n".join(line for line in SCHEMATIC.splitlines() if "J " not in line)
    with pytest.raises(slice_junctions.NetlistError, match="no slice instance"):
        slice_junctions.schematic_slices(plain)


def test_uneven_slices_fail():
    uneven = SCHEMATIC.replace("m=9 ad=2.5p", "m=8 ad=2.5p")
    with pytest.raises(slice_junctions.NetlistError, match="whole number"):
        slice_junctions.schematic_slices(uneven)


def test_command_fails_on_garbled_netlist(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(SCHEMATIC)
    garbled = tmp_path / "extracted.spice"
    garbled.write_text(EXTRACTED.replace("w=0.15u l=0.5u", "w=wide l=0.5u"))
    done = subprocess.run([sys.executable, str(ROOT / "layout/slice_junctions.py"), str(schematic), str(garbled),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0 and "not a number" in done.stderr
    assert not (tmp_path / "out.spice").exists()
