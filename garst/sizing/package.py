"""Package, pads and bond wires"""

import math
import re
from dataclasses import dataclass

import numpy as np

from garst.sizing.kit import SizingError, kit_file, kit_root
from garst.sizing.network import Element, bond_wire_ohm

MU0 = 4e-7 * math.pi
EDGES = ("north", "east", "south", "west")
NETS = ("VSS", "VDDNOM", "OUT", "RFIN", "IBIAS", "BIAS_EN")
METALS = ("met1", "met2", "met3", "met4", "met5")
PAD_FIELDS = ("position_um", "length_mm", "loop_height_um", "diameter_um")
RUN_FIELDS = ("length_um", "width_um", "thickness_um", "sheet_ohm")
ELEMENT_PREFIX = "package"


@dataclass
class Wire:
    """One bond wire from its pad, with the pad's place on the die's edge."""

    name: str
    net: str
    edge: str
    position_um: float
    length_mm: float
    loop_height_um: float
    diameter_um: float

    @property
    def length(self):
        return self.length_mm * 1e-3

    @property
    def radius(self):
        return self.diameter_um * 0.5e-6

    @property
    def height(self):
        return self.loop_height_um * 1e-6


def filament_mutual(length_a, length_b, distance):
    """Partial mutual inductance in H of two parallel filaments that start side by side, lengths and distance in m.

    This is Grover's form for parallel filaments with offset ends, taken with both starts at the die's
    edge. For equal lengths l it reduces to (mu0 l / 2 pi) (asinh(l/d) - sqrt(1 + d^2/l^2) + d/l).
    """
    def part(span):
        return span * math.asinh(span / distance) - math.hypot(span, distance)

    if not distance > 0:
        raise SizingError(f"two parallel filaments need a positive distance, got {distance!r} m")
    return MU0 / (4 * math.pi) * (part(length_a) + part(-length_b) - part(length_a - length_b) - part(0.0))


def wire_self(length, radius):
    """Partial self inductance in H of a round wire at high frequency, with its current on its surface.

    The wire is taken as a filament at a distance of its radius from itself, Grover's exact form, which
    tends to (mu0 l / 2 pi) (ln(2l/r) - 1) for l much longer than r.
    """
    return filament_mutual(length, length, radius)


def strip_self(length, width, thickness):
    """Partial self inductance in H of a flat strip, (mu0 l / 2 pi) (ln(2l/(w+t)) + 0.5 + 0.2235 (w+t)/l)."""
    across = width + thickness
    return MU0 * length / (2 * math.pi) * (math.log(2 * length / across) + 0.5 + 0.2235 * across / length)


def _number(entry, key, label):
    if key not in entry:
        raise SizingError(f"{label} has no {key}")
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{label}: {key} must be a finite number, got {value!r}")
    return float(value)


def _positive(entry, key, label):
    value = _number(entry, key, label)
    if value <= 0:
        raise SizingError(f"{label}: {key} must be positive, got {value:g}")
    return value


