# ============================================================================
# test_start_check.py   start state check of the powered zap benches
# ============================================================================
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

# The rail and the pad are set by sources that step at 99.5 ns, so the check
# reads them at 99 ns as the benches leave them.
DECK = """* start check on set levels
.csparam supply_level=1.2
.csparam idle_held={held}
.csparam idle_level={level}
v_rail vdd 0 pwl(0 {rail} 99.5n {rail} 100n 3)
v_pad  pad 0 pwl(0 {pad} 99.5n {pad} 100n -1)
.control
tran 1n 200n
meas tran pad_idle find v(pad) at=99n
.include {root}/bench/start_check.spice
echo "start_check passed"
.endc
.end
"""


def run(tmp_path, rail, pad, held=1, level=1.2):
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK.format(rail=rail, pad=pad, held=held, level=level, root=ROOT))
    return subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)


@pytest.mark.parametrize("rail, pad, held, level", [
    (1.2, 1.15, 1, 1.2),       # pad 50 mV under VDD through the electrode
    (1.15, 0.05, 1, 0.0),      # pad held at VSS
    (1.2, 0.57, 0, 0.0),       # pad left at its own level
])
def test_right_start_passes(tmp_path, rail, pad, held, level):
    done = run(tmp_path, rail, pad, held, level)
    assert done.returncode == 0 and "start_check passed" in done.stdout, done.stdout[-800:]


@pytest.mark.parametrize("rail, pad, held, level, says", [
    (0.3, 1.2, 1, 1.2, "the rail starts at"),       # rail lost before the zap
    (1.4, 1.2, 1, 1.2, "the rail starts at"),       # rail above the supply
    (1.2, 0.12, 1, 1.2, "the pad starts at"),       # pad far under VDD
    (1.2, 0.9, 1, 0.0, "the pad starts at"),        # pad far above VSS
])
def test_wrong_start_stops_the_run(tmp_path, rail, pad, held, level, says):
    done = run(tmp_path, rail, pad, held, level)
    assert done.returncode != 0 and says in done.stdout and "start_check passed" not in done.stdout
