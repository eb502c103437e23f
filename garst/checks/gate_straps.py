"""Gate-strap check"""

import argparse
import json
import sys
from pathlib import Path

import klayout.db as kdb

from garst import tech
from garst.checks.schematic import SchematicError, read_spice

KIT_PREFIX = "sky130_fd_pr__"
TRANSISTORS = tuple(tech.DEVICES)

# conductors from the poly contact up, and the pairs that join them where they overlap
CONDUCTORS = ("licon", "li", "mcon", "met1", "via", "met2")
CONNECTIONS = (("licon", "li"), ("li", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"))

# text layers and the conductor that a text on each names
TEXT_LAYERS = {
    "li_label": "li",
    "met1_label": "met1",
    "met2_label": "met2",
    "li": "li",
    "met1": "met1",
    "met2": "met2",
}

GDS_HEADER = b"\x00\x06\x00\x02"
NESTING_LIMIT = 32


class CheckError(ValueError):
    """An input that the check cannot read, or a cell that it cannot hold to the rule."""


# schematic

def transistors(schematic, name, nodes=None, prefix="", depth=0):
    """(instance, gate node, finger count) of every thick-oxide transistor under a subcircuit, flattened."""
    if depth > NESTING_LIMIT:
        raise schematic.error(f"subcircuit {name} nests deeper than {NESTING_LIMIT} levels")
    subcircuit = schematic.subcircuit(name)
    mapping = dict(zip(subcircuit.ports, nodes if nodes is not None else subcircuit.ports))
    found = []
    for instance in subcircuit.instances:
        path = prefix + instance.name
        local = [mapping.get(node, prefix + node) for node in instance.nodes]
        key = instance.model.lower()
        if key in TRANSISTORS:
            fet = instance.fet()
            found.append((path, local[1], fet.copies * fet.fingers))
        elif key in schematic.subcircuits:
            ports = schematic.subcircuits[key].ports
            if len(local) != len(ports):
                raise instance.error(f"instance {instance.name} gives {len(local)} nodes to "
                                     f"{instance.model}, which has {len(ports)} ports")
            found += transistors(schematic, instance.model, local, path + "/", depth + 1)
        elif key.startswith(KIT_PREFIX):
            if "fet" in key:
                raise instance.error(f"instance {instance.name} is a {instance.model}; "
                                     f"the check knows {' and '.join(TRANSISTORS)}")
        else:
            raise instance.error(f"instance {instance.name} calls {instance.model}, "
                                 f"which is neither a kit device nor a subcircuit of this file")
    return found


def read_schematic(path, cell):
    """Finger count on every gate node of a cell's schematic, by node name."""
    schematic = read_spice(path)
    found = transistors(schematic, cell)
    if not found:
        raise schematic.error(f".subckt {cell} has no {' or '.join(TRANSISTORS)} instance")
    counts = {}
    for _, gate, count in found:
        counts[gate] = counts.get(gate, 0) + count
    return dict(sorted(counts.items()))


# layout

def read_layout(path, cell):
    """The layout with the merged regions and the texts of a cell, flattened."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"GDS not found: {path}")
    with open(path, "rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise CheckError(f"GDS {path} cannot be read (no GDSII header)")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "reader error"
        raise CheckError(f"GDS {path} cannot be read ({reason})") from None
    tops = [top.name for top in layout.top_cells()]
    if not tops:
        raise CheckError(f"GDS {path} holds no cell")
    if tops != [cell]:
        raise CheckError(f"GDS {path} has top cell {', '.join(tops)}, not {cell}")
    top = layout.cell(cell)

    def shapes(name):
        index = layout.find_layer(*tech.LAYERS[name])
        return None if index is None else top.begin_shapes_rec(index)

    regions = {}
    for name in ("poly", "diff") + CONDUCTORS:
        iterator = shapes(name)
        regions[name] = kdb.Region() if iterator is None else kdb.Region(iterator).merged()
    texts = {}
    for name in TEXT_LAYERS:
        iterator = shapes(name)
        texts[name] = kdb.Texts() if iterator is None else kdb.Texts(iterator)
    return layout, regions, texts


def label_nets(regions, texts):
    """Every conductor polygon joined in metal to each label, by label text and layer."""
    names = sorted({text.string for name in TEXT_LAYERS for text in texts[name].each()})
    nets = {}
    for label in names:
        net = {name: kdb.Region() for name in CONDUCTORS}
        for name, conductor in TEXT_LAYERS.items():
            named = texts[name].with_text(label, False)
            if not named.is_empty():
                net[conductor] = (net[conductor] + regions[conductor].interacting(named)).merged()

        nets[label] = grow(regions, net)
    return nets


def grow(regions, net):
    """Grow a net through every overlap of its conductors until it stops changing."""
    changed = True
    while changed:
        changed = False
        for lower, upper in CONNECTIONS:
            for source, target in ((lower, upper), (upper, lower)):
                grown = (net[target] + regions[target].overlapping(net[source])).merged()
                if grown.area() != net[target].area():
                    net[target] = grown
                    changed = True
    return net


def internal_net(regions, nets, gates, ports, unlabelled):
    """Name the one unlabelled internal gate node after the net that every unlabelled gate contact shares.

    An internal node carries no label, because a label in the top cell would make it a port. Only one such
    node can be told from the rest, so a second one fails.
    """
    internal = [gate for gate in unlabelled if gate not in ports and gate not in nets]
    if not internal:
        return {}, []
    if len(internal) > 1:
        return {}, [f"the internal gate nodes {_names(internal)} have no labels, and the check can name only one"]
    contacts = regions["licon"].overlapping(regions["poly"] - regions["diff"])
    for net in nets.values():
        contacts -= contacts.overlapping(net["licon"])
    seeds = list(contacts.each())
    if not seeds:
        return {}, [f"no gate contact is left for the internal gate node {internal[0]}"]
    net = {name: kdb.Region() for name in CONDUCTORS}
    net["licon"] = kdb.Region(seeds[0])
    net = grow(regions, net)
    strays = contacts - contacts.overlapping(net["licon"])
    if not strays.is_empty():
        return {}, [f"the unlabelled gate contacts form more than one net, but the schematic has one internal "
                    f"gate node ({internal[0]})"]
    return {internal[0]: net}, []


def shorted_gates(nets, gates):
    """Errors for every two gate nodes whose labels are joined in metal."""
    labelled = [gate for gate in gates if gate in nets]
    errors = []
    for index, first in enumerate(labelled):
        for second in labelled[index + 1:]:
            if any(not nets[first][name].interacting(nets[second][name]).is_empty() for name in CONDUCTORS):
                errors.append(f"gate nets {first} and {second} are joined in metal")
    return errors


def unusable_labels(nets, gates):
    """Errors for gate nodes that have no label, or whose label sits on no conductor."""
    errors = {}
    for gate in gates:
        if gate not in nets:
            shown = ", ".join(nets) or "none"
            errors[gate] = f"the schematic's gate node {gate} is not a label in the layout (labels: {shown})"
        elif all(nets[gate][name].is_empty() for name in CONDUCTORS):
            errors[gate] = f"label {gate} sits on no li, met1 or met2 shape"
    return errors


def _touches(region, box):
    return not (region & kdb.Region(box)).is_empty()


def _ends(box, poly, diff, far):
    """Direction of a finger and the column of poly beyond each of its ends."""
    strips = {
        "left": kdb.Box(box.left - 1, box.bottom, box.left, box.top),
        "right": kdb.Box(box.right, box.bottom, box.right + 1, box.top),
        "bottom": kdb.Box(box.left, box.bottom - 1, box.right, box.bottom),
        "top": kdb.Box(box.left, box.top, box.right, box.top + 1),
    }
    vertical = (_touches(diff, strips["left"]) or _touches(diff, strips["right"])
                or _touches(poly, strips["top"]) or _touches(poly, strips["bottom"]))
    horizontal = (_touches(diff, strips["top"]) or _touches(diff, strips["bottom"])
                  or _touches(poly, strips["left"]) or _touches(poly, strips["right"]))
    if vertical == horizontal:
        return None, {}
    if vertical:
        return "vertical", {
            "top": kdb.Box(box.left, box.top, box.right, max(far.top, box.top)),
            "bottom": kdb.Box(box.left, min(far.bottom, box.bottom), box.right, box.bottom),
        }
    return "horizontal", {
        "right": kdb.Box(box.right, box.bottom, max(far.right, box.right), box.top),
        "left": kdb.Box(min(far.left, box.left), box.bottom, box.left, box.top),
    }


def _plural(count, word):
    return f"{count} {word}{'s' if count != 1 else ''}"


def _reached(contacts, nets):
    return [label for label, net in nets.items() if not contacts.overlapping(net["licon"]).is_empty()]


def _names(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def check_fingers(regions, nets, dbu, gates, unlabelled=()):
    """Contact and net of both ends of every gate shape, in order of position."""
    poly, diff = regions["poly"], regions["diff"]
    outside = poly - diff
    far = poly.bbox()
    shapes = sorted((poly & diff).merged().each(), key=lambda shape: (shape.bbox().left, shape.bbox().bottom))
    fingers, errors = [], []
    for index, shape in enumerate(shapes):
        box = shape.bbox()
        centre = box.center()
        direction, columns = _ends(box, poly, diff, far)
        along = box.height() if direction != "horizontal" else box.width()
        across = box.width() if direction != "horizontal" else box.height()
        finger = {
            "index": index,
            "x_um": round(centre.x * dbu, 4),
            "y_um": round(centre.y * dbu, 4),
            "width_um": round(along * dbu, 4),
            "length_um": round(across * dbu, 4),
            "direction": direction,
            "gate_net": None,
            "ends": {},
            "both_ends": False,
        }
        fingers.append(finger)
        place = (f"finger {index} at y = {centre.y * dbu:.3f} um" if direction == "horizontal"
                 else f"finger {index} at x = {centre.x * dbu:.3f} um")
        if not shape.is_box():
            errors.append(f"{place}: gate shape is not a rectangle, so its ends cannot be told")
            continue
        if direction is None:
            errors.append(f"{place}: cannot tell which way the finger runs from its poly and diffusion")
            continue

        # find the contacts on the finger's own poly beyond each end and the labels they reach
        ends = finger["ends"]
        for end, column in columns.items():
            piece = (outside & kdb.Region(column)).interacting(kdb.Region(box))
            contacts = regions["licon"].overlapping(piece)
            ends[end] = {"contacted": not contacts.is_empty(), "joined": False, "contacts": contacts.count(),
                         "nets": _reached(contacts, nets)}

        # take the finger's net from its ends when they agree on one label
        reached = sorted({label for state in ends.values() for label in state["nets"]})
        if len(reached) == 1:
            finger["gate_net"] = reached[0]
            for state in ends.values():
                state["joined"] = state["nets"] == reached and reached[0] in gates

        # name open ends, shorted or disagreeing ends, a net that is no gate node, then cut ends
        open_ends = [end for end, state in ends.items() if not state["contacted"]]
        cut_ends = [end for end, state in ends.items() if state["contacted"] and not state["nets"]]
        crowded = [end for end, state in ends.items() if len(state["nets"]) > 1]
        if open_ends:
            errors.append(f"{place}: not contacted at both ends ({' and '.join(open_ends)} "
                          f"end{'s' if len(open_ends) > 1 else ''} open)")
        if crowded:
            shorted = sorted({label for end in crowded for label in ends[end]["nets"]})
            errors.append(f"{place}: {' and '.join(crowded)} end{'s' if len(crowded) > 1 else ''} joined to "
                          f"several labelled nets ({_names(shorted)})")
        if len(reached) > 1 and not crowded:
            found = " and ".join(f"{state['nets'][0]} at the {end} end" for end, state in ends.items() if state["nets"])
            errors.append(f"{place}: ends joined to different nets ({found})")
        if len(reached) == 1 and reached[0] not in gates:
            errors.append(f"{place}: joined to {reached[0]}, which is not a gate node of the schematic "
                          f"(gate nodes: {_names(gates)})")

        # Ends that reach no label are left unblamed while a gate node has no usable label,
        # because they may belong to that node and the missing label is already an error.
        if cut_ends and (reached or not unlabelled):
            cut = f"{' and '.join(cut_ends)} end contact{'s' if len(cut_ends) > 1 else ''}"
            named = reached or list(gates)
            if len(named) == 1 and named[0] in gates:
                errors.append(f"{place}: not joined to the gate net {named[0]} ({cut} not reaching it in metal)")
            else:
                errors.append(f"{place}: not joined to the gate net ({cut} reaching no label in metal)")
        finger["both_ends"] = all(state["joined"] for state in ends.values())
    return fingers, errors


def empty_report(cell, errors=()):
    return {"cell": cell, "gate_nets": [], "fingers_expected": None, "fingers_by_net": {}, "fingers": [],
            "both_ends": False, "errors": list(errors)}


def check(gds_path, schematic_path, cell):
    """Gate-strap report of one cell."""
    report = empty_report(cell)
    errors = report["errors"]
    layout = None
    try:
        expected = read_schematic(schematic_path, cell)
        ports = read_spice(schematic_path).subcircuit(cell).ports
        report["gate_nets"] = list(expected)
        report["fingers_expected"] = sum(expected.values())
    except SchematicError as error:
        errors.append(str(error))
    try:
        layout = read_layout(gds_path, cell)
    except CheckError as error:
        errors.append(str(error))
    if errors:
        return report

    # keep the layout alive while its texts are read, since they refer to it
    layout, regions, texts = layout
    dbu = layout.dbu
    if (regions["poly"] & regions["diff"]).is_empty():
        errors.append("no gate shapes (poly over diffusion) in the layout")
        return report
    nets = label_nets(regions, texts)
    unlabelled = unusable_labels(nets, expected)
    named, naming_errors = internal_net(regions, nets, list(expected), ports, unlabelled)
    for gate, net in named.items():
        nets[gate] = net
        unlabelled.pop(gate)
    errors += naming_errors
    errors += unlabelled.values()
    errors += shorted_gates(nets, expected)
    report["fingers"], finger_errors = check_fingers(regions, nets, dbu, list(expected), list(unlabelled))

    # compare the finger count of the cell, then of every gate net
    if len(report["fingers"]) != report["fingers_expected"]:
        errors.append(f"the schematic has {report['fingers_expected']} fingers but the layout has "
                      f"{len(report['fingers'])} gate shapes")
    errors += finger_errors
    for gate, count in expected.items():
        found = sum(1 for finger in report["fingers"] if finger["gate_net"] == gate)
        report["fingers_by_net"][gate] = {"expected": count, "found": found}
        if found != count and gate not in unlabelled:
            errors.append(f"the schematic has {_plural(count, 'finger')} on {gate} but the layout has {found}")
    report["both_ends"] = not errors and all(finger["both_ends"] for finger in report["fingers"])
    return report


def summary(report):
    """Progress and failure lines of one report."""
    cell, gates = report["cell"], report["gate_nets"]
    fingers = report["fingers"]
    lines = []
    if report["both_ends"]:
        if len(gates) == 1:
            joined = gates[0]
        else:
            joined = _names(f"{gate} ({report['fingers_by_net'][gate]['found']})" for gate in gates)
        lines.append(f"gate_straps: {cell}: {_plural(len(fingers), 'finger')}, both ends joined to {joined}")
        return lines
    if fingers:
        good = sum(1 for finger in fingers if finger["both_ends"])
        lines.append(f"gate_straps: {cell}: {_plural(len(fingers), 'finger')}, {good} with both ends joined to "
                     f"{_names(gates) if gates else 'a gate net'}")
    for error in report["errors"]:
        joiner = " " if error.startswith("finger ") else ": "
        lines.append(f"gate_straps: FAIL {cell}{joiner}{error}")
    if not report["errors"]:
        lines.append(f"gate_straps: FAIL {cell}: not every finger passed")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m garst.checks.gate_straps",
                                     description="Require both ends of every gate finger to be contacted and joined to its gate net.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--gds", required=True, help="folder of CELL.gds")
    parser.add_argument("--schematics", required=True, help="folder of CELL.spice")
    parser.add_argument("--out", required=True, help="folder for CELL.gate_straps.json")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        out.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        print(f"gate_straps: FAIL cannot make the report folder {out} ({error})", flush=True)
        return 1

    failed = []
    for cell in args.cells:
        try:
            report = check(Path(args.gds) / f"{cell}.gds", Path(args.schematics) / f"{cell}.spice", cell)
        except Exception as error:  # a crash must fail the cell, never skip it
            report = empty_report(cell, [f"check crashed ({type(error).__name__}: {error})"])
        for line in summary(report):
            print(line, flush=True)
        try:
            (out / f"{cell}.gate_straps.json").write_text(json.dumps(report, indent=2) + "\n")
        except OSError as error:
            print(f"gate_straps: FAIL {cell}: cannot write its report ({error})", flush=True)
            report["both_ends"] = False
        if not report["both_ends"]:
            failed.append(cell)

    passed = len(args.cells) - len(failed)
    print(f"gate_straps: {passed} of {len(args.cells)} cells passed" + (f", failed: {' '.join(failed)}" if failed else ""),
          flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
