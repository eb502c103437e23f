"""Guard ring"""

import gdstk
import klayout.db as kdb
import pytest

from garst import tech
from garst.netlist import SizingError, fet_subckt
from garst.netlist.guard import guard_subckt
from garst.primitives.guard import SMALLEST_WIDTH, TAP_GAPS, draw_guard_ring, draw_guarded_fet, drawn_extent, guard_wells
from tests.layout import regions

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
BOX = (0.0, 0.0, 6.0, 2.0)
CELLS = {
    "p": "guard_ring_p_fet_n_w10_nf4",
    "n": "guard_ring_n_fet_n_w10_nf4",
}


def entry(kind, device=NFET):
    return {"name": CELLS[kind], "device": device, "finger_width_um": 10.0, "fingers": 4, "ring": kind}


def to_region(box, dbu):
    x0, y0, x1, y1 = (round(value / dbu) for value in box)
    return kdb.Region(kdb.Box(x0, y0, x1, y1))


def outer_tap(layers):
    """The ring polygon of the merged tap, taken as the one with the largest extent."""
    polygons = list(layers["tap"].each())
    return max(polygons, key=lambda polygon: polygon.bbox().area())


def well_enclosure(layers, dbu):
    """Smallest n-well enclosure of the ring tap inside it, on the hole side and the outer side, in um."""
    well_taps = [polygon for polygon in layers["tap"].interacting(layers["nwell"]).each() if polygon.holes() == 1]
    wells = [polygon for polygon in layers["nwell"].each() if polygon.holes() == 1]
    if len(well_taps) != 1 or len(wells) != 1:
        raise ValueError(f"expected one n-well ring around one tap ring, found {len(wells)} and {len(well_taps)}")
    tap, well = well_taps[0], wells[0]
    if not (kdb.Region(tap) - kdb.Region(well)).is_empty():
        return 0.0, 0.0
    tap_hull, well_hull = tap.bbox(), well.bbox()
    tap_hole, well_hole = kdb.Region(tap).holes().bbox(), kdb.Region(well).holes().bbox()
    outer = min(tap_hull.left - well_hull.left, well_hull.right - tap_hull.right,
                tap_hull.bottom - well_hull.bottom, well_hull.top - tap_hull.top)
    inner = min(well_hole.left - tap_hole.left, tap_hole.right - well_hole.right,
                well_hole.bottom - tap_hole.bottom, tap_hole.top - well_hole.top)
    return round(inner * dbu, 4), round(outer * dbu, 4)


# closed rings

@pytest.mark.parametrize("kind", ["p", "n"])
def test_bare_ring_is_one_polygon_with_one_hole(kind, tmp_path):
    layers, dbu = regions(draw_guard_ring("dut", BOX, kind).cell, tmp_path)
    polygons = list(layers["tap"].each())
    print(f"{kind} ring: {len(polygons)} tap polygon(s), {polygons[0].holes()} hole(s)")
    assert len(polygons) == 1 and polygons[0].holes() == 1
    assert (to_region(BOX, dbu) - layers["tap"].holes()).is_empty()


@pytest.mark.parametrize("kind", ["p", "n"])
def test_guarded_cell_lies_inside_the_hole(kind, tmp_path):
    guarded = draw_guarded_fet(CELLS[kind], NFET, 10.0, 4, kind)
    layers, dbu = regions(guarded.cell, tmp_path)
    ring = outer_tap(layers)
    hole = kdb.Region(ring).holes()
    inner_taps = layers["tap"] - kdb.Region(ring)
    print(f"{CELLS[kind]}: ring tap with {ring.holes()} hole(s), {inner_taps.count()} tap polygon(s) and "
          f"{layers['diff'].count()} diffusion(s) inside")
    assert ring.holes() == 1
    assert inner_taps.count() == 1
    assert (layers["diff"] - hole).is_empty()
    assert (inner_taps - hole).is_empty()


# contact rows

def test_contact_count_against_hand_count(tmp_path):
    # box 6 um x 2 um, p ring 0.505 um out and 0.41 um wide: tap inner edge -0.505 to 6.505 and -0.505 to 2.505,
    # outer edge -0.915 to 6.915 and -0.915 to 2.915
    # left and right sides run the outer height of 3.83 um, a contact row of 3.83 - 2 x 0.12 = 3.59 um,
    # so floor((3.59 - 0.17) / 0.34) + 1 = 11 contacts
    # bottom and top sides run between the inner edges, 7.01 um, a row of 6.77 um,
    # so floor((6.77 - 0.17) / 0.34) + 1 = 20 contacts
    sides = {
        "left": ((-0.915, -0.915, -0.505, 2.915), 11, 3.83),
        "right": ((6.505, -0.915, 6.915, 2.915), 11, 3.83),
        "bottom": ((-0.505, -0.915, 6.505, -0.505), 20, 7.01),
        "top": ((-0.505, 2.505, 6.505, 2.915), 20, 7.01),
    }
    assert TAP_GAPS["p"] == pytest.approx(0.505)
    layers, dbu = regions(draw_guard_ring("dut", BOX, "p").cell, tmp_path)
    for side, (box, hand, length) in sides.items():
        count = layers["licon"].inside(to_region(box, dbu)).count()
        print(f"{side}: {count} contacts, hand count {hand}, {int(length / 0.34)} whole pitches along {length} um")
        assert count == hand
        assert abs(count - int(length / 0.34)) <= 1


