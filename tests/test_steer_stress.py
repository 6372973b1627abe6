# ============================================================================
# test_steer_stress.py   steering stress figures on set node voltages
# ============================================================================
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import kit

NETS = ("pmos_mid", "follow", "nmos_upper", "nmos_lower", "vdd_slow", "follow_upper", "follow_lower")

# The include reads pad, vdd, the x_dut.x_steer nets and the currents of the
# four series resistors of the IP level, so a stub hierarchy with sources on
# those nets and set drops on the resistors stands in for the IP.
DECK = """* steering stress on set voltages
.subckt stub_steer PAD VDD VSS NWELL PWELL PSOURCE NSOURCE
{sources}
v_nwell       NWELL   VDD pwl(0 0 5n {drops[0]} 10n 0)
v_pmos_source PSOURCE VDD pwl(0 0 5n {drops[1]} 10n 0)
v_pwell       PWELL   VSS pwl(0 0 5n {drops[2]} 10n 0)
v_nmos_source NSOURCE VSS pwl(0 0 5n {drops[3]} 10n 0)
.ends
.subckt stub_dut PAD CORE VDD VSS
x_steer PAD VDD VSS nwell pwell psource nsource stub_steer
rps nwell   VDD 10
rpc psource VDD 20
rns pwell   VSS 5
rnc nsource VSS 25
.ends
vpad pad 0 pwl(0 {pad_start} 5n {pad} 10n {pad_start})
vvdd vdd 0 pwl(0 0 5n {vdd} 10n 0)
x_dut pad core vdd 0 stub_dut
rcore core 0 1k
.control
save all @r.x_dut.rps[i] @r.x_dut.rpc[i] @r.x_dut.rns[i] @r.x_dut.rnc[i]
tran 0.1n 10n
let pad_magnitude = abs(v(pad))
meas tran pad_peak max pad_magnitude
.include {root}/bench/steer_stress.spice
.endc
.end
"""


def deck(pad, vdd, nets, drops=(0, 0, 0, 0), pad_start=0):
    sources = "\n".join(f"v_{net} {net} VSS pwl(0 0 5n {value} 10n 0)" for net, value in nets.items())
    return DECK.format(sources=sources, pad=pad, vdd=vdd, root=ROOT, drops=drops, pad_start=pad_start)


# pad, vdd and the nets in NETS order at the peak, then oxide, NMOS and PMOS
# drain-source, each case with a different device on top
CASES = {
    "MPP drain-source, positive pad": ((2.0, 1.2, (0.1, 1.9, 1.5, 0.6, 1.2, 1.3, 0.6)), (1.8, 0.9, 1.9)),
    "MPS and MNU oxide, powered negative pad": ((-1.3, 1.3, (-0.5, -0.4, -1.1, -1.0, 1.2, -0.3, -0.2)), (2.6, 1.0, 1.8)),
    "MFD drain-source, powered negative pad": ((-1.3, 1.3, (-0.5, -0.9, -1.1, -0.8, 1.2, -0.8, -0.7)), (2.6, 0.8, 2.2)),
    "MNU drain-source": ((3.0, 1.8, (2.9, 2.8, 1.2, 0.7, 1.4, 1.8, 0.9)), (1.2, 1.8, 1.1)),
    "MNM drain-source and oxide, rail overshoot": ((3.5, 2.6, (3.4, 3.3, 2.2, 0.5, 1.0, 2.1, 0.5)), (1.2, 1.7, 0.8)),
    "MNL drain-source": ((2.5, 2.0, (2.4, 2.3, 1.9, 1.6, 1.5, 1.9, 1.2)), (1.6, 1.6, 0.4)),
    "MPP gate to PAD, also MFP, MFQ and MFN drain-source": ((-1.6, 0.0, (-0.1, 0.6, -1.5, -1.2, 0.0, 0.5, 0.3)), (2.2, 2.2, 2.2)),
    "MFL drain-source and oxide, positive follow": ((3.4, 2.0, (3.3, 2.7, 2.0, 1.0, 1.0, 2.0, 1.9)), (1.9, 1.9, 1.3)),
}


@pytest.mark.parametrize("case", CASES)
def test_stress_picks_the_worst_pair(case):
    (pad, vdd, values), expected = CASES[case]
    figures = kit.figures(kit.run(deck(pad, vdd, dict(zip(NETS, values)))))
    measured = tuple(figures[name] for name in ("steer_oxide", "steer_nmos_vds", "steer_pmos_vds"))
    assert measured == pytest.approx(expected, abs=1e-6)


# drops on rps, rpc, rns and rnc, then PMOS channel and junction and NMOS
# channel and junction currents (mA), each of another size, then the pad's
# peak and its level before the zap. The stub's drops
# peak with the pad, and the figures are read where the pad first reaches
# 0.999 of its peak, so they read 0.1 % low.
CURRENT_CASES = {
    "positive zap": ((1.0, 0.2, 0.0, 0.0), (10.0, 100.0, 0.0, 0.0), 2.0, 0.0),
    "negative zap": ((0.0, 0.0, -0.5, -0.25), (0.0, 0.0, 10.0, 100.0), 2.0, 0.0),
    "negative zap from a pad idling above its peak": ((0.0, 0.0, -0.5, -0.25), (0.0, 0.0, 10.0, 100.0), -1.0, 1.3),
    "positive zap from a pad idling at VDD": ((1.0, 0.2, 0.0, 0.0), (10.0, 100.0, 0.0, 0.0), 3.0, 1.3),
}


@pytest.mark.parametrize("case", CURRENT_CASES)
def test_currents_from_the_resistor_drops(case):
    drops, expected, pad, pad_start = CURRENT_CASES[case]
    text = kit.run(deck(pad, 1.2, dict(zip(NETS, (0.1, 1.9, 1.5, 0.6, 1.2, 1.3, 0.6))), drops, pad_start))
    figures = kit.figures(text)
    names = ("steer_pmos_channel_ma", "steer_pmos_junction_ma", "steer_nmos_channel_ma", "steer_nmos_junction_ma")
    assert tuple(figures[name] for name in names) == pytest.approx(expected, rel=2e-3, abs=1e-6)


def test_missing_net_fails():
    nets = dict(zip(NETS, (0.1, 1.9, 1.5, 0.6, 1.2, 1.3, 0.6)))
    del nets["vdd_slow"]
    with pytest.raises(RuntimeError):
        kit.run(deck(2.0, 1.2, nets))
