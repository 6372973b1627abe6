# ============================================================================
# test_tlp.py   TLP window average on synthetic records
# ============================================================================
import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import tlp
from measure import MeasureError

START = (tlp.ARRIVAL_NS + tlp.WINDOW_NS[0]) * 1e-9
STOP  = (tlp.ARRIVAL_NS + tlp.WINDOW_NS[1]) * 1e-9

# ----------------------------------------------------------------------------
# Synthetic records
# ----------------------------------------------------------------------------

def write_record(path, time, vectors):
    """Write x, y column pairs the way ngspice wrdata does."""
    lines = [" ".join(f"{moment:.10e} {vector[index]:.10e}" for vector in vectors)
             for index, moment in enumerate(time)]
    path.write_text("\n".join(lines) + "\n")
    return path


def uneven_time(stop_ns=160.0):
    """Samples ten times denser over the first quarter of the window than elsewhere."""
    dense_stop = tlp.ARRIVAL_NS + tlp.WINDOW_NS[0] + 5
    coarse = numpy.arange(0.0, stop_ns + 1e-9, 0.5)
    dense = numpy.arange(dense_stop - 5, dense_stop, 0.05)
    return numpy.unique(numpy.round(numpy.concatenate([coarse, dense]), 6)) * 1e-9


def pulse(time):
    """DUT voltage 3 V from arrival to the window, exactly 1 V in the window, 0.2 V after it."""
    time_ns = time * 1e9
    v_dut = numpy.where(time_ns < tlp.ARRIVAL_NS, 0.0, 3.0)
    v_dut = numpy.where(time_ns >= tlp.ARRIVAL_NS + tlp.WINDOW_NS[0], 1.0, v_dut)
    v_dut = numpy.where(time_ns > tlp.ARRIVAL_NS + tlp.WINDOW_NS[1], 0.2, v_dut)
    i_dut = 1e-3 * time_ns
    v_core = numpy.full_like(time, 0.7)
    return [v_dut, i_dut, v_core]

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_ramp_average_is_window_centre():
    time = uneven_time()
    ramp = time * 1e9
    centre = tlp.ARRIVAL_NS + sum(tlp.WINDOW_NS) / 2
    assert tlp.window_average(time, ramp, START, STOP) == pytest.approx(centre, abs=1e-6)


def test_uneven_samples_are_weighted_by_time():
    time = uneven_time()
    step = numpy.where(time < START + 5e-9, 2.0, 0.0)
    assert tlp.window_average(time, step, START, STOP) == pytest.approx(0.5, abs=0.01)


def test_record_window_follows_arrival(tmp_path):
    time = uneven_time()
    record = write_record(tmp_path / "pulse.txt", time, pulse(time))
    v_dut, i_dut, v_core = tlp.pulse_figures(record)
    assert v_dut == pytest.approx(1.0, abs=0.01)
    assert i_dut == pytest.approx(1e-3 * (tlp.ARRIVAL_NS + sum(tlp.WINDOW_NS) / 2), rel=1e-4)
    assert v_core == pytest.approx(0.7, rel=1e-6)


def test_window_is_late_in_the_pulse():
    assert tlp.WINDOW_NS == (70, 90)
    assert tlp.WINDOW_NS[1] < tlp.WIDTH_NS - tlp.EDGE_NS
    assert tlp.ARRIVAL_NS + tlp.WIDTH_NS + tlp.EDGE_NS < tlp.STOP_NS

# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------

def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        tlp.pulse_figures(tmp_path / "absent.txt")


def test_garbled_line_fails(tmp_path):
    time = uneven_time()
    record = write_record(tmp_path / "garbled.txt", time, pulse(time))
    lines = record.read_text().splitlines()
    lines[400] = lines[400][:20] + " ngspice stopped"
    record.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=":401: not numeric"):
        tlp.pulse_figures(record)


def test_short_line_fails(tmp_path):
    time = uneven_time()
    record = write_record(tmp_path / "short.txt", time, pulse(time)[:2])
    with pytest.raises(MeasureError, match="4 columns, expected 6"):
        tlp.pulse_figures(record)


def test_window_beyond_record_fails(tmp_path):
    time = uneven_time(stop_ns=tlp.ARRIVAL_NS + 80)
    record = write_record(tmp_path / "cut.txt", time, pulse(time))
    with pytest.raises(MeasureError, match="outside the record"):
        tlp.pulse_figures(record)


def test_reversed_window_fails():
    time = uneven_time()
    with pytest.raises(MeasureError, match="empty or reversed"):
        tlp.window_average(time, time, STOP, START)


def test_sparse_window_fails():
    time = numpy.linspace(0, 160e-9, 17)
    with pytest.raises(MeasureError, match="samples between"):
        tlp.window_average(time, time, START, STOP)


def test_unknown_corner_fails():
    with pytest.raises(SystemExit, match="no corner ss_warm"):
        tlp.corner_setting("ss_warm")


def test_corner_passives_default_to_typical():
    assert tlp.corner_setting("tt") == {"process": "tt", "temp": 27, "res": "typ", "cap": "typ"}
    assert tlp.corner_setting("ss_hot") == {"process": "ss", "temp": 85, "res": "bcs", "cap": "bcs"}
