"""Stack design runs and the stage's drive options"""

import copy
import io
import json
import re
import threading
import time
import tomllib
from pathlib import Path

import pytest

from garst.netlist.spice import SizingError
from garst.netlist.stage import stage_text
from garst.sizing import __main__ as sizing_command
from garst.sizing import stack
from garst.sizing.kit import SizingError as KitError, read_corners
from tests.cases import sizing_tables
from tests.conftest import ROOT

FIGURES = {"stress_v": 3.5, "forward_v": 0.2, "junction_reverse_ratio": 0.45, "pout_dbm": 19.0, "pae_pct": 30.0, "failures": []}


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
    changed = stack.apply(table, ["stack.drive=\"sb4_on_d3\"", "vddh.nominal_v=4.2", "stack.g3_hold_units=2"])
    assert changed["stack"]["drive"] == "sb4_on_d3" and changed["vddh"]["nominal_v"] == 4.2
    assert changed["stack"]["g3_hold_units"] == 2
    assert table["stack"]["drive"] == "plan" and table["vddh"]["nominal_v"] == 4.1


def test_apply_takes_bare_text_and_a_whole_number_for_a_float(table):
    changed = stack.apply(table, ["stack.sa3_gate=D2", "vddh.nominal_v=4"])
    assert changed["stack"]["sa3_gate"] == "D2" and changed["vddh"]["nominal_v"] == 4


@pytest.mark.parametrize("setting, message", [
    ("stack.drvie=\"plan\"", "--set stack.drvie: design/pa_stage.toml has no key stack.drvie"),
    ("stack.new_key=3", "has no key stack.new_key"),
    ("stak.drive=\"plan\"", "has no key stak$"),
    ("vddh.nominal_v.low=4", "has no key vddh.nominal_v.low"),
    ("vddh.nominal_v=\"4.1\"", "holds a number at vddh.nominal_v, not text"),
    ("vddh.nominal_v=abc", "holds a number at vddh.nominal_v, not text"),
    ("stack.drive=3", "holds text at stack.drive, not a number"),
    ("stack.drive", "'stack.drive' is not KEY.PATH=VALUE"),
    ("=3", "'=3' is not KEY.PATH=VALUE"),
])
def test_apply_refuses_a_key_the_table_lacks_or_a_value_of_another_kind(table, setting, message):
    with pytest.raises(KitError, match=message):
        stack.apply(table, [setting], "design/pa_stage.toml")


def study_text():
    paths = sorted((ROOT / "doc" / "studies").glob("*.md")) + sorted((ROOT / "benches" / "studies").glob("*"))
    return "\n".join(path.read_text() for path in paths if path.is_file())


def test_settings_of_the_studies_still_apply(table):
    text = study_text()
    # take keys that begin with a section name, which is lower case, and leave placeholders such as KEY=JSON
    keys = sorted(set(re.findall(r"--set\s+([a-z][A-Za-z0-9_.]*)=", text)))
    designs = re.findall(r"--redesign\s+'(\{[^']*\})'", text)
    print(f"study settings {keys}, redesigns {designs}")
    assert keys and designs
    for key in keys:
        value = table
        for part in key.split("."):
            assert isinstance(value, dict) and part in value, f"a study sets {key}, which design/pa_stage.toml lacks"
            value = value[part]
        stack.apply(table, [f"{key}={json.dumps(value)}"], "design/pa_stage.toml")
    for design in designs:
        stack.redesign(table, **stack.redesign_arguments(design))


@pytest.mark.parametrize("change, verdict", [
    ({}, True),
    ({"tt__stress_v": 3.63}, True), ({"ss_hot_low__stress_v": 3.631}, False),
    ({"ss_hot_low__forward_v": 0.401}, False), ({"ss_hot_low__pout_dbm": 15.99}, False),
    ({"ss_hot_low__pout_dbm": 16.0}, True), ({"tt__pout_dbm": 17.99}, False), ({"tt__pae_pct": 14.99}, False),
    ({"ss_hot_low__junction_reverse_ratio": 0.8}, True), ({"ss_hot_low__junction_reverse_ratio": 0.801}, False),
])
def test_rows_hold_just_inside_and_fail_just_past_each_limit(change, verdict):
    assert stack.holds(results(**change)) is verdict


