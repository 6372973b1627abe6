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


def idle(i_p, i_n, i_sec, i_vdd, i_pad, i_trigger, i_driver, i_bigfet):
    """Currents with a large settling step over the first half, then the given values."""
    time = numpy.linspace(0, 10e-6, 1001)
    settling = numpy.where(time < 5e-6, 1e-3, 0.0)
    i_clamp = i_trigger + i_driver + i_bigfet
    values = (i_p, i_n, i_sec, i_vdd, i_pad, i_clamp, i_trigger, i_driver, i_bigfet)
    return time, [value + settling for value in values]


def charged_zap(delay_ns=0.27, rail_v=1.32, step_ns=100):
    """Rail at rail_v stepping up at step_ns, GATE from 0 V past the rail's start delay_ns later."""
    time_ns = numpy.arange(0, 200.001, 0.01)
    rail = numpy.interp(time_ns, [0, step_ns, step_ns + 0.5, 200], [rail_v, rail_v, rail_v + 1.0, rail_v + 0.4])
    # GATE lies 2 V under the rail at the step, and passes the starting rail delay_ns later
    gate = numpy.interp(time_ns, [0, step_ns, step_ns + delay_ns, step_ns + 2 * delay_ns, 200],
                        [0, 0, rail_v, 1.2 * rail_v, 1.2 * rail_v])
    return time_ns * 1e-9, rail, gate


def switching(levels_v, step_ns=100, rail_v=1.2):
    """GATE held at each level for step_ns in turn, on a steady rail."""
    time_ns = numpy.arange(0, step_ns * len(levels_v) + 1, step_ns / 50)
    index = numpy.minimum((time_ns // step_ns).astype(int), len(levels_v) - 1)
    gate = numpy.array(levels_v, dtype=float)[index]
    return time_ns * 1e-9, numpy.full_like(time_ns, rail_v), gate


def firing(idle_a=3e-6, peak_a=0.3, start_ns=100, base_ns=100, end_ns=2100):
    """Supply current at idle_a with a triangle of peak_a and base_ns from start_ns."""
    time_ns = numpy.arange(0, end_ns + 0.01, 0.1)
    pulse = numpy.interp(time_ns, [0, start_ns, start_ns + base_ns / 2, start_ns + base_ns, end_ns],
                         [0, 0, peak_a, 0, 0])
    return time_ns * 1e-9, idle_a + pulse


def powered_zap(rise_ns=101, fall_ns=1300, top_v=1.0, step_ns=100, rail_v=1.2):
    """Gate node rising to top_v at rise_ns and back to 0.1 V at fall_ns, rail lifted 1 V for 5 ns at the step."""
    time_ns = numpy.arange(0, 2101, 0.5)
    rail = numpy.full_like(time_ns, rail_v)
    rail[(time_ns > step_ns) & (time_ns <= step_ns + 5)] += 1.0
    gate = numpy.where((time_ns >= rise_ns) & (time_ns < (fall_ns or 1e9)), top_v, 0.1)
    return time_ns * 1e-9, rail, gate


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

def test_gate_delay_from_powered_rail():
    time, rail, gate = power_up()
    rail = rail + 1.2
    assert measure.gate_delay_ns(time, rail, gate, base=1.2) == pytest.approx(100 - 25, abs=1e-6)
    figures, notes = measure.measure_hold(time, rail, gate)
    assert figures["gate_delay_ns"] == pytest.approx(100 - 25, abs=1e-6) and not notes


@pytest.mark.parametrize("delay_ns", [0.13, 0.41])
def test_gate_step_delay(delay_ns):
    time, rail, gate = charged_zap(delay_ns)
    assert measure.gate_step_delay_ns(time, rail, gate, 100e-9) == pytest.approx(delay_ns, abs=1e-3)
    figures, notes = measure.measure_hold(time, rail, gate, step=100e-9)
    assert figures["gate_step_delay_ns"] == pytest.approx(delay_ns, abs=1e-3)
    assert not [note for note in notes if "starting rail" in note]


def test_gate_step_delay_uses_rail_at_step():
    # a rail sagged to 1.08 V before the step is passed earlier than 1.32 V
    time, rail, gate = charged_zap(0.3, rail_v=1.32)
    rail = rail - 0.24
    assert measure.gate_step_delay_ns(time, rail, gate, 100e-9) == pytest.approx(0.3 * 1.08 / 1.32, abs=1e-3)


def test_gate_step_delay_ignores_crossing_before_step():
    time, rail, gate = charged_zap(0.2)
    gate[(time > 40e-9) & (time < 50e-9)] = 1.5
    assert measure.gate_step_delay_ns(time, rail, gate, 100e-9) == pytest.approx(0.2, abs=1e-3)


def test_gate_step_delay_without_crossing_is_window():
    time, rail, gate = charged_zap()
    gate = numpy.minimum(gate, 1.0)
    assert measure.gate_step_delay_ns(time, rail, gate, 100e-9) is None
    figures, notes = measure.measure_hold(time, rail, gate, step=100e-9)
    assert figures["gate_step_delay_ns"] == 2000
    assert len([note for note in notes if "starting rail" in note]) == 1


@pytest.mark.parametrize("step", [-1e-9, 0.0, 250e-9])
def test_gate_step_delay_needs_step_inside_record(step):
    time, rail, gate = charged_zap()
    with pytest.raises(measure.MeasureError):
        measure.gate_step_delay_ns(time, rail, gate, step)


def test_gate_delay_needs_rail_rise_above_start():
    time, rail, gate = power_up()
    with pytest.raises(measure.MeasureError):
        measure.gate_delay_ns(time, rail + 1.2, gate)

# ----------------------------------------------------------------------------
# Powered hold
# ----------------------------------------------------------------------------

def test_powered_hold_from_step():
    time, rail, gate = powered_zap()
    assert measure.powered_hold_ns(time, rail, gate, 100e-9) == pytest.approx(1200, abs=0.5)
    assert measure.powered_hold_ns(time, rail, gate, 50e-9) == pytest.approx(1250, abs=0.5)


def test_powered_hold_takes_half_the_rail_at_the_step():
    # 0.8 V is below half of the lifted rail but above half of the supply
    time, rail, gate = powered_zap(top_v=0.8)
    assert measure.powered_hold_ns(time, rail, gate, 100e-9) == pytest.approx(1200, abs=0.5)
    time, rail, gate = powered_zap(top_v=0.5)
    assert measure.powered_hold_ns(time, rail, gate, 100e-9) == 0.0


def test_powered_hold_ends_at_first_fall():
    time, rail, gate = powered_zap()
    gate[(time >= 600e-9) & (time < 620e-9)] = 0.2
    assert measure.powered_hold_ns(time, rail, gate, 100e-9) == pytest.approx(500, abs=0.5)


def test_powered_hold_without_fall_is_window():
    time, rail, gate = powered_zap(fall_ns=None)
    assert measure.powered_hold_ns(time, rail, gate, 100e-9) == 2000


@pytest.mark.parametrize("start", [0.0, -1e-9, 3e-6])
def test_powered_hold_needs_step_inside_record(start):
    time, rail, gate = powered_zap()
    with pytest.raises(measure.MeasureError):
        measure.powered_hold_ns(time, rail, gate, start)

# ----------------------------------------------------------------------------
# Falls of GATE
# ----------------------------------------------------------------------------

def test_falls_counted_once_each():
    time, rail, gate = switching([0, 1.2, 0, 1.2, 0, 1.2])
    assert measure.gate_falls(time, rail, gate) == 2


def test_falls_from_high_start():
    time, rail, gate = switching([1.2, 0, 1.2, 0])
    assert measure.gate_falls(time, rail, gate) == 2


def test_rise_is_no_fall():
    time, rail, gate = switching([0, 1.2])
    assert measure.gate_falls(time, rail, gate) == 0


def test_falls_ignore_dither_inside_band():
    time, rail, gate = switching([1.2, 0])
    dither = 0.6 + 0.05 * numpy.sin(numpy.arange(len(time)))
    assert measure.gate_falls(time, rail, dither) == 0
    unpowered = numpy.zeros_like(time)
    assert measure.gate_falls(time, unpowered, 0.02 * numpy.sin(numpy.arange(len(time)))) == 0
    gate[len(time) // 2:] = dither[len(time) // 2:] - 0.7
    assert measure.gate_falls(time, rail, gate) == 1

# ----------------------------------------------------------------------------
# Tail average and supply charge
# ----------------------------------------------------------------------------

def test_tail_average_over_span():
    time = numpy.linspace(0, 20e-6, 2001)
    assert measure.tail_average(time, time, 5e-6) == pytest.approx(17.5e-6, rel=1e-9)
    assert measure.tail_average(time, time) == pytest.approx(19e-6, rel=1e-9)
    current = numpy.where(time < 15e-6, 1e-3, 1.5e-6)
    assert measure.tail_average(time, current, 4e-6) == pytest.approx(1.5e-6, rel=1e-9)


def test_tail_longer_than_record_fails():
    time = numpy.linspace(0, 4e-6, 401)
    with pytest.raises(measure.MeasureError):
        measure.tail_average(time, time, 5e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_supply_charge_less_idle(sign):
    time, current = firing(peak_a=sign * 0.3)
    # triangle of 0.3 A by 100 ns, the 3 uA idle taken off over 2 us
    assert measure.supply_charge(time, current, 100e-9) == pytest.approx(sign * 15e-9, rel=1e-6)


@pytest.mark.parametrize("start", [0.0, -1e-9, 3e-6])
def test_supply_charge_needs_idle_span(start):
    time, current = firing()
    with pytest.raises(measure.MeasureError):
        measure.supply_charge(time, current, start)

# ----------------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("steering", [(25e-9, -22e-9), (-22e-9, 25e-9)])
def test_pad_leakage_sums_magnitudes(sign, steering):
    i_p, i_n = steering
    time, currents = idle(sign * i_p, sign * i_n, sign * 3e-9, sign * -0.31e-6, sign * -4e-9,
                          sign * 0.02e-6, sign * 0.18e-6, sign * 1.1e-6)
    figures, _ = measure.measure_leakage(time, *currents)
    assert figures["i_pad"] == pytest.approx(25 + 22 + 3, rel=1e-6)
    assert figures["i_pad_net"] == pytest.approx(sign * -4, rel=1e-6)
    assert figures["i_clamp"] == pytest.approx(1.3, rel=1e-6)
    assert figures["i_total"] == pytest.approx(0.31 + 0.004, rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_clamp_leakage_split(sign):
    time, currents = idle(0, 0, 0, 0, 0, sign * 0.04e-6, sign * 0.61e-6, sign * 1.1e-6)
    figures, _ = measure.measure_leakage(time, *currents)
    assert figures["i_trigger"] == pytest.approx(0.04, rel=1e-6)
    assert figures["i_driver"] == pytest.approx(0.61, rel=1e-6)
    assert figures["i_bigfet"] == pytest.approx(1.1, rel=1e-6)
    assert figures["i_clamp"] == pytest.approx(1.75, rel=1e-6)


def test_clamp_leakage_split_keeps_a_part_against_the_total():
    # a part that returns current reads negative against the total
    time, currents = idle(0, 0, 0, 0, 0, -0.05e-6, 0.6e-6, 1.1e-6)
    figures, _ = measure.measure_leakage(time, *currents)
    assert figures["i_trigger"] == pytest.approx(-0.05, rel=1e-6)
    assert figures["i_clamp"] == pytest.approx(1.65, rel=1e-6)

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


def test_command_hold_from_step(tmp_path):
    time, rail, gate = charged_zap(0.27)
    record = write_record(tmp_path / "hbm_vdd_powered.txt", time, [rail, gate])
    result = run("hold", record, "--step", "100e-9")
    assert result.returncode == 0, result.stderr
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}
    assert list(figures) == ["hold_ns", "gate_delay_ns", "gate_step_delay_ns"]
    assert figures["gate_step_delay_ns"] == pytest.approx(0.27, abs=1e-3)


def test_command_step_only_for_hold(tmp_path):
    time, currents = idle(25e-9, -22e-9, 3e-9, -0.31e-6, -4e-9, 0.02e-6, 0.18e-6, 1.1e-6)
    record = write_record(tmp_path / "leakage.txt", time, currents)
    for arguments in (["--step", "100e-9"],):
        result = run("leakage", record, *arguments)
        assert result.returncode != 0
        assert "=" not in result.stdout
    time, rail, gate = charged_zap()
    record = write_record(tmp_path / "hbm_vdd_powered.txt", time, [rail, gate])
    for arguments in (["--step"], ["--step", "soon"], ["--step", "300e-9"]):
        result = run("hold", record, *arguments)
        assert result.returncode != 0
        assert "=" not in result.stdout


def test_command_leakage(tmp_path):
    time, currents = idle(25e-9, -22e-9, 3e-9, -0.31e-6, -4e-9, 0.02e-6, 0.18e-6, 1.1e-6)
    result = run("leakage", write_record(tmp_path / "leakage.txt", time, currents))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["i_pad = 50", "i_pad_net = -4", "i_clamp = 1.3",
                                          "i_total = 0.314", "i_bigfet = 1.1", "i_driver = 0.18",
                                          "i_trigger = 0.02"]


def test_command_powered(tmp_path):
    time, current = firing(peak_a=0.6)
    _, rail, gate = powered_zap(fall_ns=811)
    record = write_record(tmp_path / "powered.txt", time, [current, numpy.interp(time, _, rail),
                                                           numpy.interp(time, _, gate)])
    result = run("powered", record, "--start", "100e-9")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["supply_charge_nc", "hold_ns"]
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    assert figures["supply_charge_nc"] == pytest.approx(30, rel=1e-6)
    assert figures["hold_ns"] == pytest.approx(711, abs=0.5)


def test_command_powered_needs_start(tmp_path):
    time, current = firing()
    record = write_record(tmp_path / "powered.txt", time, [current, 1.2 + 0 * time, 0 * time])
    for arguments in ([], ["--start"], ["--start", "soon"]):
        result = run("powered", record, *arguments)
        assert result.returncode != 0
        assert "=" not in result.stdout


def test_command_release(tmp_path):
    time, rail, gate = switching([0, 1.2, 0, 1.2, 0] + [0] * 195, step_ns=100)
    supply = numpy.where(time < 15e-6, 0.3, 1.25e-6)
    record = write_record(tmp_path / "release.txt", time, [rail, gate, supply])
    result = run("release", record)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["i_supply_tail = 1.25", "gate_falls = 2"]


def good_record(folder, kind):
    """A record each kind measures, and the arguments it needs."""
    if kind == "hold":
        time, rail, gate = discharge(fall_ns=611)
        return write_record(folder / "good.txt", time, [rail, gate]), []
    if kind == "release":
        time, rail, gate = switching([0, 1.2, 0] + [0] * 197)
        return write_record(folder / "good.txt", time, [rail, gate, 1e-6 + 0.0 * time]), []
    if kind == "leakage":
        time, currents = idle(25e-9, -22e-9, 3e-9, -0.31e-6, -4e-9, 0.02e-6, 0.18e-6, 1.1e-6)
        return write_record(folder / "good.txt", time, currents), []
    if kind == "step":
        time, rail, gate = charged_zap()
        return write_record(folder / "good.txt", time, [rail, gate]), ["--step", "100e-9"]
    time, current = firing()
    _, rail, gate = powered_zap()
    vectors = [current, numpy.interp(time, _, rail), numpy.interp(time, _, gate)]
    return write_record(folder / "good.txt", time, vectors), ["--start", "1e-7"]


def broken_records(folder, kind):
    record, arguments = good_record(folder, kind)
    good = record.read_text().splitlines()

    garbled, nan = good[50].split(), good[50].split()
    garbled[-1], nan[1] = "0.x5", "nan"
    unordered = good[:50] + [good[40]] + good[50:]
    columns = [line + " 0.0 0.0" for line in good]
    return {
        "missing":   folder / "absent.txt",
        "garbled":   good[:50] + [" ".join(garbled)] + good[51:],
        "unordered": unordered,
        "nan":       good[:50] + [" ".join(nan)] + good[51:],
        "columns":   columns,
        "short":     good[:5],
    }, arguments


@pytest.mark.parametrize("kind", ["hold", "step", "release", "powered", "leakage"])
def test_command_reads_good_record(tmp_path, kind):
    record, arguments = good_record(tmp_path, kind)
    result = run("hold" if kind == "step" else kind, record, *arguments)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("kind", ["hold", "step", "release", "powered", "leakage"])
@pytest.mark.parametrize("case", ["missing", "garbled", "unordered", "nan", "columns", "short"])
def test_command_rejects_bad_record(tmp_path, case, kind):
    records, arguments = broken_records(tmp_path, kind)
    record = records[case]
    if isinstance(record, list):
        path = tmp_path / f"{case}.txt"
        path.write_text("\n".join(record) + "\n")
        record = path
    result = run("hold" if kind == "step" else kind, record, *arguments)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr
