# ============================================================================
# test_measure.py   bench figures on synthetic waveforms
# ============================================================================
import pathlib
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench" / "measure.py"
sys.path.insert(0, str(ROOT / "bench"))
import measure

# ----------------------------------------------------------------------------
# Synthetic records
# ----------------------------------------------------------------------------

def write_record(path, time, vectors, header=None):
    """Write x, y column pairs the way ngspice wrdata does."""
    lines = []
    if header:
        lines.append(" ".join(f"time {name}" for name in header))
    for index, moment in enumerate(time):
        lines.append(" ".join(f"{moment:.8e} {vector[index]:.8e}" for vector in vectors))
    path.write_text("\n".join(lines) + "\n")
    return path


def discharge(fall_ns=None):
    """Rail peaking at 2.3 V at 137 ns, GATE at 0.8 of it with a glitch at 40-60 ns."""
    time_ns = numpy.arange(0, 2001, 1.0)
    rail = numpy.interp(time_ns, [0, 137, 2000], [0, 2.3, 1.6])
    gate = 0.8 * rail
    gate[(time_ns >= 40) & (time_ns <= 60)] = 0.0
    if fall_ns is not None:
        gate[time_ns >= fall_ns] = 0.05
    return time_ns * 1e-9, rail, gate


def power_up(gate_top=1.8):
    """Rail through 0.5 V at 25 ns, GATE through 1.2 V at 100 ns, a spike at 5-10 ns."""
    time_ns = numpy.arange(0, 501, 1.0)
    rail = numpy.interp(time_ns, [0, 100, 500], [0, 2.0, 2.0])
    gate = numpy.interp(time_ns, [0, 60, 120, 500], [0, 0, 1.8, 1.8]) * gate_top / 1.8
    gate[(time_ns >= 5) & (time_ns <= 10)] = 1.5
    return time_ns * 1e-9, rail, gate


def idle(i_p, i_n, i_sec, i_vdd, i_pad, i_clamp):
    """Currents with a large settling step over the first half, then the given values."""
    time = numpy.linspace(0, 10e-6, 1001)
    settling = numpy.where(time < 5e-6, 1e-3, 0.0)
    return time, [value + settling for value in (i_p, i_n, i_sec, i_vdd, i_pad, i_clamp)]


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)

# ----------------------------------------------------------------------------
# Hold and gate delay
# ----------------------------------------------------------------------------

def test_hold_ignores_early_glitch():
    time, rail, gate = discharge(fall_ns=611)
    assert measure.hold_ns(time, rail, gate) == pytest.approx(611 - 137, abs=1.0)


def test_hold_without_fall_is_window():
    time, rail, gate = discharge()
    assert measure.hold_ns(time, rail, gate) == 2000


def test_gate_delay():
    time, rail, gate = power_up()
    assert measure.gate_delay_ns(time, rail, gate) == pytest.approx(100 - 25, abs=1e-6)


def test_gate_delay_without_crossing_is_window():
    time, rail, gate = power_up(gate_top=1.0)
    gate[(time >= 5e-9) & (time <= 10e-9)] = 0.0
    figures, notes = measure.measure_hold(time, rail, gate)
    assert figures["gate_delay_ns"] == 2000
    assert len(notes) == 1 and "did not cross" in notes[0]

# ----------------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("steering", [(25e-9, -22e-9), (-22e-9, 25e-9)])
def test_pad_leakage_sums_magnitudes(sign, steering):
    i_p, i_n = steering
    time, currents = idle(sign * i_p, sign * i_n, sign * 3e-9, sign * -0.31e-6, sign * -4e-9,
                          sign * 1.3e-6)
    figures, _ = measure.measure_leakage(time, *currents)
    assert figures["i_pad"] == pytest.approx(25 + 22 + 3, rel=1e-6)
    assert figures["i_pad_net"] == pytest.approx(sign * -4, rel=1e-6)
    assert figures["i_clamp"] == pytest.approx(1.3, rel=1e-6)
    assert figures["i_total"] == pytest.approx(0.31 + 0.004, rel=1e-6)

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_command_hold(tmp_path):
    time, rail, gate = discharge(fall_ns=611)
    record = write_record(tmp_path / "hbm_vdd.txt", time, [rail, gate], header=["v(vdd)", "v(gate)"])
    result = run("hold", record)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["hold_ns", "gate_delay_ns"]
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    assert figures["hold_ns"] == pytest.approx(474, abs=1.0)
    assert figures["gate_delay_ns"] == pytest.approx((1.5 - 0.5) * 137 / 2.3, abs=1e-3)


def test_command_leakage(tmp_path):
    time, currents = idle(25e-9, -22e-9, 3e-9, -0.31e-6, -4e-9, 1.3e-6)
    result = run("leakage", write_record(tmp_path / "leakage.txt", time, currents))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["i_pad = 50", "i_pad_net = -4", "i_clamp = 1.3",
                                          "i_total = 0.314"]


def broken_records(folder):
    time, rail, gate = discharge(fall_ns=611)
    good = write_record(folder / "good.txt", time, [rail, gate]).read_text().splitlines()

    garbled = good[:50] + ["4.95e-08 1.0 4.95e-08 0.x5"] + good[50:]
    unordered = good[:50] + [good[40]] + good[50:]
    nan = good[:50] + ["4.95e-08 nan 4.95e-08 0.5"] + good[50:]
    columns = [line + " 0.0 0.0" for line in good]
    return {
        "missing":   folder / "absent.txt",
        "garbled":   garbled,
        "unordered": unordered,
        "nan":       nan,
        "columns":   columns,
        "short":     good[:5],
    }


@pytest.mark.parametrize("case", ["missing", "garbled", "unordered", "nan", "columns", "short"])
def test_command_rejects_bad_record(tmp_path, case):
    record = broken_records(tmp_path)[case]
    if isinstance(record, list):
        path = tmp_path / f"{case}.txt"
        path.write_text("\n".join(record) + "\n")
        record = path
    result = run("hold", record)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr
