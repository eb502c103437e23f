"""Switched-cascode cell bench"""

import csv
import json
from pathlib import Path

from garst.bench import deck
from garst.bench.common import need, prepare, reverse_figure, run_ngspice, table
from garst.bench.tubs import BenchError, model_lines
from garst.netlist.stage import device_line, whole
from garst.primitives.decap import BIAS_DECOUPLING_UNIT
from garst.tech import MIM, NFET, PFET

DRIVE = Path(__file__).resolve().with_name("cascode_drive.csv")
CYCLES = 12
MEASURED = 4
POINTS_PER_CYCLE = 200

# per variant: the stage's nodes on the cell's drain and reference, and the device below with its gate and source
NODES = {
    "m3": {"drain": "d3", "ref": "vddnom", "below_gate": "vddnom", "below_source": "d1"},
    "m4": {"drain": "out", "ref": "g3", "below_gate": "g3", "below_source": "d2"},
}


def read_drive(path=DRIVE):
    """One period of the stage's node voltages by node name, from the generator's file."""
    try:
        rows = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    except OSError as error:
        raise BenchError(f"drive file {path} cannot be read ({error.strerror or error})") from None
    reader = csv.DictReader(rows)
    waves = {name: [] for name in reader.fieldnames or []}
    for number, row in enumerate(reader, start=2):
        try:
            for name, value in row.items():
                waves[name].append(float(value))
        except (TypeError, ValueError):
            raise BenchError(f"drive file {path}: row {number} holds a value that is not a number") from None
    needed = {"phase", "vss", "g4", "out"} | {node for nodes in NODES.values() for node in nodes.values()}
    missing = sorted(needed - set(waves))
    if missing:
        raise BenchError(f"drive file {path} has no column {', '.join(missing)}")
    if len(waves["phase"]) < 20:
        raise BenchError(f"drive file {path} holds only {len(waves['phase'])} points of its period")
    return waves


def pwl(name, node, phases, values, period):
    """A source that repeats one period of a wave, closed back to its first value."""
    points = [f"{phase * period:.6g} {value:.5g}" for phase, value in zip(phases, values)]
    points.append(f"{period:.6g} {values[0]:.5g}")
    return f"{name} {node} 0 pwl({' '.join(points)}) r=0"


def gate_load_lines(stage, waves, phases, period, finger):
    """M4's two switches and its hold capacitance, which load G3 in the stage, driven from the stage's G4 and OUT."""
    units = whole(stage.get("stack", {}), "g4_hold_units")
    return [pwl("vg4", "g4", phases, waves["g4"], period), pwl("vout", "out", phases, waves["out"], period),
            device_line("xloadsa4", ("g4", "out", "gate", "g4"), PFET, finger, round(stage["widths_um"]["SA4"] / finger)),
            device_line("xloadsb4", ("g4", "gate", "out", "g4"), PFET, finger, round(stage["widths_um"]["SB4"] / finger))] + \
           [f"xloadcg4h{index} g4 gate {MIM} W={BIAS_DECOUPLING_UNIT:g} L={BIAS_DECOUPLING_UNIT:g}" for index in range(units)]


def circuit_lines(header, netlist, models, cell, variant, waves, width_um, fingers, stage):
    """The cell between the stage's waveforms, its source fed through the device below it."""
    nodes = NODES[variant]
    period = 1 / deck.FREQUENCY
    phases = waves["phase"]
    loads = gate_load_lines(stage, waves, phases, period, width_um) if variant == "m3" else []
    return [*loads,
        f".include {header}", *models, ".global sub_tub", f".include {netlist}",
        pwl("vdrain", "drain", phases, waves[nodes["drain"]], period),
        pwl("vref", "ref", phases, waves[nodes["ref"]], period),
        pwl("vbelowgate", "below_gate", phases, waves[nodes["below_gate"]], period),
        pwl("vbelowsource", "below_source", phases, waves[nodes["below_source"]], period),
        pwl("vsub", "sub_tub", phases, waves["vss"], period),
        # the device below stands in for the next cascode of the stack, its body on its source
        device_line("xbelow", ("source", "below_gate", "below_source", "below_source"), NFET, width_um, fingers),
        f"xdut drain gate source ref drain {cell}",
    ]


def control_lines(devices, raw, saved):
    period = 1 / deck.FREQUENCY
    t1, t0 = CYCLES * period, (CYCLES - MEASURED) * period
    lines = [".control", "set num_threads=1", "option klu", f"tran {period / POINTS_PER_CYCLE:.6g} {t1:.6g}",
             f"write {raw} {' '.join(saved)}"]
    return lines + deck.probe_lines(devices, t0, t1) + [".endc", ".end"]


def run_cascode(env, folder, variant):
    """Figures of one switched-cascode cell at one corner: stress and forward bias of its own devices."""
    from garst.analysis.netlist import kit_devices, netlist_size

    if variant not in NODES:
        raise BenchError(f"switched-cascode variant {variant!r} is neither m3 nor m4")
    cell = f"switched_cascode_{variant}"
    stage = table()
    netlist = prepare(env, folder, Path("cells") / f"{cell}.spice")
    ports = ["drain", "gate", "source", "ref", "drain"]
    devices = kit_devices(netlist, cell, ports=ports, global_nodes=("sub_tub",))
    finger = stage["finger"]["width_um"]
    below = int(round(stage["widths_um"]["M3"] / finger))
    saved = sorted({node for device in devices for node in device.terminals.values() if node != "0"})
    lines = [f"{cell} bench", *circuit_lines(env["SIGNOFF_HEADER"], netlist, model_lines(env["SIGNOFF_PROCESS"]), cell,
                                             variant, read_drive(), finger, below, stage),
             *control_lines(devices, f"{cell}.raw", [f"v({node})" for node in saved])]
    output, cpu = run_ngspice(folder, cell, lines)
    pairs, junctions = deck.pairs(devices), deck.junctions(devices)
    pair_values = need(output, [f"pair{index}" for index in range(len(pairs))])
    junction_values = need(output, [f"junction{index}" for index in range(len(junctions))])
    stress, forward = max(pair_values), max(junction_values)
    reverse = reverse_figure(devices, output)
    worst_pair = pairs[pair_values.index(stress)][0]
    worst_junction = junctions[junction_values.index(forward)][0]
    (folder / "pairs.txt").write_text("".join(f"{label} {value:.4f}\n" for (label, _), value in zip(pairs, pair_values)))
    (folder / "junctions.txt").write_text("".join(f"{label} {value:.4f}\n" for (label, _), value in zip(junctions, junction_values)))
    (folder / "figures.json").write_text(json.dumps({"stress_v": stress, "forward_v": forward, "worst_pair": worst_pair,
                                                      "worst_junction": worst_junction, "junction_reverse_ratio": reverse[0],
                                                      "worst_reverse": reverse[1]}, indent=1))
    print(f"netlist: {netlist_size(netlist, cell)}")
    print(f"worst pair {worst_pair}, worst junction {worst_junction}; ngspice CPU time {cpu:.1f} s")
    print(f"stress_v = {stress:.6g}")
    print(f"largest reverse bias {reverse[2]:.4g} V on {reverse[1]}")
    print(f"forward_v = {forward:.6g}")
    print(f"junction_reverse_ratio = {reverse[0]:.6g}")
    return []
