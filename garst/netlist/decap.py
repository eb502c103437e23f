"""Decoupling array schematic"""

from garst.netlist.spice import SizingError, entry_field
from garst.primitives.decap import MODEL, check_count, check_unit, decap_units


def _number(value):
    return f"{round(value, 4):g}"


def decap_size(entry, stage):
    """Name, unit side, columns and rows of a decoupling array sized from the table's [decoupling] entry."""
    label = f"cell {entry.get('name')}"
    name = entry_field(entry, "name", str, label)
    key = entry_field(entry, "decoupling", str, label)
    unit = entry_field(entry, "unit_um", float, label)
    try:
        farad = float(stage["decoupling"][key])
    except (KeyError, TypeError, ValueError):
        raise SizingError(f"{label}: sizing table has no number [decoupling] {key}") from None
    size = decap_units(farad, unit)
    return name, unit, size.columns, size.rows


def decap_subckt(name, unit_um, columns, rows):
    """Schematic of the array, one instance per unit with the top plate first."""
    check_unit(unit_um)
    check_count("columns", columns)
    check_count("rows", rows)
    side = _number(unit_um)
    lines = [f"* {name} schematic", "", f".subckt {name} TOP BOT"]
    lines += [f"XC{index} TOP BOT {MODEL} W={side} L={side}" for index in range(columns * rows)]
    lines += [f".ends {name}", ""]
    return "\n".join(lines)
