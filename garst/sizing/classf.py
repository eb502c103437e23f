"""Class-F fundamental, knee and power"""

import math

# fundamental over (VDDh - knee) for a maximally flat third-harmonic drain wave
FLAT_FUNDAMENTAL = 2 / math.sqrt(3)


def fundamental(vddh, knee):
    return FLAT_FUNDAMENTAL * (vddh - knee)


def peak_current(vddh, knee, drain_ohm):
    """Peak of a half-sine drain current whose fundamental drives the load at the drain."""
    return 2 * fundamental(vddh, knee) / drain_ohm


def stack_voltage(current_per_um, curve):
    """Drain voltage of the stack that carries a current per um, from its swept curve, or None past its top."""
    points = sorted(curve)
    if current_per_um <= 0:
        return 0.0
    previous_v, previous_i = 0.0, 0.0
    for volts, amps in points:
        if amps >= current_per_um:
            return previous_v + (current_per_um - previous_i) * (volts - previous_v) / (amps - previous_i)
        previous_v, previous_i = volts, amps
    return None


def knee(vddh, drain_ohm, width_um, curve):
    """Knee voltage at which the stack carries the peak current that its own fundamental asks for."""
    low, high = 0.0, vddh
    for _ in range(60):
        middle = (low + high) / 2
        volts = stack_voltage(peak_current(vddh, middle, drain_ohm) / width_um * 1e3, curve)
        if volts is None or volts > middle:
            low = middle
        else:
            high = middle
    volts = stack_voltage(peak_current(vddh, high, drain_ohm) / width_um * 1e3, curve)
    if volts is None or abs(volts - high) > 1e-6:
        return None
    return high


def drain_power(vddh, knee_volts, drain_ohm):
    return fundamental(vddh, knee_volts) ** 2 / (2 * drain_ohm)


def supply_power(vddh, knee_volts, drain_ohm):
    """DC power from VDDh for a half-sine drain current."""
    return vddh * peak_current(vddh, knee_volts, drain_ohm) / math.pi


def dbm(watts):
    return 10 * math.log10(watts * 1e3)
