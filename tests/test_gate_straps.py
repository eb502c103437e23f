"""Gate-strap check"""

import importlib.util
import json
import shutil
import subprocess
import sys
import tomllib

import pytest

from garst import tech
from garst.checks import gate_straps
from garst.checks.schematic import SchematicError
from tests.cases import strap_cases as cases


def run(gds, spice, cell):
    report = gate_straps.check(gds, spice, cell)
    for line in gate_straps.summary(report):
        print(line)
    return report


def ends(report, index):
    return {end: (state["contacted"], state["joined"]) for end, state in report["fingers"][index]["ends"].items()}


def failed_with(report, *words):
    assert not report["both_ends"]
    assert report["errors"], "a failing report must name its cause"
    matching = [error for error in report["errors"] if all(word in error for word in words)]
    assert matching, f"no error contains {words}: {report['errors']}"
    return matching


# clean cells

@pytest.mark.parametrize("device", [cases.NFET, cases.PFET])
@pytest.mark.parametrize("width, fingers", [(10.0, 4), (1.09, 1)])
def test_clean_cell_passes(device, width, fingers, tmp_path):
    name = f"fet_{tech.device_polarity(device)}_w{width:g}_nf{fingers}".replace(".", "p")
    print(f"drawing {name}: {fingers} x {width} um of {device}")
    report = run(*cases.clean(tmp_path, name, device, width, fingers), name)
    assert report["errors"] == []
    assert report["both_ends"] is True
    assert report["gate_nets"] == ["G"]
    assert report["fingers_by_net"] == {"G": {"expected": fingers, "found": fingers}}
    assert len(report["fingers"]) == fingers
    for finger in report["fingers"]:
        assert finger["both_ends"] is True
        assert finger["gate_net"] == "G"
        assert finger["width_um"] == pytest.approx(width)
        assert finger["length_um"] == pytest.approx(0.5)
        assert ends(report, finger["index"]) == {"top": (True, True), "bottom": (True, True)}


def test_turned_child_cell_passes(tmp_path):
    print("drawing a 4-finger nfet as a child cell turned by 90 degrees")
    report = run(*cases.rotated(tmp_path, "turned"), "turned")
    assert report["both_ends"] is True
    assert {finger["direction"] for finger in report["fingers"]} == {"horizontal"}
    assert all(ends(report, index) == {"right": (True, True), "left": (True, True)} for index in range(4))


def test_instances_with_multiplier_counted(tmp_path):
    print("checking 4 fingers against two instances of m=2")
    report = run(*cases.multiplied(tmp_path, "mult"), "mult")
    assert report["fingers_expected"] == 4
    assert report["both_ends"] is True


# one end of one finger open

@pytest.mark.parametrize("finger, end", [(1, "top"), (2, "bottom"), (0, "top"), (3, "bottom")])
def test_one_end_missing_fails(finger, end, tmp_path):
    print(f"drawing fet_n_w10_nf4 without the {end} poly contact of finger {finger}")
    report = run(*cases.missing_contact(tmp_path, "one_end", finger, end), "one_end")
    failed_with(report, f"finger {finger} ", "not contacted at both ends", f"({end} end open)")
    other = "bottom" if end == "top" else "top"
    assert ends(report, finger) == {end: (False, False), other: (True, True)}
    for index in range(4):
        if index != finger:
            assert report["fingers"][index]["both_ends"] is True, f"finger {index} should still pass"
    assert len(report["errors"]) == 1


def test_one_end_missing_on_single_finger_fails(tmp_path):
    print("drawing fet_n_w1p09_nf1 without its top poly contact")
    report = run(*cases.missing_contact(tmp_path, "single", 0, "top", width=1.09, fingers=1), "single")
    failed_with(report, "finger 0 ", "not contacted at both ends", "(top end open)")


