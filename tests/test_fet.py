"""Transistor primitive"""

import math

import klayout.db as kdb
import pytest

from garst import tech
from garst.primitives.fet import check_sizes, draw_fet
from tests.layout import regions

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"


def gates(layers):
    return list((layers["poly"] & layers["diff"]).each())


@pytest.mark.parametrize("device", [NFET, PFET])
@pytest.mark.parametrize("width, fingers", [(10.0, 4), (1.09, 1), (2.5, 7)])
def test_fingers_drawn_as_asked(device, width, fingers, tmp_path):
    print(f"drawing {device} with {fingers} fingers of {width} um")
    layers, dbu = regions(draw_fet("dut", device, width, fingers).cell, tmp_path)
    found = gates(layers)
    assert len(found) == fingers
    for gate in found:
        box = gate.bbox()
        assert box.height() * dbu == pytest.approx(width, abs=1e-6)
        assert box.width() * dbu == pytest.approx(tech.FET_GATE_LENGTH, abs=1e-6)


def contacts_at_ends(cell, tmp_path):
    """Count the poly contacts above and below the diffusion on each finger."""
    layers, dbu = regions(cell, tmp_path)
    poly_contacts = (layers["licon"] & layers["poly"]) - layers["diff"]
    diff_box = layers["diff"].bbox()
    counts = []
    for gate in gates(layers):
        box = gate.bbox()
        finger = layers["poly"].interacting(kdb.Region(gate))
        contacts = [c.bbox() for c in poly_contacts.interacting(finger).each()]
        inside = [c for c in contacts if c.left >= box.left and c.right <= box.right]
        above = sum(1 for c in inside if c.bottom >= diff_box.top)
        below = sum(1 for c in inside if c.top <= diff_box.bottom)
        print(f"finger at x = {box.center().x * dbu:.3f} um: {above} contact(s) above, {below} below")
        counts.append((above, below))
    return counts


@pytest.mark.parametrize("device", [NFET, PFET])
def test_both_ends_of_every_finger_contacted(device, tmp_path):
    counts = contacts_at_ends(draw_fet("dut", device, 10.0, 4).cell, tmp_path)
    assert len(counts) == 4
    assert all(above >= 1 and below >= 1 for above, below in counts)


def test_missing_end_contact_seen(tmp_path):
    fet = draw_fet("dut", NFET, 10.0, 4)
    x0, y0, x1, y1 = next(box for finger, end, box in fet.gate_contacts if (finger, end) == (2, "top"))
    layer, datatype = tech.LAYERS["licon"]
    doomed = [p for p in fet.cell.polygons if (p.layer, p.datatype) == (layer, datatype)
              and p.bounding_box() == ((x0, y0), (x1, y1))]
    assert len(doomed) == 1
    fet.cell.remove(*doomed)
    counts = contacts_at_ends(fet.cell, tmp_path)
    assert counts[2] == (0, 1)
    assert sum(1 for above, below in counts if above and below) == 3


def test_gate_contacts_recorded_for_each_end():
    fet = draw_fet("dut", NFET, 10.0, 4)
    ends = {(finger, end) for finger, end, _ in fet.gate_contacts}
    assert ends == {(finger, end) for finger in range(4) for end in ("top", "bottom")}


@pytest.mark.parametrize("fingers", [0, -1, -4])
def test_finger_count_under_one_refused(fingers):
    with pytest.raises(ValueError, match="finger count must be at least 1"):
        draw_fet("dut", NFET, 10.0, fingers)


@pytest.mark.parametrize("fingers", [2.0, "4", None, True])
def test_finger_count_not_whole_refused(fingers):
    with pytest.raises(ValueError, match="finger count must be a whole number"):
        draw_fet("dut", NFET, 10.0, fingers)


def test_width_just_under_kit_minimum_refused():
    with pytest.raises(ValueError, match="under the kit's minimum"):
        draw_fet("dut", PFET, tech.FINGER_WIDTH_MIN - tech.GRID, 2)


def test_width_at_kit_minimum_too_narrow_for_straps():
    with pytest.raises(ValueError, match="too narrow for separate source and drain straps"):
        draw_fet("dut", PFET, tech.FINGER_WIDTH_MIN, 2)


@pytest.mark.parametrize("device", [NFET, PFET])
def test_narrowest_strapped_width(device):
    with pytest.raises(ValueError, match="too narrow"):
        draw_fet("dut", device, 1.085, 2)
    draw_fet("dut", device, 1.09, 2)


def test_width_off_grid_refused():
    with pytest.raises(ValueError, match="off the"):
        draw_fet("dut", NFET, 10.001, 2)


def test_width_not_a_number_refused():
    with pytest.raises(ValueError, match="finger width must be a number"):
        draw_fet("dut", NFET, "10", 2)


@pytest.mark.parametrize("width, message", [
    (math.inf, "finger width must be a finite number in um, got inf"),
    (-math.inf, "finger width must be a finite number in um, got -inf"),
    (math.nan, "finger width must be a number in um, got nan"),
    (1e308, "finger width 1e[+]308 um is too large for the 0.005 um grid"),
])
def test_width_not_finite_refused(width, message):
    for make in (lambda: check_sizes(NFET, width, 2), lambda: draw_fet("dut", NFET, width, 2)):
        with pytest.raises(ValueError, match=message) as error:
            make()
    print(f"width {width!r} refused: {error.value}")


