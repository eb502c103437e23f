"""Poly resistor schematic"""

from garst.netlist.spice import SizingError, entry_field
from garst.primitives.resistor import MODEL, check_size


def resistor_size(entry):
    """Name, width and length of a resistor entry, or SizingError."""
    label = f"cell {entry.get('name')}"
    name = entry_field(entry, "name", str, label)
    width = entry_field(entry, "width_um", float, label)
    length = entry_field(entry, "length_um", float, label)
    try:
        check_size(width, length)
    except ValueError as error:
        raise SizingError(f"{label}: {error}") from None
    return name, width, length


def resistor_subckt(name, width_um, length_um, ports=("A", "B")):
    """Schematic of one drawn body as one kit instance, sized as drawn."""
    check_size(width_um, length_um)
    lines = [f".subckt {name} {' '.join(ports)}",
             f"XR0 {' '.join(ports)} {MODEL} W={width_um:g} L={length_um:g}",
             f".ends {name}"]
    return "\n".join(lines) + "\n"