def test_turned_child_with_one_end_missing_fails(tmp_path):
    print("drawing the turned nfet without the top poly contact of finger 1, which lands on the left")
    report = run(*cases.rotated(tmp_path, "turned_open", finger=1, end="top"), "turned_open")
    failed_with(report, "finger 1 ", "not contacted at both ends", "(left end open)")
    assert sum(finger["both_ends"] for finger in report["fingers"]) == 3


def test_finger_without_any_contact_fails(tmp_path):
    print("drawing fet_n_w10_nf4 with no poly contact on finger 2")
    report = run(*cases.no_contacts(tmp_path, "bare", 2), "bare")
    failed_with(report, "finger 2 ", "not contacted at both ends", "top and bottom ends open")
    assert ends(report, 2) == {"top": (False, False), "bottom": (False, False)}


@pytest.mark.parametrize("overlap, passes", [(0.0, False), (0.005, True)])
def test_contact_slid_off_the_poly(overlap, passes, tmp_path):
    print(f"drawing fet_n_w10_nf4 with the top contact of finger 1 overlapping its poly by {overlap} um")
    report = run(*cases.shifted_contact(tmp_path, "slid", 1, "top", overlap), "slid")
    print(f"finger 1 ends: {ends(report, 1)}")
    if passes:
        assert report["both_ends"] is True
    else:
        failed_with(report, "finger 1 ", "not contacted at both ends", "(top end open)")


# contact kept, metal cut

@pytest.mark.parametrize("finger, end", [(2, "bottom"), (1, "top")])
def test_contact_cut_from_strap_fails(finger, end, tmp_path):
    print(f"drawing fet_n_w10_nf4 with the {end} contact of finger {finger} cut out of the strap")
    report = run(*cases.cut_from_strap(tmp_path, "cut", finger, end), "cut")
    failed_with(report, f"finger {finger} ", "not joined to the gate net G", f"({end} end contact not reaching it")
    assert not any("not contacted" in error for error in report["errors"])
    other = "bottom" if end == "top" else "top"
    assert ends(report, finger) == {end: (True, False), other: (True, True)}
    assert sum(item["both_ends"] for item in report["fingers"]) == 3


# gate label and gate node

def test_gate_label_missing_fails(tmp_path):
    print("drawing fet_n_w10_nf4 without its G label")
    report = run(*cases.no_gate_label(tmp_path, "nolabel"), "nolabel")
    failed_with(report, "gate node G is not a label in the layout")
    assert not any("not joined" in error for error in report["errors"])


def test_gate_label_off_metal_fails(tmp_path):
    print("drawing fet_n_w10_nf4 with its G label away from any metal")
    report = run(*cases.gate_label_off_metal(tmp_path, "offmetal"), "offmetal")
    failed_with(report, "label G sits on no li, met1 or met2 shape")


def test_schematic_gate_node_not_in_layout_fails(tmp_path):
    print("checking a layout labelled G against a schematic whose gate node is GATE")
    report = run(*cases.renamed_gate_node(tmp_path, "renamed"), "renamed")
    failed_with(report, "gate node GATE is not a label in the layout")


def test_second_gate_node_without_label_fails(tmp_path):
    print("checking a layout with every finger on G against a schematic with one finger on G2")
    report = run(*cases.two_gate_nodes(tmp_path, "twogates"), "twogates")
    assert report["gate_nets"] == ["G", "G2"]
    failed_with(report, "gate node G2 is not a label in the layout")
    failed_with(report, "the schematic has 3 fingers on G but the layout has 4")
    assert len(report["errors"]) == 2


# missing and garbled inputs

@pytest.mark.parametrize(
    "make, words",
    [
        ("garbled_gds", ["cannot be read", "no GDSII header"]),
        ("truncated_gds", ["cannot be read"]),
        ("no_schematic", ["schematic not found"]),
        ("finger_count_mismatch", ["the schematic has 3 fingers but the layout has 4 gate shapes"]),
        ("wrong_top_cell", ["has top cell bad_other, not bad"]),
        ("no_gate_shapes", ["no gate shapes"]),
        ("no_transistors", ["has no sky130_fd_pr__nfet_g5v0d10v5 or sky130_fd_pr__pfet_g5v0d10v5 instance"]),
    ],
)
def test_bad_input_fails(make, words, tmp_path):
    print(f"making case {make}")
    report = run(*getattr(cases, make)(tmp_path, "bad"), "bad")
    failed_with(report, *words)


