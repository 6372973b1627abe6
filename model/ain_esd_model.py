# ============================================================================
# ain_esd_model.py   rail clamp, electrode and isolation model
# ============================================================================
import dataclasses
import math

import numpy
from scipy import integrate, optimize

BOLTZMANN     = 1.380649e-23
CHARGE        = 1.602176634e-19
CELSIUS       = 273.15
ELECTRODE_OHM = 1e6
NOISE_BAND_HZ = (0.5, 150.0)

# The peak falls inside the first tens of ns, so the step is held short there
FINE_WINDOW = 100e-9
FINE_STEP   = 0.02e-9
WINDOW      = 2e-6


class ModelError(Exception):
    pass

# ----------------------------------------------------------------------------
# HBM network
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class HbmNetwork:
    zap:         float
    rise_ns:     float
    capacitance: float = 100e-12
    resistance:  float = 1500.0
    stray:       float = 5e-12

    @property
    def inductance(self):
        """L/R sets the edge, stretched by 1 + 0.03 rise as the fixture's inductor is."""
        return self.rise_ns * 1e-9 * self.resistance / 2.2 * (1 + 0.03 * self.rise_ns)

# ----------------------------------------------------------------------------
# Rail clamp
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class BigFet:
    """I = K (V - Vth)^alpha with the gate at the drain, in saturation below it."""
    k:     float
    vth:   float
    alpha: float

    def current(self, drain, gate=None):
        drive = drain if gate is None else min(gate, drain)
        return self.k * max(drive - self.vth, 0.0) ** self.alpha


@dataclasses.dataclass(frozen=True)
class TurnOn:
    """GATE over the clamp's rail while the driver switches.

    The driver's delay grows fast as the rail falls, so its progress is
    integrated as dp/dt = 1 / delay(V), and GATE follows a step run's shape
    in p (p = 1 where GATE reaches 0.9 of the rail).
    """
    rate:  tuple
    shape: tuple

    def progress_rate(self, rail):
        return float(numpy.interp(rail, *self.rate))

    def fraction(self, progress):
        return min(float(numpy.interp(progress, *self.shape)), 1.0)


ALWAYS_ON = TurnOn(((0.0,), (0.0,)), ((0.0,), (1.0,)))


@dataclasses.dataclass(frozen=True)
class RailClamp:
    bigfet:      BigFet
    bus_ohm:     float
    capacitance: float
    turn_on:     TurnOn = ALWAYS_ON

    def current(self, rail, progress=math.inf):
        """Clamp current at a rail voltage, solving for the drop on the buses."""
        fraction = self.turn_on.fraction(progress)

        def through(drain):
            return self.bigfet.current(drain, fraction * drain)

        if rail <= 0 or through(rail) == 0:
            return 0.0
        if self.bus_ohm == 0:
            return through(rail)
        drain = optimize.brentq(lambda drain: drain + self.bus_ohm * through(drain) - rail, 0.0, rail, xtol=1e-9)
        return through(drain)

# ----------------------------------------------------------------------------
# Rail charge balance
# ----------------------------------------------------------------------------

def rail_waveform(network, clamp, window=WINDOW):
    """Integrate the HBM network into the rail, C dV/dt = I_HBM - I_BigFET."""
    rail_capacitance = network.stray + clamp.capacitance

    def derivatives(time, state):
        charge, current, rail, progress = state
        return [
            -current / network.capacitance,
            (charge - network.resistance * current - rail) / network.inductance,
            (current - clamp.current(rail, progress)) / rail_capacitance,
            clamp.turn_on.progress_rate(rail),
        ]

    times, rails, state, start = [], [], [network.zap, 0.0, 0.0, 0.0], 0.0
    for stop, step in ((min(FINE_WINDOW, window), FINE_STEP), (window, numpy.inf)):
        if stop <= start:
            continue
        solution = integrate.solve_ivp(derivatives, (start, stop), state, method="Radau", max_step=step,
                                       rtol=1e-7, atol=[1e-4, 1e-7, 1e-7, 1e-6])
        if not solution.success:
            raise ModelError(f"rail integration failed at {network.zap:g} V, rise {network.rise_ns:g} ns: {solution.message}")
        times.append(solution.t)
        rails.append(solution.y[2])
        state, start = solution.y[:, -1], stop
    return numpy.concatenate(times), numpy.concatenate(rails)


