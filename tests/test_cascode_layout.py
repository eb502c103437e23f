"""Switched-cascode layout"""

import copy
import tomllib
from pathlib import Path

import pytest

from garst import tech
from garst.netlist import SizingError
from garst.netlist.cascode import PORTS, cascode_subckt
from garst.primitives.cascode import cascode_well, draw_switched_cascode, switch_well
from tests.layout import regions

ROOT = Path(__file__).resolve().parents[1]
VARIANTS = ("m3", "m4")
HOLD_KEYS = {"m3": "g3_hold_units", "m4": "g4_hold_units"}
COUPLING_UNITS = {"m3": 0, "m4": 1}
METALS = ("met1", "met2", "met3", "met4")
LABEL_LAYERS = {tech.LAYERS[f"{metal}_label"]: metal for metal in METALS}


@pytest.fixture(scope="module")
def stage():
    with open(ROOT / "design" / "pa_stage.toml", "rb") as stream:
        return tomllib.load(stream)


@pytest.fixture(scope="module")
def drawn(stage):
    cells = {}
    for variant in VARIANTS:
        print(f"drawing switched_cascode_{variant} from design/pa_stage.toml")
        cells[variant] = draw_switched_cascode(f"switched_cascode_{variant}", variant, stage).cell
    return cells


@pytest.fixture(scope="module")
def layers(drawn, tmp_path_factory):
    folder = tmp_path_factory.mktemp("cascode")
    return {variant: regions(cell, folder) for variant, cell in drawn.items()}


def instances(stage, variant):
    """(model, W, L) of every instance line of the schematic."""
    found = []
    for line in cascode_subckt(f"switched_cascode_{variant}", variant, stage).splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        model = next(word for word in words if word.startswith("sky130_fd_pr__"))
        sizes = dict(word.split("=") for word in words if word[:2] in ("W=", "L="))
        found.append((model, float(sizes["W"]), float(sizes["L"])))
    return found


def transistors(stage, variant, polarity=None):
    return [entry for entry in instances(stage, variant)
            if entry[0] in tech.DEVICES and polarity in (None, tech.DEVICES[entry[0]])]


def sizes_of(region, dbu):
    return sorted((round(shape.bbox().height() * dbu, 4), round(shape.bbox().width() * dbu, 4)) for shape in region.each())


def small_table(stage, finger, fingers=2):
    table = copy.deepcopy(stage)
    table["finger"]["width_um"] = finger
    table["widths_um"] = {key: round(finger * fingers, 6) for key in table["widths_um"]}
    return table


@pytest.mark.parametrize("variant", VARIANTS)
def test_five_port_labels_on_metal(drawn, variant):
    cell = drawn[variant]
    texts = sorted(label.text for label in cell.labels)
    print(f"{variant} labels: {', '.join(texts)}")
    assert texts == sorted(PORTS)
    assert not cell.references
    pins = [polygon for polygon in cell.polygons if polygon.datatype == 16]
    assert len(pins) == len(PORTS), "a part's pin shape was copied into the cell"
    for label in cell.labels:
        metal = LABEL_LAYERS.get((label.layer, label.texttype))
        assert metal, f"{label.text} is on {label.layer}/{label.texttype}, not a metal label layer"
        under = [polygon for polygon in cell.polygons if polygon.contain(label.origin)]
        drawing = [polygon for polygon in under if (polygon.layer, polygon.datatype) == tech.LAYERS[metal]]
        pin = [polygon for polygon in under if (polygon.layer, polygon.datatype) == tech.LAYERS[f"{metal}_pin"]]
        print(f"{label.text} on {metal} at {label.origin}")
        assert drawing, f"{label.text} sits on no {metal}"
        assert pin, f"{label.text} has no pin shape under it"


@pytest.mark.parametrize("variant", VARIANTS)
def test_gate_shapes_match_schematic(layers, stage, variant):
    found, dbu = layers[variant]
    gates = (found["poly"] & found["diff"]).merged()
    assert all(shape.is_box() for shape in gates.each())
    drawn_sizes = sizes_of(gates, dbu)
    expected = sorted((width, length) for _, width, length in transistors(stage, variant))
    print(f"{variant}: {len(drawn_sizes)} gate shapes, {len(expected)} transistor instances, "
          f"sizes {sorted(set(drawn_sizes))}")
    assert drawn_sizes == expected


@pytest.mark.parametrize("variant", VARIANTS)
def test_nfets_over_deep_nwell_and_pfets_in_nwell(layers, stage, variant):
    found, dbu = layers[variant]
    gates = (found["poly"] & found["diff"]).merged()
    n_gates, p_gates = gates & found["nsdm"], gates & found["psdm"]
    p_diffusion = found["diff"] & found["psdm"]
    print(f"{variant}: {n_gates.count()} nfet gates, {p_gates.count()} pfet gates")
    assert n_gates.count() == len(transistors(stage, variant, "n"))
    assert p_gates.count() == len(transistors(stage, variant, "p"))
    assert (n_gates - found["dnwell"]).is_empty()
    assert (n_gates & found["nwell"]).is_empty()
    assert (p_diffusion - found["nwell"]).is_empty()
    assert (p_diffusion & found["dnwell"]).is_empty()


@pytest.mark.parametrize("variant", VARIANTS)
def test_mim_units_beyond_the_hold_units(layers, stage, variant):
    found, dbu = layers[variant]
    plates = list(found["capm"].each())
    holds = stage["stack"][HOLD_KEYS[variant]]
    sides = sorted(round(plate.bbox().width() * dbu, 4) for plate in plates)
    expected = sorted(width for model, width, _ in instances(stage, variant) if model not in tech.DEVICES)
    print(f"{variant}: {len(plates)} capm plates of {sides} um, {holds} hold units")
    assert len(plates) == holds + COUPLING_UNITS[variant]
    assert sides == expected