def test_missing_gds_fails(tmp_path):
    print("checking a cell whose GDS was never written")
    gds, spice = cases.clean(tmp_path, "gone")
    gds.unlink()
    report = run(gds, spice, "gone")
    failed_with(report, "GDS not found")


@pytest.mark.parametrize(
    "how, words",
    [
        ("nodes", ["instance XM3 calls S", "neither a kit device nor a subcircuit"]),
        ("parameter", ["instance XM3 has a parameter cut off (W=)"]),
        ("file", [".subckt cutoff has no .ends"]),
    ],
)
def test_garbled_schematic_fails(how, words, tmp_path):
    print(f"cutting the last instance line of the schematic ({how})")
    report = run(*cases.garbled_schematic(tmp_path, "cutoff", how), "cutoff")
    failed_with(report, *words)


# hierarchical schematics

def test_fingers_under_subcircuit_calls_pass(tmp_path):
    print("checking fet_n_w10_nf4 against a schematic that reaches its fingers through two calls")
    report = run(*cases.nested(tmp_path, "nested", 2), "nested")
    assert report["gate_nets"] == ["G"]
    assert report["fingers_expected"] == 4
    assert report["both_ends"] is True


@pytest.mark.parametrize("levels, passes", [(gate_straps.NESTING_LIMIT, True), (gate_straps.NESTING_LIMIT + 1, False)])
def test_nesting_bound(levels, passes, tmp_path):
    print(f"reading a schematic {levels} calls deep")
    spice = tmp_path / "deep.spice"
    spice.write_text(cases.nested_text("deep", levels))
    if passes:
        assert gate_straps.read_schematic(spice, "deep") == {"G": 4}
    else:
        with pytest.raises(SchematicError, match=f"nests deeper than {gate_straps.NESTING_LIMIT} levels") as caught:
            gate_straps.read_schematic(spice, "deep")
        print(caught.value)


@pytest.mark.parametrize(
    "edit, words",
    [
        (lambda text: text.replace("X1 D G S B nested_1", "X1 D G S nested_1"),
         ["line 4: instance X1 gives 3 nodes to nested_1, which has 4 ports"]),
        (lambda text: text.replace("X1 D G1 S B nested_2", "X1 D G1 S B nested_1"), ["nests deeper than"]),
        (lambda text: text.replace("X1 D G1 S B nested_2", "X1 D G1 S B nokit"), ["calls nokit", "neither"]),
        (lambda text: text.replace(cases.NFET, "sky130_fd_pr__nfet_01v8"), ["is a sky130_fd_pr__nfet_01v8"]),
    ],
)
def test_bad_subcircuit_call_fails(edit, words, tmp_path):
    gds, spice = cases.nested(tmp_path, "nested", 2)
    spice.write_text(edit(spice.read_text()))
    print(f"checking a hierarchical schematic that should fail with {words}")
    report = run(gds, spice, "nested")
    failed_with(report, *words)


# several gate nets

PAIR_NETS = ["B", "GA", "GA", "GB", "GB", "GB", "GB", "GA", "GA", "B"]


def test_matched_pair_passes(tmp_path, capsys):
    print("drawing the matched pair, 4 fingers a device of 5 um, with a dummy at each end")
    report = run(*cases.clean_pair(tmp_path, "pair"), "pair")
    assert report["errors"] == []
    assert report["both_ends"] is True
    assert report["gate_nets"] == ["B", "GA", "GB"]
    assert report["fingers_expected"] == 10
    assert report["fingers_by_net"] == {net: {"expected": count, "found": count}
                                        for net, count in (("B", 2), ("GA", 4), ("GB", 4))}
    assert [finger["gate_net"] for finger in report["fingers"]] == PAIR_NETS
    assert "pair: 10 fingers, both ends joined to B (2), GA (4) and GB (4)" in capsys.readouterr().out


