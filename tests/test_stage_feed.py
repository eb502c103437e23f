"""VDDNOM feed and G3 hold options of the stage schematic"""

import copy

import pytest

from garst.netlist.spice import SizingError
from garst.netlist.stage import poly_size, stage_text
from garst.sizing.table import load
from tests.conftest import ROOT


@pytest.fixture(scope="module")
def table():
    return load(ROOT / "design" / "pa_stage.toml")


def lines_of(table, **options):
    changed = copy.deepcopy(dict(table))
    changed["stack"] = dict(changed["stack"], **options)
    body = stage_text(changed).split(".subckt pa_stage ")[1]
    return body.splitlines()[1:]


def test_no_feed_keeps_one_vddnom(table):
    lines = lines_of(table, vddnom_feed_ohm=0.0)
    assert not any("VDDNOM_DIE" in line or line.startswith("XRVFEED") for line in lines)


def test_feed_puts_the_die_behind_its_resistor(table):
    lines = lines_of(table, vddnom_feed_ohm=30.0, vddnom_feed_width_um=50.0)
    feed = [line for line in lines if line.startswith("XRVFEED")]
    print(feed)

    # 30 ohm at 48.2 ohm a square over 49.944 um of effective width is 31.09 um, 31 um on the 0.5 um step
    assert feed == ["XRVFEED VDDNOM VDDNOM_DIE sky130_fd_pr__res_generic_po W=50 L=31"]

    # every user of the rail sits on the die side, and only the feed and the pad-side array on the pads
    on_pads = sorted(line.split()[0] for line in lines if "VDDNOM" in line.split()[1:])
    assert on_pads == ["XRDAMP", "XRVFEED"]
    for name in ("XM2", "XSA3", "XSB3", "XBIAS", "XDG2", "XCG3H0"):
        assert any(line.startswith(name + " ") and "VDDNOM_DIE" in line.split() for line in lines), name


def test_g3_hold_to_vss(table):
    lines = lines_of(table, g3_hold_to="VSS", g3_hold_units=2)
    holds = [line for line in lines if line.startswith("XCG3H")]
    assert len(holds) == 2 and all(line.split()[1:3] == ["G3", "VSS"] for line in holds)


@pytest.mark.parametrize("options, message", [
    ({"g3_hold_to": "nokit"}, "stack.g3_hold_to 'nokit'"),
    ({"vddnom_feed_ohm": -1.0}, "vddnom_feed_ohm -1"),
    ({"vddnom_feed_ohm": 30.0, "vddnom_feed_width_um": 0.0}, "vddnom_feed_width_um 0"),
])
def test_garbled_feed_options_refused(table, options, message):
    with pytest.raises(SizingError, match=message):
        lines_of(table, **options)


def test_resistor_sizes_against_hand():
    # 2 ohm on the shortest body: 48.2 x 1.65 / 2 + 0.056 = 39.82 um, 40 um on the step
    assert poly_size(2.0, length=1.65) == (40.0, 1.65)
    # 200 ohm at 1 um: 200 x 0.944 / 48.2 = 3.92 um, 4 um on the step
    assert poly_size(200.0, width=1.0) == (1.0, 4.0)
    # a short body is held at the shortest that the primitive draws
    assert poly_size(0.5, width=10.0) == (10.0, 1.65)
