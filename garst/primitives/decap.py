"""MIM decoupling array"""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

import gdstk

from garst import ngspice, tech
from garst.primitives.fet import _row
from garst.sizing.kit import SizingError, mosfet_library
from garst.tech import snap

LAYERS = tech.LAYERS

# rule values in um
CAPM_WIDTH_MIN = 1.0            # capm.1
CAPM_SPACING = 0.84             # capm.2a, units share one bottom plate
MET3_CAPM_ENCLOSURE = 0.14      # capm.3
CAPM_VIA3_ENCLOSURE = 0.14      # capm.4
VIA3_SIZE = 0.20                # via3.1, also the largest via3 the KLayout deck allows
VIA3_SPACING = 0.20             # via3.2
MET4_VIA3_ENCLOSURE = 0.065     # m4.3
VIA3_PITCH = VIA3_SIZE + VIA3_SPACING

# The model is not binned, so the upper limit is the largest side that the kit's
# own MIM generator in Magic draws (wmax and lmax of cap_mim_m3_1).
UNIT_MAX = 30.0

# width of the met3 strap below the array and the met4 strap above it
STRAP_WIDTH = 2.0

# cap_mim_m3_1 at the nominal corner, from parameters_cap_nom.spice
MIM_AREA_FARAD_PER_UM2 = 2.0e-15    # sw_cap_mim_ca
MIM_SIDE_OFFSET_UM = 0.15           # sw_cap_mim_dw, added to each side

MODEL = "sky130_fd_pr__cap_mim_m3_1"

AC_FREQUENCY_HZ = 915e6
NGSPICE_MINUTES = 2
FIGURE = re.compile(r"^\s*c_farad\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.MULTILINE)


@dataclass
class Decap:
    """A drawn decoupling array and the place of each plate."""

    cell: gdstk.Cell
    unit_um: float
    columns: int
    rows: int
    plates: list = field(default_factory=list)      # capm box of every unit
    top_strap: tuple = None
    bottom_strap: tuple = None
    bbox: tuple = None


class DecapSize(NamedTuple):
    units: int
    columns: int
    rows: int


# MIM unit sides of the stage in um: 22.2 um gives the 1.0 pF from OUT to G4
COUPLING_UNIT = 22.2
BIAS_DECOUPLING_UNIT = 25.0


class CapacitanceError(RuntimeError):
    """A capacitance run that could not be made or read."""


def check_unit(unit_um):
    """Refuse a unit side that the array cannot draw."""
    if isinstance(unit_um, bool) or not isinstance(unit_um, (int, float)) or not math.isfinite(unit_um):
        raise ValueError(f"unit_um must be a number in um, got {unit_um!r}")
    if unit_um < CAPM_WIDTH_MIN - 1e-9:
        raise ValueError(f"unit_um {unit_um} is under the kit's minimum capm width of {CAPM_WIDTH_MIN} um (capm.1)")
    if unit_um > UNIT_MAX + 1e-9:
        raise ValueError(f"unit_um {unit_um} is over {UNIT_MAX} um, the largest side the kit's MIM generator draws")
    if abs(snap(unit_um) - unit_um) > 1e-9:
        raise ValueError(f"unit_um {unit_um} is off the {tech.GRID} um grid")


def check_count(name, count):
    if isinstance(count, bool) or not isinstance(count, int):
        raise ValueError(f"{name} must be a whole number of units, got {count!r}")
    if count < 1:
        raise ValueError(f"{name} must be at least 1, got {count}")


def unit_farad(unit_um):
    """Capacitance of one square unit at the nominal corner."""
    check_unit(unit_um)
    side = unit_um + MIM_SIDE_OFFSET_UM
    return MIM_AREA_FARAD_PER_UM2 * side * side


def decap_units(farad, unit_um):
    """Units needed for a capacitance, and the fewest-unit array at most twice as wide as tall."""
    if isinstance(farad, bool) or not isinstance(farad, (int, float)) or not math.isfinite(farad) or farad <= 0:
        raise ValueError(f"farad must be a positive capacitance in F, got {farad!r}")
    units = max(1, math.ceil(farad / unit_farad(unit_um) - 1e-9))

    # pick the fewest drawn units, then the squarest array
    best = None
    for rows in range(1, math.isqrt(units) + 2):
        columns = math.ceil(units / rows)
        if columns < rows or columns > 2 * rows:
            continue
        key = (columns * rows, columns - rows)
        if best is None or key < best[0]:
            best = (key, columns, rows)
    return DecapSize(units, best[1], best[2])


def _rect(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    box = (snap(x0), snap(y0), snap(x1), snap(y1))
    cell.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=datatype))
    return box


def _pin(cell, metal, text, box):
    _rect(cell, f"{metal}_pin", *box)
    number, texttype = LAYERS[f"{metal}_label"]
    cell.add(gdstk.Label(text, (snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)), layer=number, texttype=texttype))


