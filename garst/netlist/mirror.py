"""Bias mirror schematic"""

from garst.netlist.spice import SizingError, finger_lines, well_note
from garst.primitives.mirror import mirror_devices, mirror_wells

PORTS = ("IBIAS", "BIAS_EN", "BIAS", "VDDNOM", "VSS")


def mirror_subckt(name, stage):
    """SPICE subcircuit of the bias mirror, one instance per finger."""
    try:
        devices = mirror_devices(stage)
        wells = mirror_wells(stage, name)
    except ValueError as error:
        raise SizingError(str(error)) from None
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    lines += [well_note("VSS", body, figures, f"X{label}") for label, body, figures in wells]
    for label, device, width, fingers, *nodes in devices:
        lines += finger_lines(f"X{label}", nodes, device, width, fingers)
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