def peak_rail(network, clamp, window=WINDOW):
    return float(numpy.max(rail_waveform(network, clamp, window)[1]))


def peak_curve(clamp, zaps, rise_ns):
    return [peak_rail(HbmNetwork(zap, rise_ns), clamp) for zap in zaps]

# ----------------------------------------------------------------------------
# Power-law fit of the BigFET
# ----------------------------------------------------------------------------

def fit_power_law(volts, amperes):
    """Fit K, Vth and alpha to pulsed I-V points, least squares on log I."""
    volts, amperes = numpy.asarray(volts, float), numpy.asarray(amperes, float)
    if volts.size < 4 or volts.size != amperes.size:
        raise ModelError(f"the fit needs at least 4 matching I-V points, got {volts.size} and {amperes.size}")
    if not (numpy.all(numpy.isfinite(volts)) and numpy.all(amperes > 0)):
        raise ModelError("I-V points must be finite with positive current")
    if numpy.any(numpy.diff(volts) <= 0):
        raise ModelError("I-V voltages must rise with current")

    def line(vth):
        slope, offset = numpy.polyfit(numpy.log(volts - vth), numpy.log(amperes), 1)
        residual = numpy.log(amperes) - (offset + slope * numpy.log(volts - vth))
        return slope, offset, float(numpy.sqrt(numpy.mean(residual ** 2)))

    top = volts[0] - 1e-4
    result = optimize.minimize_scalar(lambda vth: line(vth)[2], bounds=(top - 3.0, top), method="bounded",
                                      options={"xatol": 1e-7})
    alpha, offset, error = line(result.x)
    return BigFet(math.exp(offset), float(result.x), float(alpha)), error

# ----------------------------------------------------------------------------
# Electrode error, isolation noise and shot noise
# ----------------------------------------------------------------------------

def electrode_error(pad_current, electrode_ohm=ELECTRODE_OHM):
    """Offset that the net pad current leaves across the electrode."""
    return abs(pad_current) * electrode_ohm


def thermal_noise(resistance, temperature_c, band=NOISE_BAND_HZ):
    """RMS thermal noise, sqrt(4kTR (f2 - f1))."""
    low, high = band
    return math.sqrt(4 * BOLTZMANN * (temperature_c + CELSIUS) * resistance * (high - low))


def shot_noise(currents, electrode_ohm=ELECTRODE_OHM, band=NOISE_BAND_HZ):
    """RMS shot noise of the pad's device currents across the electrode, R sqrt(2q sum|I| (f2 - f1)).

    Every device current into or out of the pad counts by its magnitude, since
    opposing currents cancel in the offset but add their noise.
    """
    # Left out: the electrode's own 4kTR, which belongs to the source, and any
    # flicker of the leakage currents. The pad capacitance (1.4 to 1.7 pF,
    # about 0.6 GOhm at 150 Hz) and the pad's own slope resistance (tens of MOhm at
    # ff and 85 C) are taken as open, so the whole noise current flows
    # through the electrode.
    if isinstance(currents, (str, bytes)):
        raise ModelError(f"pad currents must be a list of numbers, got {currents!r}")
    try:
        magnitudes = [abs(float(current)) for current in currents]
    except (TypeError, ValueError) as error:
        raise ModelError(f"pad currents must be numbers: {error}") from None
    if not magnitudes or not all(math.isfinite(value) for value in magnitudes):
        raise ModelError(f"shot noise needs finite pad currents, got {magnitudes}")
    low, high = band
    if not (0 <= low < high) or not electrode_ohm > 0:
        raise ModelError(f"shot noise needs a band with 0 <= f1 < f2 and a positive electrode, got {band} and {electrode_ohm}")
    return electrode_ohm * math.sqrt(2 * CHARGE * sum(magnitudes) * (high - low))