@pytest.mark.parametrize("change, lines", [
    ({}, []),
    ({"tt__stress_v": 3.63}, []), ({"ss_hot_low__stress_v": 3.631}, ["ss_hot_low: stress 3.631 V over 3.63 V on an unnamed pair"]),
    ({"ss_hot_low__forward_v": 0.401}, ["ss_hot_low: forward bias 0.401 V over 0.4 V"]),
    ({"ss_hot_low__pout_dbm": 15.99}, ["ss_hot_low: Pout 15.99 dBm under 16 dBm"]), ({"ss_hot_low__pout_dbm": 16.0}, []),
    ({"tt__pout_dbm": 17.99}, ["tt: Pout 17.99 dBm under 18 dBm"]), ({"tt__pae_pct": 14.99}, ["tt: PAE 14.99 % under 15 %"]),
    ({"ss_hot_low__pae_pct": 14.99}, []),
    ({"ss_hot_low__junction_reverse_ratio": 0.8}, []),
    ({"ss_hot_low__junction_reverse_ratio": 0.801}, ["ss_hot_low: reverse ratio 0.801 over 0.8"]),
    ({"tt__stress_v": 3.7, "tt__forward_v": 0.5}, ["tt: stress 3.7 V over 3.63 V on an unnamed pair", "tt: forward bias 0.5 V over 0.4 V"]),
])
def test_failing_rows_name_each_row_just_past_its_limit_as_holds_judges_it(change, lines):
    found = results(**change)
    print(found, stack.failing_rows(found))
    assert stack.failing_rows(found) == lines
    assert (not lines) == stack.holds(found)


def test_failing_rows_name_the_pair_and_every_failure_of_a_run():
    found = results(ss_hot_low__stress_v=3.8)
    found["ss_hot_low"]["worst_pair"] = "xdut.xdg2.xc0 a-b"
    found["tt"]["failures"] = ["not settled: vddnom power moved by 1.3 %"]
    assert stack.failing_rows(found) == ["tt: not settled: vddnom power moved by 1.3 %",
                                         "ss_hot_low: stress 3.8 V over 3.63 V on xdut.xdg2.xc0 a-b"]


@pytest.mark.parametrize("garble, message", [
    (lambda figures: figures.pop("forward_v"), "tt: the figures have no number forward_v (found None)"),
    (lambda figures: figures.update(stress_v=float("nan")), "tt: the figures have no number stress_v (found nan)"),
    (lambda figures: figures.update(pout_dbm="19"), "tt: the figures have no number pout_dbm (found '19')"),
])
def test_failing_rows_refuse_a_missing_or_garbled_figure(garble, message):
    found = results()
    garble(found["tt"])
    with pytest.raises(ValueError, match=re.escape(message)):
        stack.failing_rows(found)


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
    names = [entry["name"] for entry in changed["package"]["pad"]]
    assert names.count("VSS") == 6 and names.count("VDDNOM") == 3
    assert changed["package"]["supply_order"] == ["VSS"] * 3 + ["VDDNOM"] * 3 + ["VSS"] * 3
    assert changed["package"]["group"]["VSS"]["wires"] == 6
    assert table["pads"]["count"]["vss"] == 16 and [entry["name"] for entry in table["package"]["pad"]].count("VSS") == 16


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
    limits = tomllib.loads((ROOT / "signoff" / "pa_stage.limits.toml").read_text())
    assert list(table["stack"]["corner"]) == [corner["name"] for corner in limits["corner"]]
    assert max(table["stack"]["peak_v"].values()) == max(figures["stress_v"] for figures in table["stack"]["corner"].values())

    # the failing rows are those of the recorded figures, and a window is recorded only around a nominal that holds
    recorded = {name: dict(figures, failures=[]) for name, figures in table["stack"]["corner"].items()}
    failing = table["stack"]["failing_rows"]
    print("\n".join(failing) or "no failing rows")
    # compare the corner and the row only, as the recorded figures are rounded to five figures
    rows = lambda lines: {tuple(line.split()[:2]) for line in lines}
    assert rows(stack.failing_rows(recorded)) <= rows(failing)
    assert (not failing) == stack.holds(recorded)
    window = table["vddh"]["window_v"]
    assert window == [] or window[0] <= table["vddh"]["nominal_v"] <= window[1]
    assert window or failing or any(figures["stress_v"] > 3.63 for figures in table["stack"]["vddh_sweep"].values())


