"""Multi-finger transistor"""

import math
from dataclasses import dataclass, field

import gdstk

from garst import tech
from garst.sizing.kit import SizingError
from garst.tech import RULES, snap

# drawing offsets in um, chosen above the rule minimum in tech.RULES
POLY_CONTACT_GAP = 0.25     # licon.14, and licon.9 past the p+ implant edge
DIFF_CONTACT_MARGIN = 0.12  # end of a diffusion contact column to the diffusion edge
GATE_SIDE_GAP = 0.31        # end column metal to the gate side run
GATE_SIDE_WIDTH = 0.29
RING_GAP = 0.30             # gate metal to the body ring
RING_WIDTH = 0.41
CONTACT_PITCH = 0.34        # licon.1 plus licon.2
MCON_PITCH = 0.36           # ct.1 plus ct.2
VIA_PITCH = 0.32            # via.1a plus via.2
STRAP_GAP = 0.30            # gap between the source and drain straps in met2
WELL_MARGIN = 0.33          # diff/tap.17 and diff/tap.19
SD_METAL_WIDTH = 0.29       # met1 over each source and drain column
HVI_MARGIN = 0.33


@dataclass
class Fet:
    """A drawn transistor and the place of each gate contact."""

    cell: gdstk.Cell
    device: str
    finger_width: float
    fingers: int
    gate_contacts: list = field(default_factory=list)   # (finger, "top" or "bottom", box)
    bbox: tuple = None
    straps: dict = field(default_factory=dict)          # met2 source and drain straps by net
    ring: tuple = None                                   # outer edge of the body ring
    gate_bars: list = field(default_factory=list)        # met1 gate straps, bottom then top
    well: dict = None                                    # area_um2 and perimeter_um of a pfet's n-well


def check_sizes(device, finger_width, fingers):
    """Refuse a device name or size that the primitive cannot draw."""
    polarity = tech.device_polarity(device)
    if isinstance(fingers, bool) or not isinstance(fingers, int):
        raise ValueError(f"finger count must be a whole number, got {fingers!r}")
    if fingers < 1:
        raise ValueError(f"finger count must be at least 1, got {fingers}")
    if not isinstance(finger_width, (int, float)) or isinstance(finger_width, bool) or math.isnan(finger_width):
        raise ValueError(f"finger width must be a number in um, got {finger_width!r}")
    if math.isinf(finger_width):
        raise ValueError(f"finger width must be a finite number in um, got {finger_width!r}")
    if math.isinf(finger_width / tech.GRID):
        raise ValueError(f"finger width {finger_width} um is too large for the {tech.GRID} um grid")
    if finger_width < tech.FINGER_WIDTH_MIN:
        raise ValueError(
            f"finger width {finger_width} um is under the kit's minimum of {tech.FINGER_WIDTH_MIN} um for {device}"
        )
    if abs(snap(finger_width) - finger_width) > 1e-9:
        raise ValueError(f"finger width {finger_width} um is off the {tech.GRID} um grid")
    return polarity


def box_figures(box):
    """Area and perimeter of a box in um2 and um."""
    width, height = box[2] - box[0], box[3] - box[1]
    return {"area_um2": round(width * height, 4), "perimeter_um": round(2 * (width + height), 4)}


def _box(cell, layer, x0, y0, x1, y1):
    layer_number, datatype = tech.LAYERS[layer]
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer_number, datatype=datatype))
    return (snap(x0), snap(y0), snap(x1), snap(y1))


def _row(start, stop, size, pitch):
    """Centres of as many squares of a size as fit between start and stop at a pitch, on grid."""
    count = int(math.floor((stop - start - size) / pitch + 1e-9)) + 1
    if count < 1:
        return []
    span = (count - 1) * pitch + size
    first = math.ceil(start / tech.GRID - 1e-9) * tech.GRID
    first += math.floor((stop - span - first) / 2 / tech.GRID + 1e-9) * tech.GRID
    if first + span > stop + 1e-9:
        count -= 1
        if count < 1:
            return []
    return [round(first + size / 2 + index * pitch, 6) for index in range(count)]


def _squares(cell, layer, size, xs, ys):
    half = size / 2
    for x in xs:
        for y in ys:
            x0, y0 = snap(x - half), snap(y - half)
            _box(cell, layer, x0, y0, x0 + size, y0 + size)


def _label(cell, layer, text, box):
    x0, y0, x1, y1 = box
    drawing, pin = tech.LAYERS[layer], tech.LAYERS[layer.replace("_label", "_pin")]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=pin[0], datatype=pin[1]))
    cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=drawing[0], texttype=drawing[1]))


