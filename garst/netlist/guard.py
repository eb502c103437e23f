"""Guard ring schematic"""

from garst import tech
from garst.netlist.spice import SizingError, check_fet_entry, fet_subckt, well_note
from garst.primitives.guard import TAP_GAPS, fet_ports, guard_wells


def guard_subckt(entry):
    """SPICE subcircuit of a guarded transistor cell; a ring on its own net is a port with no device."""
    if not isinstance(entry, dict):
        raise SizingError(f"sizing entry must be a table, got {entry!r}")
    kind = entry.get("ring")
    if not isinstance(kind, str) or kind not in TAP_GAPS:
        raise SizingError(f"cell {entry.get('name')!r}: unknown ring kind {kind!r}; the guard ring draws 'p' or 'n'")
    if kind == "n" and tech.DEVICES.get(entry.get("device")) == "p":
        raise SizingError(f"cell {entry.get('name')!r}: an n ring cannot guard {entry['device']}; use ring 'p'")
    _, device, width, fingers = check_fet_entry(entry)
    polarity = tech.DEVICES[device]
    ports = fet_ports(kind, polarity)
    substrate = "B" if polarity == "n" else ports[4]
    lines = fet_subckt(entry, substrate=substrate).splitlines()
    if len(ports) > 4:
        lines[0] += f" {ports[4]}"

    # note the ring's own n-well, whose hole holds the substrate under the transistor
    if kind == "n":
        try:
            ring = guard_wells(device, width, fingers, kind)["ring"]
        except ValueError as error:
            raise SizingError(f"cell {entry['name']}: {error}") from None
        lines.insert(1, well_note(substrate, ports[4], ring))
    return "\n".join(lines) + "\n"
