"""Common-centroid matched pair"""

import math
from dataclasses import dataclass, field

import gdstk

from garst import tech
from garst.primitives.fet import (
    CONTACT_PITCH,
    DIFF_CONTACT_MARGIN,
    GATE_SIDE_GAP,
    GATE_SIDE_WIDTH,
    HVI_MARGIN,
    MCON_PITCH,
    POLY_CONTACT_GAP,
    RING_GAP,
    RING_WIDTH,
    SD_METAL_WIDTH,
    STRAP_GAP,
    VIA_PITCH,
    _box,
    _label,
    _row,
    _squares,
    check_sizes,
    column_centres,
)
from garst.primitives.ring import draw_tap_ring
from garst.tech import RULES

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PORTS = ("DA", "DB", "GA", "GB", "S", "B")

# units of two fingers that share a drain column, repeated as a whole group
CENTROID_GROUP = ("A", "B", "B", "A")
FINGERS_PER_GROUP = 4       # fingers of each device in one group

# gate rows beyond each end of the diffusion, as (near, far) distances from its edge in um
CONTACT_ROW = (POLY_CONTACT_GAP, POLY_CONTACT_GAP + RULES["licon.1"])
NEAR_BAR = (CONTACT_ROW[0] - 0.04, CONTACT_ROW[1] + RULES["li.5"])
BAR_GAP = 0.20              # between the two gate bars, above m1.2
BAR_WIDTH = 0.29            # ct.1 plus m1.5 on both sides
FAR_BAR = (NEAR_BAR[1] + BAR_GAP, NEAR_BAR[1] + BAR_GAP + BAR_WIDTH)
NEAR_LI = (CONTACT_ROW[0] - RULES["li.5"], CONTACT_ROW[1] + RULES["li.5"])
FAR_LI = (NEAR_LI[0], FAR_BAR[1])
BAR_END = 0.08              # gate bar past the outermost mcon on it


@dataclass
class Pair:
    """A drawn matched pair with the role of each finger, in row order."""

    cell: gdstk.Cell
    finger_width: float
    fingers_per_device: int
    order: list = field(default_factory=list)           # "A", "B" or "dummy" for each finger
    gate_contacts: list = field(default_factory=list)   # (finger, "top" or "bottom", box)
    straps: dict = field(default_factory=dict)          # met2 strap of each drain and source net
    bbox: tuple = None
    ring: tuple = None


