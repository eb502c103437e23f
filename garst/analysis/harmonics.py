"""Settled-cycle harmonics"""

import math

import numpy as np

from garst.analysis import AnalysisError

# allowed overrun of the run's ends, as a fraction of a cycle, for rounding in the time axis
EDGE = 1e-6


def _cycles(cycles):
    if isinstance(cycles, bool) or not float(cycles).is_integer() or cycles < 1:
        raise AnalysisError(f"{cycles} is not a whole number of cycles")
    return int(cycles)


def _frequency(frequency):
    if not math.isfinite(frequency) or frequency <= 0:
        raise AnalysisError(f"frequency {frequency} is not finite and positive")
    return float(frequency)


def _axis(time, wave=None):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise AnalysisError(f"time axis of {time.size} points")
    if wave is None:
        return time, None
    wave = np.asarray(wave, dtype=float)
    if wave.shape != time.shape:
        raise AnalysisError(f"wave of {wave.size} points against {time.size} points of time")
    return time, wave


def window(time, frequency, cycles, end=None):
    """Start and end of the last whole cycles that end at end, or at the end of the run."""
    time, _ = _axis(time)
    period = 1.0 / _frequency(frequency)
    cycles = _cycles(cycles)
    t1 = float(time[-1]) if end is None else float(end)
    t0 = t1 - cycles * period
    if t1 > time[-1] + EDGE * period:
        raise AnalysisError(f"window ends at {t1:.6g} s, after the run ends at {time[-1]:.6g} s")
    if t0 < time[0] - EDGE * period:
        raise AnalysisError(f"{cycles} cycles at {frequency:.6g} Hz ending at {t1:.6g} s start at {t0:.6g} s, "
                            f"before the run starts at {time[0]:.6g} s")
    return t0, t1


def inside(time, t0, t1):
    """Check that [t0, t1] lies within the run."""
    span = t1 - t0
    if not span > 0:
        raise AnalysisError(f"window {t0:.6g} s to {t1:.6g} s is empty")
    if t0 < time[0] - EDGE * span or t1 > time[-1] + EDGE * span:
        raise AnalysisError(f"window {t0:.6g} s to {t1:.6g} s is outside the run, "
                            f"{time[0]:.6g} s to {time[-1]:.6g} s")


def mean(time, wave, t0, t1):
    """Time average of a piecewise-linear wave over [t0, t1]."""
    time, wave = _axis(time, wave)
    inside(time, t0, t1)
    within = (time > t0) & (time < t1)
    points = np.concatenate(([t0], time[within], [t1]))
    values = np.interp(points, time, wave)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (t1 - t0))


def phasors(time, wave, frequency, t0, cycles, orders=(0, 1, 2, 3, 5), points_per_cycle=256):
    """Mean and complex peak amplitudes of the harmonics over whole cycles from t0, with phase taken at t = 0."""
    time, wave = _axis(time, wave)
    frequency = _frequency(frequency)
    cycles = _cycles(cycles)
    orders = [int(order) for order in orders]
    if any(order < 0 for order in orders):
        raise AnalysisError(f"harmonic orders {orders} include a negative one")
    if points_per_cycle <= 2 * max(orders):
        raise AnalysisError(f"{points_per_cycle} points a cycle cannot resolve harmonic {max(orders)}")
    period = 1.0 / frequency
    t1 = t0 + cycles * period
    inside(time, t0, t1)

    # refuse a run sampled too coarsely for the highest harmonic
    samples = np.count_nonzero((time >= t0) & (time <= t1))
    if samples < cycles * (2 * max(orders) + 1):
        raise AnalysisError(f"{samples} time points over {cycles} cycles cannot resolve harmonic {max(orders)}")

    # resample on a uniform grid and take the DFT at each order
    count = cycles * points_per_cycle
    grid = t0 + np.arange(count) * (period / points_per_cycle)
    values = np.interp(grid, time, wave)
    result = {}
    for order in orders:
        rotation = np.exp(-2j * np.pi * order * frequency * grid)
        average = complex(np.sum(values * rotation)) / count
        result[order] = complex(average.real) if order == 0 else 2 * average
    return result