def test_pair_schematic_read_by_gate_node(tmp_path):
    _, spice = cases.clean_pair(tmp_path, "pair")
    counts = gate_straps.read_schematic(spice, "pair")
    print(f"fingers by gate node: {counts}")
    assert counts == {"B": 2, "GA": 4, "GB": 4}


@pytest.mark.parametrize("finger, end", [(1, "top"), (0, "bottom")])
def test_pair_one_end_missing_fails(finger, end, tmp_path):
    print(f"drawing the pair without the {end} poly contact of finger {finger} ({PAIR_NETS[finger]})")
    report = run(*cases.pair_missing_contact(tmp_path, "pair_open", finger, end), "pair_open")
    failed_with(report, f"finger {finger} ", "not contacted at both ends", f"({end} end open)")
    assert len(report["errors"]) == 1
    assert [finger["gate_net"] for finger in report["fingers"]] == PAIR_NETS
    assert [item["index"] for item in report["fingers"] if not item["both_ends"]] == [finger]


@pytest.mark.parametrize("instance, gate, counts", [
    ("XA0", "GB", {"GA": (3, 4), "GB": (5, 4)}),
    ("XB0", "GA", {"GA": (5, 4), "GB": (3, 4)}),
])
def test_pair_swapped_gate_fails_on_both_counts(instance, gate, counts, tmp_path):
    print(f"checking the pair against a schematic with {instance} on {gate}")
    report = run(*cases.pair_swapped_gate(tmp_path, "pair_swapped", instance, gate), "pair_swapped")
    for net, (expected, found) in counts.items():
        failed_with(report, f"the schematic has {expected} fingers on {net} but the layout has {found}")
        assert report["fingers_by_net"][net] == {"expected": expected, "found": found}
    assert len(report["errors"]) == 2
    assert all(finger["both_ends"] for finger in report["fingers"])


def test_pair_finger_on_two_nets_fails(tmp_path):
    print("drawing the pair with the bottom end of finger 7 moved from GA to GB")
    report = run(*cases.pair_crossed_finger(tmp_path, "pair_crossed", 7), "pair_crossed")
    failed_with(report, "finger 7 ", "ends joined to different nets (GA at the top end and GB at the bottom end)")
    failed_with(report, "the schematic has 4 fingers on GA but the layout has 3")
    assert report["fingers"][7]["gate_net"] is None
    assert ends(report, 7) == {"top": (True, False), "bottom": (True, False)}
    assert len(report["errors"]) == 2


def test_pair_end_on_two_labels_fails(tmp_path):
    print("drawing the pair with the bottom end of finger 8 on both the GA and the GB bar")
    report = run(*cases.pair_shorted_finger(tmp_path, "pair_short", 8), "pair_short")

    # the short puts every A and B finger on both labels
    failed_with(report, "gate nets GA and GB are joined in metal")
    for finger in range(1, 9):
        failed_with(report, f"finger {finger} ", "top and bottom ends joined to several labelled nets (GA and GB)")
    assert [finger["both_ends"] for finger in report["fingers"]] == [True] + [False] * 8 + [True]


def test_pair_dummy_cut_from_ring_fails(tmp_path):
    print("drawing the pair with the li from the bottom of dummy finger 9 to the body ring cut")
    report = run(*cases.pair_dummy_cut(tmp_path, "pair_cut", 9, "bottom"), "pair_cut")
    failed_with(report, "finger 9 ", "not joined to the gate net B", "(bottom end contact not reaching it in metal)")
    assert ends(report, 9) == {"top": (True, True), "bottom": (True, False)}
    assert len(report["errors"]) == 1


