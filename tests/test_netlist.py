"""Netlist writer"""

import pytest

from garst import tech
from garst.netlist import SizingError, fet_subckt, junctions, read_entries, subckt
from garst.netlist.stage import mim_units
from garst.primitives.fet import draw_fet
from tests.layout import regions

ENTRY = {
    "name": "fet_n_w10_nf4",
    "primitive": "fet",
    "device": "sky130_fd_pr__nfet_g5v0d10v5",
    "finger_width_um": 10.0,
    "fingers": 4,
}


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def test_every_instance_has_junctions():
    found = instances(fet_subckt(ENTRY))
    assert len(found) == 4
    for words in found:
        keys = {word.split("=")[0] for word in words if "=" in word}
        assert {"L", "W", "ad", "as", "pd", "ps"} <= keys


def test_only_a_pfet_notes_its_well():
    assert not [line for line in fet_subckt(ENTRY).splitlines() if line.startswith("*")]
    pfet = dict(ENTRY, name="fet_p_w10_nf4", device="sky130_fd_pr__pfet_g5v0d10v5")
    well = draw_fet("dut", pfet["device"], 10.0, 4).well
    for substrate in ("VSS", "SUB"):
        lines = fet_subckt(pfet, substrate=substrate).splitlines()
        print(lines[1])
        assert lines[1] == (f"* well ps2nw anode={substrate} cathode=B area={well['area_um2']:.6g} "
                            f"perim={well['perimeter_um']:.6g} device=XM")
        assert len([line for line in lines if line.startswith("*")]) == 1


def test_pfet_too_narrow_to_draw_refused():
    pfet = dict(ENTRY, device="sky130_fd_pr__pfet_g5v0d10v5", finger_width_um=tech.FINGER_WIDTH_MIN)
    with pytest.raises(SizingError, match="too narrow for separate source and drain straps"):
        fet_subckt(pfet)


def test_junctions_against_hand_calculation():
    # end source column 0.34 um by 10 um, shared drain column split in two
    first = junctions(10.0, 4)[0]
    assert first["as"] == pytest.approx(3.4)
    assert first["ps"] == pytest.approx(20.68)
    assert first["ad"] == pytest.approx(1.7)
    assert first["pd"] == pytest.approx(10.34)


@pytest.mark.parametrize("fingers", [1, 2, 4, 5])
def test_junction_area_equals_drawn_diffusion(fingers, tmp_path):
    width = 10.0
    total = sum(v["ad"] + v["as"] for v in junctions(width, fingers))
    layers, dbu = regions(draw_fet("dut", ENTRY["device"], width, fingers).cell, tmp_path)
    drawn = (layers["diff"] - layers["poly"]).area() * dbu * dbu
    print(f"{fingers} fingers: netlist {total:.4f} um2, layout {drawn:.4f} um2")
    assert total == pytest.approx(drawn, rel=1e-6)


def test_committed_schematics_equal_writer(root):
    import tomllib

    stage = tomllib.loads((root / "design" / "pa_stage.toml").read_text())
    for entry in read_entries(root / "design" / "cells.toml"):
        committed = (root / "cells" / f"{entry['name']}.spice").read_text()
        assert committed == subckt(entry, stage)


@pytest.mark.parametrize(
    "change, message",
    [
        ({"fingers": "four"}, "'fingers' must be int"),
        ({"fingers": 0}, "at least 1"),
        ({"finger_width_um": "10u"}, "'finger_width_um' must be float"),
        ({"finger_width_um": 0.415}, "under the kit's minimum"),
        ({"device": "nokit__nfet_g5v0d10v5"}, "unknown device"),
        ({"primitive": "nokit"}, "unknown primitive"),
    ],
)
def test_garbled_entry_refused(change, message):
    entry = dict(ENTRY, **change)
    with pytest.raises(SizingError, match=message):
        subckt(entry)


@pytest.mark.parametrize("key", ["name", "device", "finger_width_um", "fingers"])
def test_missing_field_refused(key):
    entry = {k: v for k, v in ENTRY.items() if k != key}
    with pytest.raises(SizingError, match=f"missing '{key}'"):
        fet_subckt(entry)


def test_entry_not_a_table_refused():
    with pytest.raises(SizingError, match="must be a table"):
        subckt(["fet_n_w10_nf4", 4])


def test_garbled_sizing_file_refused(root):
    with pytest.raises(SizingError, match="not valid TOML"):
        read_entries(root / "tests" / "cases" / "garbled_cells.toml")


def test_sizing_file_without_cells_refused(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text("title = 'no cells'\n")
    with pytest.raises(SizingError, match="no \\[\\[cell\\]\\] entries"):
        read_entries(path)


def test_missing_sizing_file_refused(tmp_path):
    with pytest.raises(SizingError, match="not found"):
        read_entries(tmp_path / "absent.toml")


def test_repeated_cell_name_refused(tmp_path):
    path = tmp_path / "twice.toml"
    block = '[[cell]]\nname = "a"\nprimitive = "fet"\n'
    path.write_text(block + block)
    with pytest.raises(SizingError, match="repeated"):
        read_entries(path)


# MIM units of the stage's own capacitors

@pytest.mark.parametrize("farad, units", [
    (1.2650e-12, 1),
    (1.2651e-12, 2),
    (2.5300e-12, 2),
    (2.5301e-12, 3),
    (1e-18, 1),
])
def test_mim_units_against_hand(farad, units):
    # 2 fF/um2 on 25.15 um per side is 1.265045 pF a unit and 2.53009 pF for two
    found = mim_units(farad, 25.0)
    print(f"{farad:.4e} F on 25 um units: {found} unit(s), {units} by hand")
    assert found == units


@pytest.mark.parametrize("farad", [0.0, -1.0e-12, float("nan"), float("inf"), "1p", None])
def test_mim_units_bad_capacitance_refused(farad):
    with pytest.raises(SizingError, match="MIM units of 25.0 um: farad must be a positive capacitance"):
        mim_units(farad, 25.0)
    print(f"capacitance {farad!r} refused")


def test_mim_units_bad_side_refused():
    with pytest.raises(SizingError, match="MIM units of 30.005 um: unit_um 30.005 is over 30.0 um"):
        mim_units(1e-12, 30.005)
