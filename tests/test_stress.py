# ============================================================================
# test_stress.py   device stress peaks on synthetic records
# ============================================================================
import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))
import stress

# ----------------------------------------------------------------------------
# Synthetic records
# ----------------------------------------------------------------------------

TIME_NS = numpy.arange(0, 10.001, 0.05)


def pulse(points):
    """Piecewise-linear waveform through (ns, V) points on TIME_NS."""
    moments, values = zip(*points)
    return numpy.interp(TIME_NS, moments, values)


def write_record(path, vectors):
    """Write a wrdata file with a single time scale and vector names."""
    names = list(vectors)
    lines = [" ".join(["time", *names])]
    for index, moment in enumerate(TIME_NS * 1e-9):
        lines.append(" ".join([f"{moment:.8e}", *(f"{vectors[name][index]:.8e}" for name in names)]))
    path.write_text("\n".join(lines) + "\n")
    return path


def record(tmp_path, vectors):
    path = write_record(tmp_path / "record.txt", vectors)
    return stress.read_record(path, list(vectors))

# ----------------------------------------------------------------------------
# Peaks
# ----------------------------------------------------------------------------

def test_peak_of_negative_excursion(tmp_path):
    # a - b is +0.75 V at 3 ns and -1.85 V at 7 ns
    vectors = {"v(a)": pulse([(0, 0), (3, 1.0), (5, 0), (7, -1.6), (9, 0), (10, 0)]),
               "v(b)": numpy.full_like(TIME_NS, 0.25)}
    value, at = stress.peak(record(tmp_path, vectors), [("a", "b")])
    assert value == pytest.approx(1.85, abs=1e-6)
    assert at == pytest.approx(7e-9, abs=1e-12)


def test_peak_of_positive_excursion(tmp_path):
    # a - b is -1.25 V at 3 ns and +1.35 V at 7 ns
    vectors = {"v(a)": pulse([(0, 0), (3, -1.0), (5, 0), (7, 1.6), (9, 0), (10, 0)]),
               "v(b)": numpy.full_like(TIME_NS, 0.25)}
    value, at = stress.peak(record(tmp_path, vectors), [("a", "b")])
    assert value == pytest.approx(1.35, abs=1e-6)
    assert at == pytest.approx(7e-9, abs=1e-12)


def test_peak_against_ground(tmp_path):
    vectors = {"v(a)": pulse([(0, 0), (4, -2.2), (10, 0)])}
    value, at = stress.peak(record(tmp_path, vectors), [("a", "0")])
    assert value == pytest.approx(2.2, abs=1e-6)
    assert at == pytest.approx(4e-9, abs=1e-12)


def test_peak_takes_the_larger_pair(tmp_path):
    vectors = {"v(d)": pulse([(0, 0), (2, 3.0), (10, 0)]),
               "v(s)": pulse([(0, 0), (6, -0.7), (10, 0)]),
               "v(b)": numpy.full_like(TIME_NS, 0.2)}
    trace = record(tmp_path, vectors)
    assert stress.peak(trace, [("d", "b"), ("s", "b")])[0] == pytest.approx(2.8, abs=1e-6)
    assert stress.peak(trace, [("s", "b"), ("d", "b")])[0] == pytest.approx(2.8, abs=1e-6)
    assert stress.peak(trace, [("s", "b")])[0] == pytest.approx(0.9, abs=1e-6)

# ----------------------------------------------------------------------------
# Terminals and limits
# ----------------------------------------------------------------------------

def test_mos_terminal_pairs(tmp_path):
    device = {"model": "sg13_lv_nmos", "nodes": {"d": "d", "g": "g", "s": "s", "b": "b"}}
    levels = {"v(d)": 3.0, "v(g)": 1.0, "v(s)": 0.5, "v(b)": 0.2}
    trace = record(tmp_path, {name: numpy.full_like(TIME_NS, level) for name, level in levels.items()})
    peaks = {name: stress.peak(trace, pairs)[0] for name, pairs in stress.quantities(device).items()}
    assert peaks == pytest.approx({"vds": 2.5, "vgd": 2.0, "vgs": 0.5, "vjn": 2.8}, abs=1e-6)


def test_limits_by_type():
    nmos = {"model": "sg13_lv_nmos"}
    pmos = {"model": "sg13_lv_pmos"}
    assert stress.limit(nmos, "vds")[0] == 2.0
    assert stress.limit(pmos, "vds")[0] == 2.2
    assert stress.limit(nmos, "vgd")[0] == 2.8
    assert stress.limit(pmos, "vgs")[0] == 2.8
    assert stress.limit({"model": "cap_cmim"}, "across")[0] == 15.0
    assert stress.limit({"model": "rppd"}, "across")[0] is None