def finger_order(fingers_per_device):
    """Role of every finger from left to right, dummies at both ends."""
    order = ["dummy"]
    for unit in CENTROID_GROUP * (fingers_per_device // FINGERS_PER_GROUP):
        order += [unit, unit]
    return order + ["dummy"]


def _strap_rows(finger_width):
    """Contact rows of a source or drain column and the three met2 straps with their via rows."""
    contact, mcon, via = RULES["licon.1"], RULES["ct.1"], RULES["via.1a"]
    licon_ys = _row(DIFF_CONTACT_MARGIN, finger_width - DIFF_CONTACT_MARGIN, contact, CONTACT_PITCH)
    if not licon_ys:
        return None
    li_bottom = licon_ys[0] - contact / 2 - RULES["li.5"]
    li_top = licon_ys[-1] + contact / 2 + RULES["li.5"]
    mcon_ys = _row(li_bottom, li_top, mcon, MCON_PITCH)
    if not mcon_ys:
        return None
    m1_bottom = mcon_ys[0] - mcon / 2 - RULES["m1.5"]
    m1_top = mcon_ys[-1] + mcon / 2 + RULES["m1.5"]

    # split the column metal into three straps, drain A below, source in the middle, drain B above
    height = math.floor((m1_top - m1_bottom - 2 * STRAP_GAP) / 3 / tech.GRID + 1e-9) * tech.GRID
    edges = [m1_bottom, m1_bottom + height, m1_bottom + height + STRAP_GAP,
             m1_top - height - STRAP_GAP, m1_top - height, m1_top]
    spans = {"DA": (edges[0], edges[1]), "S": (edges[2], edges[3]), "DB": (edges[4], edges[5])}
    vias = {}
    for net, (bottom, top) in spans.items():
        vias[net] = _row(bottom + RULES["via.5a"], top - RULES["via.5a"], via, VIA_PITCH)
        if not vias[net]:
            return None
    return {"licon": licon_ys, "li": (li_bottom, li_top), "mcon": mcon_ys, "met1": (m1_bottom, m1_top),
            "straps": spans, "vias": vias}


def check_pair_sizes(finger_width, fingers_per_device, ports=PORTS):
    """Refuse a size or port list that the pair cannot be drawn with; return the strap rows."""
    if isinstance(fingers_per_device, bool) or not isinstance(fingers_per_device, int):
        raise ValueError(f"fingers_per_device must be a whole number, got {fingers_per_device!r}")
    if fingers_per_device < 1 or fingers_per_device % FINGERS_PER_GROUP:
        raise ValueError(
            f"fingers_per_device must be a positive multiple of {FINGERS_PER_GROUP}, got {fingers_per_device}; "
            f"other counts leave the units of A and B without a common centroid"
        )
    check_sizes(NFET, finger_width, 2 * fingers_per_device + 2)
    if len(ports) != len(PORTS) or len(set(ports)) != len(PORTS) or not all(isinstance(port, str) and port for port in ports):
        raise ValueError(f"ports must be {len(PORTS)} different names in the order {' '.join(PORTS)}, got {ports!r}")
    rows = _strap_rows(finger_width)
    if rows is None:
        raise ValueError(f"finger width {finger_width} um is too narrow for three separate straps in met2 (DA, S and DB)")
    return rows


def _column_nets(order, ports):
    """Net of every source and drain column."""
    drain_a, drain_b, _, _, source, _ = ports
    nets = [source]
    for index, role in enumerate(order):
        if role == "dummy" or index % 2 == 0:
            nets.append(source)
        else:
            nets.append(drain_a if role == "A" else drain_b)
    return nets


def _span(offsets, finger_width, end):
    """y range of a (near, far) offset pair beyond the top or bottom edge of the diffusion."""
    near, far = offsets
    return (finger_width + near, finger_width + far) if end == "top" else (-far, -near)


def draw_matched_pair(name, finger_width, fingers_per_device, ports=PORTS):
    """Draw two nfet_g5v0d10v5 devices in one row, common-centroid, with a dummy at each end and a body ring."""
    rows = check_pair_sizes(finger_width, fingers_per_device, ports)
    drain_a, drain_b, gate_a, gate_b, source, body = ports
    order = finger_order(fingers_per_device)
    fingers = len(order)
    cell = gdstk.Cell(name)
    result = Pair(cell, finger_width, fingers_per_device, order)
    sd, length, w = tech.FET_SD_LENGTH, tech.FET_GATE_LENGTH, finger_width
    width_x = fingers * length + (fingers + 1) * sd
    contact, mcon, via = RULES["licon.1"], RULES["ct.1"], RULES["via.1a"]

    # draw the diffusion and its implant
    enclosure = RULES["nsd.5a"]
    _box(cell, "diff", 0, 0, width_x, w)
    _box(cell, "nsdm", -enclosure, -enclosure, width_x + enclosure, w + enclosure)

    # draw each finger with a poly contact beyond both ends
    poly_end = CONTACT_ROW[1] + RULES["licon.8a"]
    contact_xs = []
    for finger in range(fingers):
        x0 = sd + finger * (length + sd)
        _box(cell, "poly", x0, -poly_end, x0 + length, w + poly_end)
        xc = x0 + length / 2
        contact_xs.append(xc)
        for end in ("bottom", "top"):
            y0, y1 = _span(CONTACT_ROW, w, end)
            box = _box(cell, "licon", xc - contact / 2, y0, xc + contact / 2, y1)
            result.gate_contacts.append((finger, end, box))

    # cover each row of poly contacts with npc
    npc = RULES["licon.15"]
    for end in ("bottom", "top"):
        y0, y1 = _span(CONTACT_ROW, w, end)
        _box(cell, "npc", contact_xs[0] - contact / 2 - npc, y0 - npc, contact_xs[-1] + contact / 2 + npc, y1 + npc)

    # place the ring and the gate side runs
    overhang = SD_METAL_WIDTH / 2 - sd / 2
    side_left = -overhang - GATE_SIDE_GAP - GATE_SIDE_WIDTH
    side_right = width_x + overhang + GATE_SIDE_GAP + GATE_SIDE_WIDTH
    inner = (side_left - RING_GAP, -FAR_BAR[1] - RING_GAP, side_right + RING_GAP, w + FAR_BAR[1] + RING_GAP)

    # Each gate net takes the near bar at one end and the far bar at the other, so that the A and B
    # fingers see the same li length and gate resistance.
    rows_of = {("top", gate_a): NEAR_BAR, ("top", gate_b): FAR_BAR,
               ("bottom", gate_b): NEAR_BAR, ("bottom", gate_a): FAR_BAR}
    roles = {gate_a: "A", gate_b: "B"}
    bars = {}
    for (end, gate), bar in rows_of.items():
        near = bar == NEAR_BAR
        li_span = _span(NEAR_LI if near else FAR_LI, w, end)
        bar_span = _span(bar, w, end)
        mcon_y = (bar_span[0] + bar_span[1]) / 2
        xs = [contact_xs[index] for index, role in enumerate(order) if role == roles[gate]]
        for xc in xs:
            _box(cell, "li", xc - contact / 2, li_span[0], xc + contact / 2, li_span[1])
            _squares(cell, "mcon", mcon, [xc], [mcon_y])

        # run the A bars to the left side and the B bars to the right side
        if gate == gate_a:
            bars[end, gate] = _box(cell, "met1", side_left, bar_span[0], xs[-1] + mcon / 2 + BAR_END, bar_span[1])
        else:
            bars[end, gate] = _box(cell, "met1", xs[0] - mcon / 2 - BAR_END, bar_span[0], side_right, bar_span[1])
    for gate, x0 in ((gate_a, side_left), (gate_b, side_right - GATE_SIDE_WIDTH)):
        _box(cell, "met1", x0, bars["bottom", gate][1], x0 + GATE_SIDE_WIDTH, bars["top", gate][3])

    # tie each dummy gate to the ring in li
    ring_middle = {0: inner[0] - RING_WIDTH / 2, fingers - 1: inner[2] + RING_WIDTH / 2}
    for finger, reach in ring_middle.items():
        xc = contact_xs[finger]
        for end in ("bottom", "top"):
            y0, y1 = _span(NEAR_LI, w, end)
            _box(cell, "li", min(reach, xc - contact / 2), y0, max(reach, xc + contact / 2), y1)

    # contact the source and drain columns and strap them in met2
    metal_half = SD_METAL_WIDTH / 2
    centres = column_centres(fingers)
    nets = _column_nets(order, ports)
    names = {drain_a: "DA", source: "S", drain_b: "DB"}
    for xc, net in zip(centres, nets):
        _squares(cell, "licon", contact, [xc], rows["licon"])
        _box(cell, "li", xc - contact / 2, rows["li"][0], xc + contact / 2, rows["li"][1])
        _squares(cell, "mcon", mcon, [xc], rows["mcon"])
        _box(cell, "met1", xc - metal_half, rows["met1"][0], xc + metal_half, rows["met1"][1])
        _squares(cell, "via", via, [xc], rows["vias"][names[net]])
    for net, key in names.items():
        bottom, top = rows["straps"][key]
        result.straps[net] = _box(cell, "met2", centres[0] - metal_half, bottom, centres[-1] + metal_half, top)

    # close the body ring and mark the thick oxide
    outer, sides = draw_tap_ring(cell, inner, RING_WIDTH, "psdm")
    extent = (outer[0] - HVI_MARGIN, outer[1] - HVI_MARGIN, outer[2] + HVI_MARGIN, outer[3] + HVI_MARGIN)
    _box(cell, "hvi", *extent)

    # label the ports on metal
    for net in (drain_a, source, drain_b):
        _label(cell, "met2_label", net, result.straps[net])
    _label(cell, "met1_label", gate_a, bars["top", gate_a])
    _label(cell, "met1_label", gate_b, bars["top", gate_b])
    _label(cell, "met1_label", body, sides[2])
    result.bbox = extent
    result.ring = outer
    return result


def pair_junctions(finger_width, fingers_per_device):
    """Drain and source columns of every finger with its ad, as, pd and ps, in row order."""
    check_pair_sizes(finger_width, fingers_per_device)
    order = finger_order(fingers_per_device)
    fingers = len(order)
    sd = tech.FET_SD_LENGTH
    area = sd * finger_width
    perimeter = 2 * (sd + finger_width)
    result = []
    for finger, role in enumerate(order):
        left, right = finger, finger + 1

        # take a dummy's drain on the outer column and a device's on the even (shared drain) column
        if role == "dummy":
            drain = left if finger == 0 else right
        else:
            drain = left if left % 2 == 0 else right
        values = {"role": role}
        for column in (left, right):
            share = 1.0 if column in (0, fingers) else 0.5
            terminal = "d" if column == drain else "s"
            values["a" + terminal] = share * area
            values["p" + terminal] = share * perimeter
        result.append(values)
    return result