@pytest.mark.parametrize("reference, drain", [(4, 2), (2, 4)])
def test_well_figures_are_the_drawn_well(stage, tmp_path, reference, drain):
    table = small_table(stage, 5.0)
    table["widths_um"]["SA3"], table["widths_um"]["SB3"] = 5.0 * reference, 5.0 * drain
    print(f"drawing m3 with {reference} and {drain} switch fingers")
    drawn = draw_switched_cascode("cascode_well_m3", "m3", table)
    found, dbu = regions(drawn.cell, tmp_path)
    wells = found["nwell"].not_interacting(found["dnwell"])
    print(f"well {drawn.well}, drawn {wells.area() * dbu ** 2:.4f} um2 and {wells.perimeter() * dbu:.4f} um")
    assert wells.count() == 1
    assert drawn.well == cascode_well("m3", table)
    assert drawn.well["area_um2"] == pytest.approx(wells.area() * dbu ** 2, abs=1e-3)
    assert drawn.well["perimeter_um"] == pytest.approx(wells.perimeter() * dbu, abs=1e-3)


def test_switch_well_without_switches_refused():
    with pytest.raises(ValueError, match="no gate switch under the n-well"):
        switch_well([])


def test_unknown_variant_refused(stage):
    print("drawing variant m5")
    with pytest.raises(SizingError, match="variant 'm5' is neither m3 nor m4"):
        draw_switched_cascode("switched_cascode_m5", "m5", stage)


def test_table_without_widths_refused(stage):
    table = {key: value for key, value in stage.items() if key != "widths_um"}
    print("drawing from a table with no [widths_um] section")
    with pytest.raises(SizingError, match="no usable widths for the m3 cell"):
        draw_switched_cascode("switched_cascode_m3", "m3", table)


@pytest.mark.parametrize("value", ["wide", None, [1750.0]])
def test_garbled_width_refused(stage, value):
    table = copy.deepcopy(stage)
    table["widths_um"]["SA4"] = value
    print(f"drawing m4 with SA4 width {value!r}")
    with pytest.raises(SizingError, match="no usable widths for the m4 cell"):
        draw_switched_cascode("switched_cascode_m4", "m4", table)


def test_width_off_the_finger_refused(stage):
    table = copy.deepcopy(stage)
    table["widths_um"]["SB3"] = 887.5
    print("drawing m3 with SB3 at 887.5 um of 25 um fingers")
    with pytest.raises(SizingError, match="SB3 width 887.5 um is not a whole number of 25 um fingers"):
        draw_switched_cascode("switched_cascode_m3", "m3", table)


@pytest.mark.parametrize("value", ["three", -1, 2.5, True])
def test_garbled_hold_count_refused(stage, value):
    table = copy.deepcopy(stage)
    table["stack"]["g3_hold_units"] = value
    print(f"drawing m3 with {value!r} hold units")
    with pytest.raises(SizingError, match="stack.g3_hold_units must be a whole number of MIM units"):
        draw_switched_cascode("switched_cascode_m3", "m3", table)


def test_largest_coupling_unit(stage, tmp_path):
    table = small_table(stage, 5.0)
    table["stack"]["out_to_g4_unit_um"] = 30.0
    print("drawing m4 with a 30 um coupling unit")
    layers, dbu = regions(draw_switched_cascode("cascode_wide_unit", "m4", table).cell, tmp_path)
    sides = sorted(round(plate.bbox().width() * dbu, 4) for plate in layers["capm"].each())
    assert sides[-1] == 30.0


@pytest.mark.parametrize("side, message", [(30.005, "unit_um 30.005 is over 30.0 um"),
                                           (0.995, "unit_um 0.995 is under the kit's minimum capm width"),
                                           ("big", "unit_um must be a number")])
def test_coupling_unit_past_its_limits_refused(stage, side, message):
    table = small_table(stage, 5.0)
    table["stack"]["out_to_g4_unit_um"] = side
    print(f"drawing m4 with a coupling unit of {side!r} um")
    with pytest.raises(SizingError, match=f"stack.out_to_g4_unit_um: {message}"):
        draw_switched_cascode("cascode_wide_unit", "m4", table)


def test_narrowest_finger(stage):
    print("drawing both variants with 1.43 um fingers, the narrowest whose straps hold a via2 row")
    for variant in VARIANTS:
        cell = draw_switched_cascode(f"cascode_narrow_{variant}", variant, small_table(stage, 1.43)).cell
        assert sorted(label.text for label in cell.labels) == sorted(PORTS)


def test_finger_too_narrow_for_sheets_refused(stage):
    print("drawing m3 with 1.425 um fingers")
    with pytest.raises(ValueError, match="finger width 1.425 um gives 0.355 um straps, too narrow for via2"):
        draw_switched_cascode("cascode_narrow_m3", "m3", small_table(stage, 1.425))


def test_finger_under_kit_minimum_refused(stage):
    finger = round(tech.FINGER_WIDTH_MIN - tech.GRID, 3)
    print(f"drawing m4 with {finger} um fingers")
    with pytest.raises(ValueError, match=f"device XM: finger width {finger} um is under the kit's minimum"):
        draw_switched_cascode("cascode_narrow_m4", "m4", small_table(stage, finger))


@pytest.mark.parametrize("name", ["", "switched cascode", None])
def test_bad_cell_name_refused(stage, name):
    print(f"drawing with cell name {name!r}")
    with pytest.raises(ValueError, match="cell name must be"):
        draw_switched_cascode(name, "m3", stage)
