# ============================================================================
# test_model.py   rail model and model bench on known answers
# ============================================================================
import math
import pathlib
import re
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench"))
import ain_esd_model as model
import model_bench

# ----------------------------------------------------------------------------
# Closed form
# ----------------------------------------------------------------------------

def rc_peak(zap, source_ohm, source_farad, rail_farad, clamp_ohm):
    """Peak rail of a charged capacitor through a resistor into C parallel R."""
    matrix = numpy.array([
        [-1 / (source_ohm * source_farad), 1 / (source_ohm * source_farad)],
        [1 / (source_ohm * rail_farad), -1 / (source_ohm * rail_farad) - 1 / (clamp_ohm * rail_farad)],
    ])
    slow, fast = sorted(numpy.linalg.eigvals(matrix).real, reverse=True)
    amplitude = zap / (source_ohm * rail_farad * (slow - fast))
    moment = math.log(fast / slow) / (slow - fast)
    return amplitude * (math.exp(slow * moment) - math.exp(fast * moment))


def linear_clamp(on_ohm, capacitance=100e-12, bus_ohm=0.0, turn_on=model.ALWAYS_ON):
    return model.RailClamp(model.BigFet(1 / on_ohm, 0.0, 1.0), bus_ohm, capacitance, turn_on)


# An edge of 1 fs leaves the network a plain RC source
SHORT_EDGE = 1e-6


def network(zap=2000.0, stray=0.0):
    return model.HbmNetwork(zap, SHORT_EDGE, stray=stray)

# ----------------------------------------------------------------------------
# Rail peak
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("on_ohm", [0.5, 1.0, 2.0])
def test_linear_clamp_matches_closed_form(on_ohm):
    expected = rc_peak(2000.0, 1500.0, 100e-12, 100e-12, on_ohm)
    assert model.peak_rail(network(), linear_clamp(on_ohm), window=400e-9) == pytest.approx(expected, rel=2e-3)


def test_factor_two_in_on_resistance_is_caught():
    peak = model.peak_rail(network(), linear_clamp(1.0), window=400e-9)
    assert abs(peak / rc_peak(2000.0, 1500.0, 100e-12, 100e-12, 2.0) - 1) > 0.3


def test_stray_adds_to_rail_capacitance():
    expected = rc_peak(2000.0, 1500.0, 100e-12, 100e-12, 1.0)
    clamp = linear_clamp(1.0, capacitance=95e-12)
    assert model.peak_rail(network(stray=5e-12), clamp, window=400e-9) == pytest.approx(expected, rel=2e-3)


def test_bus_resistance_adds_to_on_resistance():
    expected = rc_peak(2000.0, 1500.0, 100e-12, 100e-12, 1.5)
    clamp = linear_clamp(1.0, bus_ohm=0.5)
    assert model.peak_rail(network(), clamp, window=400e-9) == pytest.approx(expected, rel=2e-3)


def test_half_gate_doubles_on_resistance():
    half = model.TurnOn(((0.0,), (0.0,)), ((0.0,), (0.5,)))
    expected = rc_peak(2000.0, 1500.0, 100e-12, 100e-12, 2.0)
    assert model.peak_rail(network(), linear_clamp(1.0, turn_on=half), window=400e-9) == pytest.approx(expected, rel=2e-3)


def test_peak_scales_with_zap():
    clamp = linear_clamp(1.0)
    low, high = (model.peak_rail(network(zap), clamp, window=400e-9) for zap in (1000.0, 4000.0))
    assert high / low == pytest.approx(4.0, rel=2e-3)


def test_turn_on_progress_and_shape():
    turn_on = model.TurnOn(((0.0, 1.0, 2.0), (0.0, 1e9, 2e9)), ((0.0, 1.0), (0.5, 0.9)))
    assert turn_on.progress_rate(1.5) == pytest.approx(1.5e9)
    assert turn_on.progress_rate(3.0) == pytest.approx(2e9)
    assert turn_on.fraction(0.5) == pytest.approx(0.7)
    assert turn_on.fraction(3.0) == pytest.approx(0.9)


