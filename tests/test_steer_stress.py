# ============================================================================
# test_steer_stress.py   steering stress figures on set node voltages
# ============================================================================
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import kit

NETS = ("pmos_mid", "follow", "nmos_upper", "nmos_lower", "vdd_slow")

# The include reads pad, vdd and the x_dut.x_steer nets, so a stub hierarchy
# with sources on those nets stands in for the IP.
DECK = """* steering stress on set voltages
.subckt stub_steer PAD VDD VSS
{sources}
.ends
.subckt stub_dut PAD CORE VDD VSS
x_steer PAD VDD VSS stub_steer
.ends
vpad pad 0 pwl(0 0 5n {pad} 10n 0)
vvdd vdd 0 pwl(0 0 5n {vdd} 10n 0)
x_dut pad core vdd 0 stub_dut
rcore core 0 1k
.control
tran 0.1n 10n
.include {root}/bench/steer_stress.spice
.endc
.end
"""


def deck(pad, vdd, nets):
    sources = "\n".join(f"v_{net} {net} VSS pwl(0 0 5n {value} 10n 0)" for net, value in nets.items())
    return DECK.format(sources=sources, pad=pad, vdd=vdd, root=ROOT)


# pad, vdd and the nets in NETS order at the peak, then oxide, NMOS and PMOS
# drain-source, each case with a different device on top
CASES = {
    "MPP drain-source, positive pad": ((2.0, 1.2, (0.1, 1.9, 1.5, 0.6, 1.2)), (1.8, 0.9, 1.9)),
    "MPS and MNU oxide, powered negative pad": ((-1.3, 1.3, (-0.5, -0.9, -1.1, -0.8, 1.2)), (2.6, 0.8, 1.8)),
    "MNU drain-source": ((3.0, 1.8, (2.9, 3.0, 1.2, 0.7, 1.4)), (1.2, 1.8, 1.1)),
    "MNM drain-source and oxide, rail overshoot": ((3.5, 2.6, (3.4, 3.5, 2.2, 0.5, 1.0)), (1.2, 1.7, 0.8)),
    "MNL drain-source": ((2.5, 2.0, (2.4, 2.5, 1.9, 1.6, 1.5)), (1.6, 1.6, 0.4)),
    "MPP gate to PAD": ((-1.6, 0.0, (-0.1, 0.6, -1.5, -1.2, 0.0)), (2.2, 1.2, 1.5)),
}


@pytest.mark.parametrize("case", CASES)
def test_stress_picks_the_worst_pair(case):
    (pad, vdd, values), expected = CASES[case]
    figures = kit.figures(kit.run(deck(pad, vdd, dict(zip(NETS, values)))))
    measured = tuple(figures[name] for name in ("steer_oxide", "steer_nmos_vds", "steer_pmos_vds"))
    assert measured == pytest.approx(expected, abs=1e-6)


def test_missing_net_fails():
    nets = dict(zip(NETS, (0.1, 1.9, 1.5, 0.6, 1.2)))
    del nets["vdd_slow"]
    with pytest.raises(RuntimeError):
        kit.run(deck(2.0, 1.2, nets))
