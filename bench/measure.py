#!/usr/bin/env python3
# ============================================================================
# measure.py   figures from bench waveform records
# ============================================================================
import pathlib
import sys

import numpy

WINDOW_NS   = 2000.0
RAIL_START  = 0.5
GATE_ON     = 1.2
MIN_POINTS  = 10
TAIL        = 0.10

VECTORS = {"hold": 2, "leakage": 6}


class MeasureError(Exception):
    pass

# ----------------------------------------------------------------------------
# Record reader
# ----------------------------------------------------------------------------

def read_record(path, vectors):
    """Return time and one row per vector from a wrdata file of x, y pairs."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    columns = 2 * vectors
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            # a wr_vecnames header is allowed on the first line alone
            if number == 1 and len(fields) == columns:
                continue
            raise MeasureError(f"{path}:{number}: not numeric: {line.strip()[:60]}") from None
        if len(values) != columns:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {columns}")
        rows.append(values)

    if len(rows) < MIN_POINTS:
        raise MeasureError(f"{path}: {len(rows)} points, at least {MIN_POINTS} needed")
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path}: record holds NaN or infinite values")

    time = data[:, 0]
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError(f"{path}: time axis is not increasing")
    return time, data[:, 1::2].T

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def first_rise(time, values, level, after=None):
    """First time values rise through level, at or after a given time."""
    below = values[:-1] < level
    above = values[1:] >= level
    for index in numpy.nonzero(below & above)[0]:
        fraction = (level - values[index]) / (values[index + 1] - values[index])
        moment = time[index] + fraction * (time[index + 1] - time[index])
        if after is None or moment >= after:
            return moment
    return None


def hold_ns(time, rail, gate):
    """Time from the rail peak until GATE first drops below half the rail."""
    peak = int(numpy.argmax(rail))
    margin = gate[peak:] - 0.5 * rail[peak:]
    if margin[0] < 0:
        return 0.0

    fall = first_rise(time[peak:], -margin, 0.0)
    if fall is None:
        return WINDOW_NS
    return (fall - time[peak]) * 1e9


def gate_delay_ns(time, rail, gate):
    """Delay from the rail passing 0.5 V to GATE passing 1.2 V, None if GATE never does."""
    start = first_rise(time, rail, RAIL_START)
    if start is None:
        raise MeasureError(f"rail never rises through {RAIL_START} V")

    turn_on = first_rise(time, gate, GATE_ON, after=start)
    if turn_on is None:
        return None
    return (turn_on - start) * 1e9

# ----------------------------------------------------------------------------
# Figures by kind
# ----------------------------------------------------------------------------

def measure_hold(time, rail, gate):
    """Return the hold figures and any notes for stderr."""
    notes = []
    delay = gate_delay_ns(time, rail, gate)
    if delay is None:
        notes.append(f"gate did not cross {GATE_ON} V, gate_delay_ns set to the {WINDOW_NS:g} ns window")
        delay = WINDOW_NS
    return {"hold_ns": hold_ns(time, rail, gate), "gate_delay_ns": delay}, notes


def tail_average(time, values):
    """Time-weighted mean over the last tenth of the record."""
    keep = time >= time[-1] - TAIL * (time[-1] - time[0])
    if numpy.count_nonzero(keep) < 2:
        raise MeasureError("fewer than two points in the last 10 % of the record")
    span, level = time[keep], values[keep]
    area = numpy.sum(0.5 * (level[1:] + level[:-1]) * numpy.diff(span))
    return area / (span[-1] - span[0])


def measure_leakage(time, i_p, i_n, i_sec, i_vdd, i_pad, i_clamp):
    p, n, secondary, vdd, pad, clamp = (tail_average(time, current)
                                         for current in (i_p, i_n, i_sec, i_vdd, i_pad, i_clamp))
    return {
        "i_pad":     (abs(p) + abs(n) + abs(secondary)) * 1e9,
        "i_pad_net": pad * 1e9,
        "i_clamp":   abs(clamp) * 1e6,
        "i_total":   (abs(vdd) + abs(pad)) * 1e6,
    }, []


MEASURES = {"hold": measure_hold, "leakage": measure_leakage}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 2 or arguments[0] not in MEASURES:
        print("usage: measure.py {hold,leakage} FILE", file=sys.stderr)
        return 2
    kind, path = arguments

    try:
        time, vectors = read_record(path, VECTORS[kind])
        figures, notes = MEASURES[kind](time, *vectors)
    except MeasureError as error:
        print(f"measure.py {kind}: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"measure.py {kind}: {note}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