def test_late_turn_on_raises_peak():
    bigfet = model.BigFet(1.4, 0.7, 1.2)
    slow = model.TurnOn(((0.0, 5.0), (0.5e9, 0.5e9)), ((0.0, 1.0), (0.0, 1.0)))
    early = model.peak_rail(model.HbmNetwork(2000, 2), model.RailClamp(bigfet, 0.2, 107e-12), window=100e-9)
    late = model.peak_rail(model.HbmNetwork(2000, 2), model.RailClamp(bigfet, 0.2, 107e-12, slow), window=100e-9)
    assert late > early + 0.2

# ----------------------------------------------------------------------------
# HBM network against the bench fixture
# ----------------------------------------------------------------------------

def test_network_matches_fixture():
    text = (ROOT / "bench" / "hbm_fixture.spice").read_text()
    values = {name: value for name, value in re.findall(r"(?m)^(chbm|rhbm|cstray)\s+\S+\s+\S+\s+(\S+)", text)}
    assert values == {"chbm": "100p", "rhbm": "1500", "cstray": "5p"}
    inductor = re.search(r"(?m)^lhbm\s+\S+\s+\S+\s+\{(.*)\}", text)[1]
    assert inductor.replace(" ", "") == "rise*1500/2.2*(1+0.03*rise)*1n"
    for rise in (2, 10):
        hbm = model.HbmNetwork(2000, rise)
        assert hbm.capacitance == 100e-12 and hbm.resistance == 1500 and hbm.stray == 5e-12
        assert hbm.inductance == pytest.approx(rise * 1500 / 2.2 * (1 + 0.03 * rise) * 1e-9)

# ----------------------------------------------------------------------------
# Power-law fit
# ----------------------------------------------------------------------------

def test_fit_recovers_power_law():
    volts = numpy.linspace(1.0, 2.5, 13)
    amperes = 1.5 * (volts - 0.6) ** 1.3
    bigfet, error = model.fit_power_law(volts, amperes)
    assert bigfet.k == pytest.approx(1.5, rel=1e-4)
    assert bigfet.vth == pytest.approx(0.6, abs=1e-4)
    assert bigfet.alpha == pytest.approx(1.3, rel=1e-4)
    assert error < 1e-6


def test_fit_follows_doubled_current():
    volts = numpy.linspace(1.0, 2.5, 13)
    bigfet = model.fit_power_law(volts, 3.0 * (volts - 0.6) ** 1.3)[0]
    assert bigfet.k == pytest.approx(3.0, rel=1e-4)


@pytest.mark.parametrize("volts, amperes", [
    ([1.0, 1.2, 1.4], [0.3, 0.5, 0.7]),
    ([1.0, 1.2, 1.1, 1.4], [0.3, 0.5, 0.7, 0.9]),
    ([1.0, 1.2, 1.3, 1.4], [0.3, 0.0, 0.7, 0.9]),
    ([1.0, 1.2, math.nan, 1.4], [0.3, 0.5, 0.7, 0.9]),
])
def test_fit_rejects_bad_points(volts, amperes):
    with pytest.raises(model.ModelError):
        model.fit_power_law(volts, amperes)

# ----------------------------------------------------------------------------
# Electrode error and isolation noise
# ----------------------------------------------------------------------------

def test_electrode_error():
    assert model.electrode_error(-30e-9) == pytest.approx(30e-3)


def test_thermal_noise_of_one_kilohm():
    assert model.thermal_noise(1000.0, 27.0) == pytest.approx(4.071e-9 * math.sqrt(149.5), rel=1e-3)
    assert model.thermal_noise(4000.0, 27.0) == pytest.approx(2 * model.thermal_noise(1000.0, 27.0))


# 2q 22 nA is 8.40e-14 A/sqrt(Hz), 84.0 nV/sqrt(Hz) across 1 MOhm
def test_shot_noise_of_22_nanoamperes():
    assert model.shot_noise([22e-9], band=(0.0, 1.0)) == pytest.approx(83.96e-9, rel=1e-3)
    assert model.shot_noise([22e-9]) == pytest.approx(83.96e-9 * math.sqrt(149.5), rel=1e-3)
    assert model.shot_noise([22e-9]) == pytest.approx(1.027e-6, rel=1e-3)


def test_shot_noise_follows_electrode_and_current():
    assert model.shot_noise([22e-9], electrode_ohm=2e6) == pytest.approx(2 * model.shot_noise([22e-9]))
    assert model.shot_noise([88e-9]) == pytest.approx(2 * model.shot_noise([22e-9]))


