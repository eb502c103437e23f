"""Matched pair"""

import math

import klayout.db as kdb
import pytest

from garst import tech
from garst.netlist.pair import pair_subckt
from garst.primitives.pair import PORTS, draw_matched_pair
from tests.layout import regions

WIDTH = 5.0
NARROWEST = 1.77
CONNECTIONS = (("licon", "li"), ("li", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"))
LABEL_LAYERS = {tech.LAYERS["met1_label"]: "met1", tech.LAYERS["met2_label"]: "met2"}


def label_nets(cell, layers, dbu):
    """Conductors joined to each port label, grown through every contact and via."""
    nets = {}
    for label in cell.labels:
        conductor = LABEL_LAYERS.get((label.layer, label.texttype))
        if conductor is None:
            continue
        x, y = (round(value / dbu) for value in label.origin)
        net = {name: kdb.Region() for pair in CONNECTIONS for name in pair}
        net[conductor] = layers[conductor].interacting(kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1)))
        changed = True
        while changed:
            changed = False
            for lower, upper in CONNECTIONS:
                for source, target in ((lower, upper), (upper, lower)):
                    grown = (net[target] + layers[target].interacting(net[source])).merged()
                    if grown.count() != net[target].count() or grown.area() != net[target].area():
                        net[target] = grown
                        changed = True
        nets[label.text] = net
    return nets


def net_of(nets, contacts):
    """Name of the one port net whose contacts hold every given contact."""
    if contacts.is_empty():
        return None
    found = [name for name, net in nets.items() if (contacts - net["licon"]).is_empty()]
    return found[0] if len(found) == 1 else None


def wiring(pair, tmp_path):
    """Gate net at each end of every finger and the net of every column, from left to right."""
    layers, dbu = regions(pair.cell, tmp_path)
    nets = label_nets(pair.cell, layers, dbu)
    poly, diff, licon = layers["poly"], layers["diff"], layers["licon"]
    diff_box = diff.bbox()
    fingers = []
    for gate in sorted((poly & diff).each(), key=lambda shape: shape.bbox().left):
        pieces = (poly - diff).interacting(kdb.Region(gate))
        ends = {}
        for piece in pieces.each():
            end = "top" if piece.bbox().bottom >= diff_box.top else "bottom"
            ends[end] = net_of(nets, licon.interacting(kdb.Region(piece)))
        fingers.append((gate.bbox().center().x * dbu, ends))
    columns = [net_of(nets, licon.interacting(kdb.Region(column)))
               for column in sorted((diff - poly).each(), key=lambda shape: shape.bbox().left)]
    return fingers, columns, layers, dbu


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def parameters(words):
    return {key: float(value) for key, _, value in (word.partition("=") for word in words if "=" in word)}


@pytest.mark.parametrize("fingers_per_device", [4, 8])
def test_common_centroid(fingers_per_device, tmp_path):
    pair = draw_matched_pair("dut", WIDTH, fingers_per_device)
    fingers, _, _, _ = wiring(pair, tmp_path)
    centres = {}
    for x, ends in fingers:
        assert ends["top"] == ends["bottom"], f"finger at x = {x:.3f} um has {ends}"
        centres.setdefault(ends["top"], []).append(x)
    print(f"{fingers_per_device} fingers a device: " + ", ".join(f"{net} {len(xs)}" for net, xs in sorted(centres.items())))
    assert len(centres["GA"]) == len(centres["GB"]) == fingers_per_device
    centroid_a = sum(centres["GA"]) / fingers_per_device
    centroid_b = sum(centres["GB"]) / fingers_per_device
    print(f"centroid of A {centroid_a:.4f} um, of B {centroid_b:.4f} um")
    assert abs(centroid_a - centroid_b) <= tech.GRID


@pytest.mark.parametrize("fingers_per_device", [4, 8])
def test_dummies_at_both_ends_on_body(fingers_per_device, tmp_path):
    fingers, columns, _, _ = wiring(draw_matched_pair("dut", WIDTH, fingers_per_device), tmp_path)
    gates = [ends["top"] for _, ends in fingers]
    print("gates from left to right: " + " ".join(gates))
    print("columns from left to right: " + " ".join(columns))
    assert gates[0] == gates[-1] == "B"
    assert "B" not in gates[1:-1]
    assert columns[:2] == ["S", "S"] and columns[-2:] == ["S", "S"]


