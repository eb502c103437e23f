"""Package model"""

import copy
import math
import re
import tomllib

import numpy as np
import pytest
from scipy.integrate import dblquad

from garst.sizing import first_pass, package, stack
from garst.sizing.kit import SizingError
from tests.conftest import ROOT

F0 = 915e6
NH = 1e-9

# hand figures in nH: 0.2 nH/mm x length in mm x the bracket of each form
SELF_1MM = 0.2 * (math.asinh(80) - math.sqrt(1 + 1 / 6400) + 1 / 80)        # l/r = 80
SELF_1MM_LONG = 0.2 * (math.log(160) - 1)                                    # ln(2l/r) - 1
MUTUAL_1MM_100UM = 0.2 * (math.log(10 + math.sqrt(101)) - math.sqrt(1.01) + 0.1)
IMAGE_1MM_400UM = 0.2 * (math.log(2.5 + math.sqrt(7.25)) - math.sqrt(1.16) + 0.4)
IMAGE_1MM_412UM = 0.2 * (math.log(1 / 0.41231 + math.sqrt(1 + 1 / 0.17)) - math.sqrt(1.17) + 0.41231)


@pytest.fixture(scope="module")
def table():
    return tomllib.loads((ROOT / "design" / "pa_stage.toml").read_text())


def pad(name, edge, position, length=1.0, height=250.0, diameter=25.0):
    return {"name": name, "edge": edge, "position_um": position, "length_mm": length, "loop_height_um": height,
            "diameter_um": diameter}


def layout(rows, plane=True, pitch=100.0, die=2500.0):
    """A package with the given rows of (name, edge, position, length, height) and one pad of every other net."""
    pads = [pad(*row) for row in rows]
    named = {entry["name"] for entry in pads}
    spare = [net for net in package.NETS if net not in named]
    pads += [pad(net, "west", 300.0 + 200.0 * index) for index, net in enumerate(spare)]
    run = {"length_um": 300.0, "width_um": 20.0, "metal": "met4", "thickness_um": 0.845, "sheet_ohm": 0.046}
    return {"ground_plane": plane, "die_side_um": die, "pad_pitch_um": pitch, "pad_side_um": 80.0, "pad_farad": 0.178e-12,
            "pad": pads, "run": {net: dict(run) for net in package.NETS}}


def row(count, pitch=100.0, length=1.0, height=200.0, plane=True, net="VSS"):
    return layout([(net, "south", 300.0 + index * pitch, length, height) for index in range(count)], plane, pitch)


def figure(found, matrix, name, other=None):
    names = [wire.name for wire in found]
    return matrix[names.index(name), names.index(other or name)]


# inductance of one wire and of a pair

def test_self_inductance_of_one_wire_against_hand():
    found = package.wire_self(1e-3, 12.5e-6)
    print(f"1 mm, 25 um wire: {found / NH:.4f} nH, hand {SELF_1MM:.4f} nH exact, {SELF_1MM_LONG:.4f} nH long-wire form")
    assert found / NH == pytest.approx(SELF_1MM, rel=1e-6)
    assert found / NH == pytest.approx(0.8175, abs=5e-4)
    assert found / NH == pytest.approx(SELF_1MM_LONG, rel=5e-3)


def test_mutual_of_two_wires_at_100_um_against_hand():
    found = package.filament_mutual(1e-3, 1e-3, 100e-6)
    print(f"two 1 mm wires at 100 um: {found / NH:.4f} nH, hand {MUTUAL_1MM_100UM:.4f} nH")
    assert found / NH == pytest.approx(MUTUAL_1MM_100UM, rel=1e-6)
    assert found / NH == pytest.approx(0.4186, abs=5e-4)


@pytest.mark.parametrize("first, second", [(0.6e-3, 1.0e-3), (1.0e-3, 0.6e-3)])
def test_mutual_of_unequal_wires_against_the_neumann_integral(first, second):
    # mu0/4pi times the double integral of 1/r over both filaments, both starting at z = 0
    integral, _ = dblquad(lambda z2, z1: 1 / math.hypot(z1 - z2, 100e-6), 0, first, 0, second, epsabs=1e-12)
    hand = 1e-7 * integral
    found = package.filament_mutual(first, second, 100e-6)
    print(f"{first * 1e3:g} mm beside {second * 1e3:g} mm at 100 um: {found / NH:.5f} nH, integral {hand / NH:.5f} nH")
    assert found == pytest.approx(hand, rel=1e-6)


