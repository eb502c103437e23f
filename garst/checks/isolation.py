"""Tub isolation check"""

import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from garst import tech
from garst.checks.schematic import SchematicError, read_spice

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
KIT_PREFIX = "sky130_fd_pr__"
GDS_HEADER = b"\x00\x06\x00\x02"

# the substrate frame reaches this far past the cell, in um
FRAME_MARGIN = 1.0


class InputError(Exception):
    """A GDS that the check cannot read."""


@dataclass
class Device:
    name: str
    bulk: str
    width: float
    length: float
    listed: bool


@dataclass
class Gate:
    box: kdb.Box
    width: int
    length: int
    active: int
    margin: int = None
    isolated: bool = None
    dnwell_over: bool = False

    @property
    def passing(self):
        return self.margin is not None and self.margin >= 0 and self.isolated


# schematic

def _devices(instance, ground):
    """Devices of one X instance, one per copy of m, or an empty list for another kit device."""
    model = instance.model.lower()
    if model != NFET:
        if model.startswith(KIT_PREFIX):
            return []
        raise instance.error(f"{instance.name} calls subcircuit {instance.model}, "
                             f"and the check reads only a flat schematic")
    fet = instance.fet()
    if fet.fingers != 1:
        raise instance.error(f"{instance.name} has nf={instance.parameters['nf']}, "
                             f"and the check needs one instance per finger")
    listed = fet.bulk.lower() != ground.lower()
    if fet.copies == 1:
        return [Device(instance.name, fet.bulk, fet.width, fet.length, listed)]
    return [Device(f"{instance.name}.{copy}", fet.bulk, fet.width, fet.length, listed)
            for copy in range(1, fet.copies + 1)]


def read_schematic(path, cell, ground="VSS"):
    """Every nfet_g5v0d10v5 instance of the cell's subcircuit, in schematic order."""
    schematic = read_spice(path)

    # refuse whatever a flat reading of the one subcircuit would miss
    for card in schematic.directives:
        if card.name.lower() in (".include", ".inc", ".lib"):
            raise card.error(f"{card.name} is not followed, so the schematic must hold the whole cell")
    if schematic.elements:
        card = schematic.elements[0]
        raise card.error(f"element {card.name} outside the cell's subcircuit")
    for subcircuit in schematic.subcircuits.values():
        if subcircuit.name.lower() != cell.lower():
            raise subcircuit.error(f"subcircuit {subcircuit.name} is not the cell {cell}")

    # list the devices of the cell
    devices = []
    for instance in schematic.subcircuit(cell).instances:
        devices += _devices(instance, ground)
    return devices


# layout

def read_layout(path, cell):
    """The layout of the cell, with its single top cell checked by name."""
    path = Path(path)
    try:
        with path.open("rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except FileNotFoundError:
        raise InputError(f"GDS {path} not found") from None
    except OSError as error:
        raise InputError(f"GDS {path} cannot be read ({error.strerror})") from None
    if header != GDS_HEADER:
        raise InputError(f"GDS {path} is not a GDSII stream (no header record)")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"GDS {path} cannot be read ({str(error).splitlines()[0]})") from None
    tops = [top.name for top in layout.top_cells()]
    if tops != [cell]:
        found = ", ".join(tops) if tops else "none"
        raise InputError(f"GDS {path}: top cell is not {cell} (top cells: {found})")
    return layout, layout.top_cell()


def _region(layout, top, name):
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged()


def _touches(region, box):
    return not (region & kdb.Region(box)).is_empty()


def _orientation(box, source_drain, poly_ends):
    """Gate width and length in dbu, or None when the shape is not a channel crossed by poly."""
    left = kdb.Box(box.left - 1, box.bottom, box.left, box.top)
    right = kdb.Box(box.right, box.bottom, box.right + 1, box.top)
    below = kdb.Box(box.left, box.bottom - 1, box.right, box.bottom)
    above = kdb.Box(box.left, box.top, box.right, box.top + 1)
    if all(_touches(source_drain, side) for side in (left, right)) and all(
            _touches(poly_ends, side) for side in (below, above)):
        return box.height(), box.width()
    if all(_touches(source_drain, side) for side in (below, above)) and all(
            _touches(poly_ends, side) for side in (left, right)):
        return box.width(), box.height()
    return None


