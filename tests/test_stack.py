"""Stack design runs and the stage's drive options"""

import copy
import tomllib

import pytest

from garst.netlist.spice import SizingError
from garst.netlist.stage import stage_text
from garst.sizing import stack
from tests.conftest import ROOT

FIGURES = {"stress_v": 3.5, "forward_v": 0.2, "pout_dbm": 19.0, "pae_pct": 30.0, "failures": []}


@pytest.fixture(scope="module")
def table():
    return tomllib.loads((ROOT / "design" / "pa_stage.toml").read_text())


def results(**changes):
    found = {name: dict(FIGURES) for name in ("tt", "ss_hot_low")}
    for key, value in changes.items():
        corner, figure = key.split("__")
        found[corner][figure] = value
    return found


def test_header_follows_the_corner(monkeypatch):
    corner = {"name": "ss_hot_low", "process": "ss", "temp": 105.0, "res": "high", "cap": "high"}
    text = stack.header_text(corner)
    print(text)
    for part in ("parameters_fet_ss.spice", "parameters_res_high.spice", "parameters_cap_high.spice",
                 "corners/ss.spice", "corners/ss/specialized_cells.spice", "rescap/res_high__cap_high.spice",
                 "rescap/res_high__cap_high__lin.spice", "models_fet.spice", ".temp 105"):
        assert part in text
    typical = stack.header_text({"name": "tt", "process": "tt", "temp": 27.0, "res": None, "cap": None})
    assert "parameters_res_nom.spice" in typical and "res_typical__cap_typical.spice" in typical


def test_header_without_a_kit_fails(monkeypatch):
    from garst.sizing.kit import SizingError as KitError

    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(KitError, match="kit 'nokit' not found"):
        stack.header_text({"name": "tt", "process": "tt", "temp": 27.0, "res": None, "cap": None})


def test_apply_sets_nested_values_on_a_copy(table):
    changed = stack.apply(table, ["stack.drive=\"sb4_on_d3\"", "vddh.nominal_v=4.2", "stack.new_key=3"])
    assert changed["stack"]["drive"] == "sb4_on_d3" and changed["vddh"]["nominal_v"] == 4.2
    assert changed["stack"]["new_key"] == 3
    assert table["stack"]["drive"] == "plan" and table["vddh"]["nominal_v"] == 4.1


@pytest.mark.parametrize("change, verdict", [
    ({}, True),
    ({"tt__stress_v": 3.63}, True), ({"ss_hot_low__stress_v": 3.631}, False),
    ({"ss_hot_low__forward_v": 0.401}, False), ({"ss_hot_low__pout_dbm": 15.99}, False),
    ({"ss_hot_low__pout_dbm": 16.0}, True), ({"tt__pout_dbm": 17.99}, False), ({"tt__pae_pct": 14.99}, False),
])
def test_rows_hold_just_inside_and_fail_just_past_each_limit(change, verdict):
    assert stack.holds(results(**change)) is verdict


def test_a_failed_run_is_not_settled():
    found = results()
    assert stack.settled(found)
    found["tt"]["failures"] = ["not settled: vddnom +0.2 dB"]
    assert not stack.settled(found)


@pytest.mark.parametrize("values", [[3.3, 3.4, 3.5, 3.7, 3.8], [3.8, 3.7, 3.5, 3.4, 3.3]])
def test_window_is_the_run_around_the_nominal_in_either_order(values):
    assert stack.span(values, 3.4) == [3.3, 3.5]
    assert stack.span(values, 3.8) == [3.7, 3.8]
    assert stack.span(values, 3.6) is None


def test_redesign_keeps_whole_fingers_and_counts_its_wires(table):
    changed = stack.redesign(table, width=1490, vss_wires=6, vddnom_wires=3, switch_ratios={"SA3": 1.0, "SB3": 0.3,
                                                                                           "SA4": 1.0, "SB4": 1.0})
    finger = table["finger"]["width_um"]
    print(changed["widths_um"])
    assert all(width % finger == 0 for width in changed["widths_um"].values())
    assert changed["widths_um"]["M1"] == 1500 and changed["widths_um"]["SB3"] == 450
    names = [entry["name"] for entry in changed["supply_network"]["element"]]
    assert sum(name.startswith("bondvss") for name in names) == 6
    assert sum(name.startswith("bondvddnom") for name in names) == 3
    assert table["pads"]["count"]["vss"] == 16


def test_redesign_with_no_changes_keeps_the_chosen_stack(table):
    same = stack.redesign(table)
    assert same["widths_um"] == table["widths_um"]
    assert same["stack"]["drain_ohm"] == table["stack"]["drain_ohm"]


def lines_of(table, **options):
    changed = copy.deepcopy(table)
    changed["stack"].update(options)
    return stage_text(changed).splitlines()


def test_drives_of_the_switches(table):
    plan = lines_of(table)
    on_d3 = lines_of(table, drive="sb4_on_d3")
    bare = lines_of(table, drive="no_drain_switches")
    assert any(line.startswith("XSB4 G4 G3 OUT G4 ") for line in plan)
    assert any(line.startswith("XSB4 G4 D3 OUT G4 ") for line in on_d3)
    assert not any(line.startswith(("XSB3 ", "XSB4 ")) or "device=XSB" in line for line in bare)
    assert any(line.startswith("XSA3 G3 D2 VDDNOM G3 ") for line in lines_of(table, sa3_gate="D2"))


def test_capacitance_and_damping_options(table):
    lines = lines_of(table, g3_hold_units=2, g4_hold_units=1, decoupling_damping_ohm=2.0)
    assert sum(line.startswith("XCG3H") for line in lines) == 2
    assert sum(line.startswith("XCG4H") for line in lines) == 1
    assert any(line.startswith("XRDAMP VDDNOM VDAMP ") for line in lines)
    assert "XDVN VDAMP VSS decap_mim_vddnom" in lines
    undamped = lines_of(table, decoupling_damping_ohm=0)
    assert "XDVN VDDNOM VSS decap_mim_vddnom" in undamped and not any("XRDAMP" in line for line in undamped)


@pytest.mark.parametrize("options, message", [({"drive": "nokit"}, "stack.drive 'nokit'"),
                                             ({"sa3_gate": "D1"}, "stack.sa3_gate 'D1'")])
def test_unknown_option_refused(table, options, message):
    with pytest.raises(SizingError, match=message):
        lines_of(table, **options)


def test_table_records_the_second_pass(table):
    assert "provisional" not in table["vddh"]
    low, high = table["vddh"]["window_v"]
    assert low <= table["vddh"]["nominal_v"] <= high
    assert set(table["stack"]["corner"]) == {"tt", "ss_hot_low", "ss_cold_high", "ff_cold_high", "ff_hot_high"}
    assert max(table["stack"]["peak_v"].values()) == max(figures["stress_v"] for figures in table["stack"]["corner"].values())