@pytest.mark.parametrize("kind", ["p", "n"])
def test_contact_rows_follow_the_pitch(kind, tmp_path):
    ring = draw_guarded_fet(CELLS[kind], NFET, 10.0, 4, kind).ring
    layers, dbu = regions(ring.cell, tmp_path)
    for side in ring.sides:
        along = 0 if side[2] - side[0] > side[3] - side[1] else 1
        length = side[2 + along] - side[along]
        contacts = sorted(polygon.bbox().center() for polygon in layers["licon"].inside(to_region(side, dbu)).each())
        steps = {round(((b.x - a.x) if along == 0 else (b.y - a.y)) * dbu, 4) for a, b in zip(contacts, contacts[1:])}
        print(f"{kind} ring side {side}: {len(contacts)} contacts along {length:.3f} um "
              f"({int(length / 0.34)} whole pitches), steps {sorted(steps)} um")
        assert abs(len(contacts) - int(length / 0.34)) <= 1
        assert steps == {0.34}


# n-well enclosure of the n+ tap

@pytest.mark.parametrize("guarded", [False, True])
def test_well_encloses_tap(guarded, tmp_path):
    cell = draw_guarded_fet(CELLS["n"], NFET, 10.0, 4, "n").cell if guarded else draw_guard_ring("dut", BOX, "n").cell
    layers, dbu = regions(cell, tmp_path)
    inner, outer = well_enclosure(layers, dbu)
    print(f"{cell.name}: n-well encloses the ring tap by {inner} um inside and {outer} um outside")
    assert inner >= 0.33 and outer >= 0.33
    ring_tap = layers["tap"].interacting(layers["nwell"])
    assert layers["nwell"].enclosing_check(ring_tap, round(0.33 / dbu)).is_empty()


def test_short_well_seen(tmp_path):
    ring = draw_guard_ring("dut", BOX, "n")
    layer, datatype = tech.LAYERS["nwell"]
    left = next(polygon for polygon in ring.cell.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)
                and polygon.bounding_box()[0][0] == ring.well[0])
    left.translate(tech.GRID, 0)
    inner, outer = well_enclosure(*regions(ring.cell, tmp_path))
    print(f"well moved in one grid step: {inner} um inside, {outer} um outside")
    assert outer == pytest.approx(0.325)


def test_missing_well_refused(tmp_path):
    layers, dbu = regions(draw_guard_ring("dut", BOX, "p").cell, tmp_path)
    with pytest.raises(ValueError, match="expected one n-well ring"):
        well_enclosure(layers, dbu)


# refusals

def test_smallest_width_drawn_and_one_step_under_refused(tmp_path):
    print(f"smallest width {SMALLEST_WIDTH} um")
    assert SMALLEST_WIDTH == pytest.approx(0.41)
    layers, dbu = regions(draw_guard_ring("dut", BOX, "p", width=0.41).cell, tmp_path)
    assert layers["licon"].count() > 0
    with pytest.raises(ValueError, match=r"ring width 0.405 um is under 0.41 um") as error:
        draw_guard_ring("dut", BOX, "p", width=0.405)
    print(f"refused: {error.value}")


@pytest.mark.parametrize("width, message", [
    (0.412, "off the 0.005 um grid"),
    ("0.41", "ring width must be a number"),
    (None, "ring width must be a number"),
    (float("nan"), "ring width must be a number"),
])
def test_garbled_width_refused(width, message):
    with pytest.raises(ValueError, match=message) as error:
        draw_guard_ring("dut", BOX, "n", width=width)
    print(f"refused: {error.value}")


@pytest.mark.parametrize("box, message", [
    ((0.0, 0.0, 0.0, 2.0), "empty or inverted"),
    ((6.0, 0.0, 0.0, 2.0), "empty or inverted"),
    ((0.0, 2.0, 6.0, 0.0), "empty or inverted"),
    ((0.0, 0.0, 6.0), "inner box must be four numbers"),
    (None, "inner box must be four numbers"),
    (("a", 0.0, 6.0, 2.0), "inner box must be four numbers"),
])
def test_bad_box_refused(box, message):
    with pytest.raises(ValueError, match=message) as error:
        draw_guard_ring("dut", box, "p")
    print(f"refused: {error.value}")


