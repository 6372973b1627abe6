#!/usr/bin/env python3
# ============================================================================
# measure.py   figures from bench waveform records
# ============================================================================
import argparse
import pathlib
import sys

import numpy

WINDOW_NS    = 2000.0
RAIL_START   = 0.5
GATE_ON      = 1.2
MIN_POINTS   = 10
TAIL         = 0.10
RELEASE_SPAN = 5e-6
FALL_BAND    = 0.1

VECTORS = {"hold": 2, "leakage": 9, "powered": 3, "release": 3}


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


def powered_hold_ns(time, rail, gate, start):
    """Time from the zap's step until the gate node, once above half the rail, first drops below it."""
    if not time[0] < start < time[-1]:
        raise MeasureError(f"step at {start:g} s lies outside the record, {time[0]:g} to {time[-1]:g} s")

    # Half the rail is taken at the step. The zap lifts the rail by up to a
    # volt for a few nanoseconds while the gate node is already well on.
    margin = gate - 0.5 * numpy.interp(start, time, rail)
    rise = first_rise(time, margin, 0.0, after=start)
    if rise is None:
        return 0.0

    fall = first_rise(time, -margin, 0.0, after=rise)
    if fall is None:
        return WINDOW_NS
    return (fall - start) * 1e9


def gate_delay_ns(time, rail, gate, base=0.0):
    """Delay from the rail passing 0.5 V above base to GATE passing 1.2 V, None if GATE never does."""
    start = first_rise(time, rail, base + RAIL_START)
    if start is None:
        raise MeasureError(f"rail never rises {RAIL_START} V above its start at {base:g} V")

    turn_on = first_rise(time, gate, GATE_ON, after=start)
    if turn_on is None:
        return None
    return (turn_on - start) * 1e9


def gate_step_delay_ns(time, rail, gate, step):
    """Delay from the zap's step to GATE passing the rail's level at the step, None if it never does."""
    if not time[0] < step < time[-1]:
        raise MeasureError(f"step at {step:g} s lies outside the record, {time[0]:g} to {time[-1]:g} s")
    start = numpy.interp(step, time, rail)
    turn_on = first_rise(time, gate, start, after=step)
    if turn_on is None:
        return None
    return (turn_on - step) * 1e9


def gate_falls(time, rail, gate):
    """Falls of GATE through half the rail, each from FALL_BAND above to FALL_BAND below."""
    # GATE and the rail both sit at 0 V before a power-up, where solver noise
    # would cross half the rail, so a fall counts only across the whole band.
    margin = gate - 0.5 * rail
    armed = margin[0] > FALL_BAND
    count = 0
    for value in margin[1:]:
        if armed and value < -FALL_BAND:
            count += 1
            armed = False
        elif value > FALL_BAND:
            armed = True
    return count

# ----------------------------------------------------------------------------
# Averages and charge
# ----------------------------------------------------------------------------

def span_average(time, values, begin, end):
    """Time-weighted mean of values between begin and end, linearly interpolated."""
    if not time[0] <= begin < end <= time[-1]:
        raise MeasureError(f"span {begin:g} to {end:g} s lies outside the record, {time[0]:g} to {time[-1]:g} s")
    inside = (time > begin) & (time < end)
    if numpy.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points between {begin:g} and {end:g} s")
    span = numpy.concatenate([[begin], time[inside], [end]])
    level = numpy.interp(span, time, values)
    return numpy.sum(0.5 * (level[1:] + level[:-1]) * numpy.diff(span)) / (end - begin)


def tail_average(time, values, span=None):
    """Time-weighted mean over the last span seconds, or the last tenth of the record."""
    if span is None:
        span = TAIL * (time[-1] - time[0])
    return span_average(time, values, time[-1] - span, time[-1])


def supply_charge(time, current, start):
    """Charge from start to the end of the record, less the idle current before start."""
    idle = span_average(time, current, time[0], start)
    return (span_average(time, current, start, time[-1]) - idle) * (time[-1] - start)

# ----------------------------------------------------------------------------
# Figures by kind
# ----------------------------------------------------------------------------

def measure_hold(time, rail, gate, step=None):
    """Return the hold figures and any notes for stderr."""
    notes = []
    delay = gate_delay_ns(time, rail, gate, base=rail[0])
    if delay is None:
        notes.append(f"gate did not cross {GATE_ON} V, gate_delay_ns set to the {WINDOW_NS:g} ns window")
        delay = WINDOW_NS
    figures = {"hold_ns": hold_ns(time, rail, gate), "gate_delay_ns": delay}

    # from a charged rail the turn-on is timed from the zap's step
    if step is not None:
        step_delay = gate_step_delay_ns(time, rail, gate, step)
        if step_delay is None:
            notes.append(f"gate did not pass the starting rail, gate_step_delay_ns set to the {WINDOW_NS:g} ns window")
            step_delay = WINDOW_NS
        figures["gate_step_delay_ns"] = step_delay
    return figures, notes


def measure_leakage(time, i_p, i_n, i_sec, i_vdd, i_pad, i_clamp, i_trigger, i_driver, i_bigfet):
    p, n, secondary, vdd, pad, clamp, trigger, driver, bigfet = (
        tail_average(time, current)
        for current in (i_p, i_n, i_sec, i_vdd, i_pad, i_clamp, i_trigger, i_driver, i_bigfet))

    # the parts keep the sign of the clamp total, so they add up to i_clamp
    sign = 1.0 if clamp >= 0 else -1.0
    return {
        "i_pad":     (abs(p) + abs(n) + abs(secondary)) * 1e9,
        "i_pad_net": pad * 1e9,
        "i_clamp":   abs(clamp) * 1e6,
        "i_total":   (abs(vdd) + abs(pad)) * 1e6,
        "i_bigfet":  sign * bigfet * 1e6,
        "i_driver":  sign * driver * 1e6,
        "i_trigger": sign * trigger * 1e6,
    }, []


def measure_powered(time, supply, rail, gate, start):
    return {
        "supply_charge_nc": supply_charge(time, supply, start) * 1e9,
        "hold_ns":          powered_hold_ns(time, rail, gate, start),
    }, []


def measure_release(time, rail, gate, supply):
    return {
        "i_supply_tail": tail_average(time, supply, RELEASE_SPAN) * 1e6,
        "gate_falls":    gate_falls(time, rail, gate),
    }, []


MEASURES = {"hold": measure_hold, "leakage": measure_leakage, "powered": measure_powered,
            "release": measure_release}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="measure.py")
    parser.add_argument("kind", choices=MEASURES)
    parser.add_argument("file")
    parser.add_argument("--start", type=float, help="zap start in seconds, for powered")
    parser.add_argument("--step", type=float, help="zap step in seconds, for the hold of a charged rail")
    options = parser.parse_args(sys.argv[1:] if arguments is None else arguments)
    kind = options.kind

    # only the powered zap needs the start of the zap
    extra = {}
    if kind == "powered":
        if options.start is None:
            parser.error("powered needs --start")
        extra["start"] = options.start
    elif options.start is not None:
        parser.error(f"{kind} takes no --start")
    if options.step is not None:
        if kind != "hold":
            parser.error(f"{kind} takes no --step")
        extra["step"] = options.step

    try:
        time, vectors = read_record(options.file, VECTORS[kind])
        figures, notes = MEASURES[kind](time, *vectors, **extra)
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