def test_mutual_needs_a_distance():
    with pytest.raises(SizingError, match="positive distance"):
        package.filament_mutual(1e-3, 1e-3, 0.0)


def test_neighbours_over_the_plane_against_hand():
    # loop L = L - M(2h), loop M = M(d) - M(sqrt(d^2 + 4h^2)), at h = 200 um and d = 100 um
    found, matrix = package.inductance_matrix(row(2))
    hand_self = SELF_1MM - IMAGE_1MM_400UM
    hand_mutual = MUTUAL_1MM_100UM - IMAGE_1MM_412UM
    hand_k = hand_mutual / hand_self
    k = package.coupling(matrix)[0, 1]
    print(f"over the plane: L {matrix[0, 0] / NH:.4f} nH (hand {hand_self:.4f}), M {matrix[0, 1] / NH:.4f} nH "
          f"(hand {hand_mutual:.4f}), k {k:.4f} (hand {hand_k:.4f})")
    assert matrix[0, 0] / NH == pytest.approx(hand_self, rel=1e-4)
    assert matrix[0, 1] / NH == pytest.approx(hand_mutual, rel=1e-4)
    assert k == pytest.approx(hand_k, rel=1e-4)
    assert k == pytest.approx(0.367, abs=0.001)


def test_two_coupled_wires_in_parallel_act_as_half_of_l_plus_m():
    found, matrix = package.inductance_matrix(row(2))
    hand = (SELF_1MM - IMAGE_1MM_400UM + MUTUAL_1MM_100UM - IMAGE_1MM_412UM) / 2
    both = package.parallel_henry(matrix, package.members_of(found, "VSS"))
    print(f"two coupled wires in parallel: {both / NH:.4f} nH, hand (L + M)/2 = {hand:.4f} nH")
    assert both / NH == pytest.approx(hand, rel=1e-4)
    assert both / NH == pytest.approx(0.4261, abs=5e-4)


def test_loop_through_two_wires_against_hand():
    # out on one wire and back on its neighbour: L1 + L2 - 2M, in free space
    found, matrix = package.inductance_matrix(layout([("VDDNOM", "south", 300.0), ("VSS", "south", 400.0)], plane=False))
    loop = package.loop_henry(matrix, package.members_of(found, "VDDNOM"), package.members_of(found, "VSS"))
    hand = 2 * SELF_1MM - 2 * MUTUAL_1MM_100UM
    print(f"loop through two 1 mm wires at 100 um: {loop / NH:.4f} nH, hand {hand:.4f} nH")
    assert loop / NH == pytest.approx(hand, rel=1e-6)


def test_loop_refuses_groups_that_share_a_wire():
    found, matrix = package.inductance_matrix(row(2))
    with pytest.raises(SizingError, match="share no wire"):
        package.loop_henry(matrix, [0, 1], [1])
    with pytest.raises(SizingError, match="share no wire"):
        package.loop_henry(matrix, [], [1])


# sixteen VSS wires, review case G1

def test_sixteen_wires_in_free_space_reproduce_the_review_figure():
    # G1 gives 238 pH in free space. With each wire's internal inductance, mu0 l / 8 pi = 0.05 nH, added
    # to the high-frequency self inductance and the wires' currents taken equal, the model gives it too.
    found, matrix = package.inductance_matrix(row(16, plane=False))
    members = package.members_of(found, "VSS")
    inside = matrix[np.ix_(members, members)]
    equal = inside.sum() / 16 ** 2
    low_frequency = (inside + np.eye(16) * 0.05 * NH).sum() / 16 ** 2
    exact = package.parallel_henry(matrix, members)
    print(f"16 wires in free space: {equal * 1e12:.1f} pH with equal currents, {low_frequency * 1e12:.1f} pH with the "
          f"internal inductance, {exact * 1e12:.1f} pH with the currents the coupling sets")
    assert low_frequency * 1e12 == pytest.approx(238, abs=1.0)
    assert (low_frequency - equal) * 1e12 == pytest.approx(50 / 16, rel=1e-6)
    assert exact <= equal
    assert exact * 1e12 == pytest.approx(228.5, abs=0.5)