def wires(package):
    """The package's wires, each named after its net and its count on that net, once its geometry is checked.

    Every pad must sit inside its edge, and pads on one edge must be at least the pad pitch apart.
    """
    if not isinstance(package, dict):
        raise SizingError("the sizing table has no [package] section")
    pitch = _positive(package, "pad_pitch_um", "package")
    side = _positive(package, "pad_side_um", "package")
    die = _positive(package, "die_side_um", "package")
    if side > pitch:
        raise SizingError(f"package: pads of {side:g} um do not fit a pitch of {pitch:g} um")
    pads = package.get("pad")
    if not isinstance(pads, list) or not pads:
        raise SizingError("package has no [[package.pad]] entries")

    # check each pad and name its wire
    found, counts = [], {}
    for index, pad in enumerate(pads):
        label = f"package pad {index}"
        if not isinstance(pad, dict):
            raise SizingError(f"{label} is not a table")
        net, edge = pad.get("name"), pad.get("edge")
        if net not in NETS:
            raise SizingError(f"{label}: unknown name {net!r}; a pad is one of {', '.join(NETS)}")
        label = f"package pad {index} ({net})"
        if edge not in EDGES:
            raise SizingError(f"{label}: unknown edge {edge!r}; an edge is one of {', '.join(EDGES)}")
        position = _number(pad, "position_um", label)
        length, height, diameter = (_positive(pad, key, label) for key in PAD_FIELDS[1:])
        if not side / 2 <= position <= die - side / 2:
            raise SizingError(f"{label}: position {position:g} um puts the pad off the {die:g} um {edge} edge")
        found.append(Wire(f"{net.lower()}{counts.get(net, 0)}", net, edge, position, length, height, diameter))
        counts[net] = counts.get(net, 0) + 1

    # refuse pads that share a place or sit closer than the pitch
    for edge in EDGES:
        row = sorted((wire for wire in found if wire.edge == edge), key=lambda wire: wire.position_um)
        for first, second in zip(row, row[1:]):
            gap = second.position_um - first.position_um
            if gap == 0:
                raise SizingError(f"package: pads {first.name} and {second.name} share position {first.position_um:g} um "
                                  f"on the {edge} edge")
            if gap < pitch - 1e-9:
                raise SizingError(f"package: pads {first.name} and {second.name} are {gap:g} um apart on the {edge} edge, "
                                  f"closer than the {pitch:g} um pitch")
    missing = [net for net in NETS if net not in counts]
    if missing:
        raise SizingError(f"package has no pad for {', '.join(missing)}")
    return found


def inductance_matrix(package):
    """Loop inductance matrix in H of every wire, with the wires in the order of the pad list.

    Each wire is a straight round wire of its length, its loop height above the paddle and its
    diameter, running out from its pad at right angles to its edge. Wires on one edge are parallel
    filaments at the distance between their pads and couple by their partial mutual inductance.
    Wires on different edges are taken as uncoupled. With a ground plane, the current returns in the
    paddle under the wires, so each wire meets its own image at twice its height and the images of
    the others: a wire's loop inductance is L - M(2h), and a pair's mutual is M(d) - M(sqrt(d^2 + (ha + hb)^2)).
    """
    found = wires(package)
    plane = package.get("ground_plane")
    if not isinstance(plane, bool):
        raise SizingError(f"package: ground_plane must be true or false, got {plane!r}")
    matrix = np.zeros((len(found), len(found)))
    for row, first in enumerate(found):
        for column, second in enumerate(found):
            if first.edge != second.edge:
                continue
            distance = abs(first.position_um - second.position_um) * 1e-6
            if row == column:
                value = wire_self(first.length, first.radius)
            else:
                value = filament_mutual(first.length, second.length, distance)
            if plane:
                value -= filament_mutual(first.length, second.length, math.hypot(distance, first.height + second.height))
            matrix[row, column] = value
    return found, matrix


def coupling(matrix):
    """Coupling factor k = M / sqrt(L1 L2) of every pair."""
    diagonal = np.sqrt(np.diag(matrix))
    return matrix / np.outer(diagonal, diagonal)


def parallel_henry(matrix, members):
    """Inductance of wires joined at both ends, with their currents shared as the coupled wires set them."""
    if not members:
        raise SizingError("a group of parallel wires needs at least one wire")
    inside = matrix[np.ix_(members, members)]
    return 1 / np.linalg.inv(inside).sum()


def loop_henry(matrix, forward, back):
    """Inductance of a loop out through one group of parallel wires and back through another."""
    members = list(forward) + list(back)
    if not forward or not back or len(set(members)) != len(members):
        raise SizingError("a loop needs two groups of wires that share no wire")
    inverse = np.linalg.inv(matrix[np.ix_(members, members)])

    # solve for the two group voltages that carry +1 A out and 1 A back
    split = len(forward)
    sums = np.array([[inverse[:split, :split].sum(), inverse[:split, split:].sum()],
                     [inverse[split:, :split].sum(), inverse[split:, split:].sum()]])
    forward_v, back_v = np.linalg.solve(sums, [1.0, -1.0])
    return forward_v - back_v