def draw_decap(name, unit_um, columns, rows, ports=("TOP", "BOT")):
    """Draw columns x rows square MIM units on one met3 bottom plate under one met4 sheet."""
    check_unit(unit_um)
    check_count("columns", columns)
    check_count("rows", rows)
    if not isinstance(ports, (tuple, list)) or len(ports) != 2 or not all(isinstance(port, str) and port for port in ports) \
            or ports[0] == ports[1]:
        raise ValueError(f"ports must be two different names, top plate first, got {ports!r}")
    top, bottom = ports
    cell = gdstk.Cell(name)
    result = Decap(cell, unit_um, columns, rows)
    pitch = snap(unit_um + CAPM_SPACING)
    width = columns * pitch - CAPM_SPACING
    height = rows * pitch - CAPM_SPACING

    # draw each top plate with its via3 rows
    for column in range(columns):
        for row in range(rows):
            x0, y0 = column * pitch, row * pitch
            plate = _rect(cell, "capm", x0, y0, x0 + unit_um, y0 + unit_um)
            result.plates.append(plate)
            xs = _row(x0 + CAPM_VIA3_ENCLOSURE, x0 + unit_um - CAPM_VIA3_ENCLOSURE, VIA3_SIZE, VIA3_PITCH)
            ys = _row(y0 + CAPM_VIA3_ENCLOSURE, y0 + unit_um - CAPM_VIA3_ENCLOSURE, VIA3_SIZE, VIA3_PITCH)
            half = VIA3_SIZE / 2
            for x in xs:
                for y in ys:
                    _rect(cell, "via3", x - half, y - half, x - half + VIA3_SIZE, y - half + VIA3_SIZE)

    # join the bottom plates in one met3 sheet with a strap below
    edge = MET3_CAPM_ENCLOSURE
    bottom_plate = _rect(cell, "met3", -edge, -edge - STRAP_WIDTH, width + edge, height + edge)
    result.bottom_strap = (bottom_plate[0], bottom_plate[1], bottom_plate[2], snap(-edge))

    # join the top plates in one met4 sheet with a strap above, clear of the met3 edge
    top_plate = _rect(cell, "met4", 0, 0, width, height + edge + STRAP_WIDTH)
    result.top_strap = (top_plate[0], snap(height + edge), top_plate[2], top_plate[3])

    # label both nets on their straps
    _pin(cell, "met4", top, result.top_strap)
    _pin(cell, "met3", bottom, result.bottom_strap)
    result.bbox = (bottom_plate[0], bottom_plate[1], bottom_plate[2], top_plate[3])
    return result


def subckt_ports(netlist, cell):
    """Port names of a subcircuit in a netlist, continuation lines included."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise CapacitanceError(f"netlist {netlist} cannot be read: {error}") from None
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise CapacitanceError(f"netlist {netlist} holds no subcircuit {cell}")
    return [word for word in match[1].split() if "=" not in word]


def ac_deck(netlist, cell, folder):
    """Write a deck that drives TOP with 1 V of AC at 915 MHz and holds every other port at ground."""
    ports = subckt_ports(netlist, cell)
    if "TOP" not in ports or "BOT" not in ports:
        raise CapacitanceError(f"subcircuit {cell} in {netlist} has ports {' '.join(ports)}, not TOP and BOT")
    try:
        library = mosfet_library()
    except SizingError as error:
        raise CapacitanceError(str(error)) from None
    nodes = ["top" if port == "TOP" else "0" for port in ports]
    grounded = [port for port in ports if port != "TOP"]
    lines = [
        f"{cell} capacitance at 915 MHz",
        f".lib {library} tt",
        f".include {Path(netlist).resolve()}",
        ".temp 27",
        "vtop top 0 dc 0 ac 1",
        f"* grounded ports: {' '.join(grounded)}",
        f"xdut {' '.join(nodes)} {cell}",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {AC_FREQUENCY_HZ:g} {AC_FREQUENCY_HZ:g}",
        f"let c = -imag(i(vtop))/(2*pi*{AC_FREQUENCY_HZ:g})",
        'echo "c_farad = $&c"',
        ".endc",
        ".end",
    ]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{cell}_ac.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def read_capacitance(output):
    """The capacitance that a deck printed, refusing a run that printed none or several."""
    found = FIGURE.findall(output)
    if len(found) != 1:
        raise CapacitanceError(f"ngspice printed {len(found)} 'c_farad = number' lines, not one")
    value = float(found[0])
    if not value > 0:
        raise CapacitanceError(f"ngspice gave c_farad = {value}, which is no capacitance")
    return value


def run_ac(deck):
    """Run a deck in its own folder and return the capacitance it read."""
    try:
        output, _ = ngspice.run(deck, NGSPICE_MINUTES)
    except ngspice.SimulationError as error:
        raise CapacitanceError(str(error)) from None
    return read_capacitance(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Read a decoupling cell's capacitance at 915 MHz.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("cell")
    parser.add_argument("--run", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        deck = ac_deck(args.netlist, args.cell, args.run)
        print(f"{args.cell}: running ngspice -b {deck}")
        print(f"c_farad = {run_ac(deck):.6g}")
    except (ValueError, CapacitanceError) as error:
        print(f"decap: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
