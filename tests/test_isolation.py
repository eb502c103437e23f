"""Isolation check"""

import json
import subprocess
import sys

import gdstk
import pytest

from garst.checks import isolation
from garst.checks.isolation import check, report_lines
from tests.cases.isolation_cases import Tub, draw_case, pair, schematic_text

RULE_ONE = "no deep n-well under"
RULE_TWO = "p-well not separate from the substrate"


def run(case, **options):
    report = check(case.gds, case.schematic, case.cell, **options)
    lines = report_lines(report)
    for line in lines:
        print(line)
    return report, "\n".join(lines)


def failing(report):
    return {entry["instance"] for entry in report["devices"] if entry["errors"]}


# both rules on one tub

def test_clean_tub_passes_with_its_margin(tmp_path):
    case = draw_case(tmp_path, "iso_clean", [Tub()])
    report, text = run(case)
    assert report["passed"], text
    assert len(report["devices"]) == 4
    assert all(entry["isolated_pwell"] for entry in report["devices"])
    assert report["smallest_dnwell_margin_um"] == pytest.approx(case.margins["XM"], abs=1e-6)
    assert "4 devices in an isolated p-well" in text


def test_dnwell_short_of_active_area_by_one_grid_step_fails(tmp_path):
    case = draw_case(tmp_path, "iso_short", [Tub(left_edge=0.005)])
    report, text = run(case)
    assert not report["passed"]
    assert RULE_ONE in text and "short by 0.005 um" in text
    assert RULE_TWO not in text
    assert all(entry["dnwell_margin_um"] == pytest.approx(-0.005) for entry in report["devices"])