@pytest.mark.parametrize("fingers", [math.inf, -math.inf, math.nan])
def test_finger_count_not_finite_refused(fingers):
    for make in (lambda: check_sizes(NFET, 10.0, fingers), lambda: draw_fet("dut", NFET, 10.0, fingers)):
        with pytest.raises(ValueError, match=f"finger count must be a whole number, got {fingers!r}") as error:
            make()
    print(f"finger count {fingers!r} refused: {error.value}")


@pytest.mark.parametrize("device", ["nokit__nfet_g5v0d10v5", "sky130_fd_pr__nfet_nokit", ""])
def test_unknown_device_refused(device):
    with pytest.raises(ValueError, match="unknown device"):
        draw_fet("dut", device, 10.0, 2)


@pytest.mark.parametrize("device, well", [(NFET, False), (PFET, True)])
def test_body_ring_and_wells(device, well, tmp_path):
    from garst.primitives.fet import RING_WIDTH

    fet = draw_fet("dut", device, 10.0, 4)
    layers, dbu = regions(fet.cell, tmp_path)
    x0, y0, x1, y1 = (round(value / dbu) for value in fet.ring)
    width = round(RING_WIDTH / dbu)
    holes = list(layers["tap"].holes().each())
    print(f"tap ring outer {fet.ring}, {len(holes)} hole(s), {layers['tap'].area() * dbu * dbu:.4f} um2 of tap")
    assert layers["tap"].count() == 1
    assert layers["tap"].bbox() == kdb.Box(x0, y0, x1, y1)
    assert len(holes) == 1
    assert holes[0].bbox() == kdb.Box(x0 + width, y0 + width, x1 - width, y1 - width)
    assert layers["tap"].area() == (x1 - x0) * (y1 - y0) - (x1 - x0 - 2 * width) * (y1 - y0 - 2 * width)
    assert (not layers["nwell"].is_empty()) == well
    assert (layers["diff"] + layers["tap"] - layers["hvi"]).is_empty()
    if well:
        assert (layers["diff"] + layers["tap"] - layers["nwell"]).is_empty()


@pytest.mark.parametrize("width, fingers", [(10.0, 4), (5.0, 12), (1.09, 1)])
def test_well_figures_match_the_drawn_well(width, fingers, tmp_path):
    fet = draw_fet("dut", PFET, width, fingers)
    layers, dbu = regions(fet.cell, tmp_path)
    area, perimeter = layers["nwell"].area() * dbu ** 2, layers["nwell"].perimeter() * dbu
    print(f"{fingers} fingers of {width} um: well {fet.well}, drawn {area:.4f} um2 and {perimeter:.4f} um")
    assert fet.well["area_um2"] == pytest.approx(area, abs=1e-3)
    assert fet.well["perimeter_um"] == pytest.approx(perimeter, abs=1e-3)
    assert draw_fet("dut", NFET, width, fingers).well is None


def test_drawing_offsets_meet_rules():
    from garst.primitives import fet as primitive

    rules = tech.RULES
    sd = tech.FET_SD_LENGTH
    checks = {
        "source and drain column holds a contact clear of both gates": (sd, rules["licon.1"] + 2 * rules["licon.11"]),
        "end column encloses its contact": ((sd - rules["licon.1"]) / 2, rules["licon.5c"]),
        "fingers are spaced": (sd, rules["poly.2"]),
        "poly contact clears the diffusion": (primitive.POLY_CONTACT_GAP, rules["licon.14"]),
        "poly contact clears the p+ implant": (primitive.POLY_CONTACT_GAP, rules["licon.9"] + rules["nsd.5a"]),
        "diffusion contacts clear the diffusion edge": (primitive.DIFF_CONTACT_MARGIN, rules["licon.5a"]),
        "column metal holds a via": (primitive.SD_METAL_WIDTH, rules["via.1a"] + 2 * rules["via.4a"]),
        "column metal holds an mcon": (primitive.SD_METAL_WIDTH, rules["ct.1"] + 2 * rules["m1.4"]),
        "gate side run is wide enough": (primitive.GATE_SIDE_WIDTH, rules["m1.1"]),
        "gate side run clears the columns": (primitive.GATE_SIDE_GAP, rules["m1.2"]),
        "ring clears the gate metal": (primitive.RING_GAP, rules["m1.2"]),
        "ring holds its contacts": (primitive.RING_WIDTH, rules["licon.1"] + 2 * rules["licon.7"]),
        "contact pitch": (primitive.CONTACT_PITCH, rules["licon.1"] + rules["licon.2"]),
        "mcon pitch": (primitive.MCON_PITCH, rules["ct.1"] + rules["ct.2"]),
        "via pitch": (primitive.VIA_PITCH, rules["via.1a"] + rules["via.2"]),
        "n-well encloses p+ diffusion and n+ taps": (primitive.WELL_MARGIN, max(rules["diff/tap.17"], rules["diff/tap.19"])),
    }
    failed = [name for name, (value, bound) in checks.items() if value < bound - 1e-9]
    print(f"{len(checks) - len(failed)} of {len(checks)} drawing offsets meet their rules")
    assert not failed


@pytest.mark.parametrize("device", [NFET, PFET])
def test_ring_clears_diffusion(device, tmp_path):
    from garst.primitives.fet import RING_WIDTH

    layers, dbu = regions(draw_fet("dut", device, 10.0, 4).cell, tmp_path)
    gap = layers["diff"].bbox().left - layers["tap"].bbox().left - round(RING_WIDTH / dbu)
    print(f"diffusion to ring spacing {gap * dbu:.3f} um")
    assert gap * dbu >= tech.RULES["diff/tap.15b"]
