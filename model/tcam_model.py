"""Match-line model of nascent-match."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BITS = 16
WINDOW = 5e-9
STEP = 1e-12

# A measured C_ML must exceed the wiring alone by this factor, because the drains,
# the sense gate and the keeper hold more than half of it.
DEVICE_SHARE = 1.3


class CharacterisationError(ValueError):
    """A characterisation that is missing, garbled or out of its physical range."""


@dataclass
class Characterisation:
    """Block figures of one corner, in volts, amperes, farads and seconds.

    Currents are taken positive in their working direction: a stack or leak
    current flows out of ML, the keeper current flows into it.
    """

    vdd: float
    ml_v: np.ndarray
    stack_d1: np.ndarray
    stack_d0: np.ndarray
    leak: np.ndarray
    keeper: np.ndarray
    trip_v: float
    c_ml: float
    c_wiring: float
    v_start: float
    q_turn_on: float
    sense_current: np.ndarray
    sense_delay: np.ndarray

    def __post_init__(self):
        for name in ("ml_v", "stack_d1", "stack_d0", "leak", "keeper", "sense_current", "sense_delay"):
            setattr(self, name, np.asarray(getattr(self, name), dtype=float))
        check(self)

    def stack(self, path):
        return {"d1": self.stack_d1, "d0": self.stack_d0}[path]


def check(ch):
    """Reject a characterisation that cannot describe this match line."""
    curves = ("stack_d1", "stack_d0", "leak", "keeper")
    if len(ch.ml_v) < 10:
        raise CharacterisationError(f"ML sweep has {len(ch.ml_v)} points")
    for name in curves:
        if getattr(ch, name).shape != ch.ml_v.shape:
            raise CharacterisationError(f"{name} has {getattr(ch, name).size} points, ML sweep {ch.ml_v.size}")
    values = [ch.vdd, ch.trip_v, ch.c_ml, ch.c_wiring, ch.v_start, ch.q_turn_on]
    values += [x for name in curves + ("ml_v", "sense_current", "sense_delay") for x in getattr(ch, name)]
    if not all(math.isfinite(x) for x in values):
        raise CharacterisationError("characterisation holds a value that is not a number")
    if np.any(np.diff(ch.ml_v) <= 0):
        raise CharacterisationError("ML sweep is not increasing")
    if ch.ml_v[0] > 0.1 * ch.vdd or ch.ml_v[-1] < ch.vdd:
        raise CharacterisationError(f"ML sweep {ch.ml_v[0]:.3g} to {ch.ml_v[-1]:.3g} V does not cover 0 to VDD")
    if not 0.2 * ch.vdd < ch.trip_v < 0.9 * ch.vdd:
        raise CharacterisationError(f"sense trip {ch.trip_v:.4g} V is outside 0.2 to 0.9 VDD")

    # signs at the precharged level and half way down, where every path conducts
    for v in (ch.vdd, 0.5 * ch.vdd):
        for path in ("d1", "d0"):
            stack = np.interp(v, ch.ml_v, ch.stack(path))
            if stack <= 0:
                raise CharacterisationError(f"stack current {stack:.3g} A at {v:.3g} V does not discharge ML")
        leak = np.interp(v, ch.ml_v, ch.leak)
        if leak < 0:
            raise CharacterisationError(f"leak current {leak:.3g} A at {v:.3g} V charges ML")
    keeper = np.interp(0.5 * ch.vdd, ch.ml_v, ch.keeper)
    if keeper <= 0:
        raise CharacterisationError(f"keeper current {keeper:.3g} A at VDD/2 does not hold ML up")

    # a wiring-only sum leaves out the junctions and gates on ML; a schematic has no wiring
    if ch.c_wiring < 0 or ch.c_ml <= 0:
        raise CharacterisationError("C_ML and its wiring share must be positive")
    if ch.c_ml < DEVICE_SHARE * ch.c_wiring:
        raise CharacterisationError(
            f"C_ML {ch.c_ml * 1e15:.2f} fF is within {DEVICE_SHARE} times the wiring alone "
            f"({ch.c_wiring * 1e15:.2f} fF), so it holds no device charge")

    # The phase edges lift a precharged line by some tens of millivolts. A line that starts
    # lower is a weak or missing precharge, which the delay and margin report as a failure.
    if not 0 <= ch.v_start < ch.vdd + 0.3:
        raise CharacterisationError(f"precharged level {ch.v_start:.4g} V is outside 0 to VDD + 300 mV")
    t_on = turn_on_time(ch, "d1")
    if not -0.1e-9 < t_on < WINDOW:
        raise CharacterisationError(f"stack turn-on of {t_on * 1e12:.4g} ps is outside -100 ps to the window")
    if ch.ml_v[-1] < precharged_level(ch):
        raise CharacterisationError(f"ML sweep ends below the precharged level of {precharged_level(ch):.3g} V")

    if len(ch.sense_current) < 2 or ch.sense_current.shape != ch.sense_delay.shape:
        raise CharacterisationError("sense delay table needs two currents or more, each with its delay")
    if np.any(np.diff(ch.sense_current) <= 0) or ch.sense_current[0] <= 0:
        raise CharacterisationError("sense table currents must be positive and increasing")
    if np.any(ch.sense_delay <= 0) or np.any(ch.sense_delay > WINDOW):
        raise CharacterisationError("sense delay outside 0 to the evaluate window")


# Match-line charge balance

def ml_current(ch, v, k, path="d1"):
    """Current into ML with k bits mismatching: I_keeper - k I_stack - (16 - k) I_leak."""
    return np.interp(v, ch.ml_v, ch.keeper) - pull_down(ch, v, k, path)


def ml_slope(ch, v, k, path="d1"):
    """dV/dt of ML."""
    return ml_current(ch, v, k, path) / ch.c_ml


def precharged_level(ch):
    """ML when evaluate starts: the stage's supply, lifted by what the PRE_B and EVAL edges couple in."""
    return ch.v_start


