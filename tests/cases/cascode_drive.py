"""Generator of the switched-cascode drive waveforms"""

# Writes tests/cases/cascode_drive.csv: one period of the stage's node voltages at tt,
# taken from the pa bench on the sizing table's stack, for the switched-cascode bench.
# Run it from the repository root with: python tests/cases/cascode_drive.py

import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from garst.analysis.raw import read  # noqa: E402
from garst.sizing import stack  # noqa: E402

NODES = ("out", "xdut.d3", "xdut.d2", "xdut.d1", "xdut.g3", "xdut.g4", "vddnom", "vss")
POINTS = 200
FREQUENCY = 915e6


def main(out=ROOT / "tests" / "cases" / "cascode_drive.csv", folder=ROOT / "build" / "cases" / "cascode_drive"):
    table = tomllib.loads((ROOT / "design" / "pa_stage.toml").read_text())
    corner = next(corner for corner in stack.corners_with_rescap(ROOT / "signoff" / "pa_stage.limits.toml") if corner["name"] == "tt")
    print(f"running the pa bench at tt in {folder}")
    stack.evaluate(table, corner, folder)

    # resample the last whole cycle on a uniform axis
    time, waves = read(folder / "pa.raw", list(NODES))
    period = 1 / FREQUENCY
    start = time[-1] - period
    axis = start + np.arange(POINTS) * period / POINTS
    lines = ["# one period of the stage's node voltages at tt, written by tests/cases/cascode_drive.py",
             "phase," + ",".join(node.replace("xdut.", "") for node in NODES)]
    for index, instant in enumerate(axis):
        values = [np.interp(instant, time, waves[node]) for node in NODES]
        lines.append(f"{index / POINTS:.4f}," + ",".join(f"{value:.5f}" for value in values))
    Path(out).write_text("\n".join(lines) + "\n")
    print(f"wrote {POINTS} points of {len(NODES)} nodes")


if __name__ == "__main__":
    main()
