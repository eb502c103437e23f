"""Switched-cascode cell"""

import math
from dataclasses import dataclass, field

import gdstk

from garst import tech
from garst.primitives.decap import BIAS_DECOUPLING_UNIT, COUPLING_UNIT, check_unit, draw_decap
from garst.primitives.fet import HVI_MARGIN as FET_HVI_MARGIN
from garst.primitives.fet import RING_WIDTH, VIA_PITCH, _label, _row, draw_fet, fingers_of
from garst.primitives.iso import HVI_MARGIN as TUB_HVI_MARGIN
from garst.primitives.iso import NWELL_RING_WIDTH, TAP_WIDTH, draw_iso, tub_boxes
from garst.primitives.mirror import check_name
from garst.sizing.kit import SizingError
from garst.tech import NFET, PFET, RULES, snap

# via2 is the kit's 69/44, which garst.tech does not list
LAYERS = dict(tech.LAYERS, via2=(69, 44))

# vias in um, each enclosure taken on every side
VIA1 = RULES["via.1a"]
VIA1_ENCLOSURE = max(RULES["via.5a"], RULES["m2.5"])   # via.5a and m2.5
VIA2 = 0.20                 # via2.1a
VIA2_ENCLOSURE = 0.085      # via2.4a on met2, above m3.4 on met3
VIA3 = 0.20                 # via3.1
VIA3_ENCLOSURE = 0.09       # via3.5 on met3, above m4.3 on met4
SHEET_VIA_PITCH = 0.80      # via2 and via3 pitch under the wide sheets and trunks
GATE_TAP_HEIGHT = snap(VIA1 + 2 * VIA1_ENCLOSURE)

# spacings in um, above the kit's rules that DRC applies
DNWELL_TO_NWELL = 4.50      # nwell.7, deep n-well of the tub to the switch n-well
SWITCH_RING_GAP = 0.65      # switch body rings, nsdm.1 between their implants
SHEET_INSET = 0.06          # met3 sheets inside their straps, so that neighbours keep m3.3cd
MIM_GAP = 0.50              # MIM row below the thick-oxide marker
COUPLING_GAP = 2.00         # capm of different bottom plates, capm.2b and capm.11
BUS_GAP = 0.50              # G bus below the hold units' met3

# wiring widths in um
TRUNK_WIDTH = 2.00
DRAIN_TRUNK_WIDTH = 5.00
TRUNK_SPACING = 1.00
TRUNK_CLEARANCE = 0.50
LANDING = 1.00
BUS_WIDTH = 2.00

# per variant: the cascode, its two switches and the capacitors that the stack design puts at its gate
VARIANTS = {
    "m3": {"cascode": "M3", "switch_ref": "SA3", "switch_drain": "SB3", "hold": "g3_hold_units", "coupling": False},
    "m4": {"cascode": "M4", "switch_ref": "SA4", "switch_drain": "SB4", "hold": "g4_hold_units", "coupling": True},
}


def cascode_devices(variant, stage):
    """(name, device, finger width, fingers, d, g, s, b) of every transistor of one variant, from the sizing table."""
    if variant not in VARIANTS:
        raise SizingError(f"switched-cascode variant {variant!r} is neither m3 nor m4")
    parts = VARIANTS[variant]
    try:
        finger = float(stage["finger"]["width_um"])
        widths = {key: float(stage["widths_um"][parts[key]]) for key in ("cascode", "switch_ref", "switch_drain")}
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"sizing table has no usable widths for the {variant} cell ({error})") from None
    counts = {key: fingers_of(width, finger, parts[key]) for key, width in widths.items()}

    # the cascode's body is its source, and both switch n-wells sit on the gate they drive
    return [("XM", NFET, finger, counts["cascode"], "D", "G", "S", "S"),
            ("XSA", PFET, finger, counts["switch_ref"], "G", "D", "REF", "G"),
            ("XSB", PFET, finger, counts["switch_drain"], "G", "REF", "D", "G")]