def column_centres(fingers):
    """x centres of the source and drain columns; even columns are sources."""
    sd = tech.FET_SD_LENGTH
    return [index * (tech.FET_GATE_LENGTH + sd) + sd / 2 for index in range(fingers + 1)]


def draw_fet(name, device, finger_width, fingers, ports=("D", "G", "S", "B")):
    """Draw a multi-finger transistor with both ends of every finger strapped."""
    polarity = check_sizes(device, finger_width, fingers)
    drain, gate, source, body = ports
    cell = gdstk.Cell(name)
    sd = tech.FET_SD_LENGTH
    w, length = finger_width, tech.FET_GATE_LENGTH
    width_x = fingers * length + (fingers + 1) * sd
    contact = RULES["licon.1"]
    mcon = RULES["ct.1"]
    via = RULES["via.1a"]
    result = Fet(cell, device, finger_width, fingers)

    # draw the diffusion and its implant
    _box(cell, "diff", 0, 0, width_x, w)
    implant, ring_implant = ("nsdm", "psdm") if polarity == "n" else ("psdm", "nsdm")
    enclosure = RULES["nsd.5a"]
    _box(cell, implant, -enclosure, -enclosure, width_x + enclosure, w + enclosure)

    # draw each gate finger with a poly contact beyond both ends
    poly_end = POLY_CONTACT_GAP + contact + RULES["licon.8a"]
    contact_xs = []
    for finger in range(fingers):
        x0 = sd + finger * (length + sd)
        _box(cell, "poly", x0, -poly_end, x0 + length, w + poly_end)
        xc = x0 + length / 2
        contact_xs.append(xc)
        for end, y0 in (("bottom", -POLY_CONTACT_GAP - contact), ("top", w + POLY_CONTACT_GAP)):
            box = _box(cell, "licon", xc - contact / 2, y0, xc + contact / 2, y0 + contact)
            result.gate_contacts.append((finger, end, box))

    # cover each row of poly contacts with npc
    npc = RULES["licon.15"]
    for y0 in (-POLY_CONTACT_GAP - contact, w + POLY_CONTACT_GAP):
        _box(cell, "npc", contact_xs[0] - contact / 2 - npc, y0 - npc, contact_xs[-1] + contact / 2 + npc, y0 + contact + npc)

    # strap the gate contacts in li and met1 at both ends and join the straps at the sides
    overhang = SD_METAL_WIDTH / 2 - sd / 2
    side_left = -overhang - GATE_SIDE_GAP - GATE_SIDE_WIDTH
    side_right = width_x + overhang + GATE_SIDE_GAP + GATE_SIDE_WIDTH
    bars = []
    for y0 in (-POLY_CONTACT_GAP - contact, w + POLY_CONTACT_GAP):
        bottom, top = (y0 - 0.04, y0 + contact + RULES["li.5"]) if y0 > 0 else (y0 - RULES["li.5"], y0 + contact + 0.04)
        _box(cell, "li", contact_xs[0] - contact / 2 - RULES["li.5"], bottom, contact_xs[-1] + contact / 2 + RULES["li.5"], top)
        mcon_xs = _row(contact_xs[0] - contact / 2 - RULES["li.5"], contact_xs[-1] + contact / 2 + RULES["li.5"], mcon, MCON_PITCH)
        _squares(cell, "mcon", mcon, mcon_xs, [(bottom + top) / 2])
        bars.append(_box(cell, "met1", side_left, bottom, side_right, top))
    lowest, highest = bars[0][1], bars[1][3]
    _box(cell, "met1", side_left, lowest, side_left + GATE_SIDE_WIDTH, highest)
    _box(cell, "met1", side_right - GATE_SIDE_WIDTH, lowest, side_right, highest)

    # contact the source and drain columns and strap them in met2
    centres = column_centres(fingers)
    licon_ys = _row(DIFF_CONTACT_MARGIN, w - DIFF_CONTACT_MARGIN, contact, CONTACT_PITCH)
    li_bottom = licon_ys[0] - contact / 2 - RULES["li.5"]
    li_top = licon_ys[-1] + contact / 2 + RULES["li.5"]
    mcon_ys = _row(li_bottom, li_top, mcon, MCON_PITCH)
    metal_half = SD_METAL_WIDTH / 2
    m1_bottom = mcon_ys[0] - mcon / 2 - RULES["m1.5"]
    m1_top = mcon_ys[-1] + mcon / 2 + RULES["m1.5"]
    middle = (m1_bottom + m1_top) / 2
    straps = {source: (m1_bottom, middle - STRAP_GAP / 2), drain: (middle + STRAP_GAP / 2, m1_top)}
    for index, xc in enumerate(centres):
        _squares(cell, "licon", contact, [xc], licon_ys)
        _box(cell, "li", xc - contact / 2, li_bottom, xc + contact / 2, li_top)
        _squares(cell, "mcon", mcon, [xc], mcon_ys)
        _box(cell, "met1", xc - metal_half, m1_bottom, xc + metal_half, m1_top)
        net = source if index % 2 == 0 else drain
        strap_bottom, strap_top = straps[net]
        via_ys = _row(strap_bottom + RULES["via.5a"], strap_top - RULES["via.5a"], via, VIA_PITCH)
        if not via_ys:
            raise ValueError(f"finger width {finger_width} um is too narrow for separate source and drain straps in met2")
        _squares(cell, "via", via, [xc], via_ys)
    strap_boxes = {}
    for net, (strap_bottom, strap_top) in straps.items():
        strap_boxes[net] = _box(cell, "met2", centres[0] - metal_half, strap_bottom, centres[-1] + metal_half, strap_top)

    # close the body ring of taps, li and met1
    inner_left, inner_right = side_left - RING_GAP, side_right + RING_GAP
    inner_bottom, inner_top = lowest - RING_GAP, highest + RING_GAP
    outer = (inner_left - RING_WIDTH, inner_bottom - RING_WIDTH, inner_right + RING_WIDTH, inner_top + RING_WIDTH)
    sides = [
        (outer[0], outer[1], inner_left, outer[3]),
        (inner_right, outer[1], outer[2], outer[3]),
        (inner_left, outer[1], inner_right, inner_bottom),
        (inner_left, inner_top, inner_right, outer[3]),
    ]
    for x0, y0, x1, y1 in sides:
        _box(cell, "tap", x0, y0, x1, y1)
        _box(cell, "li", x0, y0, x1, y1)
        _box(cell, "met1", x0, y0, x1, y1)
    _box(cell, ring_implant, outer[0] - enclosure, outer[1] - enclosure, outer[2] + enclosure, inner_bottom + enclosure)
    _box(cell, ring_implant, outer[0] - enclosure, inner_top - enclosure, outer[2] + enclosure, outer[3] + enclosure)
    _box(cell, ring_implant, outer[0] - enclosure, inner_bottom + enclosure, inner_left + enclosure, inner_top - enclosure)
    _box(cell, ring_implant, inner_right - enclosure, inner_bottom + enclosure, outer[2] + enclosure, inner_top - enclosure)
    margin = 0.12
    for x0, x1 in ((outer[0], inner_left), (inner_right, outer[2])):
        ys = _row(outer[1] + margin, outer[3] - margin, contact, CONTACT_PITCH)
        _squares(cell, "licon", contact, [(x0 + x1) / 2], ys)
        _squares(cell, "mcon", mcon, [(x0 + x1) / 2], _row(outer[1] + margin, outer[3] - margin, mcon, MCON_PITCH))
    for y0, y1 in ((outer[1], inner_bottom), (inner_top, outer[3])):
        xs = _row(inner_left + margin, inner_right - margin, contact, CONTACT_PITCH)
        _squares(cell, "licon", contact, xs, [(y0 + y1) / 2])
        _squares(cell, "mcon", mcon, _row(inner_left + margin, inner_right - margin, mcon, MCON_PITCH), [(y0 + y1) / 2])

    # add the well and the thick-oxide marker
    extent = outer
    if polarity == "p":
        extent = (outer[0] - WELL_MARGIN, outer[1] - WELL_MARGIN, outer[2] + WELL_MARGIN, outer[3] + WELL_MARGIN)
        result.well = box_figures(_box(cell, "nwell", *extent))
    _box(cell, "hvi", extent[0] - HVI_MARGIN, extent[1] - HVI_MARGIN, extent[2] + HVI_MARGIN, extent[3] + HVI_MARGIN)

    # label the ports on metal
    _label(cell, "met2_label", source, strap_boxes[source])
    _label(cell, "met2_label", drain, strap_boxes[drain])
    _label(cell, "met1_label", gate, bars[1])
    _label(cell, "met1_label", body, sides[2])
    result.bbox = extent
    result.straps = strap_boxes
    result.ring = outer
    result.gate_bars = bars
    return result


def fet_well(device, finger_width, fingers):
    """Area and perimeter of the n-well that the primitive draws for a pfet of this size, or None for an nfet."""
    return draw_fet("well", device, finger_width, fingers).well


def fingers_of(width, finger, label):
    count = width / finger
    if count < 1 or abs(count - round(count)) > 1e-6:
        raise SizingError(f"{label} width {width:g} um is not a whole number of {finger:g} um fingers")
    return int(round(count))
