"""Terminal stress and junction bias"""

import csv
import itertools
from typing import NamedTuple

import numpy as np

from garst.analysis import AnalysisError
from garst.analysis.harmonics import inside
from garst.analysis.raw import vector_key

JUNCTIONS = {"nfet": (("b", "d"), ("b", "s")), "pfet": (("d", "b"), ("s", "b"))}


class Row(NamedTuple):
    device: str
    pair: str
    volts: float


def _sampler(devices, vectors, time, t0, t1):
    """A function giving a node's samples over [t0, t1], with the window's ends interpolated."""
    time = np.asarray(time, dtype=float)
    inside(time, t0, t1)
    lookup = {vector_key(name): name for name in vectors}

    # name every missing node at once
    needed = {node for device in devices for node in device.terminals.values()} - {"0"}
    missing = sorted(node for node in needed if node not in lookup)
    if missing:
        raise AnalysisError(f"no vector for node {', '.join(missing)}")

    within = (time > t0) & (time < t1)
    points = np.concatenate(([t0], time[within], [t1]))
    cache = {"0": np.zeros(points.size)}

    def samples(node):
        if node not in cache:
            wave = np.asarray(vectors[lookup[node]], dtype=float)
            if wave.shape != time.shape:
                raise AnalysisError(f"vector {node} has {wave.size} points against {time.size} of time")
            if not np.all(np.isfinite(wave)):
                raise AnalysisError(f"vector {node} has a value that is not finite")
            cache[node] = np.concatenate(([np.interp(t0, time, wave)], wave[within], [np.interp(t1, time, wave)]))
        return cache[node]
    return samples


def pair_peaks(devices, vectors, time, t0, t1):
    """Largest |V| over [t0, t1] on every terminal pair of every MOSFET, capacitor and resistor."""
    samples = _sampler(devices, vectors, time, t0, t1)
    rows = []
    for device in devices:
        if device.kind == "diode":
            continue
        for first, second in itertools.combinations(device.terminals, 2):
            difference = samples(device.terminals[first]) - samples(device.terminals[second])
            rows.append(Row(device.path, f"{first}-{second}", float(np.max(np.abs(difference)))))
    return rows


def forward(devices, vectors, time, t0, t1):
    """Largest forward bias over [t0, t1] of every MOSFET body junction and every diode."""
    samples = _sampler(devices, vectors, time, t0, t1)
    rows = []
    for device in devices:
        if device.kind == "diode":
            junctions = (("anode", "cathode"),)
        else:
            junctions = JUNCTIONS.get(device.kind, ())
        for anode, cathode in junctions:
            bias = samples(device.terminals[anode]) - samples(device.terminals[cathode])
            rows.append(Row(device.path, f"{anode}-{cathode}", float(np.max(bias))))
    return rows


def diode_reverse(devices, vectors, time, t0, t1):
    """Largest reverse voltage over [t0, t1] of every diode."""
    diodes = [device for device in devices if device.kind == "diode"]
    samples = _sampler(diodes, vectors, time, t0, t1)
    return [Row(device.path, "cathode-anode",
                float(np.max(samples(device.terminals["cathode"]) - samples(device.terminals["anode"]))))
            for device in diodes]


def worst(rows):
    """The row of the greatest value, ties broken by device and pair so that listing order never matters."""
    rows = list(rows)
    if not rows:
        raise AnalysisError("no rows to pick the worst from")
    for row in rows:
        if not np.isfinite(row.volts):
            raise AnalysisError(f"{row.device} {row.pair} has a value that is not finite")
    return min(rows, key=lambda row: (-row.volts, row.device, row.pair))


def write_table(rows, path):
    """Every row as CSV, worst first."""
    ordered = sorted(rows, key=lambda row: (-row.volts, row.device, row.pair))
    with open(path, "w", newline="", encoding="utf-8") as stream:
        writer = csv.writer(stream)
        writer.writerow(["device", "pair", "volts"])
        for row in ordered:
            writer.writerow([row.device, row.pair, f"{row.volts:.6f}"])