def cascode_capacitors(variant, stage):
    """(name, top, bottom, side) of every MIM unit of one variant."""
    if variant not in VARIANTS:
        raise SizingError(f"switched-cascode variant {variant!r} is neither m3 nor m4")
    parts = VARIANTS[variant]
    options = stage.get("stack", {})
    if not isinstance(options, dict):
        raise SizingError("sizing table [stack] is not a table")
    units = options.get(parts["hold"], 0)
    if isinstance(units, bool) or not isinstance(units, int) or units < 0:
        raise SizingError(f"sizing table stack.{parts['hold']} must be a whole number of units, got {units!r}")
    found = [(f"XCH{index}", "G", "REF", BIAS_DECOUPLING_UNIT) for index in range(units)]
    if parts["coupling"]:
        side = options.get("out_to_g4_unit_um", COUPLING_UNIT)
        if isinstance(side, bool) or not isinstance(side, (int, float)) or not 1.0 <= side <= 30.0:
            raise SizingError(f"sizing table stack.out_to_g4_unit_um must be a MIM side from 1 to 30 um, got {side!r}")
        found.append(("XCDG", "D", "G", float(side)))
    return found


# nets (d, g, s, b) of each transistor that the wiring below assumes
NETS = {
    "XM": (NFET, ("D", "G", "S", "S")),
    "XSA": (PFET, ("G", "D", "REF", "G")),
    "XSB": (PFET, ("G", "REF", "D", "G")),
}
SWITCH_ORDER = ("XSB", "XSA")     # bottom first under the one n-well
HOLD_PLATES = ("G", "REF")
COUPLING_PLATES = ("D", "G")

# pins and the parts' own markers are not copied
SKIPPED_LAYERS = {LAYERS[name] for name in ("hvi", "li_pin", "met1_pin", "met2_pin", "met3_pin", "met4_pin")}


@dataclass
class Part:
    """A drawn primitive and its offset in the cell."""

    cell: gdstk.Cell
    dx: float = 0.0
    dy: float = 0.0

    def box(self, box):
        x0, y0, x1, y1 = box
        return (snap(x0 + self.dx), snap(y0 + self.dy), snap(x1 + self.dx), snap(y1 + self.dy))

    def copy_into(self, cell):
        for polygon in self.cell.polygons:
            if (polygon.layer, polygon.datatype) in SKIPPED_LAYERS:
                continue
            shape = polygon.copy()
            shape.translate(self.dx, self.dy)
            cell.add(shape)


@dataclass
class SwitchedCascode:
    """A drawn switched-cascode cell and the place of each port."""

    cell: gdstk.Cell
    variant: str
    ports: dict = field(default_factory=dict)     # port: (label layer, box)
    bbox: tuple = None
    hold_units: int = 0
    coupling_units: int = 0
    well: dict = field(default_factory=dict)     # area_um2 and perimeter_um of the switch n-well


def _rect(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    box = (snap(x0), snap(y0), snap(x1), snap(y1))
    cell.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=datatype))
    return box


def _vias(cell, layer, box, size, enclosure, pitch):
    """Fill a box with vias inside their enclosure and return how many were placed."""
    x0, y0, x1, y1 = box
    xs = _row(x0 + enclosure, x1 - enclosure, size, pitch)
    ys = _row(y0 + enclosure, y1 - enclosure, size, pitch)
    half = size / 2
    for x in xs:
        for y in ys:
            left, bottom = snap(x - half), snap(y - half)
            _rect(cell, layer, left, bottom, left + size, bottom + size)
    if not xs or not ys:
        raise ValueError(f"no {layer} fits in the box {box}")
    return len(xs) * len(ys)


def _overlap(first, second):
    return (max(first[0], second[0]), max(first[1], second[1]), min(first[2], second[2]), min(first[3], second[3]))


def _grow(box, amount):
    return (box[0] - amount, box[1] - amount, box[2] + amount, box[3] + amount)


def _span(boxes):
    boxes = list(boxes)
    return (min(box[0] for box in boxes), min(box[1] for box in boxes),
            max(box[2] for box in boxes), max(box[3] for box in boxes))


def _stack_switches(switches):
    """Parts of the switches stacked upwards in the given order, one ring gap apart."""
    parts, top = [], None
    for fet in switches:
        dy = 0.0 if top is None else snap(top + SWITCH_RING_GAP - fet.ring[1])
        parts.append(Part(fet.cell, dy=dy))
        top = fet.ring[3] + dy
    return parts


def _well_figures(box):
    width, height = box[2] - box[0], box[3] - box[1]
    return {"area_um2": round(width * height, 4), "perimeter_um": round(2 * (width + height), 4)}