def test_pair_dummies_on_another_node_fail(tmp_path):
    print("checking the pair against a schematic whose dummy gates sit on S")
    report = run(*cases.pair_dummies_on(tmp_path, "pair_dummies", "S"), "pair_dummies")
    for finger in (0, 9):
        failed_with(report, f"finger {finger} ", "joined to B, which is not a gate node of the schematic",
                    "(gate nodes: GA, GB and S)")
    failed_with(report, "the schematic has 2 fingers on S but the layout has 0")


def test_pair_gate_label_missing_fails(tmp_path):
    print("drawing the pair without its GB label")
    report = run(*cases.pair_without_label(tmp_path, "pair_nolabel", "GB"), "pair_nolabel")
    failed_with(report, "gate node GB is not a label in the layout")
    assert len(report["errors"]) == 1


def test_bias_mirror_passes(tmp_path, root):
    from garst.netlist.mirror import mirror_subckt
    from garst.primitives.mirror import draw_bias_mirror

    print("drawing bias_mirror from the sizing table")
    stage = tomllib.loads((root / "design" / "pa_stage.toml").read_text())
    text = "* bias_mirror schematic\n\n" + mirror_subckt("bias_mirror", stage)
    report = run(*cases.write(tmp_path, draw_bias_mirror("bias_mirror", stage), text), "bias_mirror")
    assert report["gate_nets"] == ["BIAS", "BIAS_EN", "ENB"]
    assert report["both_ends"] is True, report["errors"]
    assert report["fingers_by_net"]["ENB"] == {"expected": 1, "found": 1}


def test_two_unlabelled_internal_gate_nodes_fail(tmp_path, root):
    from garst.netlist.mirror import mirror_subckt
    from garst.primitives.mirror import draw_bias_mirror

    # make BIAS_EN internal under another name, so that two internal gate nodes lack labels
    print("drawing bias_mirror with BIAS_EN renamed to an internal node")
    stage = tomllib.loads((root / "design" / "pa_stage.toml").read_text())
    lines = mirror_subckt("bias_mirror", stage).splitlines()
    lines[0] = lines[0].replace(" BIAS_EN", "")
    text = "* bias_mirror schematic\n\n" + "\n".join(line.replace(" BIAS_EN ", " ENX ") for line in lines) + "\n"
    report = run(*cases.write(tmp_path, draw_bias_mirror("bias_mirror", stage), text), "bias_mirror")
    failed_with(report, "internal gate nodes ENB and ENX have no labels")


# command line

def command(tmp_path):
    out = tmp_path / "out"
    return ["--gds", str(tmp_path), "--schematics", str(tmp_path), "--out", str(out)], out


@pytest.mark.parametrize("order", [("good", "open"), ("open", "good")])
def test_unequal_cells_in_both_orders(order, tmp_path, capsys):
    print(f"checking {' then '.join(order)} on one command line")
    cases.clean(tmp_path, "good")
    cases.missing_contact(tmp_path, "open", 1, "top")
    options, out = command(tmp_path)
    code = gate_straps.main(list(order) + options)
    printed = capsys.readouterr().out
    print(printed)
    assert code == 1
    assert "gate_straps: good: 4 fingers, both ends joined to G" in printed
    assert "gate_straps: FAIL open finger 1 at x = 1.430 um: not contacted at both ends (top end open)" in printed
    good = json.loads((out / "good.gate_straps.json").read_text())
    bad = json.loads((out / "open.gate_straps.json").read_text())
    assert good["both_ends"] is True and good["errors"] == []
    assert bad["both_ends"] is False


