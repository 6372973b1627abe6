# ============================================================================
# test_steer_stress.py   steering stress figures on set node voltages
# ============================================================================
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import kit

# The include reads pad, vdd and x_dut.x_steer.mid, so a stub hierarchy with
# sources on those nets stands in for the IP.
DECK = """* steering stress on set voltages
.subckt stub_steer PAD VDD VSS
vmid mid VSS pwl(0 0 5n {mid} 10n 0)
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

# pad, mid and vdd at the peak, then oxide, NMOS and PMOS drain-source
CASES = {
    "pad side of the NMOS":   ((2.0, 0.5, 1.2), (0.8, 1.5, 0.8)),
    "mid side of the NMOS":   ((2.0, 1.7, 0.5), (1.7, 1.7, 1.5)),
    "negative pad":           ((-1.5, -0.2, 1.2), (2.7, 1.3, 2.7)),
    "gate edge on mid":       ((0.3, 0.1, 1.2), (1.1, 0.2, 0.9)),
}


@pytest.mark.parametrize("case", CASES)
def test_stress_picks_the_worst_pair(case):
    (pad, mid, vdd), expected = CASES[case]
    output = kit.run(DECK.format(pad=pad, mid=mid, vdd=vdd, root=ROOT))
    figures = kit.figures(output)
    measured = tuple(figures[name] for name in ("steer_oxide", "steer_nmos_vds", "steer_pmos_vds"))
    assert measured == pytest.approx(expected, abs=1e-6)