def test_sixteen_wires_over_the_plane_couple_as_the_review_says_but_act_smaller():
    # G1 gives k = 0.36 between neighbours and 156 pH over a ground plane. The image at twice the loop
    # height gives k = 0.367 at 200 um, and cuts the far couplings, so the row acts as about 96 pH.
    found, matrix = package.inductance_matrix(row(16))
    members = package.members_of(found, "VSS")
    k = package.coupling(matrix)
    exact = package.parallel_henry(matrix, members)
    uncoupled = matrix[0, 0] / 16
    print(f"16 wires over the plane: neighbours k {k[0, 1]:.3f}, ends k {k[0, 15]:.3f}, {exact * 1e12:.1f} pH, "
          f"{uncoupled * 1e12:.1f} pH uncoupled")
    assert k[0, 1] == pytest.approx(0.367, abs=0.001)
    assert k[0, 15] < 0.05
    assert 2 * uncoupled < exact < 3 * uncoupled
    assert exact * 1e12 == pytest.approx(94.8, abs=0.5)


# the matrix of the committed plan

def test_matrix_of_the_committed_plan_is_symmetric_positive_definite_with_every_k_under_one(table):
    found, matrix = package.inductance_matrix(table["package"])
    factors = package.coupling(matrix)
    off = factors[~np.eye(len(found), dtype=bool)]
    print(f"{len(found)} wires, largest k {np.abs(off).max():.4f}, least eigenvalue {np.linalg.eigvalsh(matrix).min():.3e} H")
    assert np.array_equal(matrix, matrix.T)
    assert np.abs(off).max() < 1
    np.linalg.cholesky(matrix)
    edges = {wire.edge for wire in found}
    for first, second in zip(*np.triu_indices(len(found), 1)):
        if found[first].edge != found[second].edge:
            assert matrix[first, second] == 0
    assert len(edges) == 4


def test_committed_subcircuit_couples_every_pair_on_an_edge(table, root):
    found, matrix = package.inductance_matrix(table["package"])
    text = (root / "cells" / "pa_networks.spice").read_text()
    body = text[text.index(".subckt pa_package"):text.index(".ends pa_package")]
    couplings = re.findall(r"^K(\S+) L(\S+) L(\S+) (\S+)$", body, re.MULTILINE)
    pairs = sum(1 for first, second in zip(*np.triu_indices(len(found), 1)) if found[first].edge == found[second].edge)
    print(f"{len(couplings)} K elements for {pairs} pairs on one edge")
    assert len(couplings) == pairs
    factors = package.coupling(matrix)
    names = [wire.name for wire in found]
    for _, first, second, value in couplings:
        assert abs(float(value)) < 1
        assert float(value) == pytest.approx(factors[names.index(first), names.index(second)], rel=1e-5)


def test_largest_coupling_is_found_in_either_order():
    close = [("IBIAS", "north", 300.0), ("BIAS_EN", "north", 400.0)]
    apart = [("VSS", "south", 300.0), ("VDDNOM", "south", 700.0)]
    for rows in (close + apart, apart + close):
        figures = package.coupling_figures(layout(rows))
        print(figures)
        assert figures["largest_pair"] == "ibias0 bias_en0"


# the on-chip runs

def test_run_against_hand():
    # 300 um of met4 at 20 um: 0.2 nH/mm x 0.3 mm x (ln(600/20.845) + 0.5 + 0.2235 x 20.845/300), 15 squares
    thickness, sheet = package.metal_figures("met4")
    run = package.run_of({"run": {"VSS": package.run_geometry(300.0, 20.0, "met4")}}, "VSS")
    hand = 0.2 * 0.3 * (math.log(600 / 20.845) + 0.5 + 0.2235 * 20.845 / 300)
    print(f"met4 {thickness} um thick at {sheet} ohm a square; run {run['henry'] / NH:.4f} nH (hand {hand:.4f}), {run['ohm']:.4f} ohm")
    assert (thickness, sheet) == (0.845, 0.046)
    assert run["henry"] / NH == pytest.approx(hand, rel=1e-6)
    assert run["henry"] / NH == pytest.approx(0.2325, abs=5e-4)
    assert run["ohm"] == pytest.approx(0.69, rel=1e-9)


def test_wire_resistance_against_hand():
    # gold at 915 MHz: skin depth 2.60 um in a 12.5 um radius, 182.9 um2 that conducts
    depth = math.sqrt(2.44e-8 / (math.pi * F0 * 4e-7 * math.pi))
    hand = 2.44e-8 * 1e-3 / (math.pi * (12.5e-6 ** 2 - (12.5e-6 - depth) ** 2))
    found = package.wire_ohm(package.Wire("vss0", "VSS", "south", 300.0, 1.0, 200.0, 25.0), F0)
    print(f"1 mm wire: {found:.4f} ohm, hand {hand:.4f} ohm, skin depth {depth * 1e6:.2f} um")
    assert found == pytest.approx(hand, rel=1e-9)
    assert found == pytest.approx(0.1334, abs=1e-4)


