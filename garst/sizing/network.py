"""Off-chip networks, pads and bond wires"""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import least_squares

from garst.sizing.kit import SizingError

INDUCTOR_Q = 50.0
CAPACITOR_Q = 300.0
GROUND = "0"


@dataclass
class Element:
    """A lossy inductor or capacitor, or a resistor, between two nodes."""

    name: str
    kind: str           # "L", "C" or "R"
    node_a: str
    node_b: str
    value: float        # H, F or ohm
    series_ohm: float = 0.0

    def impedance(self, frequency):
        omega = 2 * math.pi * frequency
        if self.kind == "L":
            return self.series_ohm + 1j * omega * self.value
        if self.kind == "C":
            return self.series_ohm + 1 / (1j * omega * self.value)
        return complex(self.value)


def inductor(name, node_a, node_b, henry, frequency, q=INDUCTOR_Q):
    return Element(name, "L", node_a, node_b, henry, 2 * math.pi * frequency * henry / q)


def capacitor(name, node_a, node_b, farad, frequency, q=CAPACITOR_Q):
    return Element(name, "C", node_a, node_b, farad, 1 / (2 * math.pi * frequency * farad * q))


def shunt(name, node_a, node_b, susceptance, frequency):
    """A capacitor for a positive susceptance at the frequency, an inductor for a negative one."""
    omega = 2 * math.pi * frequency
    if susceptance >= 0:
        return capacitor(name, node_a, node_b, max(susceptance, 1e-9) / omega, frequency)
    return inductor(name, node_a, node_b, -1 / (omega * susceptance), frequency)


def series(name, node_a, node_b, reactance, frequency):
    """An inductor for a positive reactance at the frequency, a capacitor for a negative one."""
    omega = 2 * math.pi * frequency
    if reactance >= 0:
        return inductor(name, node_a, node_b, max(reactance, 1e-6) / omega, frequency)
    return capacitor(name, node_a, node_b, -1 / (omega * reactance), frequency)


@dataclass
class Network:
    """Elements between named nodes, with node 0 as ground."""

    elements: list = field(default_factory=list)
    grounds: tuple = (GROUND,)

    def nodes(self):
        names = {node for element in self.elements for node in (element.node_a, element.node_b)}
        return sorted(names - set(self.grounds))

    def solve(self, frequency, port, current=1.0):
        """Node voltages for a current driven into the port."""
        nodes = self.nodes()
        index = {node: place for place, node in enumerate(nodes)}
        admittance = np.zeros((len(nodes), len(nodes)), dtype=complex)
        for element in self.elements:
            y = 1 / element.impedance(frequency)
            a, b = index.get(element.node_a), index.get(element.node_b)
            if a is not None:
                admittance[a, a] += y
            if b is not None:
                admittance[b, b] += y
            if a is not None and b is not None:
                admittance[a, b] -= y
                admittance[b, a] -= y
        drive = np.zeros(len(nodes), dtype=complex)
        drive[index[port]] = current
        voltages = np.linalg.solve(admittance, drive)
        return {node: voltages[index[node]] for node in nodes}

    def impedance(self, frequency, port):
        return self.solve(frequency, port)[port]

    def efficiency(self, frequency, port, load):
        """Power in the load resistor over the power driven into the port."""
        voltages = self.solve(frequency, port)
        resistor = next(element for element in self.elements if element.name == load)
        across = voltages.get(resistor.node_a, 0) - voltages.get(resistor.node_b, 0)
        delivered = 0.5 * abs(across) ** 2 / resistor.value
        driven = 0.5 * voltages[port].real
        return delivered / driven


def bond_wire_ohm(length_mm, diameter_um, frequency, resistivity=2.44e-8):
    """Series resistance of a round gold wire with skin effect."""
    mu0 = 4e-7 * math.pi
    depth = math.sqrt(resistivity / (math.pi * frequency * mu0))
    radius = diameter_um * 1e-6 / 2
    conducting = math.pi * (radius ** 2 - max(radius - depth, 0) ** 2)
    return resistivity * length_mm * 1e-3 / conducting


def pad_farad(side_um, area_af_um2, perimeter_af_um):
    return (side_um ** 2 * area_af_um2 + 4 * side_um * perimeter_af_um) * 1e-18


