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
