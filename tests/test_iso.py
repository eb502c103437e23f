"""Isolated p-well transistor"""

import pytest

from garst.netlist import SizingError, subckt
from garst.primitives.iso import draw_iso
from tests.layout import regions

ENTRY = {"name": "iso_n_w5_nf2", "primitive": "iso", "device": "sky130_fd_pr__nfet_g5v0d10v5",
         "finger_width_um": 5.0, "fingers": 2}


def test_tub_against_hand_calculation():
    # body ring of 5 um x 2 fingers: x from -1.285 to 3.305, y from -1.21 to 6.21 um
    # p-well hole 0.6 um outside it, deep n-well 1.4 um outside the hole
    ring = (3.305 + 1.285, 6.21 + 1.21)
    hole = (ring[0] + 1.2, ring[1] + 1.2)
    dnwell = (hole[0] + 2.8, hole[1] + 2.8)
    tub = draw_iso("dut", 5.0, 2).tub
    print(f"tub {tub}")
    assert tub["pw2dn_area_um2"] == pytest.approx(hole[0] * hole[1], abs=1e-4)
    assert tub["pw2dn_perimeter_um"] == pytest.approx(2 * sum(hole), abs=1e-4)
    assert tub["ps2dn_area_um2"] == pytest.approx(dnwell[0] * dnwell[1], abs=1e-4)
    assert tub["ps2dn_perimeter_um"] == pytest.approx(2 * sum(dnwell), abs=1e-4)

    # n-well ring 2.0 um outside the hole, 0.6 um past the deep n-well
    outline = (hole[0] + 4.0, hole[1] + 4.0)
    assert tub["overhang_area_um2"] == pytest.approx(outline[0] * outline[1] - dnwell[0] * dnwell[1], abs=1e-4)
    assert tub["overhang_perimeter_um"] == pytest.approx(8 * 0.6, abs=1e-4)


@pytest.mark.parametrize("width, fingers", [(5.0, 2), (25.0, 20)])
def test_tub_encloses_the_device(width, fingers, tmp_path):
    layers, dbu = regions(draw_iso("dut", width, fingers).cell, tmp_path)
    print(f"{fingers} fingers of {width} um: deep n-well {layers['dnwell'].area() * dbu * dbu:.1f} um2")
    assert (layers["diff"] - layers["dnwell"]).is_empty()
    assert (layers["diff"] & layers["nwell"]).is_empty()
    hole = layers["nwell"].holes()
    assert layers["nwell"].count() == 1 and hole.count() == 1
    assert (layers["diff"] - hole).is_empty()
    assert (hole - layers["dnwell"]).is_empty()
    assert (layers["dnwell"] - layers["nwell"].hulls()).is_empty()
    assert (layers["nwell"].hulls() - layers["dnwell"]).area() > 0


def test_schematic_carries_tub_junctions():
    text = subckt(ENTRY)
    print(text)
    assert ".subckt iso_n_w5_nf2 D G S DNW" in text
    assert "* tub pw2dn anode=S cathode=DNW area=49.9098 perim=28.82" in text
    assert "* tub ps2dn anode=VSS cathode=DNW area=98.0978 perim=40.02" in text
    assert "* well ps2nw anode=VSS cathode=DNW area=25.452 perim=4.8" in text
    assert len([line for line in text.splitlines() if line.startswith("*") and " anode=" in line]) == 3
    assert all(line.split()[4] == "S" for line in text.splitlines() if line.startswith("XM"))


def test_pfet_refused():
    with pytest.raises(SizingError, match="holds only sky130_fd_pr__nfet_g5v0d10v5"):
        subckt(dict(ENTRY, device="sky130_fd_pr__pfet_g5v0d10v5"))


@pytest.mark.parametrize("fingers", [0, "20"])
def test_bad_finger_count_refused(fingers):
    with pytest.raises(SizingError):
        subckt(dict(ENTRY, fingers=fingers))


def test_listed_cells_pass_own_checks(root, tmp_path):
    import tomllib

    import gdstk

    from garst.build import draw
    from garst.checks import gate_straps, isolation
    from garst.netlist import read_entries

    stage = tomllib.loads((root / "design" / "pa_stage.toml").read_text())
    for entry in read_entries(root / "design" / "cells.toml"):
        name = entry["name"]
        # pass over the decoupling arrays and the resistors, which hold no transistor
        if entry["primitive"] in ("decap", "resistor"):
            continue
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(draw(entry, stage))
        library.write_gds(tmp_path / f"{name}.gds")
        (tmp_path / f"{name}.spice").write_text(subckt(entry, stage))
        straps = gate_straps.check(tmp_path / f"{name}.gds", tmp_path / f"{name}.spice", name)
        print(f"{name}: gate straps {'pass' if straps['both_ends'] else 'FAIL'}")
        assert straps["both_ends"], straps["errors"]
        if entry["primitive"] == "iso":
            tub = isolation.check(tmp_path / f"{name}.gds", tmp_path / f"{name}.spice", name)
            print(f"{name}: isolation {'pass' if tub['passed'] else 'FAIL'}, margin {tub['smallest_dnwell_margin_um']} um")
            assert tub["passed"], tub["errors"]


def test_tap_ring_too_narrow_for_contacts_refused():
    import gdstk

    from garst.primitives.ring import draw_tap_ring

    cell = gdstk.Cell("ring")
    draw_tap_ring(cell, (0, 0, 5, 5), 0.41, "nsdm")
    with pytest.raises(ValueError, match="tap ring width 0.405 um cannot hold its contacts"):
        draw_tap_ring(gdstk.Cell("ring"), (0, 0, 5, 5), 0.405, "nsdm")