def match_elements(values, frequency):
    """The L-section between the tank and the DC block, shunt element first or series element first."""
    if values["match_order"] == "shunt_first":
        return [shunt("shunt", "tank", GROUND, values["match_shunt_siemens"], frequency),
                series("series", "tank", "match", values["match_series_ohm"], frequency)]
    return [series("series", "tank", "match", values["match_series_ohm"], frequency),
            shunt("shunt", "match", GROUND, values["match_shunt_siemens"], frequency)]


OUTPUT_GROUNDS = (GROUND, "vss", "vddh")


def output_network(values, frequency, drain_farad=None):
    """The output network seen from the die's OUT node, with VDDh and the die's VSS as AC ground.

    values["package"] holds the path from the die's OUT node through its run, pads and wires to the
    OUT lead (node board), where the board's parts begin.
    """
    f0 = frequency
    elements = []
    if drain_farad:
        elements.append(Element("drain", "C", "out", "vss", drain_farad))
    elements += list(values["package"])
    elements += [
        inductor("choke", "vddh", "board", values["choke_henry"], f0),
        inductor("trapl", "board", "trap", values["trap_henry"], f0),
        capacitor("trapc", "trap", GROUND, values["trap_farad"], f0),
        inductor("tankl", "board", "tank", values["tank_henry"], f0),
        capacitor("tankc", "board", "tank", values["tank_farad"], f0),
        *match_elements(values, f0),
        capacitor("block", "match", "load", values["block_farad"], f0),
        Element("load", "R", "load", GROUND, values["load_ohm"]),
    ]
    return Network(elements, OUTPUT_GROUNDS)


def match_start(target, load, order):
    """Lossless L-section (shunt siemens, series ohm) that turns the load into the target impedance, or None."""
    if order == "shunt_first":
        admittance = 1 / target
        if admittance.real <= 0 or admittance.real > 1 / load.real:
            return None
        reactance = math.sqrt(load.real / admittance.real - load.real ** 2) - load.imag
        return admittance.imag - (1 / (load + 1j * reactance)).imag, reactance
    admittance = 1 / load
    if target.real <= 0 or target.real > 1 / admittance.real:
        return None
    susceptance = math.sqrt(admittance.real / target.real - admittance.real ** 2) - admittance.imag
    return susceptance, target.imag - (1 / (admittance + 1j * susceptance)).imag