@pytest.mark.parametrize("currents", [[15e-9, 7e-9], [7e-9, 15e-9], [15e-9, -7e-9], [-7e-9, 15e-9],
                                      [-15e-9, 7e-9], [7e-9, -15e-9], [-15e-9, -7e-9]])
def test_opposing_currents_add_their_noise(currents):
    assert model.shot_noise(currents) == pytest.approx(model.shot_noise([22e-9]), rel=1e-9)
    assert model.shot_noise(currents) > 1.5 * model.shot_noise([8e-9])


def test_zero_current_is_quiet():
    assert model.shot_noise([0.0]) == 0.0
    assert model.shot_noise([0.0, -0.0, 0.0]) == 0.0


@pytest.mark.parametrize("currents", [[], None, "22e-9", [math.nan], [math.inf, 1e-9], ["leak"], [1e-9, None]])
def test_garbled_currents_fail(currents):
    with pytest.raises(model.ModelError):
        model.shot_noise(currents)


@pytest.mark.parametrize("band, electrode", [((150.0, 0.5), 1e6), ((-1.0, 150.0), 1e6), ((0.5, 150.0), 0.0)])
def test_bad_band_or_electrode_fails(band, electrode):
    with pytest.raises(model.ModelError):
        model.shot_noise([22e-9], electrode_ohm=electrode, band=band)

# ----------------------------------------------------------------------------
# Bench inputs
# ----------------------------------------------------------------------------

def test_worse_edge_in_both_orders():
    assert model_bench.worse_edge({2: 1.9, 10: 1.8}) == 2
    assert model_bench.worse_edge({2: 1.8, 10: 1.9}) == 10
    with pytest.raises(model_bench.BenchError):
        model_bench.worse_edge({})


def test_bus_resistance_of_rail_clamp():
    assert model_bench.bus_resistance() == pytest.approx(0.2)


def test_garbled_rail_clamp_fails():
    with pytest.raises(model_bench.BenchError, match="rvss_bus"):
        model_bench.bus_resistance(CASES / "rail_clamp_garbled.spice")


def test_isolation_size_from_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pad_secondary PAD CORE GATE TRIG VSS\n"
                       "XRISO PAD CORE VSS rppd w=2u l=16u m=1 b=0\n"
                       "XMSEC CORE SG VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1\n.ends\n")
    assert model_bench.isolation_size(netlist) == "w=2u l=16u m=1 b=0"


def test_isolation_size_skips_other_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pad_steer PAD VDD VSS\n"
                       "XRFOLLOW PAD FOLLOW VSS rppd w=0.5u l=3u m=1 b=0\n.ends\n"
                       ".subckt pad_secondary PAD CORE GATE TRIG VSS\n"
                       "XRISO PAD CORE VSS rppd w=2u l=16u m=1 b=0\n.ends\n"
                       ".subckt other A B\nXR3 A B B rppd w=1u l=1u\n.ends\n")
    assert model_bench.isolation_size(netlist) == "w=2u l=16u m=1 b=0"


def test_isolation_size_needs_the_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pad_steer PAD VDD VSS\nXRFOLLOW PAD FOLLOW VSS rppd w=0.5u l=3u\n.ends\n")
    with pytest.raises(model_bench.BenchError, match="pad_secondary"):
        model_bench.isolation_size(netlist)


@pytest.mark.parametrize("lines", [[], ["XR1 PAD CORE VSS rppd w=2u l=8u", "XR2 PAD CORE VSS rppd w=2u l=8u"]])
def test_isolation_size_needs_one_resistor(tmp_path, lines):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join([".subckt pad_secondary PAD CORE GATE TRIG VSS", *lines, ".ends"]) + "\n")
    with pytest.raises(model_bench.BenchError, match="rppd"):
        model_bench.isolation_size(netlist)


def test_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    with pytest.raises(model_bench.BenchError, match="no such file"):
        model_bench.Simulator(tmp_path, header, tmp_path / "cells.spice")


