"""Matched pair schematic"""

from garst import tech
from garst.primitives.pair import NFET, PORTS, check_pair_sizes, pair_junctions


def pair_subckt(name, finger_width, fingers_per_device, ports=PORTS):
    """SPICE subcircuit of a matched pair, one instance per finger, the dummies on the body as drawn."""
    check_pair_sizes(finger_width, fingers_per_device, ports)
    drain_a, drain_b, gate_a, gate_b, source, body = ports
    terminals = {
        "A": ("XA", drain_a, gate_a),
        "B": ("XB", drain_b, gate_b),
        "dummy": ("XDUM", source, body),
    }
    counts = {"A": 0, "B": 0, "dummy": 0}
    lines = [f".subckt {name} {' '.join(ports)}"]
    for values in pair_junctions(finger_width, fingers_per_device):
        role = values["role"]
        prefix, drain, gate = terminals[role]
        lines.append(
            f"{prefix}{counts[role]} {drain} {gate} {source} {body} {NFET} L={tech.FET_GATE_LENGTH:g} W={finger_width:g} "
            f"ad={values['ad']:.6g} as={values['as']:.6g} pd={values['pd']:.6g} ps={values['ps']:.6g}"
        )
        counts[role] += 1
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
