"""Settling between two windows"""

import math
from typing import NamedTuple

from garst.analysis import AnalysisError
from garst.analysis.harmonics import mean, phasors, window
from garst.analysis.power import dbm, pout_watts
from garst.analysis.raw import vector_key

LIMIT_DB = 0.05
LIMIT_MV = 10.0
# a change of 0.05 dB in the total DC power
LIMIT_POWER_PCT = (10 ** (LIMIT_DB / 10) - 1) * 100


class Drift(NamedTuple):
    name: str
    quantity: str
    measured: float
    earlier: float
    change: float
    unit: str
    exceeded: bool


def drift(time, series_by_name, frequency, cycles, supplies, earlier_cycles=16, load="load", out="out", r_load=25.0):
    """Changes of Pout, mean V(OUT) and each supply's mean power from the window ending earlier_cycles before.

    The wave named by load is the load voltage and the one named by out is V(OUT). supplies maps
    every other wave, the current of a voltage source as ngspice gives it (negative while the source
    delivers), to that source's voltage. Each supply's change of mean power is judged against the
    total DC power of the measured window, so that a supply carrying almost no current cannot mark a
    settled run as moving.
    """
    keys = {vector_key(name): name for name in series_by_name}
    for role, name in (("load voltage", load), ("V(OUT)", out)):
        if vector_key(name) not in keys:
            raise AnalysisError(f"no {role} ({name}) to compare between the windows")
    if not supplies:
        raise AnalysisError("no supply to compare between the windows")
    volts_by_key = {vector_key(name): volts for name, volts in supplies.items()}
    for key, volts in volts_by_key.items():
        if key not in keys:
            raise AnalysisError(f"no wave of supply current {key} to compare between the windows")
        if not isinstance(volts, (int, float)) or not math.isfinite(volts):
            raise AnalysisError(f"supply {key} has no finite voltage ({volts!r})")
    unknown = sorted(set(keys) - volts_by_key.keys() - {vector_key(load), vector_key(out)})
    if unknown:
        raise AnalysisError(f"wave {', '.join(unknown)} is neither the load, V(OUT) nor a listed supply")
    measured = window(time, frequency, cycles)
    earlier = window(time, frequency, cycles, end=measured[1] - earlier_cycles / frequency)

    rows = []

    # Pout from the fundamental of the load voltage
    wave = series_by_name[keys[vector_key(load)]]
    now, before = (dbm(pout_watts(phasors(time, wave, frequency, start, cycles, orders=(1,))[1], r_load))
                   for start, _ in (measured, earlier))
    rows.append(Drift(load, "pout", now, before, now - before, "dB", abs(now - before) > LIMIT_DB))

    # mean V(OUT)
    wave = series_by_name[keys[vector_key(out)]]
    now, before = (mean(time, wave, *span) for span in (measured, earlier))
    change = (now - before) * 1e3
    rows.append(Drift(out, "mean", now, before, change, "mV", abs(change) > LIMIT_MV))

    # each supply's mean power against the total DC power of the measured window
    powers = {}
    for key, volts in volts_by_key.items():
        wave = series_by_name[keys[key]]
        powers[key] = tuple(-volts * mean(time, wave, *span) for span in (measured, earlier))
    total = sum(now for now, _ in powers.values())
    if not total > 0:
        raise AnalysisError(f"the supplies deliver {total:.4g} W in the measured window, so no change can be judged against it")
    for key, (now, before) in powers.items():
        change = (now - before) / total * 100
        rows.append(Drift(keys[key], "power", now, before, change, "%", abs(change) > LIMIT_POWER_PCT))

    by_quantity = {row.quantity: row for row in rows}
    return {
        "rows": rows,
        "pout_db": by_quantity["pout"].change,
        "out_mv": by_quantity["mean"].change,
        "total_w": total,
        "powers_pct": {row.name: row.change for row in rows if row.quantity == "power"},
        "settle_db": max([abs(by_quantity["pout"].change)] +
                         [10 * math.log10(1 + abs(row.change) / 100) for row in rows if row.quantity == "power"]),
        "moved": any(row.exceeded for row in rows),
        "text": ", ".join(f"{row.name} {row.change:+.4g} {row.unit}{' (over the limit)' if row.exceeded else ''}"
                          for row in rows),
    }
