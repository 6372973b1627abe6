# ============================================================================
# test_supply_step.py   threshold search of the supply step
# ============================================================================
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import supply_step

# ----------------------------------------------------------------------------
# Firing
# ----------------------------------------------------------------------------

def test_gate_above_half_rail_fires():
    assert supply_step.fired({"gate_margin": 0.47})


def test_gate_below_half_rail_holds():
    assert not supply_step.fired({"gate_margin": -0.51})


def test_missing_margin_fails():
    with pytest.raises(RuntimeError):
        supply_step.fired({"i_peak_ma": 317.7})

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

class Clamp:
    """Fires at and above a known step, and counts its runs."""

    def __init__(self, level):
        self.level = level
        self.steps = []

    def __call__(self, step):
        self.steps.append(step)
        return step >= self.level


@pytest.mark.parametrize("level", [0.237, 0.6, 1.1])
def test_threshold_brackets_known_level(level):
    clamp = Clamp(level)
    held, fire, runs = supply_step.threshold(clamp, 1.32, 0.01)
    assert held < level <= fire
    assert fire - held <= 0.01
    assert runs == len(clamp.steps)
    assert 0 not in clamp.steps


def test_threshold_not_halved_or_doubled():
    held, fire, _ = supply_step.threshold(Clamp(0.3), 1.32, 0.01)
    assert 0.29 <= held and fire <= 0.31


def test_no_firing_in_range_is_reported():
    held, fire, runs = supply_step.threshold(Clamp(2.0), 1.32, 0.01)
    assert fire is None and held == 1.32 and runs == 1


def test_range_below_resolution_fails():
    with pytest.raises(ValueError):
        supply_step.threshold(Clamp(0.3), 0.005, 0.01)


def test_failing_run_is_not_a_hold():
    def broken(step):
        raise RuntimeError("supply_step printed no figure")
    with pytest.raises(RuntimeError):
        supply_step.threshold(broken, 1.32, 0.01)
