# ============================================================================
# test_slices.py   convergence of the steering junction slices
# ============================================================================
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench"))
import junction
import kit

NETLISTS = ROOT / "build" / "netlist"
CELLS    = ["pad_steer", "pad_secondary", "clamp_trigger", "clamp_driver", "clamp_bigfet"]
LIMIT_V  = 0.020

# ss_hot, where the first cut read the highest pad
PROCESS, RES, CAP, TEMP, VDD = "ss", "bcs", "bcs", 85, 1.08

# The pad peaks near 5 ns after the 2 ns edge, so 40 ns of the zap is enough.
# Powered, the domain sits behind a 1 ohm header and the zap steps at 10 ns.
UNPOWERED = """x_zap pad 0 hbm_source zap={zap} rise=2
x_dut pad core vdd 0 ain_esd
.control
save v(pad)
tran 0.1n 40n uic
"""
POWERED = """v_supply supply 0 {vdd}
r_header supply vdd 1
.ic v(vdd)={vdd}
x_zap pad 0 hbm_step zap={zap} rise=2 start=10n
x_dut pad core vdd 0 ain_esd
.control
save v(pad)
tran 0.1n 50n
"""
DECK = """* pad peak at {slices} slices per unit
{libraries}
.temp {temp}
.options method=gear reltol=1e-4
{cells}
.include {root}/design/rail_clamp.spice
{top}
.include {root}/bench/hbm_fixture.spice
.include {root}/bench/loads.spice
{stimulus}let pad_magnitude = abs(v(pad))
meas tran pad_peak max pad_magnitude
.endc
.end
"""
CASES = [(2000, False), (-2000, False), (2000, True), (-2000, True)]

# ----------------------------------------------------------------------------
# Slicing of the netlist
# ----------------------------------------------------------------------------

def instances(text):
    """Kit MOS lines of pad_steer as (words, parameters)."""
    found = []
    for line in junction.subcircuit(text, "pad_steer"):
        words = line.split()
        if words and re.fullmatch(r"(?i)sg13_lv_[np]mos", words[5] if len(words) > 5 else ""):
            found.append((words, dict(word.lower().split("=", 1) for word in words if "=" in word)))
    return found


def slice_groups(text):
    """Pair each drawn device on PAD with its slice instance, which shares its bulk."""
    devices = instances(text)
    slices = [item for item in devices if [word.lower() for word in item[0][1:4]] == ["pad"] * 3]
    groups = []
    for words, values in slices:
        mains = [item for item in devices
                 if item[0][1].lower() == "pad" and item[0][2].lower() != "pad" and item[0][4] == words[4]]
        if len(mains) != 1:
            raise ValueError(f"{words[0]} has {len(mains)} drawn devices on its bulk {words[4]}")
        groups.append((mains[0], (words, values)))
    if not groups:
        raise ValueError("pad_steer has no junction slices")
    return groups


def reslice(text, factor):
    """Return the netlist with every unit cut into factor times as many slices."""
    for (main_words, main), (slice_words, slices) in slice_groups(text):
        units = int(main["m"])
        count = int(slices["m"]) // units + 1
        assert int(slices["m"]) == units * (count - 1), f"{slice_words[0]} is not a whole number of slices"
        area, perimeter = (junction.number(main[key]) for key in ("ad", "pd"))

        changes = {main_words[0]: {"ad": area / factor, "pd": perimeter / factor},
                   slice_words[0]: {"ad": area / factor, "pd": perimeter / factor,
                                    "m": units * (count * factor - 1)}}
        for name, values in changes.items():
            line = next(line for line in text.splitlines() if line.split()[:1] == [name])
            edited = line
            for key, value in values.items():
                edited = re.sub(rf"\b{key}=\S+", f"{key}={value:.10g}", edited)
            text = text.replace(line, edited)
    return text


def slices_per_unit(text):
    counts = {int(s[1]["m"]) // int(m[1]["m"]) + 1 for m, s in slice_groups(text)}
    assert len(counts) == 1, f"unequal slice counts {counts}"
    return counts.pop()

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def netlists():
    missing = [cell for cell in CELLS if not (NETLISTS / f"{cell}.spice").is_file()]
    assert not missing, f"no netlist of {missing}, run make netlist"
    return {cell: (NETLISTS / f"{cell}.spice").read_text() for cell in CELLS}


def pad_peak(netlists, steer, zap=2000, powered=False):
    cells = "\n".join([steer] + [netlists[cell] for cell in CELLS[1:]])
    top = (ROOT / "design/ain_esd.spice").read_text().replace(".include rail_clamp.spice", "")
    stimulus = (POWERED if powered else UNPOWERED).format(zap=zap, vdd=VDD)
    deck = DECK.format(slices=slices_per_unit(steer), libraries=kit.corner_libraries(PROCESS, RES, CAP),
                       temp=TEMP, cells=cells, root=ROOT, top=top, stimulus=stimulus)
    figures = kit.figures(kit.run(deck))
    assert "pad_peak" in figures, "the run printed no pad_peak"
    return figures["pad_peak"]


def test_reslice_keeps_the_drawn_junction(netlists):
    steer = netlists["pad_steer"]
    before = junction.drain_perimeters(steer)
    after = junction.drain_perimeters(reslice(steer, 2))
    for kind in before:
        assert after[kind] == pytest.approx(before[kind])
    assert slices_per_unit(reslice(steer, 2)) == 2 * slices_per_unit(steer)


@pytest.mark.parametrize("zap, powered", CASES, ids=["plus", "minus", "plus_powered", "minus_powered"])
def test_doubling_slices_holds_pad_peak(netlists, zap, powered):
    steer = netlists["pad_steer"]
    assert slices_per_unit(steer) >= 2
    drawn = pad_peak(netlists, steer, zap, powered)
    doubled = pad_peak(netlists, reslice(steer, 2), zap, powered)
    assert 1.0 < drawn < 6.0, f"pad_peak {drawn} V is no 2 kV zap"
    assert abs(doubled - drawn) < LIMIT_V, f"pad_peak {drawn:.4f} V, {doubled:.4f} V at twice the slices"


def test_two_slices_read_high(netlists):
    steer = netlists["pad_steer"]
    coarse = reslice(steer, 2 / slices_per_unit(steer))
    assert slices_per_unit(coarse) == 2
    assert pad_peak(netlists, coarse) - pad_peak(netlists, steer) > LIMIT_V


def test_missing_slices_fail():
    text = ".subckt pad_steer PAD VDD VSS\nXM PAD VDD VDD VDD sg13_lv_pmos w=1u l=0.4u ng=1 m=4 ad=1p pd=4u\n.ends\n"
    with pytest.raises(ValueError, match="no junction slices"):
        slice_groups(text)
