"""Drive waveforms of the switched-cascode bench"""

# Writes garst/bench/cascode_drive.csv, one period of the stage's node voltages at tt from the
# pa bench on the sizing table's stack. Run it from the repository root after 'make sizing' with
#   .venv/bin/python -m garst.bench.drive

import sys
from pathlib import Path

import numpy as np

from garst.analysis.raw import read
from garst.bench.cascode import DRIVE
from garst.sizing import stack
from garst.sizing.table import load

ROOT = Path(__file__).resolve().parents[2]

NODES = ("out", "xdut.d3", "xdut.d2", "xdut.d1", "xdut.g3", "xdut.g4", "vddnom", "vss")
POINTS = 200
FREQUENCY = 915e6


def main(out=DRIVE, folder=ROOT / "build" / "drive"):
    table = load(ROOT / "design" / "pa_stage.toml")
    corner = next(corner for corner in stack.corners_with_rescap(ROOT / "signoff" / "pa_stage.limits.toml") if corner["name"] == "tt")
    print(f"running the pa bench at tt in {folder}")
    stack.evaluate(table, corner, folder)

    # resample the last whole cycle on a uniform axis
    time, waves = read(folder / "pa.raw", list(NODES))
    period = 1 / FREQUENCY
    start = time[-1] - period
    axis = start + np.arange(POINTS) * period / POINTS
    lines = ["# one period of the stage's node voltages at tt, written by python -m garst.bench.drive",
             "phase," + ",".join(node.replace("xdut.", "") for node in NODES)]
    for index, instant in enumerate(axis):
        values = [np.interp(instant, time, waves[node]) for node in NODES]
        lines.append(f"{index / POINTS:.4f}," + ",".join(f"{value:.5f}" for value in values))
    Path(out).write_text("\n".join(lines) + "\n")
    print(f"wrote {POINTS} points of {len(NODES)} nodes")


if __name__ == "__main__":
    sys.exit(main())
