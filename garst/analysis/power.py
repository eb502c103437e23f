"""Output power and efficiency"""

import math

import numpy as np

from garst.analysis import AnalysisError
from garst.analysis.harmonics import mean


def _positive(value, label):
    if not math.isfinite(value) or value <= 0:
        raise AnalysisError(f"{label} of {value} is not finite and positive")
    return float(value)


def pout_watts(v_load_phasor_1, r_load):
    """Fundamental power into the load from the peak phasor of its voltage."""
    return abs(v_load_phasor_1) ** 2 / (2 * _positive(r_load, "load resistance"))


def dbm(watts):
    return 10 * math.log10(_positive(watts, "power") / 1e-3)


def supply_watts(time, volts, amps, t0, t1):
    """Mean power that a source delivers over [t0, t1], from its voltage and ngspice's branch current."""
    time = np.asarray(time, dtype=float)
    amps = np.asarray(amps, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if amps.shape != time.shape or volts.shape not in ((), time.shape):
        raise AnalysisError(f"supply of {volts.size} volt and {amps.size} current points against {time.size} of time")
    product = volts * amps

    # flip the sign, because ngspice's branch current flows into the + node
    return -mean(time, product, t0, t1)


def pae_pct(pout, pin, pdc):
    return 100 * (pout - pin) / _positive(pdc, "DC power")


def drain_efficiency_pct(pout, pdc):
    return 100 * pout / _positive(pdc, "DC power")


def available_watts(v_source_amplitude, r_source):
    """Available power of a source of open-circuit peak amplitude V behind R."""
    return v_source_amplitude ** 2 / (8 * _positive(r_source, "source resistance"))
