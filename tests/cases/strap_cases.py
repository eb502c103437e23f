"""Gate-strap cases

Generator of test inputs for the gate-strap check. Each function draws a cell
with the transistor or matched-pair primitive, edits it as its case needs, and
writes CELL.gds and CELL.spice into the folder that it is given. The files are
made afresh by every test run and are not committed.
"""

import math

import gdstk

from garst import tech
from garst.netlist import fet_subckt
from garst.netlist.pair import pair_subckt
from garst.primitives.fet import draw_fet
from garst.primitives.pair import NEAR_BAR, NEAR_LI, draw_matched_pair

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
LI_GAP = tech.RULES["li.3"]
PAIR_WIDTH = 5.0
PAIR_FINGERS = 4


def entry(name, device=NFET, width=10.0, fingers=4):
    return {"name": name, "primitive": "fet", "device": device, "finger_width_um": width, "fingers": fingers}


def schematic_text(cell_entry, ports=("D", "G", "S", "B")):
    return f"* {cell_entry['name']} schematic\n\n" + fet_subckt(cell_entry, ports=ports)


def write(folder, cell, schematic=None):
    """Write a cell as folder/NAME.gds and, if given, its schematic as folder/NAME.spice."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    gds = folder / f"{cell.name}.gds"
    library.write_gds(gds)
    spice = folder / f"{cell.name}.spice"
    if schematic is not None:
        spice.write_text(schematic)
    return gds, spice


def draw(cell_entry):
    return draw_fet(cell_entry["name"], cell_entry["device"], cell_entry["finger_width_um"], cell_entry["fingers"])


def _on(polygon, layer):
    return (polygon.layer, polygon.datatype) == tech.LAYERS[layer]


def _bbox(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (round(x0, 6), round(y0, 6), round(x1, 6), round(y1, 6))


def _contact(fet, finger, end):
    box = next(box for index, side, box in fet.gate_contacts if (index, side) == (finger, end))
    found = [polygon for polygon in fet.cell.polygons if _on(polygon, "licon") and _bbox(polygon) == box]
    assert len(found) == 1, f"poly contact of finger {finger} at the {end} end not found"
    return found[0], box


def _rectangle(cell, layer, x0, y0, x1, y1):
    layer_number, datatype = tech.LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))


# clean cells

def clean(folder, name, device=NFET, width=10.0, fingers=4):
    cell_entry = entry(name, device, width, fingers)
    return write(folder, draw(cell_entry).cell, schematic_text(cell_entry))


def rotated(folder, name, finger=None, end=None):
    """A 4-finger nfet placed as a child cell turned by 90 degrees, optionally without one end contact."""
    fet = draw(entry(f"{name}_core"))
    if finger is not None:
        polygon, _ = _contact(fet, finger, end)
        fet.cell.remove(polygon)
    top = gdstk.Cell(name)
    top.add(gdstk.Reference(fet.cell, rotation=math.pi / 2))
    return write(folder, top, schematic_text(entry(name)))


# contacts missing or moved

def missing_contact(folder, name, finger, end, device=NFET, width=10.0, fingers=4):
    """Leave out the poly contact at one end of one finger."""
    cell_entry = entry(name, device, width, fingers)
    fet = draw(cell_entry)
    polygon, _ = _contact(fet, finger, end)
    fet.cell.remove(polygon)
    return write(folder, fet.cell, schematic_text(cell_entry))


def no_contacts(folder, name, finger):
    """Leave out the poly contacts at both ends of one finger."""
    cell_entry = entry(name)
    fet = draw(cell_entry)
    for end in ("top", "bottom"):
        polygon, _ = _contact(fet, finger, end)
        fet.cell.remove(polygon)
    return write(folder, fet.cell, schematic_text(cell_entry))


def shifted_contact(folder, name, finger, end, overlap):
    """Slide one end contact sideways until it overlaps the finger's poly by overlap um (0 leaves it abutting)."""
    cell_entry = entry(name)
    fet = draw(cell_entry)
    polygon, (x0, y0, x1, y1) = _contact(fet, finger, end)
    poly_right = (x0 + x1) / 2 + tech.FET_GATE_LENGTH / 2
    shift = poly_right - overlap - x0
    fet.cell.remove(polygon)
    _rectangle(fet.cell, "licon", x0 + shift, y0, x1 + shift, y1)
    return write(folder, fet.cell, schematic_text(cell_entry))


