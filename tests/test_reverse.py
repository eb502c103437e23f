"""Reverse bias of the tub and well diodes"""

import os
from collections import OrderedDict

import pytest

from garst import ngspice
from garst.analysis.netlist import Device
from garst.bench import deck
from garst.bench.tubs import MODELS, model_lines
from garst.sizing.kit import SizingError, model_parameter, tub_breakdown

PW2DN = "sky130_fd_pr__model__parasitic__diode_pw2dn"
PS2NW = "sky130_fd_pr__model__parasitic__diode_ps2nw"
CARD = f"""* junction model
.model {PW2DN} d
+ level = 3.0
* IV parameters
+ js = 1.4693e-017 ; Units: amper/meter^2
+ bv = 16.38 ; Units: volt
+ ibv = 0.00106 ; Units: amper
"""


def diode(path, model, anode, cathode):
    return Device(path, model, "diode", OrderedDict(anode=anode, cathode=cathode))


def test_breakdown_is_read_from_the_model_card():
    assert model_parameter(CARD, PW2DN, "bv", "card") == 16.38
    assert model_parameter(CARD, PW2DN, "ibv", "card") == 0.00106


@pytest.mark.parametrize("text, cause", [
    (CARD.replace("+ bv = 16.38 ; Units: volt\n", ""), "gives bv 0 times"),
    (CARD.replace("bv = 16.38", "bv = 'volts'"), "not a number"),
    (CARD + "+ bv = 17\n", "gives bv 2 times"),
    (CARD.replace(PW2DN, "sky130_fd_pr__model__parasitic__diode_ps2dn"), f"no .model card {PW2DN}"),
    ("", f"no .model card {PW2DN}"),
])
def test_model_without_a_usable_breakdown_fails(text, cause):
    with pytest.raises(SizingError) as caught:
        model_parameter(text, PW2DN, "bv", "nokit.model.spice")
    print(f"refused: {caught.value}")
    assert cause in str(caught.value) and "nokit.model.spice" in str(caught.value)


def test_kit_breakdown_voltages():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("$PDK_ROOT is not set, so the kit's junction models cannot be read")
    found = tub_breakdown(MODELS)
    print(found)
    assert found == {PW2DN: 16.38, "sky130_fd_pr__model__parasitic__diode_ps2dn": 16.95, PS2NW: 16.848}


def test_worst_ratio_in_both_orders():
    breakdown = {PW2DN: 16.38, PS2NW: 16.848}
    devices = [diode("xdut.xm4.dpw2dn_1", PW2DN, "x", "y"), diode("xdut.xm3.dps2nw_2", PS2NW, "x", "z")]
    ratio, label, volts = deck.reverse_ratio(devices, [7.0, 7.5], breakdown)
    assert (label, volts) == ("xdut.xm3.dps2nw_2 cathode-anode", 7.5)
    assert ratio == pytest.approx(7.5 / 16.848)
    ratio, label, volts = deck.reverse_ratio(devices[::-1], [7.0, 7.5], breakdown)
    assert (label, volts) == ("xdut.xm4.dpw2dn_1 cathode-anode", 7.5)
    assert ratio == pytest.approx(7.5 / 16.38)

    # a lower reverse voltage on a weaker junction can still be the worst
    ratio, label, _ = deck.reverse_ratio(devices, [7.4, 7.5], {PW2DN: 10.0, PS2NW: 16.848})
    assert label.startswith("xdut.xm4") and ratio == pytest.approx(0.74)


def test_ratio_refuses_what_it_cannot_judge():
    devices = [diode("xdut.d1", PW2DN, "a", "c")]
    with pytest.raises(ValueError, match="no breakdown voltage for model"):
        deck.reverse_ratio(devices, [1.0], {PS2NW: 16.848})
    with pytest.raises(ValueError, match="2 reverse voltages for 1 diodes"):
        deck.reverse_ratio(devices, [1.0, 2.0], {PW2DN: 16.38})
    with pytest.raises(ValueError, match="no tub or well diode"):
        deck.reverse_ratio([], [], {PW2DN: 16.38})


def test_one_diode_at_a_known_reverse_voltage(tmp_path):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("$PDK_ROOT is not set, so the kit's junction models cannot be read")

    # anode at 0.5 V and cathode ramped to 8 V give 7.5 V of reverse bias over the window
    devices = [diode("d1", PW2DN, "a", "c")]
    lines = ["reverse probe test", *model_lines("tt"),
             "va a 0 0.5", "vc c 0 pwl(0 0 1n 8 20n 8)",
             f"d1 a c {PW2DN} area=100 pj=40",
             ".control", "set num_threads=1", "tran 0.1n 20n",
             *deck.probe_lines(devices, 2e-9, 20e-9), ".endc", ".end"]
    print("running one pw2dn diode at 7.5 V reverse")
    output, _ = ngspice.run_lines(tmp_path, "reverse", lines, 2)
    figures = ngspice.parse_figures(output, ["reverse0", "junction0"])
    print(figures)
    assert figures["reverse0"] == pytest.approx(7.5, abs=1e-6)
    assert figures["junction0"] == pytest.approx(-7.5, abs=1e-6)

    # 7.5 V over the model's 16.38 V
    ratio, _, _ = deck.reverse_ratio(devices, [figures["reverse0"]], tub_breakdown(MODELS))
    assert ratio == pytest.approx(0.4579, abs=1e-4)