def test_dnwell_edge_exactly_at_active_area_edge_covers_it(tmp_path):
    case = draw_case(tmp_path, "iso_edge", [Tub(left_edge=0.0)])
    report, text = run(case)
    assert report["passed"], text
    assert report["smallest_dnwell_margin_um"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("gap", [1.0, 0.005])
def test_ring_opened_on_one_side_fails_the_pwell_rule_only(gap, tmp_path):
    case = draw_case(tmp_path, "iso_gap", [Tub(gap=gap)])
    report, text = run(case)
    assert not report["passed"]
    assert RULE_TWO in text and RULE_ONE not in text
    assert all(entry["dnwell_margin_um"] > 0 for entry in report["devices"])
    assert not any(entry["isolated_pwell"] for entry in report["devices"])


def test_ring_drawn_in_abutting_pieces_is_closed(tmp_path):
    report, text = run(draw_case(tmp_path, "iso_abut", [Tub(gap=0.0)]))
    assert report["passed"], text


def test_dnwell_edge_exactly_at_ring_inner_edge_isolates(tmp_path):
    report, text = run(draw_case(tmp_path, "iso_flush", [Tub(dnwell_inside=0.0)]))
    assert report["passed"], text


def test_dnwell_edge_one_grid_step_inside_ring_inner_edge_fails_the_pwell_rule(tmp_path):
    report, text = run(draw_case(tmp_path, "iso_inside", [Tub(dnwell_inside=-0.005)]))
    assert not report["passed"]
    assert RULE_TWO in text and RULE_ONE not in text


def test_dnwell_dropped_fails_both_rules(tmp_path):
    report, text = run(draw_case(tmp_path, "iso_dropped", [Tub(dnwell_inside=None)]))
    assert not report["passed"]
    assert failing(report) == {"XM0", "XM1", "XM2", "XM3"}
    for entry in report["devices"]:
        assert any(RULE_ONE in error for error in entry["errors"])
        assert any(RULE_TWO in error for error in entry["errors"])


# two tubs in both orders

@pytest.mark.parametrize("narrow_first", [True, False])
def test_smallest_margin_is_the_narrower_tub_in_either_order(narrow_first, tmp_path):
    case = pair(tmp_path, "iso_pair", narrow_first)
    report, text = run(case)
    assert report["passed"], text
    assert case.margins["XB"] < case.margins["XA"]
    assert report["smallest_dnwell_margin_um"] == pytest.approx(case.margins["XB"], abs=1e-6)
    for entry in report["devices"]:
        assert entry["dnwell_margin_um"] == pytest.approx(case.margins[entry["instance"][:2]], abs=1e-6)


@pytest.mark.parametrize("narrow_first", [True, False])
def test_failing_tub_is_named_in_either_order(narrow_first, tmp_path):
    report, text = run(pair(tmp_path, "iso_pair", narrow_first, narrow_dropped=True))
    assert not report["passed"]
    assert failing(report) == {"XB0", "XB1"}
    assert "FAIL iso_pair XB0: no deep n-well under its whole active area (none over it)" in text


# device set from the schematic

@pytest.mark.parametrize("ground", ["VSS", "vss"])
def test_device_on_ground_is_not_listed(ground, tmp_path):
    case = draw_case(tmp_path, "iso_grounded", [Tub(bulk=ground)])
    report, text = run(case)
    assert not report["passed"]
    assert "nothing to check" in text
    assert report["devices"] == []


def test_device_on_ground_is_listed_under_another_ground_name(tmp_path):
    case = draw_case(tmp_path, "iso_grounded", [Tub(bulk="VSS")])
    report, text = run(case, ground="GND")
    assert report["passed"], text
    assert len(report["devices"]) == 4


def test_allow_none_passes_a_cell_with_nothing_listed(tmp_path):
    report, text = run(draw_case(tmp_path, "iso_grounded", [Tub(bulk="VSS")]), allow_none=True)
    assert report["passed"] and report["devices"] == []
    assert "no device to check" in text


def test_substrate_device_beside_a_clean_tub_passes(tmp_path):
    tubs = [Tub("XS", drain="D1", source="VSS", bulk="VSS", ring=False), Tub("XM", drain="D2", source="S2")]
    report, text = run(draw_case(tmp_path, "iso_beside", tubs))
    assert report["passed"], text
    assert {entry["instance"] for entry in report["devices"]} == {"XM0", "XM1", "XM2", "XM3"}


@pytest.mark.parametrize("substrate_first", [True, False])
def test_substrate_device_of_equal_size_does_not_hide_a_dropped_tub(substrate_first, tmp_path):
    substrate = Tub("XS", drain="D1", source="VSS", bulk="VSS", ring=False)
    dropped = Tub("XM", drain="D2", source="S2", dnwell_inside=None)
    tubs = [substrate, dropped] if substrate_first else [dropped, substrate]
    report, text = run(draw_case(tmp_path, "iso_beside", tubs))
    assert not report["passed"]
    assert failing(report) == {"XM0", "XM1", "XM2", "XM3"}
    assert RULE_ONE in text


def test_unclaimed_substrate_gates_of_a_listed_size_fail(tmp_path):
    # draw the substrate device but leave it out of the schematic
    tubs = [Tub("XS", drain="D1", source="VSS", bulk="VSS", ring=False), Tub("XM", drain="D2", source="S2")]
    schematic = schematic_text("iso_stray", tubs[1:])
    report, text = run(draw_case(tmp_path, "iso_stray", tubs, schematic=schematic))
    assert not report["passed"]
    assert text.count("sits outside an isolated p-well") == 4


def test_listed_device_missing_from_the_layout_is_not_found(tmp_path):
    report, text = run(draw_case(tmp_path, "iso_missing", [Tub(fingers=5, drawn_fingers=4)]))
    assert not report["passed"]
    assert failing(report) == {"XM4"}
    assert "FAIL iso_missing XM4: not found" in text


@pytest.mark.parametrize("spoiled", [{"removed": "nsdm"}, {"covered": "nwell"}])
def test_gate_without_n_implant_or_under_n_well_is_not_found(spoiled, tmp_path):
    report, text = run(draw_case(tmp_path, "iso_spoiled", [Tub(**spoiled)]))
    assert not report["passed"]
    assert failing(report) == {"XM0", "XM1", "XM2", "XM3"}
    assert text.count("not found") == 4


def test_extra_finger_inside_the_tub_is_counted_as_spare(tmp_path):
    report, text = run(draw_case(tmp_path, "iso_spare", [Tub(fingers=4, drawn_fingers=5)]))
    assert report["passed"], text
    assert report["spare_gates"] == 1


@pytest.mark.parametrize("drawn, found", [(10.005, True), (10.01, False), (9.995, True), (9.99, False)])
def test_gate_width_matches_within_one_grid_step(drawn, found, tmp_path):
    report, text = run(draw_case(tmp_path, "iso_width", [Tub(drawn_width=drawn)]))
    assert report["passed"] == found, text
    assert ("not found" in text) != found


def test_assignment_reaches_past_a_first_choice(tmp_path):
    # list the device that fits both gate sizes first, so that it takes the shared size before the other is placed
    exact = Tub("XA", width=10.0, fingers=2, drawn_width=10.005, drain="D1", source="S1")
    loose = Tub("XB", width=10.005, fingers=2, drawn_width=10.01, drain="D2", source="S2")
    case = draw_case(tmp_path, "iso_reach", [exact, loose], schematic=schematic_text("iso_reach", [loose, exact]))
    report, text = run(case)
    assert report["passed"], text
    boxes = {entry["instance"]: entry["gate_box_um"] for entry in report["devices"]}
    assert all(boxes[name][0] < boxes["XB0"][0] for name in ("XA0", "XA1"))
    assert all(boxes[name][3] == pytest.approx(10.005) for name in ("XA0", "XA1"))


def test_instances_with_m_are_expanded(tmp_path):
    case = draw_case(tmp_path, "iso_copies", [Tub(fingers=4)])
    text = case.schematic.read_text().splitlines()
    lines = [line for line in text if not line.startswith("XM")]
    instance = next(line for line in text if line.startswith("XM0"))
    lines.insert(-1, instance + " m=4")
    case.schematic.write_text("\n".join(lines) + "\n")
    report, _ = run(case)
    assert report["passed"]
    assert [entry["instance"] for entry in report["devices"]] == ["XM0.1", "XM0.2", "XM0.3", "XM0.4"]


# unreadable inputs

def test_missing_gds_fails(tmp_path):
    case = draw_case(tmp_path, "iso_clean", [Tub()])
    case.gds.unlink()
    report, text = run(case)
    assert not report["passed"]
    assert "not found" in text and "GDS" in text


@pytest.mark.parametrize("content, cause", [
    (b"this is not a layout\n", "not a GDSII stream"),
    (b"\x00\x06\x00\x02\x02\x58\x00\x1c\x01\x02", "cannot be read"),
])
def test_garbled_gds_fails(content, cause, tmp_path):
    case = draw_case(tmp_path, "iso_clean", [Tub()])
    case.gds.write_bytes(content)
    report, text = run(case)
    assert not report["passed"]
    assert cause in text


def test_gds_with_another_top_cell_fails(tmp_path):
    case = draw_case(tmp_path, "iso_clean", [Tub()])
    library = gdstk.read_gds(case.gds)
    library.top_level()[0].name = "iso_other"
    library.write_gds(case.gds)
    report, text = run(case)
    assert not report["passed"]
    assert "top cell is not iso_clean" in text


def test_missing_schematic_fails(tmp_path):
    case = draw_case(tmp_path, "iso_clean", [Tub()])
    case.schematic.unlink()
    report, text = run(case)
    assert not report["passed"]
    assert "schematic" in text and "not found" in text


@pytest.mark.parametrize("edit, cause", [
    (lambda text: "\x89\xfe\xff" + text, "not text"),
    (lambda text: text.replace("XM2 D G S S sky130_fd_pr__nfet_g5v0d10v5", "XM2 D G"), "line 7: XM2"),
    (lambda text: text.replace("XM2 D G S S", "XM2 D G S"), "has 3 nodes"),
    (lambda text: text.replace("W=10 ad", "W={w} ad", 1), "not a plain number"),
    (lambda text: text.replace("L=0.5 ", "", 1), "has no L"),
    (lambda text: text.replace("ad=1.7", "nf=2 ad=1.7", 1), "one instance per finger"),
    (lambda text: text.replace("sky130_fd_pr__nfet_g5v0d10v5", "unit_fet", 1), "calls subcircuit unit_fet"),
    (lambda text: text.replace(".subckt iso_clean", ".subckt iso_other"), "is not the cell"),
    (lambda text: text.replace(".ends iso_clean", ""), "has no .ends"),
    (lambda text: text + ".subckt iso_extra A\n.ends iso_extra\n", "is not the cell"),
    (lambda text: text.replace(".subckt", ".include nokit.spice\n.subckt"), "not followed"),
])
def test_garbled_schematic_fails(edit, cause, tmp_path):
    case = draw_case(tmp_path, "iso_clean", [Tub()])
    case.schematic.write_text(edit(case.schematic.read_text()), encoding="latin-1")
    report, text = run(case)
    assert not report["passed"]
    assert cause in text


@pytest.mark.parametrize("edit, cause", [
    (lambda text: text.replace("XM2 D G S S", "MM2 D G S S"), "line 7: MM2 is an M element"),
    (lambda text: text.replace(".subckt", "R1 A B 1k\n.subckt"), "line 4: element R1 outside the cell's subcircuit"),
    (lambda text: text.replace(".subckt", ".lib nokit.spice tt\n.subckt"), "line 4: .lib is not followed"),
    (lambda text: text.replace(".ends iso_clean", ".subckt iso_unit A\n.ends iso_unit\n.ends iso_clean"),
     "line 9: .subckt opens inside .subckt iso_clean"),
])
def test_schematic_beyond_one_flat_subcircuit_fails(edit, cause, tmp_path):
    case = draw_case(tmp_path, "iso_clean", [Tub()])
    case.schematic.write_text(edit(case.schematic.read_text()))
    report, text = run(case)
    assert not report["passed"]
    assert cause in text


# command line

def test_command_line_writes_reports_and_exits_on_a_fault(tmp_path, root):
    clean = draw_case(tmp_path, "iso_clean", [Tub()])
    draw_case(tmp_path, "iso_dropped", [Tub(dnwell_inside=None)])
    out = tmp_path / "checks"
    command = [sys.executable, "-m", "garst.checks.isolation", "--gds", str(tmp_path), "--schematics", str(tmp_path),
               "--out", str(out)]

    # run the clean cell alone, then beside the fault
    result = subprocess.run(command + ["iso_clean"], cwd=root, capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    report = json.loads((out / "iso_clean.isolation.json").read_text())
    assert report["passed"] and report["cell"] == "iso_clean" and report["ground"] == "VSS"
    assert report["smallest_dnwell_margin_um"] == pytest.approx(clean.margins["XM"], abs=1e-6)

    result = subprocess.run(command + ["iso_clean", "iso_dropped", "iso_absent"], cwd=root, capture_output=True,
                            text=True, timeout=60)
    print(result.stdout + result.stderr)
    assert result.returncode == 1
    assert "isolation: FAIL iso_dropped XM0: no deep n-well under" in result.stdout
    assert "isolation: FAIL iso_absent: GDS" in result.stdout
    assert not json.loads((out / "iso_dropped.isolation.json").read_text())["passed"]
    assert not json.loads((out / "iso_absent.isolation.json").read_text())["passed"]


def test_crash_is_recorded_as_a_failure(tmp_path, monkeypatch, capsys):
    draw_case(tmp_path, "iso_clean", [Tub()])

    def crash(*arguments):
        raise ZeroDivisionError("planted")

    monkeypatch.setattr(isolation, "check", crash)
    code = isolation.main(["iso_clean", "--gds", str(tmp_path), "--schematics", str(tmp_path),
                           "--out", str(tmp_path / "checks")])
    text = capsys.readouterr().out
    print(text)
    assert code == 1
    assert "check crashed (ZeroDivisionError: planted)" in text
    assert not json.loads((tmp_path / "checks" / "iso_clean.isolation.json").read_text())["passed"]


def test_command_line_without_cells_fails(tmp_path, root):
    command = [sys.executable, "-m", "garst.checks.isolation", "--gds", str(tmp_path), "--schematics", str(tmp_path),
               "--out", str(tmp_path / "checks")]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr)
    assert result.returncode != 0
