"""ngspice runs and their figures"""

import os
import re
import resource
import subprocess
from pathlib import Path

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")
ERROR_LINE = re.compile(r"\s*error\b", re.IGNORECASE)


class SimulationError(ValueError):
    """An ngspice run that failed or printed no usable figure."""


def parse_figures(text, expected):
    """name = number lines of an ngspice log; every expected name must be there and finite."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in expected if name not in figures]
    if missing:
        raise SimulationError(f"ngspice printed no {', '.join(missing[:5])}{' and more' if len(missing) > 5 else ''}")
    bad = [name for name in expected if figures[name] != figures[name] or abs(figures[name]) == float("inf")]
    if bad:
        raise SimulationError(f"ngspice printed no finite value for {', '.join(bad[:5])}")
    return figures


def run(deck, minutes):
    """Run a deck in batch mode on one thread in its own folder; returns its output and CPU seconds.

    The log goes next to the deck. A missing ngspice, a time-out, a non-zero exit and any error line
    of the output all raise SimulationError.
    """
    deck = Path(deck)
    log = deck.with_suffix(".log")
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                              timeout=minutes * 60, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise SimulationError("ngspice not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran past {minutes:g} minutes on {deck}") from None
    ended = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode}; see {log}")
    errors = [line.strip() for line in output.splitlines() if ERROR_LINE.match(line)]
    if errors:
        raise SimulationError(f"ngspice reported {errors[0]!r}; see {log}")
    return done.stdout, ended.ru_utime + ended.ru_stime - started.ru_utime - started.ru_stime


def run_lines(folder, name, lines, minutes):
    """Write a deck of lines as NAME.sp into its folder and run it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return run(deck, minutes)