def members_of(found, net):
    return [index for index, wire in enumerate(found) if wire.net == net]


def metal_figures(metal):
    """Thickness in um of a metal from the kit's Magic tech file and its typical sheet resistance from the kit's models."""
    if metal not in METALS:
        raise SizingError(f"unknown metal {metal!r}; a run is on one of {', '.join(METALS)}")
    level = metal[-1]
    tech = kit_file("libs.tech", "magic", f"{kit_root().name}.tech").read_text()
    match = re.search(rf"^\s*height\s+allm{level}\s+(\S+)\s+(\S+)\s*$", tech, re.MULTILINE)
    if not match:
        raise SizingError(f"the kit's Magic tech file gives no height of allm{level}")
    sheets = kit_file("libs.tech", "combined", "continuous", "parameters_res_nom.spice").read_text()
    sheet = re.search(rf"^\.param\s+sw_sky130_fd_pr__res_generic_m{level}_rs\s*=\s*\{{\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)", sheets, re.MULTILINE)
    if not sheet:
        raise SizingError(f"the kit's typical resistor parameters give no sheet resistance of {metal}")
    return float(match.group(2)), float(sheet.group(1))


def resistor_model(metal):
    """The kit's metal resistor for a run."""
    if metal not in METALS:
        raise SizingError(f"unknown metal {metal!r}; a run is on one of {', '.join(METALS)}")
    return f"sky130_fd_pr__res_generic_m{metal[-1]}"


def run_geometry(length_um, width_um, metal):
    """The on-chip run from a port to its pads, with its metal's thickness and typical sheet resistance."""
    thickness, sheet = metal_figures(metal)
    return {"length_um": length_um, "width_um": width_um, "metal": metal, "thickness_um": thickness, "sheet_ohm": sheet}


def run_of(package, net):
    """A port's run with its inductance and its typical resistance, from the geometry that the table holds."""
    runs = package.get("run")
    if not isinstance(runs, dict) or not isinstance(runs.get(net), dict):
        raise SizingError(f"package has no run for {net} ([package.run.{net}])")
    run = runs[net]
    figures = {key: _positive(run, key, f"package run {net}") for key in RUN_FIELDS}
    resistor_model(run.get("metal"))
    henry = strip_self(figures["length_um"] * 1e-6, figures["width_um"] * 1e-6, figures["thickness_um"] * 1e-6)
    return dict(figures, metal=run["metal"], henry=henry, ohm=figures["sheet_ohm"] * figures["length_um"] / figures["width_um"])


def wire_ohm(wire, frequency):
    return bond_wire_ohm(wire.length_mm, wire.diameter_um, frequency)


def group_figures(package, frequency):
    """Each net's wires in parallel and its run.

    The figures are the count of wires, one wire's loop inductance, the wires' coupled and uncoupled
    inductance in parallel, their resistance at the frequency, and the run's inductance and resistance.
    """
    found, matrix = inductance_matrix(package)
    figures = {}
    for net in NETS:
        members = members_of(found, net)
        run = run_of(package, net)
        figures[net] = {"wires": len(members), "wire_henry": matrix[members[0], members[0]],
                        "henry": parallel_henry(matrix, members),
                        "uncoupled_henry": 1 / sum(1 / matrix[index, index] for index in members),
                        "ohm": 1 / sum(1 / wire_ohm(found[index], frequency) for index in members),
                        "run_henry": run["henry"], "run_ohm": run["ohm"]}
    return figures


def coupling_figures(package):
    """The largest coupling factor and its pair, and the loop of the supply out on VDDNOM and back on VSS."""
    found, matrix = inductance_matrix(package)
    factors = coupling(matrix)
    np.fill_diagonal(factors, 0.0)
    row, column = np.unravel_index(np.argmax(np.abs(factors)), factors.shape)
    supply = loop_henry(matrix, members_of(found, "VDDNOM"), members_of(found, "VSS"))
    return {"largest_k": float(factors[row, column]), "largest_pair": f"{found[row].name} {found[column].name}",
            "supply_loop_henry": supply + run_of(package, "VDDNOM")["henry"] + run_of(package, "VSS")["henry"]}


