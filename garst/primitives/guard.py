"""Guard ring"""

import math
from dataclasses import dataclass

import gdstk

from garst import tech
from garst.primitives.fet import HVI_MARGIN, Fet, _box, _label, box_figures, draw_fet
from garst.primitives.ring import draw_tap_ring
from garst.tech import RULES, snap

# HV spacings and enclosures in um
IMPLANT_SPACING = max(RULES["nsd.2"], RULES["psd.2"])
WELL_SPACING = max(RULES["diff/tap.18"], RULES["diff/tap.20"])
IMPLANT_ENCLOSURE = RULES["nsd.5a"]
WELL_ENCLOSURE = RULES["diff/tap.19"]

# smallest ring that holds a contact, licon.1 plus licon.7 on both sides
SMALLEST_WIDTH = snap(RULES["licon.1"] + 2 * RULES["licon.7"])
RING_WIDTH = SMALLEST_WIDTH

# Gaps run from the guarded box to the ring's tap. The box is the guarded cell's implant
# or n-well edge, so its diffusion and taps sit at least nsd.5a inside it.
TAP_GAPS = {
    "p": snap(max(IMPLANT_SPACING + IMPLANT_ENCLOSURE, WELL_SPACING)),
    "n": snap(WELL_SPACING - IMPLANT_ENCLOSURE + WELL_ENCLOSURE),
}
IMPLANTS = {"p": "psdm", "n": "nsdm"}
RING_PORTS = {"p": "SUB", "n": "NW"}


@dataclass
class Guard:
    """A drawn guard ring and its edges."""

    cell: gdstk.Cell
    kind: str
    width: float
    inner: tuple                # inner edge of the tap
    outer: tuple                # outer edge of the tap
    sides: list
    well: tuple = None          # outer edge of the n-well ring
    extent: tuple = None        # edge of the thick-oxide marker
    well_figures: dict = None   # area_um2 and perimeter_um of the n-well ring, both its edges counted


@dataclass
class GuardedFet:
    """A transistor drawn inside a guard ring."""

    cell: gdstk.Cell
    fet: Fet
    ring: Guard
    extent: tuple


def _grow(box, amount):
    return tuple(snap(value) for value in (box[0] - amount, box[1] - amount, box[2] + amount, box[3] + amount))


def check_kind(kind):
    """Refuse a ring kind that the primitive does not draw."""
    if not isinstance(kind, str) or kind not in TAP_GAPS:
        raise ValueError(f"unknown ring kind {kind!r}; the guard ring draws 'p' or 'n'")
    return kind


def check_width(width):
    """Refuse a ring width that is not a number, is off grid or cannot hold a contact."""
    if isinstance(width, bool) or not isinstance(width, (int, float)) or not math.isfinite(width):
        raise ValueError(f"ring width must be a number in um, got {width!r}")
    if width < SMALLEST_WIDTH - 1e-9:
        raise ValueError(
            f"ring width {width} um is under {SMALLEST_WIDTH} um, the smallest that holds a contact "
            f"(licon.1 plus licon.7 on both sides)"
        )
    if abs(snap(width) - width) > 1e-9:
        raise ValueError(f"ring width {width} um is off the {tech.GRID} um grid")
    return snap(width)


def check_box(box):
    """Refuse an inner box that is garbled, empty or inverted, and snap it outward to the grid."""
    try:
        x0, y0, x1, y1 = (float(value) for value in box)
    except (TypeError, ValueError):
        raise ValueError(f"inner box must be four numbers (x0, y0, x1, y1) in um, got {box!r}") from None
    if not all(math.isfinite(value) for value in (x0, y0, x1, y1)):
        raise ValueError(f"inner box must be finite, got {box!r}")
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"inner box {box!r} is empty or inverted; it needs x0 < x1 and y0 < y1")
    grid = tech.GRID
    return (snap(math.floor(x0 / grid + 1e-9) * grid), snap(math.floor(y0 / grid + 1e-9) * grid),
            snap(math.ceil(x1 / grid - 1e-9) * grid), snap(math.ceil(y1 / grid - 1e-9) * grid))