def cut_from_strap(folder, name, finger, end):
    """Keep one end contact but cut its li out of the strap and take away the mcons above it."""
    cell_entry = entry(name)
    fet = draw(cell_entry)
    _, (x0, y0, x1, y1) = _contact(fet, finger, end)
    bar = next(polygon for polygon in fet.cell.polygons
               if _on(polygon, "li") and _bbox(polygon)[1] <= y0 and _bbox(polygon)[3] >= y1
               and _bbox(polygon)[0] <= x0 and _bbox(polygon)[2] >= x1)
    left, bottom, right, top = _bbox(bar)
    enclosure = tech.RULES["li.5"]
    island = (x0 - enclosure, x1 + enclosure)
    window = (island[0] - LI_GAP, island[1] + LI_GAP)
    fet.cell.remove(bar)
    for piece in ((left, window[0]), island, (window[1], right)):
        if piece[1] > piece[0]:
            _rectangle(fet.cell, "li", piece[0], bottom, piece[1], top)
    doomed = [polygon for polygon in fet.cell.polygons if _on(polygon, "mcon")
              and _bbox(polygon)[1] >= bottom and _bbox(polygon)[3] <= top
              and _bbox(polygon)[2] > window[0] and _bbox(polygon)[0] < window[1]]
    assert doomed, "no mcon over the cut end contact"
    fet.cell.remove(*doomed)
    return write(folder, fet.cell, schematic_text(cell_entry))


# labels and gate nodes

def no_gate_label(folder, name):
    cell_entry = entry(name)
    fet = draw(cell_entry)
    fet.cell.remove(*[label for label in fet.cell.labels if label.text == "G"])
    return write(folder, fet.cell, schematic_text(cell_entry))


def gate_label_off_metal(folder, name):
    """Move the gate label to an empty spot far from any metal."""
    cell_entry = entry(name)
    fet = draw(cell_entry)
    label = next(label for label in fet.cell.labels if label.text == "G")
    label.origin = (-50.0, -50.0)
    return write(folder, fet.cell, schematic_text(cell_entry))


def renamed_gate_node(folder, name, node="GATE"):
    """A layout labelled G against a schematic whose gate node is another name."""
    cell_entry = entry(name)
    return write(folder, draw(cell_entry).cell, schematic_text(cell_entry, ports=("D", node, "S", "B")))


def two_gate_nodes(folder, name):
    """A schematic whose last finger sits on a second gate node."""
    cell_entry = entry(name)
    lines = schematic_text(cell_entry).splitlines()
    lines = [line + " G2" if line.startswith(".subckt") else line.replace("XM3 D G S B", "XM3 D G2 S B")
             for line in lines]
    return write(folder, draw(cell_entry).cell, "\n".join(lines) + "\n")


def multiplied(folder, name):
    """A 4-finger layout against two instances of m=2."""
    cell_entry = entry(name)
    lines = [line for line in schematic_text(cell_entry).splitlines() if not line.startswith(("XM2", "XM3"))]
    lines = [line + " m=2" if line.startswith("XM") else line for line in lines]
    return write(folder, draw(cell_entry).cell, "\n".join(lines) + "\n")


# garbled and missing inputs

def garbled_gds(folder, name):
    cell_entry = entry(name)
    gds, spice = folder / f"{name}.gds", folder / f"{name}.spice"
    gds.write_text("not a layout\n")
    spice.write_text(schematic_text(cell_entry))
    return gds, spice


