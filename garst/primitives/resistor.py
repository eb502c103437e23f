"""Poly resistor"""

import math
from dataclasses import dataclass, field

import gdstk

from garst import tech
from garst.primitives.fet import _row
from garst.tech import RULES, snap

MODEL = "sky130_fd_pr__res_generic_po"

# poly.3 sets the narrowest body. The kit's Magic generator for this device draws no body shorter
# than 1.65 um (lmin), and no DRC rule checks the length, so the primitive holds that figure itself.
WIDTH_MIN = RULES["poly.3"]
LENGTH_MIN = 1.65

# No rule of either deck spaces a generic poly resistor's marker from a poly contact. The kit's
# Magic generator puts the contact centre 0.20 um from the body (res_to_cont), which is kept here.
CONTACT_GAP = 0.115
CONTACT_PITCH = 0.34        # licon.1 plus licon.2
MCON_PITCH = 0.36           # ct.1 plus ct.2

# Each poly contact is 152 ohm in Magic's extraction, so a row of them costs about a square of the
# body. Two rows per head and a met1 plate 1 um tall keep the ends, which the model leaves out, smaller.
CONTACT_ROWS = 2
TERMINAL_HEIGHT = 1.0

# sheet resistance and width offset of the model at the typical corner
SHEET_OHM = 48.2            # sw_rp1
WIDTH_OFFSET_UM = 0.056     # -poly_dw, with sw_polycd 0


@dataclass
class Resistor:
    """A drawn resistor, its body under the marker and the met1 of each port."""

    cell: gdstk.Cell
    width_um: float
    length_um: float
    body: tuple = None
    terminals: dict = field(default_factory=dict)
    contacts: dict = field(default_factory=dict)
    bbox: tuple = None


def _size(name, value, least):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} must be a number in um, got {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number in um, got {value!r}")
    if value <= 0:
        raise ValueError(f"{name} must be positive, got {value} um")
    if value < least - 1e-9:
        raise ValueError(f"{name} {value} um is under the kit's minimum of {least} um for {MODEL}")
    if abs(snap(value) - value) > 1e-9:
        raise ValueError(f"{name} {value} um is off the {tech.GRID} um grid")


def check_size(width_um, length_um):
    """Refuse a body that the primitive cannot draw."""
    _size("width_um", width_um, WIDTH_MIN)
    _size("length_um", length_um, LENGTH_MIN)


def model_ohm(width_um, length_um):
    """Resistance of one body in the kit's models at the typical corner and 27 C, without its contact ends."""
    check_size(width_um, length_um)
    return SHEET_OHM * length_um / (width_um - WIDTH_OFFSET_UM)


def _box(cell, layer, x0, y0, x1, y1):
    number, datatype = tech.LAYERS[layer]
    box = (snap(x0), snap(y0), snap(x1), snap(y1))
    cell.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=datatype))
    return box


def _pin(cell, text, box):
    _box(cell, "met1_pin", *box)
    number, texttype = tech.LAYERS["met1_label"]
    cell.add(gdstk.Label(text, (snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)), layer=number, texttype=texttype))


def _head(cell, xs, edge, outward):
    """Contact rows, npc, li and met1 of one head, from the body's edge outward (+1 up, -1 down)."""
    contact, mcon = RULES["licon.1"], RULES["ct.1"]
    near = edge + outward * CONTACT_GAP
    far = near + outward * (contact + (CONTACT_ROWS - 1) * CONTACT_PITCH)
    bottom, top = min(near, far), max(near, far)
    for row in range(CONTACT_ROWS):
        y0 = bottom + row * CONTACT_PITCH
        for x in xs:
            _box(cell, "licon", x - contact / 2, y0, x + contact / 2, y0 + contact)
    left, right = xs[0] - contact / 2, xs[-1] + contact / 2

    # cover the contacts with npc (licon.15) and li (li.5 on every side)
    npc, enclosure = RULES["licon.15"], RULES["li.5"]
    _box(cell, "npc", left - npc, bottom - npc, right + npc, top + npc)
    li = _box(cell, "li", left - enclosure, bottom - enclosure, right + enclosure, top + enclosure)

    # mcon array, m1.5 inside the li edges, under a met1 plate that reaches outward
    inset = RULES["m1.5"]
    mcon_xs = _row(li[0] + inset, li[2] - inset, mcon, MCON_PITCH)
    mcon_ys = _row(li[1] + inset, li[3] - inset, mcon, MCON_PITCH)
    for x in mcon_xs:
        for y in mcon_ys:
            _box(cell, "mcon", x - mcon / 2, y - mcon / 2, x + mcon / 2, y + mcon / 2)
    if outward > 0:
        metal = (li[0], li[1], li[2], max(li[3], li[1] + TERMINAL_HEIGHT))
    else:
        metal = (li[0], min(li[1], li[3] - TERMINAL_HEIGHT), li[2], li[3])
    poly_end = far + outward * RULES["licon.8a"]
    return _box(cell, "met1", *metal), (len(xs) * CONTACT_ROWS, (left, bottom, right, top)), poly_end


def draw_resistor(name, width_um, length_um, ports=("A", "B")):
    """Draw one poly body with a contacted head at each end, port A below and B above."""
    check_size(width_um, length_um)
    if not isinstance(ports, (tuple, list)) or len(ports) != 2 or not all(isinstance(port, str) and port for port in ports) \
            or ports[0] == ports[1]:
        raise ValueError(f"ports must be two different names, got {ports!r}")
    cell = gdstk.Cell(name)
    result = Resistor(cell, width_um, length_um)

    # contact both heads, licon.8 inside the poly sides
    xs = _row(RULES["licon.8"], width_um - RULES["licon.8"], RULES["licon.1"], CONTACT_PITCH)
    ends = []
    for port, edge, outward in ((ports[0], 0, -1), (ports[1], length_um, 1)):
        metal, contacts, poly_end = _head(cell, xs, edge, outward)
        _pin(cell, port, metal)
        result.terminals[port] = metal
        result.contacts[port] = contacts
        ends.append(poly_end)

    # draw the poly with its heads and mark the body
    _box(cell, "poly", 0, ends[0], width_um, ends[1])
    result.body = _box(cell, "poly_res", 0, 0, width_um, length_um)

    (x0, y0), (x1, y1) = cell.bounding_box()
    result.bbox = (snap(x0), snap(y0), snap(x1), snap(y1))
    return result
