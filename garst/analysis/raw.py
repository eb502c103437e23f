"""Raw file reading"""

import re
from pathlib import Path

import numpy as np
from spicelib import RawRead

from garst.analysis import AnalysisError

VOLTAGE = re.compile(r"^v\((.+)\)$")
BRANCH = re.compile(r"^(.+)#branch$")


def vector_key(name):
    """One spelling for a vector name: 'node' for a voltage, 'i(source)' for a current."""
    name = name.strip().lower()
    voltage = VOLTAGE.match(name)
    if voltage:
        return voltage.group(1)
    branch = BRANCH.match(name)
    if branch:
        return f"i({branch.group(1)})"
    return name


def _transient(path):
    """The one transient plot of a raw file."""
    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
    except FileNotFoundError:
        raise AnalysisError(f"raw file not found: {path}") from None
    except Exception as error:
        raise AnalysisError(f"raw file {path} cannot be read ({type(error).__name__}: {error})") from None
    if not raw.plots:
        raise AnalysisError(f"raw file {path} cannot be read (no plot in it)")
    plots = [plot for plot in raw.plots if plot.get_plot_name().strip().lower().startswith("transient")]
    if len(plots) != 1:
        names = ", ".join(raw.get_plot_names()) or "none"
        raise AnalysisError(f"raw file {path} holds {len(plots)} transient plots, not one (plots: {names})")
    plot = plots[0]
    if "complex" in [flag.lower() for flag in plot.flags]:
        raise AnalysisError(f"raw file {path} holds complex data, not a transient")
    return plot


def read(path, names):
    """Time axis and the named vectors of an ngspice transient raw file."""
    path = Path(path)
    if isinstance(names, str):
        names = [names]
    plot = _transient(path)

    # match requested names to the traces
    traces = {}
    for trace in plot.get_trace_names():
        traces.setdefault(vector_key(trace), trace)
    missing = [name for name in names if vector_key(name) not in traces]
    if missing:
        raise AnalysisError(f"raw file {path} has no vector {', '.join(missing)}")

    # read the time axis and the matched traces together
    axis = plot.get_trace_names()[0]
    if axis.lower() != "time":
        raise AnalysisError(f"raw file {path} has {axis} as its first vector, not time")
    try:
        plot.read_trace_data([traces[vector_key(name)] for name in names])
        time = np.asarray(plot.get_wave(axis), dtype=float)
        waves = {name: np.asarray(plot.get_wave(traces[vector_key(name)]), dtype=float) for name in names}
    except Exception as error:
        raise AnalysisError(f"raw file {path} cannot be read ({type(error).__name__}: {error})") from None

    # refuse an axis or a wave that the measurements cannot use
    if time.size < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise AnalysisError(f"raw file {path} has a time axis of {time.size} points that is not finite and rising")
    for name, wave in waves.items():
        if wave.shape != time.shape:
            raise AnalysisError(f"raw file {path} has {wave.size} points of {name} against {time.size} of time")
        if not np.all(np.isfinite(wave)):
            raise AnalysisError(f"raw file {path} has a value of {name} that is not finite")
    return time, waves