# the committed plan and its figures

def test_committed_plan_holds_the_chosen_pads(table):
    section = table["package"]
    found = package.wires(section)
    counts = {net: sum(wire.net == net for wire in found) for net in package.NETS}
    edges = {net: {wire.edge for wire in found if wire.net == net} for net in package.NETS}
    print(counts, edges)
    assert counts == {"VSS": 16, "VDDNOM": 4, "OUT": 2, "RFIN": 1, "IBIAS": 1, "BIAS_EN": 1}
    assert edges["OUT"].isdisjoint(edges["RFIN"] | edges["VSS"] | edges["IBIAS"])
    supply = sorted((wire for wire in found if wire.net in ("VSS", "VDDNOM")), key=lambda wire: wire.position_um)
    assert [wire.net for wire in supply] == section["supply_order"] == stack.CHOSEN["supply_order"]
    assert all(wire.length_mm == 0.6 for wire in found if wire.net == "VSS")
    assert all(wire.length_mm == 1.0 for wire in found if wire.net != "VSS")


def test_committed_group_figures_follow_from_the_plan(table):
    section = table["package"]
    figures = package.summary(section, F0)
    for net, group in section["group"].items():
        for key, value in group.items():
            assert figures["group"][net][key] == pytest.approx(value, rel=1e-4), f"{net} {key}"
    assert figures["coupling"]["supply_loop_henry"] == pytest.approx(section["coupling"]["supply_loop_henry"], rel=1e-4)
    print({net: round(group["henry"] * 1e12, 1) for net, group in section["group"].items()})


def test_out_path_carries_the_coupled_pair(table):
    # the OUT pair alone on its edge: (L + M)/2 in series with its run, the pads to VSS
    section = table["package"]
    found, matrix = package.inductance_matrix(section)
    first, second = package.members_of(found, "OUT")
    elements = {element.name: element for element in first_pass.out_path(section)}
    print({name: (element.node_a, element.node_b, element.value) for name, element in elements.items()})
    assert elements["packagebondout"].value == pytest.approx((matrix[first, first] + matrix[first, second]) / 2, rel=1e-12)
    assert elements["packagerunout"].value == pytest.approx(package.run_of(section, "OUT")["henry"], rel=1e-12)
    assert [name for name in elements if name.startswith("packagepad")] == ["packagepadout0", "packagepadout1"]
    assert (elements["packagerunout"].node_a, elements["packagebondout"].node_b) == ("out", "board")


def test_plan_grows_the_die_for_a_long_row():
    section = first_pass.package_plan({"out": 1, "vss": 40, "vddnom": 40})
    found = package.wires(section)
    print(f"die side {section['die_side_um']} um for 80 supply pads")
    assert section["die_side_um"] == 8100.0
    assert sum(wire.net == "VSS" for wire in found) == 40


def test_plan_refuses_an_order_that_disagrees_with_the_counts():
    with pytest.raises(SizingError, match="holds 3 VSS and 2 VDDNOM pads, not 4 and 2"):
        first_pass.package_plan({"out": 2, "vss": 4, "vddnom": 2}, ["VSS", "VDDNOM", "VSS", "VDDNOM", "VSS"])


def test_plan_refuses_a_negative_pitch():
    layout_values = dict(first_pass.PACKAGE, pad_pitch_um=-100.0)
    with pytest.raises(SizingError, match="pad pitch must be positive, got -100.0 um"):
        package.plan(layout_values, {"out": 2, "vss": 4, "vddnom": 2}, package.default_order(4, 2), first_pass.RUNS, 0.178e-12)


# garbled geometry

def garbled(change):
    section = row(3)
    change(section)
    return section