def test_chosen_stack_holds_every_row_in_a_window_around_its_nominal(table):
    assert table["stack"]["failing_rows"] == []
    low, high = table["vddh"]["window_v"]
    assert low <= table["vddh"]["nominal_v"] <= high


# inputs of the stack tool

LIMITS = ROOT / "signoff" / "pa_stage.limits.toml"
TABLE = ROOT / "design" / "pa_stage.toml"


class Ran(Exception):
    """Raised in place of the first bench run, which a refused input must come before."""

    def __init__(self, corners, stage):
        super().__init__(f"the bench would run at {', '.join(corners)}")
        self.corners, self.stage = corners, stage


@pytest.fixture
def tool(monkeypatch, tmp_path, capsys):
    def sweep(stage, corners, folder, input_dbm=None, workers=4, progress=None):
        raise Ran([corner["name"] for corner in corners], stage)

    def run(*argv):
        code = stack.main(["--limits", str(LIMITS), "--runs", str(tmp_path / "runs"), *argv])
        error = capsys.readouterr().err
        print(f"stack tool exit {code}: {error}")
        return code, error

    monkeypatch.setattr(stack, "sweep", sweep)
    return run


def test_unknown_corner_refused_with_the_corners_of_the_limits(tool):
    code, error = tool("--table", str(TABLE), "--corner", "tt", "--corner", "typical")
    assert code == 1
    assert f"corner 'typical' is not in {LIMITS}, which has" in error
    for corner in read_corners(LIMITS):
        assert corner["name"] in error


def test_named_corners_run_once_each_in_the_order_given(tool):
    with pytest.raises(Ran) as ran:
        tool("--table", str(TABLE), "--corner", "ss_hot_low", "--corner", "tt", "--corner", "ss_hot_low")
    assert ran.value.corners == ["ss_hot_low", "tt"]


def test_misspelt_setting_refused_before_any_run(tool):
    code, error = tool("--table", str(TABLE), "--set", "stack.drvie=\"sb4_on_d3\"")
    assert code == 1 and f"--set stack.drvie: {TABLE} has no key stack.drvie" in error
    with pytest.raises(Ran) as ran:
        tool("--table", str(TABLE), "--set", "stack.drive=\"sb4_on_d3\"")
    assert ran.value.stage["stack"]["drive"] == "sb4_on_d3"


@pytest.mark.parametrize("argv, message", [
    (["--redesign", "{\"widht\": 1500}"], "--redesign has no argument widht; it takes width,"),
    (["--redesign", "[1500]"], "--redesign must be a JSON object"),
    (["--redesign", "width=1500"], "--redesign is not JSON"),
    (["--vddh", "4.1", "0"], "--vddh takes positive volts, got 4.1 0.0"),
    (["--vddh", "nan"], "--vddh takes positive volts"),
    (["--input-dbm", "inf"], "--input-dbm must be a finite number"),
])
def test_garbled_arguments_refused(tool, argv, message):
    code, error = tool("--table", str(TABLE), *argv)
    assert code == 1 and message in error


def test_least_vddh_taken(tool):
    with pytest.raises(Ran) as ran:
        tool("--table", str(TABLE), "--vddh", "0.001")
    assert ran.value.stage["vddh"]["nominal_v"] == 0.001


