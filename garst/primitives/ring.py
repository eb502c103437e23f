"""Contacted tap ring"""

from garst.primitives.fet import CONTACT_PITCH, MCON_PITCH, _box, _row, _squares
from garst.tech import RULES

CONTACT_MARGIN = 0.12


def draw_tap_ring(cell, inner, width, implant, layers=("tap", "li", "met1")):
    """A closed ring of width around the inner box, in tap, li and met1, with contact rows and its implant."""
    narrowest = RULES["licon.1"] + 2 * RULES["licon.7"]
    if width < narrowest - 1e-9:
        raise ValueError(f"tap ring width {width} um cannot hold its contacts; it must be at least {narrowest:.2f} um")
    x0, y0, x1, y1 = inner
    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    sides = [
        (outer[0], outer[1], x0, outer[3]),
        (x1, outer[1], outer[2], outer[3]),
        (x0, outer[1], x1, y0),
        (x0, y1, x1, outer[3]),
    ]
    for side in sides:
        for layer in layers:
            _box(cell, layer, *side)

    # cover the ring with its implant, leaving the inside clear
    enclosure = RULES["nsd.5a"]
    _box(cell, implant, outer[0] - enclosure, outer[1] - enclosure, outer[2] + enclosure, y0 + enclosure)
    _box(cell, implant, outer[0] - enclosure, y1 - enclosure, outer[2] + enclosure, outer[3] + enclosure)
    _box(cell, implant, outer[0] - enclosure, y0 + enclosure, x0 + enclosure, y1 - enclosure)
    _box(cell, implant, x1 - enclosure, y0 + enclosure, outer[2] + enclosure, y1 - enclosure)

    # contact every side at the kit's pitch
    contact, mcon = RULES["licon.1"], RULES["ct.1"]
    for left, right in ((outer[0], x0), (x1, outer[2])):
        middle = (left + right) / 2
        _squares(cell, "licon", contact, [middle], _row(outer[1] + CONTACT_MARGIN, outer[3] - CONTACT_MARGIN, contact, CONTACT_PITCH))
        _squares(cell, "mcon", mcon, [middle], _row(outer[1] + CONTACT_MARGIN, outer[3] - CONTACT_MARGIN, mcon, MCON_PITCH))
    for bottom, top in ((outer[1], y0), (y1, outer[3])):
        middle = (bottom + top) / 2
        _squares(cell, "licon", contact, _row(x0 + CONTACT_MARGIN, x1 - CONTACT_MARGIN, contact, CONTACT_PITCH), [middle])
        _squares(cell, "mcon", mcon, _row(x0 + CONTACT_MARGIN, x1 - CONTACT_MARGIN, mcon, MCON_PITCH), [middle])
    return outer, sides