@pytest.mark.parametrize("change, message", [
    (lambda section: section.update(pad_pitch_um=-100.0), "pad_pitch_um must be positive, got -100"),
    (lambda section: section.update(pad_pitch_um=float("nan")), "pad_pitch_um must be a finite number"),
    (lambda section: section.pop("die_side_um"), "package has no die_side_um"),
    (lambda section: section["pad"][1].pop("length_mm"), r"package pad 1 \(VSS\) has no length_mm"),
    (lambda section: section["pad"][1].update(length_mm="1 mm"), r"package pad 1 \(VSS\): length_mm must be a finite number"),
    (lambda section: section["pad"][0].update(loop_height_um=0.0), r"package pad 0 \(VSS\): loop_height_um must be positive"),
    (lambda section: section["pad"][2].update(position_um=300.0), "pads vss0 and vss2 share position 300 um on the south edge"),
    (lambda section: section["pad"][1].update(position_um=399.0), "pads vss0 and vss1 are 99 um apart on the south edge, "
                                                                   "closer than the 100 um pitch"),
    (lambda section: section["pad"][0].update(edge="up"), r"package pad 0 \(VSS\): unknown edge 'up'"),
    (lambda section: section["pad"][0].update(name="VDD"), "package pad 0: unknown name 'VDD'"),
    (lambda section: section["pad"][0].update(position_um=39.0), r"position 39 um puts the pad off the 2500 um south edge"),
    (lambda section: section["pad"][0].update(position_um=2461.0), r"position 2461 um puts the pad off the 2500 um south edge"),
    (lambda section: section.update(pad_side_um=101.0), "pads of 101 um do not fit a pitch of 100 um"),
    (lambda section: section.update(pad=[entry for entry in section["pad"] if entry["name"] != "RFIN"]),
     "package has no pad for RFIN"),
    (lambda section: section.update(pad=[]), r"package has no \[\[package.pad\]\] entries"),
    (lambda section: section.update(ground_plane="yes"), "ground_plane must be true or false, got 'yes'"),
], ids=["negative pitch", "pitch not a number", "no die side", "no wire length", "wire length as text", "zero loop height",
        "two pads at one position", "pads closer than the pitch", "unknown edge", "unknown pad", "off the low end",
        "off the high end", "pad wider than the pitch", "no RFIN pad", "no pads", "plane not true or false"])
def test_garbled_geometry_refused(change, message):
    with pytest.raises(SizingError, match=message):
        package.inductance_matrix(garbled(change))


def test_geometry_just_inside_each_limit_taken():
    # pads as wide as the pitch, one pitch apart, the end pads touching the corners
    section = row(3)
    section["pad_side_um"] = 100.0
    for entry, position in zip(section["pad"], (50.0, 150.0, 2450.0)):
        entry["position_um"] = position
    found, matrix = package.inductance_matrix(section)
    print([(wire.name, wire.position_um) for wire in found])
    assert [wire.position_um for wire in found[:3]] == [50.0, 150.0, 2450.0]


@pytest.mark.parametrize("change, message", [
    (lambda section: section["run"].pop("OUT"), r"package has no run for OUT \(\[package.run.OUT\]\)"),
    (lambda section: section["run"]["VSS"].update(metal="poly"), "unknown metal 'poly'"),
    (lambda section: section["run"]["VSS"].update(width_um=-20.0), "package run VSS: width_um must be positive"),
    (lambda section: section["run"]["VSS"].pop("sheet_ohm"), "package run VSS has no sheet_ohm"),
])
def test_garbled_run_refused(change, message):
    with pytest.raises(SizingError, match=message):
        package.summary(garbled(change), F0)


def test_missing_pad_capacitance_refused():
    with pytest.raises(SizingError, match="package has no pad_farad"):
        first_pass.out_path(garbled(lambda section: section.pop("pad_farad")))


def test_missing_package_refused():
    with pytest.raises(SizingError, match=r"no \[package\] section"):
        package.wires(None)


def test_unknown_metal_refused_before_the_kit_is_read():
    with pytest.raises(SizingError, match="unknown metal 'met6'"):
        package.metal_figures("met6")


def test_redesign_keeps_a_new_order_and_refuses_a_wrong_one(table):
    order = ["VSS", "VDDNOM"] * 4 + ["VSS"] * 12
    changed = stack.redesign(table, supply_order=order)
    print(changed["package"]["group"]["VSS"]["henry"], table["package"]["group"]["VSS"]["henry"])
    assert changed["package"]["supply_order"] == order
    assert stack.redesign(changed)["package"]["supply_order"] == order
    with pytest.raises(SizingError, match="holds 15 VSS"):
        stack.redesign(table, supply_order=order[1:])
    widened = copy.deepcopy(table)
    widened["package"]["run"]["VSS"]["width_um"] = 200.0
    assert stack.redesign(widened)["package"]["run"]["VSS"]["width_um"] == 200.0
