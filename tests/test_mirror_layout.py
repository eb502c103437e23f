"""Bias mirror layout"""

import copy
import re
import tomllib
from pathlib import Path

import pytest

from garst import tech
from garst.netlist.mirror import PORTS, mirror_subckt
from garst.primitives.mirror import draw_bias_mirror, mirror_wells
from tests.layout import regions

ROOT = Path(__file__).resolve().parents[1]
METAL_LABELS = {tech.LAYERS[name] for name in ("li_label", "met1_label", "met2_label")}


@pytest.fixture(scope="module")
def stage():
    with open(ROOT / "design" / "pa_stage.toml", "rb") as stream:
        return tomllib.load(stream)


@pytest.fixture(scope="module")
def mirror(stage):
    print("drawing bias_mirror from design/pa_stage.toml")
    return draw_bias_mirror("bias_mirror", stage)


def instances(stage):
    """(device, W, L) of every instance line of the schematic."""
    found = []
    for line in mirror_subckt("bias_mirror", stage).splitlines():
        if line.startswith("X"):
            fields = line.split()
            sizes = dict(re.findall(r"\b([WL])=([0-9.eE+-]+)", line))
            found.append((fields[5], float(sizes["W"]), float(sizes["L"])))
    return found


def test_five_port_labels_on_metal(mirror):
    labels = {label.text: label for label in mirror.labels}
    print(f"labels: {', '.join(sorted(labels))}")
    assert len(mirror.labels) == len(PORTS)
    assert sorted(labels) == sorted(PORTS)
    assert not mirror.references
    for text, label in labels.items():
        assert (label.layer, label.texttype) in METAL_LABELS, f"{text} is not on a metal label layer"
        pins = [polygon for polygon in mirror.polygons if (polygon.layer, polygon.datatype) == (label.layer, 16)
                and polygon.contain(label.origin)]
        print(f"{text} on {label.layer}/{label.texttype} at {label.origin}, {len(pins)} pin shape(s)")
        assert pins, f"{text} has no pin shape under it"


def test_gate_shapes_match_schematic(mirror, stage, tmp_path):
    layers, dbu = regions(mirror, tmp_path)
    shapes = list((layers["poly"] & layers["diff"]).merged().each())
    assert all(shape.is_box() for shape in shapes)
    gates = sorted((round(shape.bbox().height() * dbu, 4), round(shape.bbox().width() * dbu, 4)) for shape in shapes)
    expected = sorted((round(width, 4), round(length, 4)) for _, width, length in instances(stage))
    print(f"gates drawn (W, L): {gates}")
    print(f"schematic (W, L): {expected}")
    assert gates == expected


def test_only_the_pfet_in_nwell(mirror, stage, tmp_path):
    layers, dbu = regions(mirror, tmp_path)
    nwell = layers["nwell"]
    p_diff = layers["diff"] & layers["psdm"]
    n_diff = layers["diff"] & layers["nsdm"]
    gates = layers["poly"] & layers["diff"]
    inside = (gates & nwell).merged().count()
    pfets = sum(1 for device, _, _ in instances(stage) if tech.DEVICES[device] == "p")
    print(f"{inside} gate(s) in n-well, {pfets} pfet instance(s) in the schematic")
    assert not p_diff.is_empty()
    assert (p_diff - nwell).is_empty()
    assert (n_diff & nwell).is_empty()
    assert inside == pfets


def test_well_note_matches_the_drawn_well(mirror, stage, tmp_path):
    layers, dbu = regions(mirror, tmp_path)
    area, perimeter = layers["nwell"].area() * dbu ** 2, layers["nwell"].perimeter() * dbu
    wells = mirror_wells(stage)
    notes = [line for line in mirror_subckt("bias_mirror", stage).splitlines() if line.startswith("* ")]
    print(f"wells {wells}, drawn {area:.4f} um2 and {perimeter:.4f} um")
    assert [(label, body) for label, body, _ in wells] == [("INP", "VDDNOM")]
    assert wells[0][2]["area_um2"] == pytest.approx(area, abs=1e-3)
    assert wells[0][2]["perimeter_um"] == pytest.approx(perimeter, abs=1e-3)
    assert notes == [f"* well ps2nw anode=VSS cathode=VDDNOM area={wells[0][2]['area_um2']:.6g} "
                     f"perim={wells[0][2]['perimeter_um']:.6g} device=XINP"]


def test_missing_mirror_section_refused(stage):
    table = {key: value for key, value in stage.items() if key != "mirror"}
    print("drawing from a table with no [mirror] section")
    with pytest.raises(ValueError, match=r"no usable \[mirror\] section"):
        draw_bias_mirror("bias_mirror", table)


@pytest.mark.parametrize("key", ["switch", "pulldown", "inverter_n", "inverter_p"])
def test_width_under_minimum_refused(stage, key):
    table = copy.deepcopy(stage)
    table["mirror"]["enable_widths_um"][key] = tech.FINGER_WIDTH_MIN - tech.GRID
    print(f"drawing with {key} at {table['mirror']['enable_widths_um'][key]} um")
    with pytest.raises(ValueError, match=f"mirror {key} width .* under the kit's minimum"):
        draw_bias_mirror("bias_mirror", table)


def test_reference_finger_under_minimum_refused(stage):
    table = copy.deepcopy(stage)
    table["mirror"]["finger_width_um"] = tech.FINGER_WIDTH_MIN - tech.GRID
    table["mirror"]["reference_width_um"] = table["mirror"]["finger_width_um"] * table["mirror"]["reference_fingers"]
    print(f"drawing with a reference finger of {table['mirror']['finger_width_um']} um")
    with pytest.raises(ValueError, match="reference finger width .* under the kit's minimum"):
        draw_bias_mirror("bias_mirror", table)


@pytest.mark.parametrize("value", ["wide", None, [2.0]])
def test_garbled_width_refused(stage, value):
    table = copy.deepcopy(stage)
    table["mirror"]["enable_widths_um"]["switch"] = value
    print(f"drawing with switch width {value!r}")
    with pytest.raises(ValueError, match=r"no usable \[mirror\] section"):
        draw_bias_mirror("bias_mirror", table)


@pytest.mark.parametrize("name", ["", "bias mirror", None])
def test_bad_cell_name_refused(stage, name):
    print(f"drawing with cell name {name!r}")
    with pytest.raises(ValueError, match="cell name must be"):
        draw_bias_mirror(name, stage)


def widths_all(stage, width):
    table = copy.deepcopy(stage)
    table["mirror"]["enable_widths_um"].update(switch=width, pulldown=width, inverter_n=width, inverter_p=width)
    table["mirror"]["finger_width_um"] = width
    table["mirror"]["reference_width_um"] = width * table["mirror"]["reference_fingers"]
    return table


def test_narrowest_drawable_widths(stage):
    print("drawing every device at 1.09 um, the narrowest finger with separate straps")
    cell = draw_bias_mirror("bias_mirror", widths_all(stage, 1.09))
    assert sorted(label.text for label in cell.labels) == sorted(PORTS)


def test_width_too_narrow_for_straps_refused(stage):
    print("drawing every device at 1.085 um")
    with pytest.raises(ValueError, match="mirror device SW: finger width 1.085 um is too narrow"):
        draw_bias_mirror("bias_mirror", widths_all(stage, 1.085))
