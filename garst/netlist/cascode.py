"""Switched-cascode cell schematic"""

from garst.netlist.spice import finger_lines, tub_notes
from garst.primitives.cascode import cascode_capacitors, cascode_devices, cascode_well
from garst.primitives.iso import iso_tub
from garst.tech import MIM, PFET

PORTS = ("D", "G", "S", "REF", "DNW")

def well_notes(variant, stage, devices):
    """The n-well to substrate junction of the one n-well drawn over both switches, on the net of their bodies."""
    switches = [(label, body) for label, device, *_, body in devices if device == PFET]
    well = cascode_well(variant, stage)
    return [f"* well ps2nw anode=VSS cathode={switches[0][1]} area={well['area_um2']:.6g} "
            f"perim={well['perimeter_um']:.6g} device={','.join(label for label, _ in switches)}"]


def cascode_subckt(name, variant, stage):
    """SPICE subcircuit of a switched-cascode cell, one instance per finger, with its tub junctions as comments."""
    devices = cascode_devices(variant, stage)
    tub = iso_tub(devices[0][2], devices[0][3])
    lines = [f".subckt {name} {' '.join(PORTS)}",
             *tub_notes(tub)]
    lines += well_notes(variant, stage, devices)
    for label, device, width, fingers, *nodes in devices:
        lines += finger_lines(label, nodes, device, width, fingers)
    lines += [f"{label} {top} {bottom} {MIM} W={side:g} L={side:g}" for label, top, bottom, side in cascode_capacitors(variant, stage)]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