def truncated_gds(folder, name):
    gds, spice = clean(folder, name)
    data = gds.read_bytes()
    gds.write_bytes(data[: len(data) // 2])
    return gds, spice


def no_schematic(folder, name):
    return write(folder, draw(entry(name)).cell)


def garbled_schematic(folder, name, how):
    """Cut the last instance line: after its nodes, inside a parameter, or with the rest of the file lost."""
    cell_entry = entry(name)
    text = schematic_text(cell_entry)
    last = text.index("XM3 ")
    line_end = text.index("\n", last)
    cuts = {
        "nodes": text[:last] + "XM3 D G S" + text[line_end:],
        "parameter": text[:last] + "XM3 D G S B " + NFET + " L=0.5 W=" + text[line_end:],
        "file": text[: last + 20],
    }
    return write(folder, draw(cell_entry).cell, cuts[how])


def finger_count_mismatch(folder, name):
    """A 4-finger layout against a 3-finger schematic."""
    return write(folder, draw(entry(name)).cell, schematic_text(entry(name, fingers=3)))


def wrong_top_cell(folder, name):
    other = entry(f"{name}_other")
    gds, _ = write(folder, draw(other).cell)
    target = folder / f"{name}.gds"
    gds.rename(target)
    spice = folder / f"{name}.spice"
    spice.write_text(schematic_text(entry(name)))
    return target, spice


def no_gate_shapes(folder, name):
    cell_entry = entry(name)
    fet = draw(cell_entry)
    fet.cell.remove(*[polygon for polygon in fet.cell.polygons if _on(polygon, "poly")])
    return write(folder, fet.cell, schematic_text(cell_entry))


def no_transistors(folder, name):
    """A schematic whose subcircuit holds only a resistor."""
    text = f"* {name} schematic\n\n.subckt {name} D G S B\nR1 D S 1k\n.ends {name}\n"
    return write(folder, draw(entry(name)).cell, text)


# hierarchical schematics

def nested_text(name, levels):
    """A schematic whose fingers sit levels calls below the cell, with the gate port renamed at every level."""
    body = [line for line in schematic_text(entry(name)).splitlines() if line.startswith("XM")]
    lines = [f"* {name} schematic", "", f".subckt {name} D G S B", f"X1 D G S B {name}_1", f".ends {name}"]
    for level in range(1, levels + 1):
        gate = f"G{level}"
        lines.append(f".subckt {name}_{level} D {gate} S B")
        if level < levels:
            lines.append(f"X1 D {gate} S B {name}_{level + 1}")
        else:
            lines += [line.replace(" D G S B ", f" D {gate} S B ") for line in body]
        lines.append(f".ends {name}_{level}")
    return "\n".join(lines) + "\n"


def nested(folder, name, levels):
    """The clean 4-finger layout against a schematic that reaches its fingers through levels of calls."""
    return write(folder, draw(entry(name)).cell, nested_text(name, levels))


# matched pairs

def pair_text(name):
    return f"* {name} schematic\n\n" + pair_subckt(name, PAIR_WIDTH, PAIR_FINGERS)


def draw_pair(name):
    return draw_matched_pair(name, PAIR_WIDTH, PAIR_FINGERS)


def _pair_x(pair, finger):
    x0, _, x1, _ = next(box for index, _, box in pair.gate_contacts if index == finger)
    return (x0 + x1) / 2


def _span(offsets, end):
    """y range of a (near, far) offset pair beyond the top or bottom edge of the pair's diffusion."""
    near, far = offsets
    return (PAIR_WIDTH + near, PAIR_WIDTH + far) if end == "top" else (-far, -near)


def _bar_y(bar, end):
    bottom, top = _span(bar, end)
    return (bottom + top) / 2


def _square(cell, layer, x, y, size):
    _rectangle(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def _gate_mcons(pair, finger, end):
    """The mcons that join one end of a pair finger to its gate bar."""
    x = _pair_x(pair, finger)
    found = [polygon for polygon in pair.cell.polygons if _on(polygon, "mcon")
             and _bbox(polygon)[0] < x < _bbox(polygon)[2]
             and (_bbox(polygon)[1] > PAIR_WIDTH if end == "top" else _bbox(polygon)[3] < 0)]
    assert found, f"no mcon on finger {finger} at the {end} end"
    return found


def clean_pair(folder, name):
    return write(folder, draw_pair(name).cell, pair_text(name))


def pair_missing_contact(folder, name, finger, end):
    """Leave out the poly contact at one end of one finger of the pair."""
    pair = draw_pair(name)
    _, _, box = next(item for item in pair.gate_contacts if item[:2] == (finger, end))
    found = [polygon for polygon in pair.cell.polygons if _on(polygon, "licon") and _bbox(polygon) == box]
    assert len(found) == 1, f"poly contact of finger {finger} at the {end} end not found"
    pair.cell.remove(*found)
    return write(folder, pair.cell, pair_text(name))


def pair_swapped_gate(folder, name, instance, gate):
    """The clean pair against a schematic that puts one instance on the other device's gate."""
    lines = pair_text(name).splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [instance]]
    assert len(found) == 1, f"instance {instance} not found"
    words = lines[found[0]].split()
    words[2] = gate
    lines[found[0]] = " ".join(words)
    return write(folder, draw_pair(name).cell, "\n".join(lines) + "\n")


def pair_crossed_finger(folder, name, finger):
    """Move the bottom end of an A finger from its far GA bar to the near GB bar that it passes under."""
    pair = draw_pair(name)
    pair.cell.remove(*_gate_mcons(pair, finger, "bottom"))
    _square(pair.cell, "mcon", _pair_x(pair, finger), _bar_y(NEAR_BAR, "bottom"), tech.RULES["ct.1"])
    return write(folder, pair.cell, pair_text(name))


def pair_shorted_finger(folder, name, finger):
    """Join the bottom end of an A finger to the near GB bar as well as to its own far GA bar."""
    pair = draw_pair(name)

    # keep the mcon to the far bar and add one under the near bar
    _gate_mcons(pair, finger, "bottom")
    _square(pair.cell, "mcon", _pair_x(pair, finger), _bar_y(NEAR_BAR, "bottom"), tech.RULES["ct.1"])
    return write(folder, pair.cell, pair_text(name))


def pair_dummy_cut(folder, name, finger, end):
    """Cut the li that ties one end of a dummy to the body ring, keeping an island over its contact."""
    pair = draw_pair(name)
    x = _pair_x(pair, finger)
    bottom, top = _span(NEAR_LI, end)
    ties = [polygon for polygon in pair.cell.polygons if _on(polygon, "li")
            and _bbox(polygon)[0] < x < _bbox(polygon)[2]
            and abs(_bbox(polygon)[1] - bottom) < 1e-6 and abs(_bbox(polygon)[3] - top) < 1e-6]
    assert len(ties) == 1, f"li tie of finger {finger} at the {end} end not found"
    pair.cell.remove(*ties)
    half = tech.RULES["licon.1"] / 2 + tech.RULES["li.5"]
    _rectangle(pair.cell, "li", x - half, bottom, x + half, top)
    return write(folder, pair.cell, pair_text(name))


def pair_dummies_on(folder, name, node):
    """The clean pair against a schematic whose dummy gates sit on another node."""
    lines = [" ".join(line.split()[:2] + [node] + line.split()[3:]) if line.startswith("XDUM") else line
             for line in pair_text(name).splitlines()]
    return write(folder, draw_pair(name).cell, "\n".join(lines) + "\n")


def pair_without_label(folder, name, net):
    pair = draw_pair(name)
    labels = [label for label in pair.cell.labels if label.text == net]
    assert labels, f"no {net} label on the pair"
    pair.cell.remove(*labels)
    return write(folder, pair.cell, pair_text(name))