def turn_on_time(ch, path="d1"):
    """Time from EVAL at mid-supply after which a stack is taken to draw its settled current.

    It is the charge that a stack leaves on ML while its own nodes discharge, over its current.
    """
    return ch.q_turn_on / float(np.interp(ch.vdd, ch.ml_v, ch.stack(path)))


def integrate(ch, k, path="d1", stop=WINDOW, trip=None):
    """ML from the precharged level, by fourth-order Runge-Kutta.

    Returns (t, v) at `stop`, or at the first crossing of `trip` if one is given.
    """
    t, v = 0.0, precharged_level(ch)
    while t < stop - 1e-18:
        dt = min(STEP, stop - t)
        a = ml_slope(ch, v, k, path)
        b = ml_slope(ch, v + 0.5 * dt * a, k, path)
        c = ml_slope(ch, v + 0.5 * dt * b, k, path)
        d = ml_slope(ch, v + dt * c, k, path)
        v_next = v + dt * (a + 2 * b + 2 * c + d) / 6
        if trip is not None and v_next <= trip:
            return t + dt * (v - trip) / (v - v_next), trip
        t, v = t + dt, v_next
    return t, v


def pull_down(ch, v, k, path="d1"):
    """Current that the cells draw from ML: k I_stack + (16 - k) I_leak."""
    stack = np.interp(v, ch.ml_v, ch.stack(path))
    leak = np.interp(v, ch.ml_v, ch.leak)
    return k * stack + (BITS - k) * leak


def sense_delay(ch, current):
    """ML at the trip to SO at mid-supply, from the stage's table, for the cells' current at the trip.

    The table was simulated on the stage with the rest of C_ML as a capacitor and a constant
    current sink, so the keeper turning off and SO coupling back onto ML are in it.
    """
    return float(np.interp(math.log(current), np.log(ch.sense_current), ch.sense_delay))


def search_delay(ch, k, path="d1", window=WINDOW):
    """EVAL to SO delay with k bits mismatching.

    Returns (delay, tripped). A line that does not reach the trip within the window
    reports the window, so a failing line fails its row instead of stopping the bench.
    """
    if not 1 <= k <= BITS:
        raise ValueError(f"k = {k} mismatching bits is outside 1 to {BITS}")
    if precharged_level(ch) <= ch.trip_v:
        return window, False
    t_on = turn_on_time(ch, path)
    t_trip, v = integrate(ch, k, path, stop=window - t_on, trip=ch.trip_v)
    if v > ch.trip_v or ml_slope(ch, ch.trip_v, k, path) >= 0:
        return window, False
    delay = t_on + t_trip + sense_delay(ch, pull_down(ch, ch.trip_v, k, path))
    return min(delay, window), delay < window


def slower_path(ch, k):
    """The compare path, d1 (SLB-D) or d0 (SL-DB), that discharges ML more slowly; d1 on a tie."""
    return max(("d1", "d0"), key=lambda path: search_delay(ch, k, path)[0])


# Matching word

def match_margin(ch, window=WINDOW):
    """ML above the sense trip at the end of the window, every bit matching."""
    _, v = integrate(ch, 0, stop=window)
    return v - ch.trip_v


def false_miss_probability(mean, sigma):
    """Probability that a normal margin of this mean and spread falls below 0."""
    if not (math.isfinite(mean) and math.isfinite(sigma)):
        raise ValueError("margin mean and spread must be numbers")
    if sigma <= 0:
        raise ValueError(f"margin spread {sigma} is not positive, so the instances did not vary")
    return 0.5 * math.erfc(mean / (sigma * math.sqrt(2)))


def false_miss_log10(mean, sigma):
    """log10 of the false-miss probability, by the asymptotic tail where the probability
    itself is below the smallest double."""
    probability = false_miss_probability(mean, sigma)
    if probability > 1e-300:
        return math.log10(probability)
    z = mean / sigma
    return (-z * z / 2 - math.log(z * math.sqrt(2 * math.pi))) / math.log(10)


def spread(values):
    """Mean and sample standard deviation; a set without spread is refused."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise ValueError("a spread needs two values or more")
    sigma = float(np.std(values, ddof=1))
    if not sigma > 0:
        raise ValueError("every value is the same, so the spread is zero")
    return float(np.mean(values)), sigma


# ngspice tables

def read_table(path, columns):
    """Columns of a wrdata file with vector names, as arrays by name."""
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise CharacterisationError(f"{path} holds no data rows")
    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise CharacterisationError(f"{path} lacks {', '.join(missing)}")
    if any(len(line) != len(header) for line in lines[1:]):
        raise CharacterisationError(f"{path} has rows of unequal length")
    try:
        rows = np.array([[float(x) for x in line] for line in lines[1:]])
    except ValueError as error:
        raise CharacterisationError(f"{path}: {error}") from None
    if not np.all(np.isfinite(rows)):
        raise CharacterisationError(f"{path} holds a value that is not a number")
    return {name: rows[:, header.index(name)] for name in columns}