def draw_guard_ring(name, inner_box, kind, width=RING_WIDTH, port=None):
    """Draw a closed, contacted p+ substrate ring or n+ n-well ring around a box, under the thick-oxide marker."""
    kind = check_kind(kind)
    width = check_width(width)
    box = check_box(inner_box)
    cell = gdstk.Cell(name)

    # draw the contacted tap ring at the kind's gap
    inner = _grow(box, TAP_GAPS[kind])
    outer, sides = draw_tap_ring(cell, inner, width, IMPLANTS[kind])
    edge = outer

    # close the n-well ring around the n+ tap
    well = figures = None
    if kind == "n":
        hole = _grow(inner, -WELL_ENCLOSURE)
        well = _grow(outer, WELL_ENCLOSURE)
        for x0, y0, x1, y1 in ((well[0], well[1], hole[0], well[3]), (hole[2], well[1], well[2], well[3]),
                               (hole[0], well[1], hole[2], hole[1]), (hole[0], hole[3], hole[2], well[3])):
            _box(cell, "nwell", x0, y0, x1, y1)
        edge = well
        outside, inside = box_figures(well), box_figures(hole)
        figures = {"area_um2": round(outside["area_um2"] - inside["area_um2"], 4),
                   "perimeter_um": round(outside["perimeter_um"] + inside["perimeter_um"], 4)}

    # cover the ring and all it holds with the thick-oxide marker
    extent = _grow(edge, HVI_MARGIN)
    _box(cell, "hvi", *extent)

    # label the ring's port on met1
    _label(cell, "met1_label", port or RING_PORTS[kind], sides[2])
    return Guard(cell, kind, width, inner, outer, sides, well, extent, figures)


def fet_ports(kind, polarity):
    """Port names of a guarded transistor cell; only a p ring around an nfet shares the body's net."""
    if kind == "p" and polarity == "n":
        return ("D", "G", "S", "B")
    return ("D", "G", "S", "B", RING_PORTS[kind])


def drawn_extent(cell, skip=("hvi",)):
    """Bounding box of a cell's shapes, leaving out the given layers."""
    skipped = {tech.LAYERS[layer] for layer in skip}
    boxes = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) not in skipped]
    if not boxes:
        raise ValueError(f"cell {cell.name} has no shapes to guard")
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
            max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


def draw_guarded_fet(name, device, finger_width, fingers, kind, ports=None, width=RING_WIDTH):
    """Draw a transistor inside a guard ring, labelled with the body's port when the ring taps the body."""
    kind = check_kind(kind)
    polarity = tech.device_polarity(device)
    expected = fet_ports(kind, polarity)
    ports = tuple(ports) if ports is not None else expected
    if len(ports) != len(expected):
        raise ValueError(f"ports {ports!r} must name {' '.join(expected)} for {device} in a ring of kind {kind!r}")

    # refuse an n ring whose well would crowd the pfet's own n-well
    if kind == "n" and polarity == "p":
        gap = snap(TAP_GAPS["n"] - WELL_ENCLOSURE)
        raise ValueError(
            f"an n ring around {device} would put its n-well {gap} um from the device's own, under the "
            f"{RULES['nwell.8']} um of nwell.8; use kind 'p'"
        )

    # draw the transistor and the ring around its implant and well edge
    fet = draw_fet(name, device, finger_width, fingers, ports=ports[:4])
    ring = draw_guard_ring(f"{name}_ring", drawn_extent(fet.cell), kind, width, port=ports[-1])

    # flatten the ring into the transistor's cell
    fet.cell.add(*(polygon.copy() for polygon in ring.cell.polygons))
    fet.cell.add(*(label.copy() for label in ring.cell.labels))
    return GuardedFet(fet.cell, fet, ring, ring.extent)


def guard_wells(device, finger_width, fingers, kind, width=RING_WIDTH):
    """Area and perimeter of the transistor's own n-well and of the ring's n-well, each None where none is drawn."""
    drawn = draw_guarded_fet("wells", device, finger_width, fingers, kind, width=width)
    return {"fet": drawn.fet.well, "ring": drawn.ring.well_figures}