def _largest(test):
    """Largest whole d with test(d) true, given test(0) true and test false for large d."""
    low, high = 0, 1
    while test(high):
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (middle, high) if test(middle) else (low, middle)
    return low


def dnwell_margin(active, dnwell):
    """Signed margin in dbu of deep n-well beyond the active area, or None when the cell has none.

    Sizing keeps square corners, so the margin is the smallest distance along x or y.
    """
    if dnwell.is_empty():
        return None
    if (active - dnwell).is_empty():
        return _largest(lambda d: (active.sized(d) - dnwell).is_empty())

    # measure the shortfall as the growth of the deep n-well that would cover the active area
    return -(_largest(lambda d: not (active - dnwell.sized(d)).is_empty()) + 1)


def isolated_pwell(active, pwell_free, dnwell):
    """True when every n-well-free area that the active area reaches lies over deep n-well."""
    reached = pwell_free.overlapping(active)
    if reached.is_empty():
        return False
    while True:
        grown = pwell_free.interacting(reached)
        if grown.count() == reached.count():
            break
        reached = grown
    return (reached - dnwell).is_empty()


def find_gates(layout, top):
    """Candidate nfet gates with their rule figures, ordered by position."""
    layers = {name: _region(layout, top, name) for name in ("poly", "diff", "nsdm", "nwell", "dnwell")}
    poly, diff, nwell, dnwell = layers["poly"], layers["diff"], layers["nwell"], layers["dnwell"]
    source_drain, poly_ends = diff - poly, poly - diff
    shapes = (poly & diff).inside(layers["nsdm"]).not_overlapping(nwell)

    # take the substrate as everything free of n-well out to a frame past the cell
    frame = top.bbox().enlarged(round(FRAME_MARGIN / layout.dbu))
    pwell_free = kdb.Region(frame) - nwell

    actives = list(diff.each())
    figures = {}
    gates, odd = [], 0
    for shape in shapes.each():
        box = shape.bbox()
        sizes = _orientation(box, source_drain, poly_ends) if shape.is_box() else None
        if sizes is None:
            odd += 1
            continue
        index = next(i for i, polygon in enumerate(actives) if polygon.bbox().contains(box.center())
                     and not (kdb.Region(polygon) & kdb.Region(box)).is_empty())
        if index not in figures:
            active = kdb.Region(actives[index])
            figures[index] = (dnwell_margin(active, dnwell), isolated_pwell(active, pwell_free, dnwell),
                              not (active & dnwell).is_empty())
        gates.append(Gate(box, sizes[0], sizes[1], index, *figures[index]))
    gates.sort(key=lambda gate: (gate.box.left, gate.box.bottom))
    return gates, odd


# assignment

def assign(demands, supplies, compatible):
    """Pair as many demand items with supply items as the compatible groups allow.

    demands and supplies map a group key to a list of items, and items are taken in order.
    """
    demand_keys, supply_keys = list(demands), list(supplies)
    links = {key: [other for other in supply_keys if compatible(key, other)] for key in demand_keys}
    sent = dict.fromkeys(demand_keys, 0)
    taken = dict.fromkeys(supply_keys, 0)
    flow = {}

    # augment on the group graph until no path is left
    while True:
        previous = {}
        queue = [("d", key) for key in demand_keys if sent[key] < len(demands[key])]
        for node in queue:
            previous[node] = None
        end = None
        for node in queue:
            kind, key = node
            if kind == "d":
                for other in links[key]:
                    step = ("s", other)
                    if step not in previous:
                        previous[step] = node
                        queue.append(step)
                        if taken[other] < len(supplies[other]):
                            end = step
                            break
            else:
                for demand in demand_keys:
                    step = ("d", demand)
                    if step not in previous and flow.get((demand, key), 0) > 0:
                        previous[step] = node
                        queue.append(step)
            if end:
                break
        if end is None:
            break
        path = [end]
        while previous[path[-1]] is not None:
            path.append(previous[path[-1]])
        path.reverse()
        amount = min(len(demands[path[0][1]]) - sent[path[0][1]], len(supplies[end[1]]) - taken[end[1]])
        for first, second in zip(path, path[1:]):
            if first[0] == "s":
                amount = min(amount, flow[(second[1], first[1])])
        for first, second in zip(path, path[1:]):
            if first[0] == "d":
                flow[(first[1], second[1])] = flow.get((first[1], second[1]), 0) + amount
            else:
                flow[(second[1], first[1])] -= amount
        sent[path[0][1]] += amount
        taken[end[1]] += amount

    # hand out the items group by group
    demand_queues = {key: list(items) for key, items in demands.items()}
    supply_queues = {key: list(items) for key, items in supplies.items()}
    pairs = []
    for (demand, supply), amount in flow.items():
        for _ in range(amount):
            pairs.append((demand_queues[demand].pop(0), supply_queues[supply].pop(0)))
    return pairs