def write_table(tmp_path, text):
    path = tmp_path / "pa_stage.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("garble, message", [
    (lambda text: sizing_tables.without_key(text, "vddh", "nominal_v"), "{path} has no key vddh.nominal_v"),
    (lambda text: sizing_tables.without_key(text, "corner.tt", "n_cgs_ff_um_vgs1p1_vds1"),
     "{path} has no key corner.tt.n_cgs_ff_um_vgs1p1_vds1"),
    (lambda text: sizing_tables.cut_before(text, "mirror"), "{path} has no section [mirror]"),
    (lambda text: sizing_tables.cut_before(text, "stack"), "{path} has no section [stack]"),
    (lambda text: sizing_tables.cut_inside(text, "network_report", "f1_network_ohm"), "{path} is not valid TOML"),
    (sizing_tables.cut_in_the_last_number, "{path} ends mid-line"),
    (lambda text: "", "{path} has no section [vddh]"),
], ids=["no vddh.nominal_v", "no corner.tt key", "cut before mirror", "cut before stack", "cut in a list",
        "cut in the last number", "empty"])
def test_garbled_table_refused_by_file_and_key(tool, tmp_path, garble, message):
    path = write_table(tmp_path, garble(TABLE.read_text()))
    code, error = tool("--table", str(path), "--redesign", "{\"width\": 1500}")
    assert code == 1 and message.format(path=path) in error
    assert "KeyError" not in error and "Traceback" not in error


def test_table_cut_in_its_last_number_still_parses():
    tomllib.loads(sizing_tables.cut_in_the_last_number(TABLE.read_text()))


def test_missing_table_refused(tool, tmp_path):
    code, error = tool("--table", str(tmp_path / "absent.toml"))
    assert code == 1 and f"{tmp_path / 'absent.toml'} cannot be read" in error


@pytest.mark.parametrize("ratios", [{"SA3": 1.0, "SB3": 0.5, "SA4": 1.0}, {"SA3": 1.0, "SB3": 0.5, "SA4": 1.0, "SB5": 1.0}, {}])
def test_redesign_refuses_switch_ratios_without_every_switch(table, ratios):
    with pytest.raises(SizingError, match="switch_ratios must give SA3, SB3, SA4, SB4"):
        stack.redesign(table, switch_ratios=ratios)


# progress lines of the runs

LINE = re.compile(r"^(sizing|stack): \[(\d+)/(\d+)\] VDDh [0-9.]+ V \w+: (Pout -?[0-9.]+ dBm, PAE -?[0-9.]+ %, stress [0-9.]+ V, "
                  r"forward -?[0-9.]+ V, reverse ratio [0-9.]+, (settled|not settled: .+)|failed: .+)$")
SETTLED = {"pout_dbm": 16.9612, "pae_pct": 25.07, "stress_v": 3.6258, "forward_v": 0.2971, "junction_reverse_ratio": 0.43712}


class Trickle:
    """A stream that takes each character in a call of its own, so that writers without a lock interleave."""

    def __init__(self):
        self.characters, self.calls = [], []

    def write(self, text):
        self.calls.append(text)
        for character in text:
            self.characters.append(character)
            time.sleep(0)
        return len(text)

    def flush(self):
        pass

    def lines(self):
        return "".join(self.characters).splitlines()


def test_line_of_a_settled_run():
    line = stack.run_line("VDDh 3.8 V fs_cold_low", SETTLED, [])
    print(line)
    assert line == ("VDDh 3.8 V fs_cold_low: Pout 16.96 dBm, PAE 25.1 %, stress 3.626 V, forward 0.297 V, "
                    "reverse ratio 0.437, settled")


def test_line_of_an_unsettled_run_gives_its_failure_text():
    line = stack.run_line("VDDh 4.5 V tt", SETTLED, ["not settled: vddnom power moved by 1.3 %"])
    print(line)
    assert line.endswith("reverse ratio 0.437, not settled: vddnom power moved by 1.3 %")
    assert "settled, " not in line


def test_line_of_a_run_whose_recheck_disagrees():
    failures = ["not settled: Pout moved by 0.07 dB", "pae_pct differs by 0.6 percentage points"]
    line = stack.run_line("VDDh 4.1 V tt", SETTLED, failures)
    print(line)
    assert line.endswith("not settled: Pout moved by 0.07 dB, failed: pae_pct differs by 0.6 percentage points")
    assert stack.run_line("VDDh 4.1 V tt", SETTLED, failures[1:]).endswith(", settled, failed: " + failures[1])