def pad_capacitance(package):
    return _positive(package, "pad_farad", "package")


def path_elements(package, net, die_node, lead_node, vss_node, frequency):
    """The path from a die node to its lead as a scalar network: the run, the pads and the wires in parallel.

    The wires of the net act as their coupled parallel inductance, with every other net's wires
    carrying no current, so the path suits a net whose coupling to other nets is small.
    """
    run = run_of(package, net)
    group = group_figures(package, frequency)[net]
    pad_node = f"{net.lower()}_pad"
    pad = pad_capacitance(package)
    label = net.lower()
    return [Element(f"{ELEMENT_PREFIX}run{label}", "L", die_node, pad_node, run["henry"], run["ohm"]),
            *[Element(f"{ELEMENT_PREFIX}pad{label}{index}", "C", pad_node, vss_node, pad) for index in range(group["wires"])],
            Element(f"{ELEMENT_PREFIX}bond{label}", "L", pad_node, lead_node, group["henry"], group["ohm"])]


def centred(count, pitch, die_side):
    """Positions of a row of pads at the pitch, centred on an edge."""
    return [die_side / 2 + (index - (count - 1) / 2) * pitch for index in range(count)]


def default_order(vss, vddnom):
    """The VDDNOM pads in the middle of the supply edge, between two halves of the VSS pads."""
    return ["VSS"] * ((vss + 1) // 2) + ["VDDNOM"] * vddnom + ["VSS"] * (vss // 2)


def plan(layout, counts, order, runs, pad_farad):
    """The package section: every pad on its edge with its wire, and every port's run.

    layout gives the package's figures, the down-bond and the lead wire, and the edge of each kind of
    pad. The supply pads go on their edge in the given order and every other group is centred on its
    own edge. The die's side grows to hold the longest row, with a pitch spare at each end.
    """
    pitch = layout["pad_pitch_um"]
    if not (isinstance(pitch, (int, float)) and pitch > 0):
        raise SizingError(f"package: pad pitch must be positive, got {pitch!r} um")
    if sorted(order) != sorted(["VSS"] * counts["vss"] + ["VDDNOM"] * counts["vddnom"]):
        raise SizingError(f"package: the supply order holds {order.count('VSS')} VSS and {order.count('VDDNOM')} VDDNOM pads, "
                          f"not {counts['vss']} and {counts['vddnom']}")
    rows = {edge: [] for edge in EDGES}
    rows[layout["supply_edge"]] += list(order)
    rows[layout["out_edge"]] += ["OUT"] * counts["out"]
    rows[layout["rfin_edge"]] += ["RFIN"]
    rows[layout["bias_edge"]] += ["IBIAS", "BIAS_EN"]
    longest = max(len(row) for row in rows.values())
    die = max(layout["die_side_um"], (longest + 1) * pitch)

    # place each row and give each pad its wire
    pads = []
    for edge in EDGES:
        for name, position in zip(rows[edge], centred(len(rows[edge]), pitch, die)):
            wire = layout["down_bond"] if name == "VSS" else layout["lead_wire"]
            pads.append({"name": name, "edge": edge, "position_um": position, "length_mm": wire["length_mm"],
                         "loop_height_um": wire["loop_height_um"], "diameter_um": layout["wire_diameter_um"]})
    return {"kind": layout["kind"], "ground_plane": layout["ground_plane"], "die_side_um": die, "pad_pitch_um": pitch,
            "pad_side_um": layout["pad_side_um"], "pad_farad": pad_farad, "supply_order": list(order),
            "run": {net: run_geometry(**runs[net]) for net in NETS}, "pad": pads}


def summary(package, frequency):
    """The figures of a package that the sizing table records beside it."""
    return {"group": group_figures(package, frequency), "coupling": coupling_figures(package)}