def _grouped(items, key):
    groups = {}
    for item in items:
        groups.setdefault(key(item), []).append(item)
    return groups


def match(instances, gates, dbu):
    """Assign instances to gates one to one, the listed devices to isolated gates first.

    Gates outside an isolated p-well go to the devices on the ground net before any listed
    device takes one, so a substrate device of the same size cannot hide a dropped tub.
    """
    tolerance = max(1, round(tech.GRID / dbu))

    def size(instance):
        return round(instance.width / dbu), round(instance.length / dbu)

    def compatible(instance_key, gate_key):
        return abs(instance_key[0] - gate_key[0]) <= tolerance and abs(instance_key[1] - gate_key[1]) <= tolerance

    def gate_size(gate):
        return gate.width, gate.length

    result = {}
    free = list(gates)

    def stage(chosen, offered):
        pairs = assign(_grouped(chosen, size), _grouped(offered, gate_size), compatible)
        for instance, gate in pairs:
            result[instance.name] = gate
            free.remove(gate)

    listed = [instance for instance in instances if instance.listed]
    grounded = [instance for instance in instances if not instance.listed]
    stage(listed, [gate for gate in free if gate.passing])
    stage(grounded, [gate for gate in free if not gate.passing])
    stage([instance for instance in listed if instance.name not in result], free)
    stage([instance for instance in grounded if instance.name not in result], free)

    listed_sizes = {size(instance) for instance in listed}
    stray = [gate for gate in free
             if not gate.passing and any(compatible(key, gate_size(gate)) for key in listed_sizes)]
    spare = [gate for gate in free if gate.passing]
    return result, stray, spare


# check

def _um(value, dbu):
    return None if value is None else round(value * dbu, 6)


def _box_um(box, dbu):
    return [round(value * dbu, 6) for value in (box.left, box.bottom, box.right, box.top)]


def _failed_report(cell, ground, gds_path, schematic_path, errors=()):
    return {"cell": cell, "ground": ground, "gds": str(gds_path), "schematic": str(schematic_path),
            "passed": False, "devices": [], "smallest_dnwell_margin_um": None, "spare_gates": 0,
            "errors": list(errors)}