@pytest.mark.parametrize("fingers_per_device", [4, 8])
def test_contact_beyond_each_end(fingers_per_device, tmp_path):
    layers, dbu = regions(draw_matched_pair("dut", WIDTH, fingers_per_device).cell, tmp_path)
    poly_contacts = (layers["licon"] & layers["poly"]) - layers["diff"]
    diff_box = layers["diff"].bbox()
    gates = list((layers["poly"] & layers["diff"]).each())
    assert len(gates) == 2 * fingers_per_device + 2
    for gate in gates:
        box = gate.bbox()
        finger = layers["poly"].interacting(kdb.Region(gate))
        contacts = [c.bbox() for c in poly_contacts.interacting(finger).each()]
        above = sum(1 for c in contacts if c.bottom >= diff_box.top)
        below = sum(1 for c in contacts if c.top <= diff_box.bottom)
        print(f"finger at x = {box.center().x * dbu:.3f} um: {above} contact(s) above, {below} below")
        assert above >= 1 and below >= 1


@pytest.mark.parametrize("fingers_per_device", [4, 8])
def test_schematic_says_what_is_wired(fingers_per_device, tmp_path):
    pair = draw_matched_pair("dut", WIDTH, fingers_per_device)
    fingers, columns, _, _ = wiring(pair, tmp_path)
    found = instances(pair_subckt("dut", WIDTH, fingers_per_device))
    names = [words[0] for words in found]
    print("instances: " + " ".join(names))
    assert len(found) == 2 * fingers_per_device + 2
    assert sum(name.startswith("XDUM") for name in names) == 2
    for index, (words, (_, ends)) in enumerate(zip(found, fingers)):
        drain, gate, source, body = words[1:5]
        assert gate == ends["top"]
        assert body == "B"
        assert {drain, source} == {columns[index], columns[index + 1]}


@pytest.mark.parametrize("fingers_per_device, width", [(4, 5.0), (8, 5.0), (4, NARROWEST), (4, 12.345)])
def test_junction_area_equals_drawn_diffusion(fingers_per_device, width, tmp_path):
    found = instances(pair_subckt("dut", width, fingers_per_device))
    total = sum(parameters(words)["ad"] + parameters(words)["as"] for words in found)
    layers, dbu = regions(draw_matched_pair("dut", width, fingers_per_device).cell, tmp_path)
    drawn = (layers["diff"] - layers["poly"]).area() * dbu * dbu
    print(f"{fingers_per_device} fingers a device of {width} um: schematic {total:.4f} um2, layout {drawn:.4f} um2")
    assert total == pytest.approx(drawn, rel=1e-5)


def test_every_instance_has_junctions():
    for words in instances(pair_subckt("dut", WIDTH, 4)):
        assert {"L", "W", "ad", "as", "pd", "ps"} <= set(parameters(words))
        assert "m" not in parameters(words)


@pytest.mark.parametrize("fingers_per_device, width", [(4, NARROWEST), (8, NARROWEST)])
def test_sizes_at_the_limits_drawn(fingers_per_device, width):
    pair = draw_matched_pair("dut", width, fingers_per_device)
    print(f"drew {fingers_per_device} fingers a device of {width} um: {' '.join(pair.order)}")
    assert len(pair.order) == 2 * fingers_per_device + 2


@pytest.mark.parametrize(
    "fingers_per_device, width, message",
    [
        (0, WIDTH, "fingers_per_device must be a positive multiple of 4"),
        (-4, WIDTH, "fingers_per_device must be a positive multiple of 4"),
        (2, WIDTH, "fingers_per_device must be a positive multiple of 4"),
        (6, WIDTH, "fingers_per_device must be a positive multiple of 4"),
        (4.0, WIDTH, "fingers_per_device must be a whole number"),
        ("4", WIDTH, "fingers_per_device must be a whole number"),
        (True, WIDTH, "fingers_per_device must be a whole number"),
        (4, 0.415, "under the kit's minimum"),
        (4, NARROWEST - tech.GRID, "too narrow for three separate straps"),
        (4, 5.001, "off the 0.005 um grid"),
        (4, math.nan, "finger width must be a number"),
        (4, math.inf, "finger width must be a finite number"),
        (4, "5u", "finger width must be a number"),
    ],
)
@pytest.mark.parametrize("writer", ["layout", "schematic"])
def test_size_refused(writer, fingers_per_device, width, message):
    print(f"{writer}: {fingers_per_device!r} fingers a device of {width!r} um")
    function = draw_matched_pair if writer == "layout" else pair_subckt
    with pytest.raises(ValueError, match=message):
        function("dut", width, fingers_per_device)


@pytest.mark.parametrize("ports", [PORTS[:5], PORTS + ("X",), ("DA", "DA", "GA", "GB", "S", "B"), ("DA", "DB", "GA", "", "S", "B")])
def test_ports_refused(ports):
    print(f"ports {ports!r}")
    with pytest.raises(ValueError, match="ports must be 6 different names"):
        draw_matched_pair("dut", WIDTH, 4, ports=ports)
