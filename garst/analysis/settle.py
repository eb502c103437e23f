"""Settling between two windows"""

import math
from typing import NamedTuple

from garst.analysis import AnalysisError
from garst.analysis.harmonics import mean, phasors, window
from garst.analysis.power import dbm, pout_watts
from garst.analysis.raw import vector_key

LIMIT_DB = 0.05
LIMIT_MV = 10.0


class Drift(NamedTuple):
    name: str
    quantity: str
    measured: float
    earlier: float
    change: float
    unit: str
    exceeded: bool


def _current_db(measured, earlier):
    """Change of a mean current in dB, or infinity when it changes sign or starts from zero."""
    if measured == 0 and earlier == 0:
        return 0.0
    if measured * earlier <= 0:
        return math.inf
    return 20 * math.log10(measured / earlier)


def drift(time, series_by_name, frequency, cycles, earlier_cycles=16, load="load", out="out", r_load=25.0):
    """Changes of Pout, mean V(OUT) and the mean supply currents from the window ending earlier_cycles before.

    The wave named by load is the load voltage, the one named by out is V(OUT), and every other wave
    is a supply current.
    """
    keys = {vector_key(name): name for name in series_by_name}
    for role, name in (("load voltage", load), ("V(OUT)", out)):
        if vector_key(name) not in keys:
            raise AnalysisError(f"no {role} ({name}) to compare between the windows")
    if len(keys) < 3:
        raise AnalysisError("no supply current to compare between the windows")
    measured = window(time, frequency, cycles)
    earlier = window(time, frequency, cycles, end=measured[1] - earlier_cycles / frequency)

    rows = []
    for name, wave in series_by_name.items():
        key = vector_key(name)

        # Pout from the fundamental of the load voltage
        if key == vector_key(load):
            now, before = (dbm(pout_watts(phasors(time, wave, frequency, start, cycles, orders=(1,))[1], r_load))
                           for start, _ in (measured, earlier))
            rows.append(Drift(name, "pout", now, before, now - before, "dB", abs(now - before) > LIMIT_DB))

        # mean V(OUT)
        elif key == vector_key(out):
            now, before = (mean(time, wave, *span) for span in (measured, earlier))
            change = (now - before) * 1e3
            rows.append(Drift(name, "mean", now, before, change, "mV", abs(change) > LIMIT_MV))

        # supply currents by their mean
        else:
            now, before = (mean(time, wave, *span) for span in (measured, earlier))
            change = _current_db(now, before)
            rows.append(Drift(name, "current", now, before, change, "dB", abs(change) > LIMIT_DB))

    by_quantity = {row.quantity: row for row in rows}
    return {
        "rows": rows,
        "pout_db": by_quantity["pout"].change,
        "out_mv": by_quantity["mean"].change,
        "currents_db": {row.name: row.change for row in rows if row.quantity == "current"},
        "settle_db": max(abs(row.change) for row in rows if row.unit == "dB"),
        "moved": any(row.exceeded for row in rows),
        "text": ", ".join(f"{row.name} {row.change:+.4g} {row.unit}{' (over the limit)' if row.exceeded else ''}"
                          for row in rows),
    }
