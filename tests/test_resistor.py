"""Poly resistor primitive"""

import math
import subprocess

import gdstk
import klayout.db as kdb
import pytest

from garst import ngspice
from garst.build import draw, main
from garst.checks import gate_straps
from garst.netlist import SizingError, read_entries, subckt
from garst.netlist.resistor import resistor_subckt
from garst.primitives import resistor
from garst.primitives.resistor import check_size, draw_resistor, model_ohm
from garst.sizing.kit import mosfet_library
from garst.tech import RULES
from tests.layout import regions

ENTRY = {"name": "res_po_w40_l1p65", "primitive": "resistor", "width_um": 40.0, "length_um": 1.65}


def _um(box, dbu):
    return (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


# drawn body

@pytest.mark.parametrize("width, length", [(0.33, 1.65), (1.0, 3.9), (40.0, 1.65), (50.0, 31.0)])
def test_body_is_drawn_as_asked(tmp_path, width, length):
    layers, dbu = regions(draw_resistor("dut", width, length).cell, tmp_path)
    body = layers["poly_res"]
    assert body.count() == 1 and body.is_box()
    x0, y0, x1, y1 = _um(body.bbox(), dbu)
    print(f"asked W {width} L {length}, marked {x1 - x0:.3f} x {y1 - y0:.3f} um")
    assert (round(x1 - x0, 3), round(y1 - y0, 3)) == (width, length)

    # the poly runs the body's full width and no contact lies on the body
    assert (body - layers["poly"]).is_empty()
    assert _um((layers["poly"] & body).bbox(), dbu)[2] - x0 == pytest.approx(width)
    assert (layers["licon"] & body).is_empty()
    assert (layers["npc"] & body).is_empty()


def test_contacts_sit_inside_the_heads(tmp_path):
    drawn = draw_resistor("dut", 0.33, 1.65)
    layers, dbu = regions(drawn.cell, tmp_path)

    # licon.8 on every side, li.5 past every contact, licon.15 npc
    for rule, layer in (("licon.8", "poly"), ("li.5", "li"), ("licon.15", "npc")):
        margin = round(RULES[rule] / dbu)
        assert (layers["licon"].sized(margin) - layers[layer]).is_empty(), rule
    assert (layers["mcon"].sized(round(RULES["m1.4"] / dbu)) - layers["met1"]).is_empty()
    assert (layers["mcon"] - layers["li"]).is_empty()

    # licon.8a past the outer row, and the kit generator's 0.20 um from body to contact centre
    poly = _um(layers["poly"].bbox(), dbu)
    contacts = _um(layers["licon"].bbox(), dbu)
    assert contacts[1] - poly[1] == pytest.approx(RULES["licon.8a"])
    assert poly[3] - contacts[3] == pytest.approx(RULES["licon.8a"])
    assert resistor.CONTACT_GAP + RULES["licon.1"] / 2 == pytest.approx(0.20)
    count, _ = drawn.contacts["A"]
    print(f"minimum body: {count} contacts a head, licon box {contacts}")
    assert count == resistor.CONTACT_ROWS


def test_ports_are_labelled_on_met1(tmp_path):
    drawn = draw_resistor("dut", 40.0, 1.65)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(drawn.cell)
    library.write_gds(tmp_path / "dut.gds")
    layout = kdb.Layout()
    layout.read(str(tmp_path / "dut.gds"))
    texts = {}
    for shape in layout.top_cell().shapes(layout.find_layer(68, 5)).each():
        texts[shape.text.string] = (shape.text.x * layout.dbu, shape.text.y * layout.dbu)
    print(f"labels {texts}")
    assert set(texts) == {"A", "B"}
    assert texts["A"][1] < 0 < 1.65 < texts["B"][1]
    met1 = regions(drawn.cell, tmp_path)[0]["met1"]
    assert met1.count() == 2
    for name, (x, y) in texts.items():
        point = kdb.Region(kdb.Box(round(x * 1000) - 1, round(y * 1000) - 1, round(x * 1000) + 1, round(y * 1000) + 1))
        assert not (met1 & point).is_empty(), name


# size limits

@pytest.mark.parametrize("width, length", [(0.33, 1.65), (0.335, 1.655), (1000.0, 1000.0)])
def test_sizes_at_the_limits_drawn(width, length):
    check_size(width, length)
    print(f"W {width} L {length} accepted")


@pytest.mark.parametrize("width, length, message", [
    (0.325, 1.65, "width_um 0.325 um is under the kit's minimum of 0.33 um"),
    (0.33, 1.645, "length_um 1.645 um is under the kit's minimum of 1.65 um"),
    (math.nan, 1.65, "width_um must be a finite number in um, got nan"),
    (40.0, math.inf, "length_um must be a finite number in um, got inf"),
    (-40.0, 1.65, "width_um must be positive, got -40.0 um"),
    (40.0, 0.0, "length_um must be positive, got 0.0 um"),
    (40.0, -1.65, "length_um must be positive, got -1.65 um"),
    (0.3325, 1.65, "width_um 0.3325 um is off the 0.005 um grid"),
    (True, 1.65, "width_um must be a number in um, got True"),
    ("40", 1.65, "width_um must be a number in um, got '40'"),
    (40.0, None, "length_um must be a number in um, got None"),
])
def test_bad_sizes_refused(width, length, message):
    with pytest.raises(ValueError, match=message.replace(".", r"\.")) as error:
        draw_resistor("dut", width, length)
    print(f"refused: {error.value}")
    with pytest.raises(ValueError, match=message.replace(".", r"\.")):
        resistor_subckt("dut", width, length)


def test_bad_ports_refused():
    with pytest.raises(ValueError, match="two different names"):
        draw_resistor("dut", 1.0, 3.9, ports=("A", "A"))


# cell entries

@pytest.mark.parametrize("change, message", [
    ({"width_um": "40u"}, "cell res_po_w40_l1p65: 'width_um' must be float, got '40u'"),
    ({"length_um": True}, "cell res_po_w40_l1p65: 'length_um' must be float, got True"),
    ({"width_um": 0.3}, "cell res_po_w40_l1p65: width_um 0.3 um is under the kit's minimum of 0.33 um"),
    ({"length_um": math.nan}, "cell res_po_w40_l1p65: length_um must be a finite number in um, got nan"),
    ({"length_um": -1}, "cell res_po_w40_l1p65: length_um must be positive, got -1.0 um"),
])
def test_garbled_entry_refused(change, message):
    entry = dict(ENTRY, **change)
    for write in (subckt, draw):
        with pytest.raises(SizingError, match=message.replace(".", r"\.").replace("(", r"\(")) as error:
            write(entry)
    print(f"refused: {error.value}")


@pytest.mark.parametrize("key", ["name", "width_um", "length_um"])
def test_missing_field_refused(key):
    entry = {field: value for field, value in ENTRY.items() if field != key}
    with pytest.raises(SizingError, match=f"missing '{key}'"):
        subckt(entry)


def test_build_stops_on_a_garbled_sizing_file(tmp_path, capsys, root):
    sizing = tmp_path / "cells.toml"
    sizing.write_text('[[cell]]\nname = "res_bad"\nprimitive = "resistor"\nwidth_um = "wide"\nlength_um = 2.0\n')
    status = main(["--sizing", str(sizing), "--stage", str(root / "design" / "pa_stage.toml"),
                   "--out", str(tmp_path / "build")])
    error = capsys.readouterr().err
    print(error.strip())
    assert status == 1
    assert "cell res_bad: 'width_um' must be float, got 'wide'" in error


# schematic

def test_schematic_is_one_kit_instance():
    text = subckt(ENTRY)
    print(text)
    assert text.splitlines()[3:] == [".subckt res_po_w40_l1p65 A B",
                                     "XR0 A B sky130_fd_pr__res_generic_po W=40 L=1.65",
                                     ".ends res_po_w40_l1p65"]


def test_model_resistance_matches_hand():
    # 48.2 ohm a square over a width 0.056 um narrower than drawn
    assert model_ohm(40.0, 1.65) == pytest.approx(48.2 * 1.65 / 39.944, rel=1e-9)
    assert model_ohm(40.0, 1.65) == pytest.approx(1.99104, abs=1e-5)
    assert model_ohm(50.0, 31.0) == pytest.approx(29.918, abs=1e-3)


def test_schematic_resistance_in_ngspice(tmp_path, root):
    netlist = root / "cells" / "res_po_w16_l1p65.spice"
    deck = tmp_path / "resistance.sp"
    deck.write_text("\n".join([
        "res_po_w16_l1p65 driven with 1 mA",
        f".lib {mosfet_library()} tt",
        f".include {netlist}",
        ".temp 27",
        "x1 n1 0 res_po_w16_l1p65",
        "i1 0 n1 dc 1m",
        ".control",
        "set num_threads=1",
        "op",
        "let r = v(n1)/1m",
        'echo "r_ohm = $&r"',
        ".endc",
        ".end",
    ]) + "\n")
    print(f"running ngspice -b {deck.name}")
    output, _ = ngspice.run(deck, 2)
    simulated = ngspice.parse_figures(output, ["r_ohm"])["r_ohm"]
    # 48.2 x 1.65 / 15.944 = 4.988 ohm, the stage's 5 ohm damping resistor
    print(f"simulated {simulated:.5f} ohm, hand {model_ohm(16.0, 1.65):.5f} ohm")
    assert simulated == pytest.approx(48.2 * 1.65 / 15.944, rel=1e-4)


# the project's own checks

def test_resistor_cells_are_named_for_the_strap_filter(root):
    # The Makefile keeps resistor cells out of the gate-strap check by the res_ prefix of their names.
    entries = read_entries(root / "design" / "cells.toml")
    resistors = [entry["name"] for entry in entries if entry.get("primitive") == "resistor"]
    print(f"resistor cells: {', '.join(resistors)}")
    assert resistors and all(name.startswith("res_") for name in resistors)
    others = [entry["name"] for entry in entries if entry.get("primitive") != "resistor"]
    assert not [name for name in others if name.startswith("res_")]

    dry = subprocess.run(["make", "-n", "-s", "-o", ".venv/.installed", "check-straps"], cwd=root,
                         capture_output=True, text=True, check=True).stdout
    print(dry.strip())
    assert "garst.checks.gate_straps" in dry
    assert not [name for name in resistors if f" {name} " in dry]


def test_strap_check_refuses_a_resistor_plainly(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(draw(ENTRY))
    library.write_gds(tmp_path / "res_po_w40_l1p65.gds")
    (tmp_path / "res_po_w40_l1p65.spice").write_text(subckt(ENTRY))
    report = gate_straps.check(tmp_path / "res_po_w40_l1p65.gds", tmp_path / "res_po_w40_l1p65.spice", "res_po_w40_l1p65")
    print(report["errors"])
    assert not report["both_ends"]
    assert any("has no sky130_fd_pr__nfet_g5v0d10v5 or sky130_fd_pr__pfet_g5v0d10v5 instance" in error
               for error in report["errors"])
