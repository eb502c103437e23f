"""Bias mirror"""

import math
import re

import gdstk

from garst import tech
from garst.primitives.fet import HVI_MARGIN, RING_WIDTH, VIA_PITCH, _box, _label, _row, _squares, box_figures, draw_fet
from garst.tech import RULES, snap

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
SWITCH_FINGER = 5.0

# HV p+ tap to n-well spacing in um
WELL_SPACING = RULES["diff/tap.20"]

# via between met1 and met2, with the larger enclosure taken on every side
VIA = RULES["via.1a"]
VIA_ENCLOSURE = max(RULES["via.5a"], RULES["m2.5"])     # via.5a and m2.5
GATE_TAP_HEIGHT = snap(VIA + 2 * VIA_ENCLOSURE)

# devices from left to right and the nets (d, g, s, b) that the wiring below assumes
ORDER = ("SW", "REF", "PD", "INN", "INP")
NETS = {
    "SW": ("IBIAS", "BIAS_EN", "BIAS", "VSS"),
    "REF": ("BIAS", "BIAS", "VSS", "VSS"),
    "PD": ("BIAS", "ENB", "VSS", "VSS"),
    "INN": ("ENB", "BIAS_EN", "VSS", "VSS"),
    "INP": ("ENB", "BIAS_EN", "VDDNOM", "VDDNOM"),
}

# The switch is drawn upside down, so that its source strap lies in the upper band with
# the drains of REF and PD and BIAS runs straight across the three.
FLIPPED = {"SW"}

CELL_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
SKIPPED_LAYERS = {tech.LAYERS[layer] for layer in ("hvi", "li_pin", "met1_pin", "met2_pin")}


def mirror_devices(stage):
    """Each device of the mirror as (name, device, finger width, fingers, d, g, s, b), from the sizing table."""
    try:
        mirror = stage["mirror"]
        widths = mirror["enable_widths_um"]
        reference = (float(mirror["finger_width_um"]), mirror["reference_fingers"], float(mirror["reference_width_um"]))
        sizes = {key: float(widths[key]) for key in ("switch", "pulldown", "inverter_n", "inverter_p")}
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"sizing table has no usable [mirror] section ({error})") from None
    for key, value in list(sizes.items()) + [("reference finger", reference[0])]:
        if not math.isfinite(value) or value < tech.FINGER_WIDTH_MIN:
            raise ValueError(f"mirror {key} width {value} um is under the kit's minimum")
    if isinstance(reference[1], bool) or not isinstance(reference[1], int) or reference[1] < 1:
        raise ValueError(f"mirror reference_fingers must be a whole number of at least 1, got {reference[1]!r}")
    if abs(reference[0] * reference[1] - reference[2]) > 1e-6:
        raise ValueError(f"mirror reference_width_um {reference[2]} is not {reference[1]} fingers of {reference[0]} um")

    def split(width):
        fingers = max(1, math.ceil(width / SWITCH_FINGER - 1e-9))
        return tech.snap(width / fingers), fingers

    return [
        ("SW", NFET, *split(sizes["switch"]), "IBIAS", "BIAS_EN", "BIAS", "VSS"),
        ("REF", NFET, reference[0], reference[1], "BIAS", "BIAS", "VSS", "VSS"),
        ("PD", NFET, *split(sizes["pulldown"]), "BIAS", "ENB", "VSS", "VSS"),
        ("INN", NFET, *split(sizes["inverter_n"]), "ENB", "BIAS_EN", "VSS", "VSS"),
        ("INP", PFET, *split(sizes["inverter_p"]), "ENB", "BIAS_EN", "VDDNOM", "VDDNOM"),
    ]