@pytest.mark.parametrize("order", [("pair_open", "pair_swapped"), ("pair_swapped", "pair_open")])
def test_unequal_pair_faults_in_both_orders(order, tmp_path, capsys):
    print(f"checking {' then '.join(order)} on one command line")
    cases.pair_missing_contact(tmp_path, "pair_open", 1, "top")
    cases.pair_swapped_gate(tmp_path, "pair_swapped", "XA0", "GB")
    options, out = command(tmp_path)
    code = gate_straps.main(list(order) + options)
    printed = capsys.readouterr().out
    print(printed)
    assert code == 1
    assert "gate_straps: FAIL pair_open finger 1 at x = 1.430 um: not contacted at both ends (top end open)" in printed
    assert "gate_straps: FAIL pair_swapped: the schematic has 3 fingers on GA but the layout has 4" in printed
    assert "gate_straps: FAIL pair_swapped: the schematic has 5 fingers on GB but the layout has 4" in printed
    assert f"gate_straps: 0 of 2 cells passed, failed: {' '.join(order)}" in printed
    opened = json.loads((out / "pair_open.gate_straps.json").read_text())
    swapped = json.loads((out / "pair_swapped.gate_straps.json").read_text())
    assert opened["both_ends"] is False and len(opened["errors"]) == 1
    assert [finger["both_ends"] for finger in opened["fingers"]].count(False) == 1
    assert swapped["both_ends"] is False and len(swapped["errors"]) == 2
    assert all(finger["both_ends"] for finger in swapped["fingers"])
    for report in (opened, swapped):
        assert report["gate_nets"] == ["B", "GA", "GB"]
        assert [finger["gate_net"] for finger in report["fingers"]] == PAIR_NETS


def test_missing_cell_among_good_fails(tmp_path, capsys):
    print("checking a clean cell and one with neither GDS nor schematic")
    cases.clean(tmp_path, "good")
    options, out = command(tmp_path)
    code = gate_straps.main(["good", "absent"] + options)
    printed = capsys.readouterr().out
    print(printed)
    assert code == 1
    assert "GDS not found" in printed and "schematic not found" in printed
    assert json.loads((out / "absent.gate_straps.json").read_text())["both_ends"] is False


@pytest.mark.parametrize("make, code", [("clean", 0), ("missing_contact", 1)])
def test_command_line(make, code, tmp_path, root):
    arguments = (1, "top") if make == "missing_contact" else ()
    print(f"running the command line on case {make}")
    getattr(cases, make)(tmp_path, "fet_n_w10_nf4", *arguments)
    options, out = command(tmp_path)
    result = subprocess.run([sys.executable, "-m", "garst.checks.gate_straps", "fet_n_w10_nf4"] + options,
                            cwd=root, capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    assert result.returncode == code
    report = json.loads((out / "fet_n_w10_nf4.gate_straps.json").read_text())
    assert report["cell"] == "fet_n_w10_nf4"
    assert report["both_ends"] is (code == 0)
    if code:
        assert "not contacted at both ends" in result.stdout


def test_command_line_without_cells_is_a_usage_error(tmp_path, root):
    options, _ = command(tmp_path)
    result = subprocess.run([sys.executable, "-m", "garst.checks.gate_straps"] + options,
                            cwd=root, capture_output=True, text=True, timeout=60)
    print(result.stderr)
    assert result.returncode == 2


# planted fault

def test_planted_fault_is_caught(tmp_path, root):
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed, so the planted fault cannot be tried")
    copy = tmp_path / "copy"
    (copy / "garst" / "primitives").mkdir(parents=True)
    shutil.copy(root / "garst" / "primitives" / "fet.py", copy / "garst" / "primitives" / "fet.py")
    with open(root / "tests" / "faults" / "finger_strap_one_end.patch") as patch:
        result = subprocess.run(["patch", "-p1"], cwd=copy, stdin=patch, capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    assert result.returncode == 0

    # draw with the patched primitive and check its output
    spec = importlib.util.spec_from_file_location("patched_fet", copy / "garst" / "primitives" / "fet.py")
    patched = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(patched)
    cell_entry = cases.entry("fet_n_w10_nf4")
    print("drawing fet_n_w10_nf4 with the patched primitive")
    fet = patched.draw_fet("fet_n_w10_nf4", cases.NFET, 10.0, 4)
    report = run(*cases.write(tmp_path, fet.cell, cases.schematic_text(cell_entry)), "fet_n_w10_nf4")
    failed_with(report, "finger 1 ", "not contacted at both ends", "(top end open)")
    assert [finger["both_ends"] for finger in report["fingers"]] == [True, False, True, True]