def design_output(fixed, drain_farad, drain_ohm, frequency):
    """Trap and match values that give drain_ohm at f0, a short at 2f0 and an open at 3f0 behind drain_farad."""
    f0 = frequency
    tight = dict(xtol=1e-14, ftol=1e-14, gtol=1e-14, max_nfev=2000)

    def build(trap, match, order):
        values = dict(fixed, match_order=order)
        values["trap_henry"], values["trap_farad"] = math.exp(trap[0]) * 1e-9, math.exp(trap[1]) * 1e-12
        values["match_shunt_siemens"], values["match_series_ohm"] = match[0] / drain_ohm, match[1] * drain_ohm
        return values, output_network(values, f0, drain_farad)

    def harmonics(trap, match, order):
        net = build(trap, match, order)[1]
        z2, z3 = net.impedance(2 * f0, "out"), net.impedance(3 * f0, "out")
        return [z2.imag / drain_ohm, (1 / z3).imag * drain_ohm]

    def fundamental(match, trap, order):
        z1 = build(trap, match, order)[1].impedance(f0, "out")
        return [(z1.real - drain_ohm) / drain_ohm, z1.imag / drain_ohm]

    def merit(trap, match, order):
        net = build(trap, match, order)[1]
        return abs(net.impedance(2 * f0, "out")) / drain_ohm + drain_ohm / abs(net.impedance(3 * f0, "out"))

    def needed_at_tank(trap, order):
        """Impedance that the match and load must show at the tank's far side for drain_ohm at OUT."""
        kept = [element for element in build(trap, [0.0, 0.0], order)[1].elements
                if element.name not in ("shunt", "series", "block", "load")]

        # load the tank's far end with a test impedance and solve for the one that gives drain_ohm
        def residual(parts):
            omega = 2 * math.pi * f0
            reactance = (Element("testx", "L", "test", GROUND, parts[1] * drain_ohm / omega) if parts[1] >= 0 else
                         Element("testx", "C", "test", GROUND, -1 / (omega * parts[1] * drain_ohm)))
            test = Network(kept + [Element("testr", "R", "tank", "test", parts[0] * drain_ohm), reactance], OUTPUT_GROUNDS)
            z1 = test.impedance(f0, "out")
            return [(z1.real - drain_ohm) / drain_ohm, z1.imag / drain_ohm]

        fit = least_squares(residual, [0.5, 0.1], **tight)
        if max(abs(r) for r in fit.fun) > 1e-6 or fit.x[0] <= 0:
            return None
        return complex(fit.x[0], fit.x[1]) * drain_ohm

    # start the trap from the best point of a coarse grid, so that the 3f0 root is the open and not a series resonance
    grid = [(math.log(henry), math.log(farad)) for henry in np.geomspace(0.03, 10, 36) for farad in np.geomspace(0.3, 100, 36)]
    load = complex(fixed["load_ohm"], -1 / (2 * math.pi * f0 * fixed["block_farad"]))

    # solve the harmonic terminations and the match in turn, since each barely moves the other
    best = None
    for order in ("shunt_first", "series_first"):
        match = [0.0, 0.0]
        trap = list(min(grid, key=lambda point: merit(point, match, order)))
        for _ in range(8):
            trap = list(least_squares(harmonics, trap, args=(match, order), **tight).x)
            target = needed_at_tank(trap, order)
            start = match_start(target, load, order) if target is not None else None
            if start is None:
                break
            match = [start[0] * drain_ohm, start[1] / drain_ohm]
            match = list(least_squares(fundamental, match, args=(trap, order), **tight).x)
        values, net = build(trap, match, order)
        error = max(abs(r) for r in harmonics(trap, match, order) + fundamental(match, trap, order))
        z2, z3 = net.impedance(2 * f0, "out"), net.impedance(3 * f0, "out")
        if error > 1e-6 or abs(z2) > 0.2 * drain_ohm or abs(z3) < 2 * drain_ohm:
            continue
        score = net.efficiency(f0, "out", "load")
        if best is None or score > best[0]:
            best = (score, values)
    if best is None:
        raise SizingError(f"no output network gives {drain_ohm:g} ohm with a 2f0 short and a 3f0 open "
                          f"behind {drain_farad * 1e12:.2f} pF of drain capacitance")
    return best[1]


def input_network(values, frequency, gate_farad, gate_ohm):
    """The input network from the 50 ohm source to the gate of M1, with the gate as a shunt RC.

    values["package"] holds the path from the RFIN lead (node lead) through its wire, pad and run to
    the gate, with the die's VSS as AC ground.
    """
    f0 = frequency
    return Network([
        series("inseries", "src", "mid", values["series_ohm"], f0),
        shunt("inshunt", "mid", GROUND, values["shunt_siemens"], f0),
        capacitor("inblock", "mid", "lead", values["block_farad"], f0),
        *values["package"],
        Element("gate", "C", "gate", GROUND, gate_farad),
        Element("gateshunt", "R", "gate", GROUND, gate_ohm),
    ], (GROUND, "vss"))


def supply_network(values, frequency):
    """The board's decoupling of VDDNOM at its lead and of VDDh."""
    return Network([
        capacitor("decvddnom", "vddnom_board", GROUND, values["decoupling_farad"], frequency),
        capacitor("decvddh", "vddh", GROUND, values["decoupling_farad"], frequency),
    ])


def design_input(block_farad, gate_farad, gate_ohm, source_ohm, frequency, path):
    """Series and shunt values that match the source through the RFIN path to the gate at f0."""
    def values_of(unknowns):
        return {"series_ohm": unknowns[0] * source_ohm, "shunt_siemens": unknowns[1] / source_ohm, "block_farad": block_farad,
                "package": list(path)}

    def residuals(unknowns):
        z = input_network(values_of(unknowns), frequency, gate_farad, gate_ohm).impedance(frequency, "src")
        return [(z.real - source_ohm) / source_ohm, z.imag / source_ohm]

    for start in ([1.5, -0.5], [1.5, 0.5], [-1.5, 0.5], [-1.5, -0.5]):
        fit = least_squares(residuals, start, xtol=1e-14, ftol=1e-14, gtol=1e-14, max_nfev=2000)
        if max(abs(r) for r in fit.fun) < 1e-6:
            return values_of(fit.x)
    raise SizingError(f"no input network matches {source_ohm:g} ohm to the gate ({gate_farad * 1e12:.2f} pF, {gate_ohm:g} ohm)")
