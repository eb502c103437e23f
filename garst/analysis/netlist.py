"""Kit devices of a schematic"""

import re
from collections import OrderedDict
from dataclasses import dataclass, field
from pathlib import Path

from garst.analysis import AnalysisError
from garst.checks.schematic import Schematic, read_spice

KIT_PREFIX = "sky130_fd_pr__"
MOSFET = re.compile(r"^sky130_fd_pr__(?:special_|esd_|rf_)?([np])fet_")
CAPACITORS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")
RESISTOR_PREFIX = "sky130_fd_pr__res_"
GROUND = ("0", "gnd")
NESTING_LIMIT = 32
KINDS = ("nfet", "pfet", "cap", "res", "diode")


@dataclass
class Device:
    path: str
    model: str
    kind: str
    terminals: OrderedDict
    copies: int = 1
    fingers: int = 1
    where: str = field(default="", compare=False)


def _schematic(paths):
    """One schematic holding the subcircuits of every file."""
    if isinstance(paths, (str, Path)):
        paths = [paths]
    paths = list(paths)
    if not paths:
        raise AnalysisError("no netlist given")
    merged = Schematic(", ".join(str(path) for path in paths))
    for path in paths:
        schematic = read_spice(path)
        for key, subcircuit in schematic.subcircuits.items():
            if key in merged.subcircuits:
                raise subcircuit.error(f".subckt {subcircuit.name} is also defined in "
                                       f"{merged.subcircuits[key].source}")
            merged.subcircuits[key] = subcircuit
        merged.directives += schematic.directives
        merged.elements += schematic.elements
    return merged


def _globals(schematic):
    names = set()
    for card in schematic.directives:
        if card.name.lower() == ".global":
            names.update(word.lower() for word in card.words)
    return names


def _port_nodes(subcircuit, ports):
    if ports is None:
        return [port.lower() for port in subcircuit.ports]
    if isinstance(ports, str):
        ports = ports.split()
    ports = ["0" if str(port).lower() in GROUND else str(port).lower() for port in ports]
    if len(ports) != len(subcircuit.ports):
        raise AnalysisError(f"{len(ports)} bench nodes given for the {len(subcircuit.ports)} ports of "
                            f".subckt {subcircuit.name} ({' '.join(subcircuit.ports)})")
    return ports


class _Walk:
    """Flattening state shared by every level of the hierarchy."""

    def __init__(self, schematic, global_nodes=()):
        self.schematic = schematic
        self.globals = _globals(schematic) | {node.lower() for node in global_nodes}
        self.devices = []
        self.bare = {"r": 0, "c": 0, "l": 0}
        self.others = 0

    def node(self, name, mapping, prefix):
        key = name.lower()
        if key in mapping:
            return mapping[key]
        if key in GROUND:
            return "0"
        if key in self.globals:
            return key
        return prefix + key

    def visit(self, name, mapping, prefix, copies, stack):
        if len(stack) > NESTING_LIMIT:
            raise self.schematic.error(f"subcircuit {name} nests deeper than {NESTING_LIMIT} levels")
        subcircuit = self.schematic.subcircuit(name)
        key = subcircuit.name.lower()
        if key in stack:
            raise subcircuit.error(f".subckt {subcircuit.name} calls itself through {' > '.join(stack)}")
        stack = stack + [key]

        # subcircuit calls and kit instances
        for instance in subcircuit.instances:
            path = prefix + instance.name.lower()
            connected = [self.node(node, mapping, prefix) for node in instance.nodes]
            model = instance.model.lower()
            if model.startswith(KIT_PREFIX):
                self.devices.append(_kit_instance(instance, path, model, connected, copies))
            elif model in self.schematic.subcircuits:
                called = self.schematic.subcircuits[model]
                if len(connected) != len(called.ports):
                    raise instance.error(f"instance {instance.name} gives {len(connected)} nodes to "
                                         f"{instance.model}, which has {len(called.ports)} ports")
                inner = dict(zip((port.lower() for port in called.ports), connected))
                self.visit(model, inner, path + ".", copies * instance.count("m"), stack)
            else:
                raise instance.error(f"instance {instance.name} calls {instance.model}, "
                                     f"which is neither a kit device nor a subcircuit of the netlist")

        # tub and well junctions
        for element in subcircuit.diodes:
            diode = element.diode()
            if not diode.model.lower().startswith(KIT_PREFIX):
                self.others += 1
                continue
            terminals = OrderedDict(anode=self.node(diode.anode, mapping, prefix),
                                    cathode=self.node(diode.cathode, mapping, prefix))
            self.devices.append(Device(prefix + element.name.lower(), diode.model.lower(), "diode", terminals,
                                       copies * diode.copies, 1, f"{element.source} line {element.line}"))

        # extraction parasitics and sources, counted only
        for element in subcircuit.bare:
            self.bare[element.name[0].lower()] += 1
        self.others += len(subcircuit.others)


