# ============================================================================
# test_fixture.py   HBM tester network into a short
# ============================================================================
import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import kit

FIXTURE = ROOT / "bench" / "hbm_fixture.spice"
ZAP_V   = 2000

# JEDEC JESD22-A114D, Human Body Model, current waveform into a short
PEAK_A_PER_KV   = 0.667
PEAK_TOLERANCE  = 0.10
DECAY_NS        = 150
DECAY_SPREAD_NS = 20

# the edge is the fixture's own rise parameter
RISE_TOLERANCE  = 0.20

# The charged form starts from uic, the step form from its operating point,
# each as its benches run it.
DECKS = {
    "charged": """* hbm fixture into a short, charged form
.include {fixture}
xpositive positive 0 hbm_source zap={zap} rise={rise}
vpositive positive 0 0
xnegative negative 0 hbm_source zap={negative} rise={rise}
vnegative negative 0 0
.control
tran 0.02n 1u 0 0.02n uic
wrdata {file} i(vpositive) i(vnegative)
.endc
.end
""",
    "step": """* hbm fixture into a short, step form
.include {fixture}
xpositive positive 0 hbm_step zap={zap} rise={rise} start=20n
vpositive positive 0 0
xnegative negative 0 hbm_step zap={negative} rise={rise} start=20n
vnegative negative 0 0
.control
tran 0.02n 1.02u 0 0.02n
wrdata {file} i(vpositive) i(vnegative)
.endc
.end
""",
}

# ----------------------------------------------------------------------------
# Waveform figures
# ----------------------------------------------------------------------------

def crossing(time, values, level):
    """First time values rise through level, linearly interpolated."""
    index = int(numpy.argmax(values >= level))
    assert index > 0 and values[index] >= level, f"no crossing of {level:g}"
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def pulse_figures(time, current):
    sign = numpy.sign(current[numpy.argmax(numpy.abs(current))])
    magnitude = sign * current
    top = int(numpy.argmax(magnitude))
    peak = magnitude[top]

    rising_time, rising = time[:top + 1], magnitude[:top + 1]
    rise = crossing(rising_time, rising, 0.9 * peak) - crossing(rising_time, rising, 0.1 * peak)
    decay = crossing(time[top:], -magnitude[top:], -0.368 * peak) - time[top]
    return {"peak": sign * peak, "rise_ns": rise * 1e9, "decay_ns": decay * 1e9}

# ----------------------------------------------------------------------------
# One run per form and rise time, both polarities
# ----------------------------------------------------------------------------

CASES = [(form, rise) for form in DECKS for rise in (2, 10)]


@pytest.fixture(scope="module", params=CASES, ids=[f"{form}_rise{rise}" for form, rise in CASES])
def short(request, tmp_path_factory):
    form, rise = request.param
    file = tmp_path_factory.mktemp(f"short_{form}_rise{rise}") / "short.txt"
    kit.run(DECKS[form].format(fixture=FIXTURE, zap=ZAP_V, negative=-ZAP_V, rise=rise, file=file))

    data = numpy.loadtxt(file, ndmin=2)
    assert data.shape[1] == 4 and len(data) > 1000, f"short.txt holds {data.shape}"
    return rise, pulse_figures(data[:, 0], data[:, 1]), pulse_figures(data[:, 2], data[:, 3])


def test_peak_current(short):
    _, positive, _ = short
    per_kv = positive["peak"] / (ZAP_V / 1000)
    assert per_kv > 0
    assert per_kv == pytest.approx(PEAK_A_PER_KV, rel=PEAK_TOLERANCE)


def test_decay_time(short):
    _, positive, _ = short
    assert abs(positive["decay_ns"] - DECAY_NS) <= DECAY_SPREAD_NS, positive["decay_ns"]


def test_rise_time(short):
    rise, positive, _ = short
    assert positive["rise_ns"] == pytest.approx(rise, rel=RISE_TOLERANCE)


def test_negative_zap(short):
    _, positive, negative = short
    assert negative["peak"] < 0
    assert negative["peak"] == pytest.approx(-positive["peak"], rel=1e-3)
    assert negative["rise_ns"] == pytest.approx(positive["rise_ns"], rel=1e-2)
    assert negative["decay_ns"] == pytest.approx(positive["decay_ns"], rel=1e-2)