def test_box_one_step_wide_drawn(tmp_path):
    layers, _ = regions(draw_guard_ring("dut", (0.0, 0.0, tech.GRID, 2.0), "p").cell, tmp_path)
    print(f"box one grid step wide: {layers['tap'].count()} tap polygon(s)")
    assert layers["tap"].count() == 1


@pytest.mark.parametrize("kind", ["q", "P", None, "nwell", ["p"]])
def test_unknown_kind_refused(kind):
    with pytest.raises(ValueError, match="unknown ring kind") as error:
        draw_guard_ring("dut", BOX, kind)
    print(f"refused: {error.value}")


def test_n_ring_around_pfet_refused():
    with pytest.raises(ValueError, match="use kind 'p'"):
        draw_guarded_fet("dut", PFET, 5.0, 12, "n")
    with pytest.raises(SizingError, match="an n ring cannot guard"):
        guard_subckt(dict(entry("n"), device=PFET))


def test_unknown_device_refused():
    with pytest.raises(ValueError, match="unknown device 'nokit_nfet'"):
        draw_guarded_fet("dut", "nokit_nfet", 10.0, 4, "p")
    with pytest.raises(SizingError, match="unknown device 'nokit_nfet'"):
        guard_subckt(dict(entry("p"), device="nokit_nfet"))


def test_empty_cell_refused():
    with pytest.raises(ValueError, match="no shapes to guard"):
        drawn_extent(gdstk.Cell("empty"))


def test_wrong_port_count_refused():
    with pytest.raises(ValueError, match="must name D G S B NW"):
        draw_guarded_fet("dut", NFET, 10.0, 4, "n", ports=("D", "G", "S", "B"))


# ports and schematics

@pytest.mark.parametrize("kind, device, ports, ring_labels", [
    ("p", NFET, ["D", "G", "S", "B"], 2),
    ("n", NFET, ["D", "G", "S", "B", "NW"], 1),
    ("p", PFET, ["D", "G", "S", "B", "SUB"], 1),
])
def test_ports_labelled_on_metal(kind, device, ports, ring_labels):
    cell = draw_guarded_fet("dut", device, 5.0, 2, kind).cell
    texts = sorted({label.text for label in cell.labels})
    print(f"{device} in a {kind} ring: labels {texts}")
    assert texts == sorted(ports)
    found = [label for label in cell.labels if label.text == ports[-1]
             and (label.layer, label.texttype) == tech.LAYERS["met1_label"]]
    assert len(found) == ring_labels


def test_schematics():
    plain = fet_subckt(dict(entry("p"), name="fet_n_w10_nf4")).splitlines()
    for kind, header in (("p", ".subckt guard_ring_p_fet_n_w10_nf4 D G S B"),
                         ("n", ".subckt guard_ring_n_fet_n_w10_nf4 D G S B NW")):
        text = guard_subckt(entry(kind))
        print(text)
        lines = text.splitlines()
        notes = [line for line in lines if line.startswith("* well ")]
        assert lines[0] == header
        assert [line for line in lines[1:-1] if line not in notes] == plain[1:-1]
        assert all("NW" not in line.split() for line in lines[1:])
        assert len(notes) == (kind == "n")
    assert notes == ["* well ps2nw anode=B cathode=NW area=48.257 perim=90.2"]


def test_pfet_schematic_notes_its_well_from_the_ring():
    text = guard_subckt(dict(entry("p", PFET), name="guard_ring_p_fet_p_w10_nf4"))
    print(text)
    notes = [line for line in text.splitlines() if line.startswith("* well ")]
    assert text.splitlines()[0].endswith(" D G S B SUB")
    assert notes == ["* well ps2nw anode=SUB cathode=B area=90.6444 perim=40.02 device=XM"]


@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_well_figures_match_the_drawn_well(kind, tmp_path):
    guarded = draw_guarded_fet("dut", NFET, 10.0, 4, kind)
    layers, dbu = regions(guarded.ring.cell, tmp_path)
    area, perimeter = layers["nwell"].area() * dbu ** 2, layers["nwell"].perimeter() * dbu
    print(f"{kind} ring: well {guarded.ring.well_figures}, drawn {area:.4f} um2 and {perimeter:.4f} um")
    if kind == "p":
        assert guarded.ring.well_figures is None and layers["nwell"].is_empty()
        return
    assert layers["nwell"].holes().count() == 1
    assert guarded.ring.well_figures["area_um2"] == pytest.approx(area, abs=1e-3)
    assert guarded.ring.well_figures["perimeter_um"] == pytest.approx(perimeter, abs=1e-3)
    assert guard_wells(NFET, 10.0, 4, kind) == {"fet": None, "ring": guarded.ring.well_figures}


@pytest.mark.parametrize("ring", ["q", None, ["n"]])
def test_schematic_unknown_ring_refused(ring):
    with pytest.raises(SizingError, match="unknown ring kind"):
        guard_subckt(dict(entry("p"), ring=ring))
