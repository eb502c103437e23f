"""Isolated p-well transistor"""

from dataclasses import dataclass, field

import gdstk

from garst import tech
from garst.primitives.fet import RING_WIDTH, VIA_PITCH, _box, _label, _row, _squares, draw_fet
from garst.primitives.ring import draw_tap_ring
from garst.tech import RULES

NFET = "sky130_fd_pr__nfet_g5v0d10v5"

# tub offsets in um, above the kit's deep n-well rules in tech.RULES
PWELL_GAP = 0.60            # body ring to the n-well ring's inner edge
NWELL_RING_WIDTH = 2.00
NWELL_OVERLAP = 1.40        # n-well ring over the deep n-well, nwell.6
TAP_WIDTH = 0.41
HVI_MARGIN = 0.60


@dataclass
class Iso:
    """A drawn isolated transistor and the figures of its tub."""

    cell: gdstk.Cell
    finger_width: float
    fingers: int
    tub: dict = field(default_factory=dict)
    bbox: tuple = None


def _grow(box, amount):
    return (box[0] - amount, box[1] - amount, box[2] + amount, box[3] + amount)


def _area_perimeter(box):
    width, height = box[2] - box[0], box[3] - box[1]
    return round(width * height, 4), round(2 * (width + height), 4)


def tub_boxes(ring_outer):
    """The p-well hole, the deep n-well and the n-well ring's outer edge around a transistor's body ring."""
    hole = tuple(tech.snap(value) for value in _grow(ring_outer, PWELL_GAP))
    dnwell = tuple(tech.snap(value) for value in _grow(hole, NWELL_OVERLAP))
    nwell = tuple(tech.snap(value) for value in _grow(hole, NWELL_RING_WIDTH))
    return hole, dnwell, nwell


def tub_figures(ring_outer):
    """Areas and perimeters of the p-well to deep n-well, deep n-well to substrate and ring overhang junctions.

    The n-well ring reaches past the deep n-well, so the tub meets the substrate over a larger outline
    than the deep n-well. The deep n-well keeps its own area and edge, and the overhang adds the
    n-well bottom outside it and the extra length of the ring's outer edge.
    """
    hole, dnwell, nwell = tub_boxes(ring_outer)
    pwell_area, pwell_perimeter = _area_perimeter(hole)
    dnwell_area, dnwell_perimeter = _area_perimeter(dnwell)
    outline_area, outline_perimeter = _area_perimeter(nwell)
    return {"pw2dn_area_um2": pwell_area, "pw2dn_perimeter_um": pwell_perimeter,
            "ps2dn_area_um2": dnwell_area, "ps2dn_perimeter_um": dnwell_perimeter,
            "overhang_area_um2": round(outline_area - dnwell_area, 4),
            "overhang_perimeter_um": round(outline_perimeter - dnwell_perimeter, 4)}


def draw_iso(name, finger_width, fingers, ports=("D", "G", "S", "DNW")):
    """Draw an nfet_g5v0d10v5 in a p-well inside a deep n-well, its body tied to its source."""
    drain, gate, source, well = ports
    fet = draw_fet(name, NFET, finger_width, fingers, ports=(drain, gate, source, source))
    cell = fet.cell
    ring = fet.ring

    # tie the body ring to the source strap in met2 on both sides
    strap = fet.straps[source]
    via, enclosure = RULES["via.1a"], RULES["via.5a"]
    via_ys = _row(strap[1] + enclosure, strap[3] - enclosure, via, VIA_PITCH)
    for left, right, reach in ((ring[0], ring[0] + RING_WIDTH, strap[0]), (ring[2] - RING_WIDTH, ring[2], strap[2])):
        _squares(cell, "via", via, [(left + right) / 2], via_ys)
        _box(cell, "met2", min(left, reach), strap[1], max(right, reach), strap[3])

    # close the n-well ring over the deep n-well edge and contact it
    hole, dnwell, nwell = tub_boxes(ring)
    _box(cell, "dnwell", *dnwell)
    for x0, y0, x1, y1 in ((nwell[0], nwell[1], hole[0], nwell[3]), (hole[2], nwell[1], nwell[2], nwell[3]),
                           (hole[0], nwell[1], hole[2], hole[1]), (hole[0], hole[3], hole[2], nwell[3])):
        _box(cell, "nwell", x0, y0, x1, y1)
    tap_inner = _grow(hole, (NWELL_RING_WIDTH - TAP_WIDTH) / 2)
    _, sides = draw_tap_ring(cell, tap_inner, TAP_WIDTH, "nsdm")

    # cover the whole tub with the thick-oxide marker
    extent = _grow(nwell, HVI_MARGIN)
    _box(cell, "hvi", *extent)
    _label(cell, "met1_label", well, sides[2])
    return Iso(cell, finger_width, fingers, tub_figures(ring), extent)


def iso_tub(finger_width, fingers):
    """Tub figures of an isolated transistor of this size, as the primitive draws it."""
    return draw_iso("tub", finger_width, fingers).tub