def switch_well(sizes):
    """Area and perimeter of the one n-well drawn over gate switches of these (finger width, fingers), bottom first."""
    switches = [draw_fet(f"well_{index}", PFET, width, fingers) for index, (width, fingers) in enumerate(sizes)]
    if not switches:
        raise ValueError("no gate switch under the n-well")
    parts = _stack_switches(switches)
    return _well_figures(_span(part.box(fet.bbox) for part, fet in zip(parts, switches)))


# sizes from the sizing table

def _devices(variant, stage):
    devices = {entry[0]: entry for entry in cascode_devices(variant, stage)}
    for label, (device, nets) in NETS.items():
        found = devices.get(label)
        if found is None or found[1] != device or tuple(found[4:]) != nets:
            shown = "missing" if found is None else f"{found[1]} on {' '.join(found[4:])}"
            raise ValueError(f"switched-cascode device {label} is {shown}; the layout draws {device} on {' '.join(nets)}")
    return devices


def _capacitors(variant, stage):
    """Sides of the hold units and of the drain coupling unit."""
    options = stage.get("stack", {})
    if not isinstance(options, dict):
        raise SizingError(f"sizing table [stack] is not a table, got {options!r}")
    key = VARIANTS[variant]["hold"]
    count = options.get(key, 0)
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise SizingError(f"sizing table stack.{key} must be a whole number of MIM units, got {count!r}")
    if VARIANTS[variant]["coupling"]:
        try:
            check_unit(options.get("out_to_g4_unit_um", COUPLING_UNIT))
        except ValueError as error:
            raise SizingError(f"sizing table stack.out_to_g4_unit_um: {error}") from None

    # sort the units by their plates
    holds, coupling = [], []
    for label, top, bottom, side in cascode_capacitors(variant, stage):
        if (top, bottom) == HOLD_PLATES:
            holds.append(side)
        elif (top, bottom) == COUPLING_PLATES:
            coupling.append(side)
        else:
            raise ValueError(f"MIM unit {label} runs from {top} to {bottom}; the layout draws G to REF and D to G only")
    if len(set(holds)) > 1:
        raise ValueError(f"hold units of {len(set(holds))} different sides; the layout draws one row of equal units")
    if len(coupling) > 1:
        raise ValueError(f"{len(coupling)} drain coupling units; the layout draws one")
    return holds, coupling


def _draw(label, draw, *args):
    try:
        return draw(*args)
    except ValueError as error:
        raise ValueError(f"switched-cascode device {label}: {error}") from None


# wiring

def _sheet(cell, part, fet, net, reach):
    """A met3 sheet over a met2 strap, joined by a via2 grid and stretched out to x = reach."""
    box = part.box(fet.straps[net])
    inner = (box[0], snap(box[1] + SHEET_INSET), box[2], snap(box[3] - SHEET_INSET))
    if inner[3] - inner[1] < VIA2 + 2 * VIA2_ENCLOSURE - 1e-9:
        raise ValueError(f"finger width {fet.finger_width} um gives {box[3] - box[1]:.3f} um straps, "
                         f"too narrow for via2 to the met3 sheets over them")
    _vias(cell, "via2", inner, VIA2, VIA2_ENCLOSURE, SHEET_VIA_PITCH)
    return _rect(cell, "met3", min(inner[0], reach), inner[1], max(inner[2], reach), inner[3])


def _gate_exit(cell, part, fet, bar, trunk):
    """A met2 pad over a gate bar, run out sideways to a landing with via2 in the trunk's x range."""
    bar = part.box(bar)
    straps = [part.box(strap) for strap in fet.straps.values()]
    left, right = min(strap[0] for strap in straps), max(strap[2] for strap in straps)
    middle = (bar[1] + bar[3]) / 2
    pad = (left, snap(middle - GATE_TAP_HEIGHT / 2), right, snap(middle + GATE_TAP_HEIGHT / 2))
    _vias(cell, "via", pad, VIA1, VIA1_ENCLOSURE, VIA_PITCH)
    _rect(cell, "met2", min(pad[0], trunk[0]), pad[1], max(pad[2], trunk[1]), pad[3])

    # widen the run into a landing
    landing = (trunk[0], snap(middle - LANDING / 2), trunk[1], snap(middle + LANDING / 2))
    for layer in ("met2", "met3"):
        _rect(cell, layer, *landing)
    _vias(cell, "via2", landing, VIA2, VIA2_ENCLOSURE, SHEET_VIA_PITCH)
    return landing


