"""Shared parts of the benches"""

import os
import sys
from pathlib import Path

from garst import ngspice
from garst.bench import deck
from garst.bench.tubs import MODELS, BenchError, annotate, read_junctions
from garst.sizing.kit import tub_breakdown

NGSPICE_MINUTES = 20
STAGE_SCHEMATIC = Path("cells/pa_stage.spice")
NETWORKS = Path("cells/pa_networks.spice")
TABLE = Path("design/pa_stage.toml")
LIBRARY = Path("cells")


def environment():
    """The corner that signoff gives the command."""
    needed = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise BenchError(f"${', $'.join(missing)} not set; the bench runs under signoff")
    values = {name: os.environ[name] for name in needed}
    values["SIGNOFF_VDDH_SCALE"] = os.environ.get("SIGNOFF_VDDH_SCALE", "")
    try:
        values["vdd"] = float(values["SIGNOFF_VDD"])
        values["vddh_scale"] = float(values["SIGNOFF_VDDH_SCALE"])
    except ValueError:
        raise BenchError("$SIGNOFF_VDD and $SIGNOFF_VDDH_SCALE must be numbers") from None
    return values


def table(path=TABLE):
    from garst.sizing.table import load

    return load(path)


def prepare(env, folder, schematic=STAGE_SCHEMATIC, library=LIBRARY, stream=None):
    """The netlist under test with its tub and well junctions, written into the run folder.

    The notes of the cell under test come from its schematic, and those of every other subcircuit
    that the netlist defines from that cell's own schematic in the library folder, because an
    extracted netlist carries none. The count of added junctions is written to stream, or to
    standard output when stream is None.
    """
    junctions = read_junctions(schematic)
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    for name in defined(netlist):
        path = Path(library) / f"{name}.spice"
        if name not in junctions and path.is_file():
            junctions[name] = read_junctions(path).get(name, [])
    annotated, added = annotate(netlist, junctions)
    path = folder / "dut.spice"
    path.write_text(annotated)
    print(f"bench: {len(added)} tub and well junctions added to the netlist under test", file=sys.stdout if stream is None else stream)
    return path


def defined(netlist):
    """Names of the subcircuits that a netlist defines, in lower case."""
    return [line.split()[1].lower() for line in netlist.splitlines()
            if len(line.split()) > 1 and line.split()[0].lower() == ".subckt"]


def run_ngspice(folder, name, lines):
    return ngspice.run_lines(folder, name, lines, NGSPICE_MINUTES)


def need(output, names):
    figures = ngspice.parse_figures(output, names)
    return [figures[name] for name in names]


def reverse_figure(devices, output):
    """The worst ratio of a tub or well diode's reverse voltage to its breakdown voltage, with its diode and volts."""
    values = need(output, [f"reverse{index}" for index in range(len(deck.reverses(devices)))])
    return deck.reverse_ratio(devices, values, tub_breakdown(MODELS))
