"""MIM decoupling array"""

import math
import tomllib
import re

import gdstk
import klayout.db as kdb
import pytest

from garst.netlist.decap import decap_size, decap_subckt
from garst.primitives import decap
from garst.primitives.decap import (
    CapacitanceError,
    DecapSize,
    ac_deck,
    decap_units,
    draw_decap,
    read_capacitance,
    run_ac,
    unit_farad,
)


def read_layout(cell, tmp_path):
    """Merged regions and label texts of the decap layers, read back from GDS."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = tmp_path / f"{cell.name}.gds"
    library.write_gds(path)
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    regions, labels = {}, {}
    for name, (layer, datatype) in decap.LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            regions[name], labels[name] = kdb.Region(), []
            continue
        regions[name] = kdb.Region(top.begin_shapes_rec(index)).merged()
        labels[name] = [(shape.text_string, shape.text_pos) for shape in top.shapes(index).each() if shape.is_text()]
    return regions, labels, layout.dbu


def strap_report(cell, tmp_path):
    """Via3 count on each top plate, and the number of met3 and met4 pieces that carry plates."""
    regions, labels, dbu = read_layout(cell, tmp_path)
    capm, via3 = regions["capm"], regions["via3"]
    margin = round(decap.CAPM_VIA3_ENCLOSURE / dbu)
    counts = []
    for plate in capm.each():
        inner = kdb.Region(plate).sized(-margin)
        counts.append(via3.inside(inner).count())
    met4_pieces = regions["met4"].interacting(via3).count()
    met3_pieces = regions["met3"].interacting(capm).count()
    print(f"{capm.count()} plates, via3 per plate {min(counts, default=0)} to {max(counts, default=0)}, "
          f"{met4_pieces} met4 and {met3_pieces} met3 pieces")
    return counts, met4_pieces, met3_pieces, regions, labels, dbu


# unit count

def test_unit_count_for_vddnom():
    # 2 fF/um2 on 25.15 um per side is 1.265045 pF, so 10.085 pF needs 7.97 units
    hand = 2.0e-15 * 25.15 * 25.15
    print(f"unit {unit_farad(25.0):.6e} F against {hand:.6e} F by hand")
    assert unit_farad(25.0) == pytest.approx(hand, rel=1e-9, abs=0)
    assert decap_units(10.085e-12, 25.0) == DecapSize(8, 4, 2)
    assert decap_units(20.17e-12, 25.0) == DecapSize(16, 4, 4)


def test_unit_count_rounds_up_past_a_whole_number():
    exact = 8 * unit_farad(25.0)
    assert decap_units(exact, 25.0).units == 8
    assert decap_units(exact * 1.0001, 25.0).units == 9
    print(f"9 units drawn as {decap_units(exact * 1.0001, 25.0)}")


def test_smallest_capacitance_takes_one_unit():
    assert decap_units(1e-18, 25.0) == DecapSize(1, 1, 1)
    assert decap_units(1e-30, 1.0) == DecapSize(1, 1, 1)
    print(f"1 aF on 25 um units: {decap_units(1e-18, 25.0)}")


@pytest.mark.parametrize("units, columns, rows", [(1, 1, 1), (2, 2, 1), (3, 2, 2), (13, 5, 3), (25, 5, 5)])
def test_array_is_near_square(units, columns, rows):
    size = decap_units(units * unit_farad(10.0) * 0.9999, 10.0)
    print(f"{units} units as {size.columns} x {size.rows}")
    assert size == DecapSize(units, columns, rows)
    assert size.rows <= size.columns <= 2 * size.rows


# drawn straps

@pytest.mark.parametrize("unit_um, columns, rows", [(5.0, 3, 2), (25.0, 4, 2), (1.0, 2, 2)])
def test_every_plate_contacted_and_both_plates_joined(unit_um, columns, rows, tmp_path):
    counts, met4_pieces, met3_pieces, regions, labels, dbu = strap_report(
        draw_decap("dut", unit_um, columns, rows).cell, tmp_path)
    assert len(counts) == columns * rows
    assert all(count >= 1 for count in counts)
    assert met4_pieces == 1
    assert met3_pieces == 1

    # every plate sits on met3 with the kit's enclosure
    enclosure = round(decap.MET3_CAPM_ENCLOSURE / dbu)
    assert (regions["capm"].sized(enclosure) - regions["met3"]).is_empty()

    # each net is labelled on its own metal, BOT clear of every plate
    top_text = [position for text, position in labels["met4_label"] if text == "TOP"]
    bottom_text = [position for text, position in labels["met3_label"] if text == "BOT"]
    assert len(top_text) == 1 and len(bottom_text) == 1
    assert regions["met4"].interacting(kdb.Region(kdb.Box(top_text[0], top_text[0]).enlarged(1, 1))).count() == 1
    bottom_point = kdb.Region(kdb.Box(bottom_text[0], bottom_text[0]).enlarged(1, 1))
    assert regions["met3"].interacting(bottom_point).count() == 1
    assert regions["capm"].interacting(bottom_point).is_empty()
    assert not (regions["met4_pin"] - regions["met4"]).count()
    assert not (regions["met3_pin"] - regions["met3"]).count()


def test_plate_without_via3_seen(tmp_path):
    drawn = draw_decap("dut", 5.0, 3, 2)
    x0, y0, x1, y1 = drawn.plates[4]
    layer, datatype = decap.LAYERS["via3"]
    doomed = [polygon for polygon in drawn.cell.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)
              and x0 <= polygon.bounding_box()[0][0] and polygon.bounding_box()[1][0] <= x1
              and y0 <= polygon.bounding_box()[0][1] and polygon.bounding_box()[1][1] <= y1]
    assert doomed
    drawn.cell.remove(*doomed)
    counts, *_ = strap_report(drawn.cell, tmp_path)
    assert counts.count(0) == 1


def test_split_plates_seen(tmp_path):
    drawn = draw_decap("dut", 5.0, 3, 2)
    pitch = 5.0 + decap.CAPM_SPACING

    # cut both sheets in the gap between the first and second column
    for name in ("met3", "met4"):
        layer, datatype = decap.LAYERS[name]
        sheet = next(polygon for polygon in drawn.cell.polygons if (polygon.layer, polygon.datatype) == (layer, datatype))
        gap = gdstk.rectangle((5.2, -10), (pitch - 0.2, 20))
        pieces = gdstk.boolean(sheet, gap, "not", layer=layer, datatype=datatype)
        drawn.cell.remove(sheet)
        drawn.cell.add(*pieces)
    _, met4_pieces, met3_pieces, *_ = strap_report(drawn.cell, tmp_path)
    assert met4_pieces == 2
    assert met3_pieces == 2


# schematic

def test_schematic_has_one_line_per_unit():
    text = decap_subckt("decap_mim_vddnom", 25.0, 4, 2)
    print(text)
    units = [line for line in text.splitlines() if line.startswith("XC")]
    assert len(units) == 8
    assert len({line.split()[0] for line in units}) == 8
    assert all(line.split()[1:] == ["TOP", "BOT", "sky130_fd_pr__cap_mim_m3_1", "W=25", "L=25"] for line in units)
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)
    assert ".subckt decap_mim_vddnom TOP BOT" in text


# refusals

@pytest.mark.parametrize("columns, rows, name, message", [
    (0, 2, "columns", "at least 1"),
    (-1, 2, "columns", "at least 1"),
    (2, 0, "rows", "at least 1"),
    (2.5, 2, "columns", "whole number"),
    (2, True, "rows", "whole number"),
])
def test_bad_array_refused(columns, rows, name, message):
    for make in (lambda: draw_decap("dut", 5.0, columns, rows), lambda: decap_subckt("dut", 5.0, columns, rows)):
        with pytest.raises(ValueError, match=f"{name} must be.*{message}"):
            make()
    print(f"{columns} x {rows} refused")


def test_single_unit_drawn():
    print("drawing one 5 um unit")
    assert len(draw_decap("dut", 5.0, 1, 1).plates) == 1


@pytest.mark.parametrize("unit_um, message", [
    (0.995, r"unit_um 0.995 is under the kit's minimum capm width of 1.0 um \(capm.1\)"),
    (30.005, r"unit_um 30.005 is over 30.0 um"),
    (20.002, r"unit_um 20.002 is off the 0.005 um grid"),
    (float("nan"), r"unit_um must be a number"),
    ("25", r"unit_um must be a number"),
])
def test_bad_unit_refused(unit_um, message):
    for make in (lambda: draw_decap("dut", unit_um, 2, 2), lambda: decap_subckt("dut", unit_um, 2, 2),
                 lambda: decap_units(10e-12, unit_um)):
        with pytest.raises(ValueError, match=message):
            make()
    print(f"unit {unit_um!r} refused")


@pytest.mark.parametrize("unit_um", [1.0, 30.0, 20.005])
def test_unit_at_limit_drawn(unit_um):
    drawn = draw_decap("dut", unit_um, 1, 1)
    x0, y0, x1, y1 = drawn.plates[0]
    print(f"unit {unit_um} drawn as {x1 - x0:.3f} um")
    assert x1 - x0 == pytest.approx(unit_um, abs=1e-6)


@pytest.mark.parametrize("farad", [0, -1e-12, float("nan"), float("inf"), "10p", None])
def test_bad_capacitance_refused(farad):
    with pytest.raises(ValueError, match="farad must be a positive capacitance"):
        decap_units(farad, 25.0)
    print(f"capacitance {farad!r} refused")


def test_bad_ports_refused():
    for ports in (("TOP", "TOP"), ("TOP",), ("TOP", ""), None):
        with pytest.raises(ValueError, match="ports must be two different names"):
            draw_decap("dut", 5.0, 1, 1, ports=ports)
        print(f"ports {ports!r} refused")


# capacitance runs

def write_schematic(tmp_path, root):
    from garst.netlist import read_entries

    stage = tomllib.loads((root / "design" / "pa_stage.toml").read_text())
    entry = next(entry for entry in read_entries(root / "design" / "cells.toml") if entry["name"] == "decap_mim_vddnom")
    name, unit, columns, rows = decap_size(entry, stage)
    netlist = tmp_path / "decap_mim_vddnom.spice"
    netlist.write_text(decap_subckt(name, unit, columns, rows))
    return netlist, unit, columns, rows


def test_schematic_capacitance_matches_hand(tmp_path, root):
    netlist, unit, columns, rows = write_schematic(tmp_path, root)
    hand = columns * rows * unit_farad(unit)

    # run the deck from the kit named by $PDK_ROOT and $PDK
    deck = ac_deck(netlist, "decap_mim_vddnom", tmp_path / "ac")
    print(f"running ngspice -b {deck.name}")
    simulated = run_ac(deck)
    print(f"hand {hand:.6e} F, simulated {simulated:.6e} F, {100 * (simulated / hand - 1):+.4f} %")
    assert math.isclose(simulated, hand, rel_tol=0.02)


def test_missing_pdk_root_fails(tmp_path, root, monkeypatch):
    netlist = write_schematic(tmp_path, root)[0]
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CapacitanceError, match=r"\$PDK_ROOT is not set"):
        ac_deck(netlist, "decap_mim_vddnom", tmp_path / "ac")
    print("deck refused without $PDK_ROOT")


def test_missing_kit_fails(tmp_path, root, monkeypatch):
    netlist = write_schematic(tmp_path, root)[0]
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(CapacitanceError, match="kit 'nokit' not found under \\$PDK_ROOT"):
        ac_deck(netlist, "decap_mim_vddnom", tmp_path / "ac")


def test_missing_model_library_fails(tmp_path, root, monkeypatch):
    netlist = write_schematic(tmp_path, root)[0]
    (tmp_path / "emptykit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "emptykit")
    with pytest.raises(CapacitanceError, match="kit file missing: .*sky130.lib.spice"):
        ac_deck(netlist, "decap_mim_vddnom", tmp_path / "ac")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    deck = tmp_path / "empty.sp"
    deck.write_text("empty\n.end\n")
    empty = tmp_path / "empty_path"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(CapacitanceError, match="ngspice not found on PATH"):
        run_ac(deck)


def test_deck_without_figure_fails(tmp_path):
    deck = tmp_path / "silent.sp"
    deck.write_text("silent\nr1 a 0 1k\nv1 a 0 dc 1\n.control\nop\n.endc\n.end\n")
    with pytest.raises(CapacitanceError, match="printed 0 'c_farad = number' lines"):
        run_ac(deck)


def test_missing_cell_or_port_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other A B\nC1 A B 1p\n.ends other\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(CapacitanceError, match="holds no subcircuit decap_mim_vddnom"):
        ac_deck(netlist, "decap_mim_vddnom", tmp_path / "ac")
    with pytest.raises(CapacitanceError, match="has ports A B, not TOP and BOT"):
        ac_deck(netlist, "other", tmp_path / "ac")
    with pytest.raises(CapacitanceError, match="cannot be read"):
        ac_deck(tmp_path / "absent.spice", "other", tmp_path / "ac")


@pytest.mark.parametrize("output, message", [
    ("", "printed 0"),
    ("c_farad = 1.0e-12\nc_farad = 2.0e-12\n", "printed 2"),
    ("c_farad = nan\n", "printed 0"),
    ("c_farad = 1.0e-12 F\n", "printed 0"),
    ("c_farad = 0\n", "no capacitance"),
    ("c_farad = -1.0e-12\n", "no capacitance"),
])
def test_garbled_output_fails(output, message):
    with pytest.raises(CapacitanceError, match=message):
        read_capacitance(output)


def test_smallest_capacitance_read():
    assert read_capacitance("Note: done\nc_farad = 1e-18\n") == 1e-18