def test_flatten_hierarchy():
    subcircuits, top = stress.read_netlists([(CASES / "stress_hierarchy.spice").read_text()])
    devices = {device["path"]: device for device in stress.flatten(subcircuits, top)}
    assert sorted(devices) == ["x_dut.x_in.XC1", "x_dut.x_in.XM1"]
    mos = devices["x_dut.x_in.XM1"]
    assert mos["cell"] == "inner"
    assert mos["nodes"] == {"d": "top_p", "g": "x_dut.q_inner", "s": "x_dut.x_in.mid", "b": "0"}
    assert mos["parameters"]["m"] == "4"
    assert devices["x_dut.x_in.XC1"]["nodes"] == {"p": "x_dut.x_in.mid", "n": "x_dut.q_inner"}


def test_steering_nodes_of_the_cell():
    elements, _ = stress.bench_parts("hbm_pad")
    devices = {device["path"]: device for device in stress.ip_devices(elements)}
    assert devices["x_dut.x_steer.XMNU"]["nodes"] == {
        "d": "pad", "g": "vdd", "s": "x_dut.x_steer.nmos_upper", "b": "x_dut.steer_pwell"}
    assert devices["x_dut.x_steer.XMNM"]["nodes"]["g"] == "x_dut.x_steer.vdd_slow"
    assert devices["x_dut.x_steer.XMPP"]["nodes"] == {
        "d": "pad", "g": "x_dut.x_steer.follow", "s": "x_dut.x_steer.pmos_mid", "b": "x_dut.steer_nwell"}
    assert devices["x_dut.x_steer.XMPS"]["nodes"]["s"] == "x_dut.steer_psource"
    assert devices["x_load"]["nodes"]["g"] == "core"
    assert "x_decap" not in devices

STEERING_CASE = [
    {"cell": "pad_steer", "path": "x_dut.x_steer.XMPP", "model": "sg13_lv_pmos",
     "nodes": {"d": "pad", "g": "x_dut.x_steer.follow", "s": "x_dut.x_steer.pmos_mid", "b": "x_dut.x_steer.nwell"}},
    {"cell": "pad_steer", "path": "x_dut.x_steer.XMNU", "model": "sg13_lv_nmos",
     "nodes": {"d": "pad", "g": "vdd", "s": "x_dut.x_steer.nmos_upper", "b": "x_dut.x_steer.pwell"}},
    {"cell": "pad_steer", "path": "x_dut.x_steer.XRF", "model": "rppd",
     "nodes": {"p": "pad", "n": "x_dut.x_steer.follow", "b": "0"}},
]


@pytest.mark.parametrize("order", [1, -1])
def test_steering_summary_reads_mos_only(order):
    time = numpy.linspace(0, 1e-9, 5)
    flat = numpy.ones_like(time)
    record = {"time": time, "v(pad)": 3.0 * flat, "v(vdd)": 1.8 * flat,
              "v(x_dut.x_steer.follow)": 2.9 * flat, "v(x_dut.x_steer.pmos_mid)": 1.7 * flat,
              "v(x_dut.x_steer.nmos_upper)": 1.1 * flat}
    figures = stress.steering_summary(STEERING_CASE[::order], record)
    assert figures == pytest.approx({"steer_nmos_vds": 1.9, "steer_pmos_vds": 1.3, "steer_oxide": 1.2})


DRIVER_CASE = """
.subckt clamp_driver VDD VSS TRIG GATE
XP1 n1 TRIG VDD VDD sg13_lv_pmos w=1u l=0.2u
XN1 n1 TRIG VSS VSS sg13_lv_nmos w=1u l=1u
XT  n1 GATE n2 VSS sg13_lv_nmos w=1u l=1u
XS  VDD VDD VDD VDD sg13_lv_pmos w=1u l=1u
XN3 GATE n1 VSS VSS sg13_lv_nmos w=1u l=0.26u
XC  n1 VSS cap_cmim w=10u l=10u
.ends
x_core rail 0 trig gate clamp_driver
"""


def test_driver_devices_facing_the_rails():
    subcircuits, top = stress.read_netlists([DRIVER_CASE])
    devices = stress.flatten(subcircuits, top)
    facing = [stress.short_name(device) for device in stress.rail_facing(devices)]
    assert facing == ["XP1", "XN1", "XN3"]


def test_driver_of_the_bench_faces_both_rails():
    elements, _ = stress.bench_parts("hbm_vdd")
    facing = stress.rail_facing(stress.ip_devices(elements))
    sources = {(device["model"], device["nodes"]["s"]) for device in facing}
    assert ("sg13_lv_nmos", "x_dut.x_clamp.vss_clamp") in sources
    assert ("sg13_lv_pmos", "x_dut.x_clamp.vdd_clamp") in sources

# ----------------------------------------------------------------------------
# Worst zap
# ----------------------------------------------------------------------------

def test_worst_in_both_orders():
    low = (1.20, 3e-9, ("hbm_pad", "tt", 2000, 2))
    high = (1.50, 9e-9, ("hbm_pad", "ff_cold", -2000, 10))
    assert stress.worst([low, high]) == high
    assert stress.worst([high, low]) == high