class Part:
    """A transistor placed in the mirror with its diffusion centred on y = 0."""

    def __init__(self, fet, flipped):
        self.fet = fet
        self.flipped = flipped
        width = fet.finger_width
        below = math.floor(width / 2 / tech.GRID + 1e-9) * tech.GRID
        self.shift = snap(width - below) if flipped else snap(-below)
        self.dx = 0.0

    def box(self, box):
        x0, y0, x1, y1 = box
        if self.flipped:
            y0, y1 = self.shift - y1, self.shift - y0
        else:
            y0, y1 = y0 + self.shift, y1 + self.shift
        return (snap(x0 + self.dx), snap(y0), snap(x1 + self.dx), snap(y1))

    @property
    def ring(self):
        return self.box(self.fet.ring)

    @property
    def extent(self):
        return self.box(self.fet.bbox)

    @property
    def polarity(self):
        return tech.device_polarity(self.fet.device)

    def strap(self, net):
        return self.box(self.fet.straps[net])

    def bars(self):
        """The met1 gate bars, lower then upper."""
        return sorted((self.box(bar) for bar in self.fet.gate_bars), key=lambda bar: bar[1])

    def copy_into(self, cell):
        for polygon in self.fet.cell.polygons:
            if (polygon.layer, polygon.datatype) in SKIPPED_LAYERS:
                continue
            shape = polygon.copy()
            if self.flipped:
                shape.mirror((1, 0))
            shape.translate(self.dx, self.shift)
            cell.add(shape)


def _vias(cell, box):
    """Fill a met2 box with vias inside their enclosure and return how many were placed."""
    x0, y0, x1, y1 = box
    xs = _row(x0 + VIA_ENCLOSURE, x1 - VIA_ENCLOSURE, VIA, VIA_PITCH)
    ys = _row(y0 + VIA_ENCLOSURE, y1 - VIA_ENCLOSURE, VIA, VIA_PITCH)
    _squares(cell, "via", VIA, xs, ys)
    return len(xs) * len(ys)


def _gate_tap(cell, part, bar):
    """A met2 pad over a gate bar, as wide as the device's straps, with vias down to the bar."""
    straps = [part.strap(net) for net in part.fet.straps]
    left, right = min(strap[0] for strap in straps), max(strap[2] for strap in straps)
    middle = (bar[1] + bar[3]) / 2
    pad = _box(cell, "met2", left, middle - GATE_TAP_HEIGHT / 2, right, middle + GATE_TAP_HEIGHT / 2)
    _vias(cell, pad)
    return pad


def _ring_sides(part):
    """The left and right sides of a part's body ring."""
    x0, y0, x1, y1 = part.ring
    return [(x0, y0, snap(x0 + RING_WIDTH), y1), (snap(x1 - RING_WIDTH), y0, x1, y1)]


def _bridge(cell, left, right, net, tied=False):
    """Join a strap of one part to the same net's strap of the part on its right, in met2."""
    a, b = left.strap(net), right.strap(net)
    bottom, top = max(a[1], b[1]), min(a[3], b[3])
    if top - bottom < GATE_TAP_HEIGHT - 1e-9:
        raise ValueError(f"the {net} straps of two neighbouring devices overlap by only {top - bottom:.3f} um")
    bridge = _box(cell, "met2", a[2], bottom, b[0], top)

    # tie the body rings under the bridge to it
    if tied:
        sides = {_ring_sides(left)[1], _ring_sides(right)[0]}
        for x0, _, x1, _ in sorted(sides):
            if not _vias(cell, (x0, bottom, x1, top)):
                raise ValueError(f"no via fits where the {net} bridge crosses a body ring")
    return bridge


def check_name(name):
    """Refuse a cell name that is not a single word."""
    if not isinstance(name, str) or not CELL_NAME.match(name):
        raise ValueError(f"cell name must be a word of letters, digits and underscores, got {name!r}")
    return name


def place(devices, name):
    """Draw each transistor and place it to the right of the one before."""
    parts = []
    for label in ORDER:
        _, device, width, fingers, *nets = devices[label]
        try:
            fet = draw_fet(f"{name}_{label.lower()}", device, width, fingers, ports=tuple(nets))
        except ValueError as error:
            raise ValueError(f"mirror device {label}: {error}") from None
        part = Part(fet, label in FLIPPED)
        if parts:
            previous = parts[-1]
            if part.polarity != previous.polarity:
                # keep the n-well at the HV spacing from the nfet ring
                part.dx = snap(previous.extent[2] + WELL_SPACING - part.extent[0])
            elif previous.ring[1::2] == part.ring[1::2]:
                # share one ring side between rings of equal height
                part.dx = snap(previous.ring[2] - RING_WIDTH - part.ring[0])
            else:
                part.dx = snap(previous.ring[2] - part.ring[0])
        parts.append(part)
    return parts


