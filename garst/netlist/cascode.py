"""Switched-cascode cell schematic"""

from garst.netlist.spice import SizingError, finger_lines
from garst.netlist.stage import BIAS_DECOUPLING_UNIT, COUPLING_UNIT, MIM, NFET, PFET, fingers_of

PORTS = ("D", "G", "S", "REF", "DNW")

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


def well_notes(devices):
    """The n-well to substrate junction of each switch, from the drawn well of its transistor."""
    from garst.primitives.fet import draw_fet

    notes = []
    for label, device, width, fingers, drain, gate, source, body in devices:
        if device != PFET:
            continue
        x0, y0, x1, y1 = draw_fet("well", PFET, width, fingers).bbox
        notes.append(f"* well ps2nw anode=VSS cathode={body} area={(x1 - x0) * (y1 - y0):.6g} "
                     f"perim={2 * (x1 - x0 + y1 - y0):.6g} device={label}")
    return notes


def cascode_subckt(name, variant, stage):
    """SPICE subcircuit of a switched-cascode cell, one instance per finger, with its tub junctions as comments."""
    from garst.primitives.iso import iso_tub

    devices = cascode_devices(variant, stage)
    tub = iso_tub(devices[0][2], devices[0][3])
    lines = [f".subckt {name} {' '.join(PORTS)}",
             f"* tub pw2dn anode=S cathode=DNW area={tub['pw2dn_area_um2']:.6g} perim={tub['pw2dn_perimeter_um']:.6g}",
             f"* tub ps2dn anode=VSS cathode=DNW area={tub['ps2dn_area_um2']:.6g} perim={tub['ps2dn_perimeter_um']:.6g}"]
    lines += well_notes(devices)
    for label, device, width, fingers, *nodes in devices:
        lines += finger_lines(label, nodes, device, width, fingers)
    lines += [f"{label} {top} {bottom} {MIM} W={side:g} L={side:g}" for label, top, bottom, side in cascode_capacitors(variant, stage)]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
