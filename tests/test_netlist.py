"""Netlist writer"""

import pytest

from garst import tech
from garst.netlist import SizingError, fet_subckt, junctions, read_entries, subckt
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