def _kit_instance(instance, path, model, nodes, copies):
    where = f"{instance.source} line {instance.line}"
    mosfet = MOSFET.match(model)
    if mosfet:
        if len(nodes) != 4:
            raise instance.error(f"instance {instance.name} of {instance.model} has {len(nodes)} nodes, not 4 (d g s b)")
        terminals = OrderedDict(zip(("d", "g", "s", "b"), nodes))
        return Device(path, model, f"{mosfet.group(1)}fet", terminals, copies * instance.count("m"),
                      instance.count("nf"), where)
    if model in CAPACITORS:
        if len(nodes) != 2:
            raise instance.error(f"instance {instance.name} of {instance.model} has {len(nodes)} nodes, not 2")
        return Device(path, model, "cap", OrderedDict(zip(("a", "b"), nodes)), copies * instance.count("m"), 1, where)
    if model.startswith(RESISTOR_PREFIX):
        if len(nodes) not in (2, 3):
            raise instance.error(f"instance {instance.name} of {instance.model} has {len(nodes)} nodes, not 2 or 3")
        return Device(path, model, "res", OrderedDict(zip(("a", "b", "body"), nodes)),
                      copies * instance.count("m"), 1, where)
    raise instance.error(f"instance {instance.name} is a {instance.model}, which is not a kit nfet, pfet, "
                         f"MIM capacitor or poly resistor")


def _walk(path, top, instance, ports, global_nodes):
    schematic = _schematic(path)
    subcircuit = schematic.subcircuit(top)
    mapping = dict(zip((port.lower() for port in subcircuit.ports), _port_nodes(subcircuit, ports)))
    walk = _Walk(schematic, global_nodes)
    walk.visit(top, mapping, instance.lower() + ".", 1, [])
    return walk


def kit_devices(path, top, instance="xdut", ports=None, global_nodes=()):
    """Every kit device under .subckt top, flattened and named as ngspice names them.

    Nodes declared .global in the netlist or named in global_nodes (those of the bench deck) keep
    their own name at every level.
    """
    return _walk(path, top, instance, ports, global_nodes).devices


def netlist_size(path, top):
    """Kit devices by kind, bare R, C and L elements and MOSFET fingers under .subckt top."""
    walk = _walk(path, top, "xdut", None, ())
    size = {kind: 0 for kind in KINDS}
    fingers = 0
    for device in walk.devices:
        size[device.kind] += 1
        if device.kind in ("nfet", "pfet"):
            fingers += device.copies * device.fingers
    size.update({f"bare_{letter}": count for letter, count in walk.bare.items()})
    size["other_elements"] = walk.others
    size["mosfet_fingers"] = fingers
    return size


def nodes(devices):
    """Every node vector that the listed devices need, ground left out."""
    return sorted({node for device in devices for node in device.terminals.values()} - {"0"})