def check(gds_path, schematic_path, cell, ground="VSS", allow_none=False):
    """Check every listed device of a cell for deep n-well cover and a separate p-well."""
    report = _failed_report(cell, ground, gds_path, schematic_path)

    # read both inputs and name every cause
    instances = layout = None
    try:
        instances = read_schematic(schematic_path, cell, ground)
    except SchematicError as error:
        report["errors"].append(str(error))
    try:
        layout, top = read_layout(gds_path, cell)
    except InputError as error:
        report["errors"].append(str(error))
    if report["errors"]:
        return report

    listed = [instance for instance in instances if instance.listed]
    if not listed:
        if allow_none:
            report["passed"] = True
            return report
        report["errors"].append(f"nothing to check: no {NFET} instance has a bulk other than {ground}")
        return report

    # find each listed device by its gate
    dbu = layout.dbu
    gates, odd = find_gates(layout, top)
    assigned, stray, spare = match(instances, gates, dbu)
    for gate in stray:
        centre = gate.box.center()
        report["errors"].append(
            f"gate shape at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um of a listed size sits outside an "
            f"isolated p-well and matches no device on {ground}")
    report["spare_gates"] = len(spare)

    # judge each device on both rules
    for instance in listed:
        entry = {"instance": instance.name, "bulk": instance.bulk, "w_um": instance.width, "l_um": instance.length,
                 "gate_box_um": None, "dnwell_margin_um": None, "isolated_pwell": None, "errors": []}
        gate = assigned.get(instance.name)
        if gate is None:
            note = f"; {odd} gate shape(s) that are not plain rectangles were skipped" if odd else ""
            entry["errors"].append(
                f"not found (no gate shape of W {instance.width:g} um and L {instance.length:g} um in n+ diffusion "
                f"outside n-well is left for it{note})")
        else:
            entry["gate_box_um"] = _box_um(gate.box, dbu)
            entry["dnwell_margin_um"] = _um(gate.margin, dbu)
            entry["isolated_pwell"] = gate.isolated
            if gate.margin is None:
                entry["errors"].append("no deep n-well under its whole active area (the cell has no deep n-well)")
            elif not gate.dnwell_over:
                entry["errors"].append("no deep n-well under its whole active area (none over it)")
            elif gate.margin < 0:
                entry["errors"].append(
                    f"no deep n-well under its whole active area (short by {-gate.margin * dbu:.3f} um)")
            if not gate.isolated:
                entry["errors"].append(
                    "p-well not separate from the substrate (the n-well-free area around its diffusion "
                    "reaches outside the deep n-well)")
        report["devices"].append(entry)

    margins = [entry["dnwell_margin_um"] for entry in report["devices"] if entry["dnwell_margin_um"] is not None]
    report["smallest_dnwell_margin_um"] = min(margins) if margins else None
    report["passed"] = not report["errors"] and not any(entry["errors"] for entry in report["devices"])
    return report


def report_lines(report):
    """Progress and failure lines of one cell's report."""
    cell = report["cell"]
    lines = [f"isolation: FAIL {cell}: {error}" for error in report["errors"]]
    for entry in report["devices"]:
        lines += [f"isolation: FAIL {cell} {entry['instance']}: {error}" for error in entry["errors"]]
    devices = len(report["devices"])
    if report["passed"] and not devices:
        lines.append(f"isolation: {cell}: no device to check, allowed by --allow-none")
    elif report["passed"]:
        noun = "device" if devices == 1 else "devices"
        lines.append(f"isolation: {cell}: {devices} {noun} in an isolated p-well, "
                     f"smallest deep n-well margin {report['smallest_dnwell_margin_um']:.3f} um")
    elif devices:
        failed = sum(1 for entry in report["devices"] if entry["errors"])
        lines.append(f"isolation: {cell}: FAIL, {failed} of {devices} devices failed")
    else:
        lines.append(f"isolation: {cell}: FAIL, not checked")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that every listed nfet sits in an isolated p-well.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--gds", required=True, help="folder of CELL.gds")
    parser.add_argument("--schematics", required=True, help="folder of CELL.spice")
    parser.add_argument("--out", required=True, help="folder for CELL.isolation.json")
    parser.add_argument("--ground", default="VSS", help="bulk net of the devices that are not listed")
    parser.add_argument("--allow-none", action="store_true", help="pass a cell that lists no device")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    failed = False
    for cell in args.cells:
        gds, schematic = Path(args.gds) / f"{cell}.gds", Path(args.schematics) / f"{cell}.spice"

        # record a crash as a failure of the cell
        try:
            report = check(gds, schematic, cell, args.ground, args.allow_none)
        except Exception as error:
            report = _failed_report(cell, args.ground, gds, schematic,
                                    [f"check crashed ({type(error).__name__}: {error})"])

        (out / f"{cell}.isolation.json").write_text(json.dumps(report, indent=2) + "\n")
        for line in report_lines(report):
            print(line, flush=True)
        failed = failed or not report["passed"]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