def test_line_of_a_failed_run_gives_its_error():
    line = stack.run_line("VDDh 3.1 V ss_hot_low", error=ValueError("ngspice exited with 1; see pa.log"))
    assert line == "VDDh 3.1 V ss_hot_low: failed: ngspice exited with 1; see pa.log"


@pytest.mark.parametrize("figures, message", [
    (dict(SETTLED, pae_pct=None), "the figures have no number pae_pct"),
    ({key: value for key, value in SETTLED.items() if key != "stress_v"}, "the figures have no number stress_v"),
    (dict(SETTLED, forward_v="0.3"), "the figures have no number forward_v"),
    (dict(SETTLED, junction_reverse_ratio=float("nan")), "the figures have no number junction_reverse_ratio"),
    (dict(SETTLED, pout_dbm=True), "the figures have no number pout_dbm"),
    (None, "no figures to report"),
])
def test_line_of_missing_or_garbled_figures_refused(figures, message):
    with pytest.raises(ValueError, match=f"^VDDh 4.1 V tt: {message}"):
        stack.run_line("VDDh 4.1 V tt", figures, [])


def test_count_runs_to_the_total_and_refuses_one_more():
    stream = io.StringIO()
    progress = stack.Progress(3, "stack", stream)
    progress.note("starting")
    for name in ("tt", "ss_hot_low", "ff_cold_high"):
        progress.count(name)
    print(stream.getvalue())
    assert stream.getvalue().splitlines() == ["stack: starting", "stack: [1/3] tt", "stack: [2/3] ss_hot_low",
                                              "stack: [3/3] ff_cold_high"]
    with pytest.raises(ValueError, match="run 4 counted, but the progress expects 3"):
        progress.count("tt")


@pytest.mark.parametrize("total", [0, -1, 2.0, True, None])
def test_count_needs_a_whole_number_of_runs(total):
    with pytest.raises(ValueError, match="whole number of runs of at least 1"):
        stack.Progress(total)


def test_lines_from_many_threads_are_never_spliced():
    stream = Trickle()
    progress = stack.Progress(8 * 30, stream=stream)

    def runs(thread):
        for index in range(30):
            progress.count(stack.run_line(f"VDDh {3.1 + 0.1 * (index % 15):.1f} V corner{thread}", SETTLED, []))

    workers = [threading.Thread(target=runs, args=(thread,)) for thread in range(8)]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join()
    lines = stream.lines()
    print("\n".join(lines[:3]))
    assert all(call.count("\n") == 1 and call.endswith("\n") for call in stream.calls)
    assert len(lines) == 240 and all(LINE.match(line) for line in lines), [line for line in lines if not LINE.match(line)][:3]
    assert sorted(int(LINE.match(line)[2]) for line in lines) == list(range(1, 241))


def fake_bench(failing=(), unsettled=(), chatter=50):
    """A stand-in for the pa bench that writes many lines to its stream and fails or does not settle where told."""

    def run_pa(env, folder, stage=None, schematic=None, networks=None, input_dbm=None, stream=None):
        corner = env["SIGNOFF_CORNER"]
        for index in range(chatter):
            print(f"pout_dbm = {index} from {corner}", file=stream)
        if corner in failing:
            raise ValueError(f"ngspice reported 'error: no convergence' at {corner}")
        (Path(folder) / "figures.json").write_text(json.dumps(SETTLED))
        return ["not settled: vddnom power moved by 1.3 %"] if corner in unsettled else []

    return run_pa