def simulator(tmp_path, monkeypatch, output):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")

    def ngspice(*arguments, **options):
        return subprocess.CompletedProcess(arguments, 0, output, "")
    monkeypatch.setattr(model_bench.subprocess, "run", ngspice)
    return model_bench.Simulator(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")


def test_missing_figure_fails(tmp_path, monkeypatch):
    run = simulator(tmp_path, monkeypatch, "vdd_peak = 1.88\n")
    with pytest.raises(model_bench.BenchError, match="c_rail"):
        run.run("rail", "rail", "", ["c_rail"])


def test_ngspice_error_fails(tmp_path, monkeypatch):
    run = simulator(tmp_path, monkeypatch, "c_rail = 1e-10\nError: unknown subckt clamp_bigfet\n")
    with pytest.raises(model_bench.BenchError, match="ngspice failed"):
        run.run("rail", "rail", "", ["c_rail"])


def test_transistor_deck_takes_zap_and_edge(tmp_path, monkeypatch):
    run = simulator(tmp_path, monkeypatch, "vdd_peak = 2.87\n")
    assert model_bench.transistor_peak(run, 4000, 10) == 2.87
    deck = (tmp_path / "hbm_vdd_4000_rise_10.sp").read_text()
    assert ".param zap=4000 rise=10" in deck and "$ROOT" not in deck
    assert "wrdata" not in deck and "meas tran vdd_peak max v(vdd)" in deck


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("HEADER", "NETLIST", "DIR", "VDD", "TEMP"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    result = subprocess.run([sys.executable, str(ROOT / "model" / "model_bench.py")], capture_output=True, text=True)
    assert result.returncode == 2 and "SIGNOFF_HEADER" in result.stderr


# ----------------------------------------------------------------------------
# Pad device currents
# ----------------------------------------------------------------------------

STEER = """.subckt pad_steer PAD VDD VSS
*.PININFO PAD:B VDD:B VSS:B
XMP PAD VDD VDD nwell sg13_lv_pmos w=0.3u l=0.4u ng=1 m=60
RW nwell VDD 9.3 m=60
XRF PAD follow VSS rppd w=1u l=38u m=1 b=0
XMF follow follow follow VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
+ m=4
XMN PAD VSS VSS VSS sg13_lv_nmos w=0.15u l=0.15u ng=1 m=24
XRV VDD slow VSS rhigh w=0.5u l=18u m=1 b=0
XCV slow VSS cap_cmim w=8.2u l=8.2u m=1
.ends
"""

SECONDARY = """.subckt pad_secondary PAD CORE GATE TRIG VSS
XRISO PAD CORE VSS rppd w=2u l=16u m=1 b=0
XMSEC CORE SG VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1
XRSG GATE SG VSS rhigh w=0.5u l=18u m=1 b=0
XMDET SG TRIG CORE CORE sg13_lv_pmos w=4u l=0.2u ng=1 m=1
.ends
"""


def test_sensed_cell_follows_the_pad_through_resistors():
    copy, ports, internal, senses = model_bench.sensed_cell(STEER, "pad_steer", ["PAD"])
    assert ports == ["PAD", "VDD", "VSS"] and internal == ["follow"]
    assert senses == [("xmp", "pad", "sense_0"), ("xmf", "follow", "sense_1"), ("xmf", "follow", "sense_2"),
                      ("xmf", "follow", "sense_3"), ("xmn", "pad", "sense_4")]
    lines = copy.splitlines()
    assert lines[0] == ".subckt pad_steer_sensed PAD VDD VSS follow " + " ".join(f"sense_{index}" for index in range(5))
    assert "XMP sense_0 VDD VDD nwell sg13_lv_pmos w=0.3u l=0.4u ng=1 m=60" in lines
    assert "XMF sense_1 sense_2 sense_3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4" in lines
    assert "XRF PAD follow VSS rppd w=1u l=38u m=1 b=0" in lines and "RW nwell VDD 9.3 m=60" in lines
    assert "XRV VDD slow VSS rhigh w=0.5u l=18u m=1 b=0" in lines and lines[-1] == ".ends pad_steer_sensed"


def test_sensed_cell_takes_core_and_skips_the_isolation_resistor():
    _, _, internal, senses = model_bench.sensed_cell(SECONDARY, "pad_secondary", ["PAD", "CORE"])
    assert internal == []
    assert senses == [("xmsec", "core", "sense_0"), ("xmdet", "core", "sense_1"), ("xmdet", "core", "sense_2")]


@pytest.mark.parametrize("text, match", [
    (STEER.replace("pad_steer", "pad_other"), "no pad_steer"),
    (STEER.replace("PAD VDD VSS\n", "IN VDD VSS\n", 1), "no port pad"),
    (STEER.replace("XMN PAD VSS VSS VSS sg13_lv_nmos", "XMN sg13_lv_nmos"), "cannot read"),
    (STEER.replace("RW nwell VDD 9.3 m=60", "QW nwell VDD VSS npn"), "cannot read"),
    (".subckt pad_steer PAD VDD VSS\nXRV VDD slow VSS rhigh w=0.5u l=18u\n.ends\n", "no device"),
])
def test_garbled_pad_cell_fails(text, match):
    with pytest.raises(model_bench.BenchError, match=match):
        model_bench.sensed_cell(text, "pad_steer", ["PAD"])


def leakage_run(tmp_path, monkeypatch, printed, netlist=STEER + SECONDARY):
    run = simulator(tmp_path, monkeypatch, printed)
    (tmp_path / "cells.spice").write_text(netlist)
    return run


# steer senses 0 to 4 are XMP, XMF three times and XMN, secondary senses 0 to 2 are XMSEC and XMDET twice
LEAKAGE_PRINT = ("i_pad_net = 4.1e-9\ni_load = 0.3e-9\n"
                 "i_steer_0 = -6e-9\ni_steer_1 = 0.1e-9\ni_steer_2 = 0\ni_steer_3 = 0.1e-9\ni_steer_4 = 7e-9\n"
                 "i_secondary_0 = 2.5e-9\ni_secondary_1 = 0.05e-9\ni_secondary_2 = 0.05e-9\n")


def test_pad_leakage_sums_each_device(tmp_path, monkeypatch):
    net, currents = model_bench.pad_leakage(leakage_run(tmp_path, monkeypatch, LEAKAGE_PRINT), 85.0)
    assert net == pytest.approx(4.1e-9)
    assert currents == pytest.approx({"pad_steer.xmp": -6e-9, "pad_steer.xmf": 0.2e-9, "pad_steer.xmn": 7e-9,
                                      "pad_secondary.xmsec": 2.5e-9, "pad_secondary.xmdet": 0.1e-9})
    into, out = model_bench.pad_currents(currents)
    assert into == pytest.approx(6e-9) and out == pytest.approx(9.8e-9)
    deck = (tmp_path / "pad_leakage_85c.sp").read_text()
    assert ".temp 85" in deck and "v_pad    pad 0 dc 0.66" in deck and "v_supply vdd 0 dc 1.32" in deck
    assert "x_secondary pad core_cell gate vdd 0 secondary_sense_0" in deck
    assert "v_steer_1 steer_follow steer_sense_1 0" in deck


def test_pad_currents_in_both_orders():
    assert model_bench.pad_currents({"a": -3e-9, "b": 5e-9}) == pytest.approx((3e-9, 5e-9))
    assert model_bench.pad_currents({"b": 5e-9, "a": -3e-9}) == pytest.approx((3e-9, 5e-9))
    assert model_bench.pad_currents({"a": 3e-9, "b": -5e-9}) == pytest.approx((5e-9, 3e-9))


def test_unsensed_pad_path_fails(tmp_path, monkeypatch):
    printed = LEAKAGE_PRINT.replace("i_pad_net = 4.1e-9", "i_pad_net = 5.1e-9")
    with pytest.raises(model_bench.BenchError, match="not sensed"):
        model_bench.pad_leakage(leakage_run(tmp_path, monkeypatch, printed), 27.0)


def test_silent_leakage_deck_fails(tmp_path, monkeypatch):
    printed = LEAKAGE_PRINT.replace("i_secondary_2 = 0.05e-9\n", "")
    with pytest.raises(model_bench.BenchError, match="i_secondary_2"):
        model_bench.pad_leakage(leakage_run(tmp_path, monkeypatch, printed), 27.0)
    with pytest.raises(model_bench.BenchError, match="printed no"):
        model_bench.pad_leakage(leakage_run(tmp_path, monkeypatch, ""), 27.0)


def test_unknown_pad_port_fails(tmp_path, monkeypatch):
    netlist = STEER.replace("PAD VDD VSS\n", "PAD VDD VSS RAIL\n", 1) + SECONDARY
    with pytest.raises(model_bench.BenchError, match="RAIL"):
        model_bench.pad_leakage(leakage_run(tmp_path, monkeypatch, LEAKAGE_PRINT, netlist), 27.0)