@pytest.mark.parametrize("order", [1, -1])
def test_table_row_names_the_worst_zap(order):
    device = {"cell": "pad_secondary", "path": "x_dut.x_secondary.XMSEC", "model": "sg13_lv_nmos",
              "nodes": {"d": "core", "g": "x_dut.gate", "s": "0", "b": "0"},
              "parameters": {"w": "2.4u", "l": "0.13u", "ng": "1", "m": "1"}}
    zaps = [(1.90, 1e-9, ("hbm_vdd", "tt", 2000, 10)), (2.10, 2e-9, ("hbm_pad", "ss_hot", 2000, 2))][::order]
    stresses = {(device["path"], stress_name): zaps for stress_name in ("vds", "vgd", "vgs", "vjn")}
    row = {row["stress"]: row for row in stress.table_rows([device], stresses)}["vds"]
    assert (row["peak_v"], row["limit_v"], row["margin_v"]) == ("2.1000", "2", "-0.1000")
    assert (row["zaps_over"], row["zaps"]) == (1, 2)
    assert (row["bench"], row["corner"], row["zap_v"], row["rise_ns"], row["at_ns"]) == ("hbm_pad", "ss_hot", 2000, 2, "2.00")
    assert (row["w_um"], row["l_um"]) == ("2.4", "0.13")


def test_tied_terminals_name_no_zap():
    device = {"cell": "pad_steer", "path": "x_dut.x_steer.XMNJ", "model": "sg13_lv_nmos",
              "nodes": {"d": "pad", "g": "pad", "s": "pad", "b": "x_dut.x_steer.pwell"},
              "parameters": {"w": "0.15u", "l": "0.13u", "m": "300", "pd": "0.28125u"}}
    quantities = stress.quantities(device)
    assert quantities["vjn"] == [("pad", "x_dut.x_steer.pwell")]
    stresses = {(device["path"], name): [(0.0, 0.0, ("hbm_pad", "tt", 2000, 2))] for name in quantities}
    rows = {row["stress"]: row for row in stress.table_rows([device], stresses)}
    assert rows["vds"]["bench"] == "" and rows["vds"]["at_ns"] == ""
    assert rows["vjn"]["bench"] == "hbm_pad"
    assert rows["vds"]["pd_um"] == "0.2812"


def test_worst_of_nothing_fails():
    with pytest.raises(stress.StressError, match="no zap"):
        stress.worst([])

# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_missing_record(tmp_path):
    with pytest.raises(stress.StressError, match="no such file"):
        stress.read_record(tmp_path / "absent.txt", ["v(a)"])


def test_record_without_node(tmp_path):
    path = write_record(tmp_path / "record.txt", {"v(a)": TIME_NS * 0})
    with pytest.raises(stress.StressError, match=r"lacks v\(b\)"):
        stress.read_record(path, ["v(a)", "v(b)"])


def test_garbled_record(tmp_path):
    path = write_record(tmp_path / "record.txt", {"v(a)": TIME_NS * 0})
    lines = path.read_text().splitlines()
    lines[20] = lines[20].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(stress.StressError, match=":21: not numeric"):
        stress.read_record(path, ["v(a)"])


def test_truncated_row(tmp_path):
    path = write_record(tmp_path / "record.txt", {"v(a)": TIME_NS * 0, "v(b)": TIME_NS * 0})
    lines = path.read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:2])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(stress.StressError, match="2 columns, header names 3"):
        stress.read_record(path, ["v(a)", "v(b)"])


def test_record_without_header(tmp_path):
    path = write_record(tmp_path / "record.txt", {"v(a)": TIME_NS * 0})
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(stress.StressError, match="header"):
        stress.read_record(path, ["v(a)"])


def test_record_with_nan(tmp_path):
    values = TIME_NS * 0
    values[50] = numpy.nan
    path = write_record(tmp_path / "record.txt", {"v(a)": values})
    with pytest.raises(stress.StressError, match="NaN"):
        stress.read_record(path, ["v(a)"])


def test_short_record(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("time v(a)\n0 0\n1e-9 1\n")
    with pytest.raises(stress.StressError, match="points"):
        stress.read_record(path, ["v(a)"])


def test_undefined_subcircuit():
    subcircuits, top = stress.read_netlists(["x_dut a b missing_cell\n"])
    with pytest.raises(stress.StressError, match="missing_cell"):
        stress.flatten(subcircuits, top)


def test_wrong_node_count():
    subcircuits, top = stress.read_netlists(["XM1 a b c sg13_lv_nmos w=1u l=1u\n"])
    with pytest.raises(stress.StressError, match="3 nodes"):
        stress.flatten(subcircuits, top)


def test_unread_element():
    subcircuits, top = stress.read_netlists(["M1 a b c d nmos w=1u l=1u\n"])
    with pytest.raises(stress.StressError, match="unread element"):
        stress.flatten(subcircuits, top)


def test_subcircuit_defined_twice():
    with pytest.raises(stress.StressError, match="defined twice"):
        stress.read_netlists([".subckt cell A\n.ends\n", ".subckt cell A\n.ends\n"])
