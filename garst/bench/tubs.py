"""Tub and well junctions of the benches"""

import re
from dataclasses import dataclass
from pathlib import Path

from garst.sizing.kit import tub_model_lines

NOTE = re.compile(r"^\*\s+(tub|well)\s+(pw2dn|ps2dn|ps2nw)\s+anode=(\S+)\s+cathode=(\S+)\s+area=(\S+)\s+perim=(\S+)(?:\s+device=(\S+))?\s*$")
SUBSTRATE = "sub_tub"
MODELS = ("pw2dn", "ps2dn", "ps2nw")


class BenchError(RuntimeError):
    """A bench that cannot be set up or whose run cannot be judged."""


@dataclass
class Junction:
    subcircuit: str
    model: str
    anode: str
    cathode: str
    area: float
    perimeter: float


def read_junctions(schematic):
    """Tub and well notes of every subcircuit of a schematic written by the netlist writer."""
    path = Path(schematic)
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"schematic {path} cannot be read ({error.strerror or error})") from None
    found, current = {}, None
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            current = words[1].lower()
            found.setdefault(current, [])
        elif words and words[0].lower() == ".ends":
            current = None
        elif line.startswith("* tub") or line.startswith("* well"):
            match = NOTE.match(line.strip())
            if not match or current is None:
                raise BenchError(f"{path} line {number}: cannot read the junction note {line.strip()!r}")
            _, model, anode, cathode, area, perimeter, _ = match.groups()
            try:
                area, perimeter = float(area), float(perimeter)
            except ValueError:
                raise BenchError(f"{path} line {number}: area or perimeter is not a number") from None
            if area <= 0 or perimeter <= 0:
                raise BenchError(f"{path} line {number}: area and perimeter must be positive")
            found[current].append(Junction(current, model, anode, cathode, area, perimeter))
    return found


def annotate(netlist_text, junctions, ground_ports=("VSS",)):
    """The netlist with a kit diode for every junction note, inside its own subcircuit.

    Every subcircuit with a DNW port must carry both tub junctions, because the extracted and LVS
    netlists hold none of them and a bench without them misstates the stack's swing share.
    """
    lines, current, ports, added, count = [], None, [], [], 0
    for line in netlist_text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            current, ports = words[1].lower(), [word.upper() for word in words[2:] if "=" not in word]
            notes = junctions.get(current, [])
            if "DNW" in ports and {note.model for note in notes} < {"pw2dn", "ps2dn"}:
                raise BenchError(f"subcircuit {words[1]} has a deep n-well but no pw2dn and ps2dn junctions")
        if keyword == ".ends" and current is not None:
            for note in junctions.get(current, []):
                count += 1
                anode = SUBSTRATE if note.anode.upper() in ground_ports and note.anode.upper() not in ports else note.anode
                cathode = note.cathode
                for node in (anode, cathode):
                    if node != SUBSTRATE and node.upper() not in ports and not _internal(netlist_text, current, node):
                        raise BenchError(f"junction {note.model} of {current} names node {node}, which the subcircuit lacks")
                name = f"D{note.model}_{count}"
                lines.append(f"{name} {anode} {cathode} sky130_fd_pr__model__parasitic__diode_{note.model} "
                             f"area={note.area:.6g} pj={note.perimeter:.6g}")
                added.append((current, name, note))
            current = None
        lines.append(line)
    missing = sorted(set(junctions) - {entry[0] for entry in added} - {name for name, notes in junctions.items() if not notes})
    if missing:
        raise BenchError(f"junction notes for {', '.join(missing)}, which the netlist under test does not define")
    return "\n".join(lines) + "\n", added


def _internal(text, subcircuit, node):
    """Whether a node appears on an element line of the subcircuit."""
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subcircuit
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and node.lower() in (word.lower() for word in words[1:]):
            return True
    return False


def model_lines(process):
    """The tub and well diode models with the corner's multipliers, from the kit's ngspice folder."""
    return tub_model_lines(process, MODELS)
