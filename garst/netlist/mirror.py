"""Bias mirror schematic"""

import math

from garst.netlist.spice import SizingError, finger_lines
from garst import tech

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
PORTS = ("IBIAS", "BIAS_EN", "BIAS", "VDDNOM", "VSS")
SWITCH_FINGER = 5.0
INVERTER_N_MAX_FINGER = 5.0


def mirror_devices(stage):
    """Each device of the mirror as (name, device, finger width, fingers, d, g, s, b), from the sizing table."""
    try:
        mirror = stage["mirror"]
        widths = mirror["enable_widths_um"]
        reference = (float(mirror["finger_width_um"]), mirror["reference_fingers"], float(mirror["reference_width_um"]))
        sizes = {key: float(widths[key]) for key in ("switch", "pulldown", "inverter_n", "inverter_p")}
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"sizing table has no usable [mirror] section ({error})") from None
    for key, value in list(sizes.items()) + [("reference finger", reference[0])]:
        if not math.isfinite(value) or value < tech.FINGER_WIDTH_MIN:
            raise SizingError(f"mirror {key} width {value} um is under the kit's minimum")
    if isinstance(reference[1], bool) or not isinstance(reference[1], int) or reference[1] < 1:
        raise SizingError(f"mirror reference_fingers must be a whole number of at least 1, got {reference[1]!r}")
    if abs(reference[0] * reference[1] - reference[2]) > 1e-6:
        raise SizingError(f"mirror reference_width_um {reference[2]} is not {reference[1]} fingers of {reference[0]} um")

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


def mirror_subckt(name, stage):
    """SPICE subcircuit of the bias mirror, one instance per finger."""
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for label, device, width, fingers, *nodes in mirror_devices(stage):
        lines += finger_lines(f"X{label}", nodes, device, width, fingers)
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