def mirror_wells(stage, name="bias_mirror"):
    """(device, body net, figures) of the n-well of every pfet, placed as draw_bias_mirror places it."""
    devices = {entry[0]: entry for entry in mirror_devices(stage)}
    parts = place(devices, check_name(name))
    return [(label, devices[label][-1], box_figures(part.extent)) for label, part in zip(ORDER, parts) if part.polarity == "p"]


def draw_bias_mirror(name, stage):
    """Draw the bias mirror of the sizing table's [mirror] section, with its five ports labelled on metal."""
    check_name(name)
    devices = {entry[0]: entry for entry in mirror_devices(stage)}
    for label, nets in NETS.items():
        found = devices.get(label)
        if found is None or tuple(found[4:]) != nets:
            shown = "missing" if found is None else " ".join(found[4:])
            raise ValueError(f"mirror device {label} is {shown}; the layout wires it as {' '.join(nets)}")

    # place the devices and copy their shapes
    cell = gdstk.Cell(name)
    parts = place(devices, name)
    for part in parts:
        part.copy_into(cell)
    switch, reference, pulldown, inverter_n, inverter_p = parts

    # join the strap bands across the rings
    _bridge(cell, switch, reference, "BIAS")
    _bridge(cell, reference, pulldown, "BIAS")
    _bridge(cell, reference, pulldown, "VSS", tied=True)
    _bridge(cell, pulldown, inverter_n, "VSS", tied=True)
    _bridge(cell, inverter_n, inverter_p, "ENB")

    # tie the reference gate to its drain
    pad = _gate_tap(cell, reference, reference.bars()[1])
    drain = reference.strap("BIAS")
    _box(cell, "met2", pad[0], drain[3], pad[2], pad[1])

    # run the pull-down gate over the inverter to its drain
    pad = _gate_tap(cell, pulldown, pulldown.bars()[1])
    drain = inverter_n.strap("ENB")
    _box(cell, "met2", pad[2], pad[1], drain[2], pad[3])
    _box(cell, "met2", drain[0], min(drain[3], pad[1]), drain[2], max(drain[1], pad[3]))

    # gather the enable gates on a bus over the lowest ring side
    left = switch.ring[0]
    bus_bottom = min(part.ring[1] for part in parts)
    pads = [_gate_tap(cell, part, part.bars()[0]) for part in (switch, inverter_n, inverter_p)]
    for pad in pads:
        _box(cell, "met2", pad[0], bus_bottom, pad[2], pad[3])
    bus = _box(cell, "met2", left, bus_bottom, pads[-1][2], bus_bottom + RING_WIDTH)

    # bring IBIAS and BIAS out over the left ring side
    pins = {"BIAS_EN": (left, bus[1], snap(left + RING_WIDTH), bus[3])}
    for net in ("IBIAS", "BIAS"):
        strap = switch.strap(net)
        _box(cell, "met2", left, strap[1], strap[0], strap[3])
        pins[net] = (left, strap[1], snap(left + RING_WIDTH), strap[3])

    # bring VDDNOM out over the pfet's ring and tie the ring to it
    strap = inverter_p.strap("VDDNOM")
    right = inverter_p.ring[2]
    _box(cell, "met2", strap[2], strap[1], right, strap[3])
    side = _ring_sides(inverter_p)[1]
    if not _vias(cell, (side[0], strap[1], side[2], strap[3])):
        raise ValueError("no via fits where VDDNOM crosses the pfet's body ring")
    pins["VDDNOM"] = (side[0], strap[1], right, strap[3])

    # label the ports
    for net in ("IBIAS", "BIAS", "BIAS_EN", "VDDNOM"):
        _label(cell, "met2_label", net, pins[net])
    ring = switch.ring
    _label(cell, "met1_label", "VSS", (ring[0], snap(ring[3] - RING_WIDTH), ring[2], ring[3]))

    # cover every device with one thick-oxide marker
    xs = [x for part in parts for x in part.extent[0::2]]
    ys = [y for part in parts for y in part.extent[1::2]]
    _box(cell, "hvi", min(xs) - HVI_MARGIN, min(ys) - HVI_MARGIN, max(xs) + HVI_MARGIN, max(ys) + HVI_MARGIN)
    return cell