def test_parallel_runs_print_one_whole_line_each_and_keep_their_output_apart(monkeypatch, tmp_path, capsys, table):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(stack, "run_pa", fake_bench(unsettled=("ss_hot_low",)))
    corners = stack.corners_with_rescap(LIMITS)
    progress = stack.Progress(2 * len(corners))
    for volts in (3.8, 4.1):
        trial = copy.deepcopy(table)
        trial["vddh"]["nominal_v"] = volts
        results = stack.sweep(trial, corners, tmp_path / f"vddh_{volts}", workers=4, progress=progress)
        assert results["ss_hot_low"]["failures"] and not results["tt"]["failures"]
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert len(lines) == 2 * len(corners) and all(LINE.match(line) for line in lines)
    assert [int(LINE.match(line)[2]) for line in lines] == list(range(1, 2 * len(corners) + 1))
    assert sum(line.endswith("not settled: vddnom power moved by 1.3 %") for line in lines) == 2
    for corner in corners:
        log = (tmp_path / "vddh_3.8" / corner["name"] / "bench.log").read_text().splitlines()
        assert log[0] == f"bench pa at {corner['name']}"
        assert all(line.endswith(f" from {corner['name']}") for line in log[1:51])


def test_failed_run_says_so_on_its_line_and_stops_the_sweep(monkeypatch, tmp_path, capsys, table):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(stack, "run_pa", fake_bench(failing=("ff_hot_high",)))
    corners = stack.corners_with_rescap(LIMITS)
    with pytest.raises(ValueError, match="no convergence' at ff_hot_high"):
        stack.sweep(table, corners, tmp_path, workers=4)
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert len(lines) == len(corners) and all(LINE.match(line) for line in lines)
    assert [line.split("] ", 1)[1] for line in lines if "failed" in line] == [
        "VDDh 4.1 V ff_hot_high: failed: ngspice reported 'error: no convergence' at ff_hot_high"]
    assert (tmp_path / "ff_hot_high" / "bench.log").read_text().splitlines()[-1] == \
        "bench pa failed: ngspice reported 'error: no convergence' at ff_hot_high"


def test_bench_run_keeps_its_output_in_its_log(tmp_path, capsys, table, monkeypatch):
    monkeypatch.chdir(ROOT)
    corner = next(corner for corner in stack.corners_with_rescap(LIMITS) if corner["name"] == "tt")
    figures = stack.evaluate(table, corner, tmp_path / "tt")
    out = capsys.readouterr().out
    print(out)
    assert out.count("\n") == 1 and LINE.match(out.rstrip("\n"))
    assert out.startswith("sizing: [1/1] VDDh 4.1 V tt: Pout ") and out.rstrip().endswith(", settled")
    log = (tmp_path / "tt" / "bench.log").read_text()
    for name in ("pout_dbm", "pae_pct", "stress_v", "forward_v", "junction_reverse_ratio", "settle_db", "recheck_pout_dbm"):
        assert f"\n{name} = " in log, name
    assert "tub and well junctions added to the netlist under test" in log
    assert f"pout_dbm = {figures['pout_dbm']:.6g}" in log


# the stack's fingers and the tools' help

def test_redesign_counts_the_fingers_of_its_widths(table):
    changed = stack.redesign(table, width=1490)
    print(changed["fingers"])
    assert changed["fingers"] == {"per_stack_device": 60, "stack_total": 240}


def test_table_fingers_agree_with_its_widths(table):
    fingers = table["widths_um"]["M1"] / table["finger"]["width_um"]
    assert table["fingers"] == {"per_stack_device": fingers, "stack_total": 4 * fingers}


@pytest.mark.parametrize("module, prog, options", [
    (stack, "python -m garst.sizing.stack", ("--table", "--limits", "--runs", "--input-dbm", "--vddh")),
    (sizing_command, "python -m garst.sizing", ("--limits", "--out", "--runs")),
])
def test_help_names_the_command_and_every_default(module, prog, options, capsys):
    with pytest.raises(SystemExit):
        module.main(["--help"])
    text = " ".join(capsys.readouterr().out.split())
    print(text)
    assert text.startswith(f"usage: {prog} ")
    entries = text.split(" options: ", 1)[1].split(" --")
    for option in options:
        described = next(entry for entry in entries if entry.startswith(f"{option[2:]} "))
        assert "(default: " in described, option