def _ring_tie(cell, part, fet, net):
    """Run a strap in met2 over the left side of the body ring and tie the ring to it."""
    strap, ring = part.box(fet.straps[net]), part.box(fet.ring)
    _rect(cell, "met2", ring[0], strap[1], strap[0], strap[3])
    _vias(cell, "via", (ring[0], strap[1], snap(ring[0] + RING_WIDTH), strap[3]), VIA1, VIA1_ENCLOSURE, VIA_PITCH)


def _trunk(cell, x_range, bottom, top, joins):
    """A vertical met4 trunk with via3 wherever a met3 shape of its net meets it."""
    trunk = _rect(cell, "met4", x_range[0], bottom, x_range[1], top)
    for metal3 in joins:
        _vias(cell, "via3", _overlap(metal3, trunk), VIA3, VIA3_ENCLOSURE, SHEET_VIA_PITCH)
    return trunk


def cascode_well(variant, stage):
    """Area and perimeter of the switch n-well of the m3 or m4 cell, placed as draw_switched_cascode places it."""
    devices = _devices(variant, stage)
    return switch_well([devices[label][2:4] for label in SWITCH_ORDER])


def draw_switched_cascode(name, variant, stage):
    """Draw the m3 or m4 switched cascode of the sizing table, with its five ports labelled on metal."""
    check_name(name)
    devices = _devices(variant, stage)
    holds, coupling = _capacitors(variant, stage)
    cell = gdstk.Cell(name)

    # draw the cascode in its tub and the two switches
    # The tub primitive keeps no strap or gate bar positions, so the same transistor is drawn
    # again on its own to give them.
    _, _, width, fingers, *_ = devices["XM"]
    cascode = Part(_draw("XM", draw_iso, f"{name}_xm", width, fingers).cell)
    cascode_fet = _draw("XM", draw_fet, f"{name}_xm", NFET, width, fingers)
    switches = {}
    for label in ("XSA", "XSB"):
        _, device, width, fingers, *nets = devices[label]
        switches[label] = _draw(label, draw_fet, f"{name}_{label.lower()}", device, width, fingers, tuple(nets))
    switch_a, switch_b = switches["XSA"], switches["XSB"]

    # stack switch B, switch A and the tub upwards
    part_b, part_a = _stack_switches([switches[label] for label in SWITCH_ORDER])
    wells = [part_a.box(switch_a.bbox), part_b.box(switch_b.bbox)]
    hole, dnwell, nwell = tub_boxes(cascode_fet.ring)
    lift = _span(wells)[3] + DNWELL_TO_NWELL - dnwell[1]
    cascode.dy = snap(math.ceil(lift / tech.GRID - 1e-9) * tech.GRID)
    for part in (cascode, part_a, part_b):
        part.copy_into(cell)

    # cover the switches with one n-well and everything with one marker
    switch_well_box = _rect(cell, "nwell", *_span(wells))
    extents = [cascode.box(_grow(nwell, TUB_HVI_MARGIN))] + [_grow(well, FET_HVI_MARGIN) for well in wells]
    marker = _rect(cell, "hvi", *_span(extents))

    # place the MIM row and the left trunks
    units = {}
    if holds:
        units["hold"] = draw_decap(f"{name}_hold", holds[0], len(holds), 1)
    if coupling:
        units["coupling"] = draw_decap(f"{name}_coupling", coupling[0], 1, 1)
    gate_trunk = (snap(marker[0] - TRUNK_CLEARANCE - TRUNK_WIDTH), snap(marker[0] - TRUNK_CLEARANCE))
    ref_trunk = (snap(gate_trunk[0] - TRUNK_SPACING - TRUNK_WIDTH), snap(gate_trunk[0] - TRUNK_SPACING))
    parts = {}
    if units:
        base = snap(marker[1] - MIM_GAP - max(unit.bbox[3] for unit in units.values()))
        start = gate_trunk[0] if holds else snap(gate_trunk[1] + COUPLING_GAP)
        for key, unit in units.items():
            parts[key] = Part(unit.cell, dx=start, dy=base)
            parts[key].copy_into(cell)
            start = snap(start + unit.top_strap[2] + COUPLING_GAP)

    # place the D trunk
    d_left = marker[2] + TRUNK_CLEARANCE
    if "coupling" in parts:
        d_left = max(d_left, parts["coupling"].box(units["coupling"].top_strap)[0])
    drain_trunk = (snap(d_left), snap(d_left + DRAIN_TRUNK_WIDTH))

    # wire the cascode
    g_landing = _gate_exit(cell, cascode, cascode_fet, cascode_fet.gate_bars[1], gate_trunk)
    s_sheet = _sheet(cell, cascode, cascode_fet, "S", ref_trunk[0])
    d_top = _sheet(cell, cascode, cascode_fet, "D", drain_trunk[1])

    # wire switch A
    d_landing = _gate_exit(cell, part_a, switch_a, switch_a.gate_bars[1], drain_trunk)
    _ring_tie(cell, part_a, switch_a, "G")
    a_g_sheet = _sheet(cell, part_a, switch_a, "G", gate_trunk[0])
    a_ref_sheet = _sheet(cell, part_a, switch_a, "REF", ref_trunk[0])

    # wire switch B
    ref_landing = _gate_exit(cell, part_b, switch_b, switch_b.gate_bars[1], ref_trunk)
    _ring_tie(cell, part_b, switch_b, "G")
    b_g_sheet = _sheet(cell, part_b, switch_b, "G", gate_trunk[0])
    d_bottom = _sheet(cell, part_b, switch_b, "D", drain_trunk[1])

    # run the D trunk
    _rect(cell, "met3", drain_trunk[0], d_bottom[1], drain_trunk[1], d_top[3])
    d_trunk_bottom = d_bottom[1]
    if "coupling" in parts:
        # bridge the coupling top plate
        strap = parts["coupling"].box(units["coupling"].top_strap)
        _rect(cell, "met4", min(strap[0], drain_trunk[0]), strap[1], max(strap[2], drain_trunk[1]), strap[3])
        d_trunk_bottom = strap[1]
    _trunk(cell, drain_trunk, d_trunk_bottom, d_top[3], [(drain_trunk[0], d_bottom[1], drain_trunk[1], d_top[3])])

    # run the REF trunk
    ref_joins = [a_ref_sheet, ref_landing]
    ref_bottom = ref_landing[1]
    if "hold" in parts:
        strap = parts["hold"].box(units["hold"].bottom_strap)
        ref_joins.append(_rect(cell, "met3", ref_trunk[0], strap[1], strap[0], strap[3]))
        ref_bottom = strap[1]
    _trunk(cell, ref_trunk, ref_bottom, a_ref_sheet[3], ref_joins)

    # run the G trunk
    # The coupling unit's bottom plate is G, so a met3 bus under the hold units joins it to the trunk.
    g_joins = [g_landing, a_g_sheet, b_g_sheet]
    g_bottom = b_g_sheet[1]
    if "hold" in parts:
        g_bottom = parts["hold"].dy
    if "coupling" in parts:
        strap = parts["coupling"].box(units["coupling"].bottom_strap)
        bus_top = snap(min(part.box(units[key].bbox)[1] for key, part in parts.items()) - BUS_GAP)
        bus = _rect(cell, "met3", gate_trunk[0], bus_top - BUS_WIDTH, strap[2], bus_top)
        _rect(cell, "met3", strap[0], bus_top, strap[2], strap[1])
        g_joins.append(bus)
        g_bottom = bus[1]
    _trunk(cell, gate_trunk, g_bottom, g_landing[3], g_joins)

    # label the ports
    tap_inner = _grow(hole, (NWELL_RING_WIDTH - TAP_WIDTH) / 2)
    well_side = (tap_inner[0] - TAP_WIDTH, tap_inner[1], tap_inner[0], tap_inner[3])
    ports = {
        "D": ("met2_label", d_landing),
        "G": ("met2_label", g_landing),
        "S": ("met3_label", (ref_trunk[0], s_sheet[1], ref_trunk[1], s_sheet[3])),
        "REF": ("met2_label", ref_landing),
        "DNW": ("met1_label", cascode.box(well_side)),
    }
    for port, (layer, box) in ports.items():
        _label(cell, layer, port, box)
    (x0, y0), (x1, y1) = cell.bounding_box()
    return SwitchedCascode(cell, variant, ports, (snap(x0), snap(y0), snap(x1), snap(y1)), len(holds), len(coupling),
                           _well_figures(switch_well_box))
