"""pa and pdown testbench drivers"""

import copy
import io
import math
import os
import re
import subprocess
import sys
import tomllib

import pytest

from garst.analysis.netlist import Device
from garst.bench import __main__ as bench
from garst.bench import deck
from garst.bench.tubs import BenchError, annotate, read_junctions
from garst.sizing.kit import SizingError, mosfet_library
from tests.cases import sizing_tables

CELL = """.subckt iso D G S DNW
XM D G S S sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=25 m=4
.ends iso
"""


def notes(tmp_path, text):
    path = tmp_path / "notes.spice"
    path.write_text(text)
    return read_junctions(path)


def test_tub_without_junctions_fails(tmp_path):
    print("annotating an isolated cell that reports no tub")
    with pytest.raises(BenchError, match="has a deep n-well but no pw2dn and ps2dn junctions"):
        annotate(CELL, notes(tmp_path, CELL))


def test_tub_with_one_junction_fails(tmp_path):
    text = CELL.replace(".subckt iso D G S DNW\n", ".subckt iso D G S DNW\n* tub pw2dn anode=S cathode=DNW area=100 perim=40\n")
    with pytest.raises(BenchError, match="no pw2dn and ps2dn junctions"):
        annotate(CELL, notes(tmp_path, text))


def test_tub_junctions_added_inside_their_cell(tmp_path):
    text = CELL.replace(".subckt iso D G S DNW\n", ".subckt iso D G S DNW\n"
                        "* tub pw2dn anode=S cathode=DNW area=100 perim=40\n"
                        "* tub ps2dn anode=VSS cathode=DNW area=150 perim=50\n")
    annotated, added = annotate(CELL, notes(tmp_path, text))
    print(annotated)
    lines = annotated.splitlines()
    assert len(added) == 2
    assert lines[-1] == ".ends iso"
    assert "Dpw2dn_1 S DNW sky130_fd_pr__model__parasitic__diode_pw2dn area=100 pj=40" in lines
    assert "Dps2dn_2 sub_tub DNW sky130_fd_pr__model__parasitic__diode_ps2dn area=150 pj=50" in lines


@pytest.mark.parametrize("note, message", [
    ("* tub pw2dn anode=S cathode=DNW area=abc perim=40", "area or perimeter is not a number"),
    ("* tub pw2dn anode=S cathode=DNW area=-1 perim=40", "must be positive"),
    ("* tub pw2dn anode=S cathode=DNW area=0 perim=40", "must be positive"),
    ("* tub nokit anode=S cathode=DNW area=1 perim=4", "cannot read the junction note"),
])
def test_garbled_junction_note_fails(tmp_path, note, message):
    with pytest.raises(BenchError, match=message):
        notes(tmp_path, CELL.replace(".subckt iso D G S DNW\n", f".subckt iso D G S DNW\n{note}\n"))


def test_junction_on_a_missing_node_fails(tmp_path):
    text = CELL.replace(".subckt iso D G S DNW\n", ".subckt iso D G S DNW\n"
                        "* tub pw2dn anode=PW cathode=DNW area=100 perim=40\n"
                        "* tub ps2dn anode=VSS cathode=DNW area=150 perim=50\n")
    with pytest.raises(BenchError, match="names node PW, which the subcircuit lacks"):
        annotate(CELL, notes(tmp_path, text))


def test_pairs_and_junctions_of_each_kind():
    devices = [
        Device("xdut.xm1", "sky130_fd_pr__nfet_g5v0d10v5", "nfet", {"d": "d1", "g": "g1", "s": "vss", "b": "vss"}),
        Device("xdut.xsa3", "sky130_fd_pr__pfet_g5v0d10v5", "pfet", {"d": "g3", "g": "d3", "s": "vddnom", "b": "g3"}),
        Device("xdut.xc", "sky130_fd_pr__cap_mim_m3_1", "cap", {"a": "out", "b": "g4"}),
        Device("xdut.dpw", "sky130_fd_pr__model__parasitic__diode_pw2dn", "diode", {"anode": "s", "cathode": "dnw"}),
    ]
    pairs = [label for label, _ in deck.pairs(devices)]
    junctions = dict(deck.junctions(devices))
    print(pairs, junctions)
    assert "xdut.xm1 s-b" not in pairs and "xdut.xm1 d-g" in pairs
    assert len([label for label in pairs if label.startswith("xdut.xm1")]) == 5
    assert "xdut.xc a-b" in pairs and not any(label.startswith("xdut.dpw") for label in pairs)
    assert junctions == {"xdut.xm1 b-d": "v(vss)-v(d1)", "xdut.xsa3 s-b": "v(vddnom)-v(g3)",
                         "xdut.dpw anode-cathode": "v(s)-v(dnw)"}


def test_source_amplitude_against_hand():
    # 8 dBm available from 50 ohm needs sqrt(8 x 50 x 6.31 mW) = 1.589 V open circuit
    assert deck.source_amplitude(8.0) == pytest.approx(math.sqrt(8 * 50 * 10 ** 0.8 * 1e-3), rel=1e-9)
    assert deck.source_amplitude(8.0) == pytest.approx(1.589, abs=0.001)


def test_bench_outside_signoff_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "garst.bench", "pa"], capture_output=True, text=True, env=environment)
    print(done.stderr)
    assert done.returncode == 1
    assert "$SIGNOFF_HEADER" in done.stderr


def run_bench(root, tmp_path, bench):
    """Run a bench on the committed schematic at tt, with a header that loads the kit's models."""
    header = tmp_path / "header.spice"
    header.write_text(f".lib {mosfet_library()} tt\n.temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((root / "cells" / name).read_text() for name in
                               ("pa_stage.spice", "bias_mirror.spice", "decap_mim_g2.spice", "decap_mim_vddnom.spice")))
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path / "run"),
                       SIGNOFF_PROCESS="tt", SIGNOFF_VDD="3.3", SIGNOFF_CORNER="tt", SIGNOFF_VDDH_SCALE="1.0")
    print(f"running the {bench} bench on the schematic at tt")
    return subprocess.run([sys.executable, "-m", "garst.bench", bench], capture_output=True, text=True, cwd=root,
                          env=environment, timeout=600)


def test_pa_bench_prints_every_figure(root, tmp_path):
    done = run_bench(root, tmp_path, "pa")
    print(done.stdout, done.stderr)
    assert done.returncode == 0, done.stderr
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines() if " = " in line}
    for name in ("pout_dbm", "pae_pct", "drain_eff_pct", "h3_dbc", "h5_dbc", "swing_ratio", "stress_v", "forward_v", "settle_db"):
        assert name in figures, name
    assert "netlist:" in done.stdout and "ngspice CPU time" in done.stdout
    assert figures["recheck_pout_dbm"] == pytest.approx(figures["pout_dbm"], abs=0.05)

    # check every line that signoff sees, in its order
    patterns = [r"bench pa at tt", r"bench: \d+ tub and well junctions added to the netlist under test",
                *[rf"recheck_{name} = \S+" for name in ("pout_dbm", "pae_pct", "stress_v", "forward_v", "junction_reverse_ratio")],
                r"recheck worst pair: .+", r"recheck worst junction: .+", r"netlist: \{.+\}",
                r"worst pair .+, worst junction .+, largest reverse bias \S+ V on .+", r"ngspice CPU time [0-9.]+ s",
                *[rf"{name} = \S+" for name in ("pout_dbm", "pae_pct", "drain_eff_pct", "h3_dbc", "h5_dbc", "swing_ratio",
                                                 "stress_v", "forward_v", "junction_reverse_ratio", "settle_db")],
                r"bench CPU time [0-9.]+ s"]
    lines = done.stdout.splitlines()
    assert len(lines) == len(patterns)
    for line, pattern in zip(lines, patterns):
        assert re.fullmatch(pattern, line), (line, pattern)


def test_junction_count_goes_to_the_given_stream(root, tmp_path, capsys):
    stream = io.StringIO()
    schematic = root / "cells" / "pa_stage.spice"
    netlist = bench.prepare({"SIGNOFF_NETLIST": str(schematic)}, tmp_path, schematic, root / "cells", stream=stream)
    assert capsys.readouterr().out == ""
    print(stream.getvalue())
    assert re.fullmatch(r"bench: [1-9]\d* tub and well junctions added to the netlist under test\n", stream.getvalue())
    assert netlist == tmp_path / "dut.spice" and netlist.is_file()


def test_pdown_bench_sums_three_supplies(root, tmp_path):
    done = run_bench(root, tmp_path, "pdown")
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    line = next(line for line in done.stdout.splitlines() if line.startswith("VDDh"))
    parts = [float(word) for word in line.replace(",", " ").replace(";", " ").split() if _number(word)]
    total = float(next(line for line in done.stdout.splitlines() if line.startswith("current_ua")).split(" = ")[1])
    assert total == pytest.approx(sum(parts[:3]), rel=1e-3, abs=1e-6)


def _number(word):
    try:
        float(word)
        return True
    except ValueError:
        return False


# sizing table of the benches

class Reached(Exception):
    """Raised in place of the netlist's annotation, which a refused table must come before."""


@pytest.fixture
def pdown(monkeypatch, tmp_path, capsys):
    def prepare(env, folder, schematic=None):
        raise Reached("the table was read")

    def run(text):
        if text is not None:
            (tmp_path / "design").mkdir(exist_ok=True)
            (tmp_path / "design" / "pa_stage.toml").write_text(text)
        code = bench.main(["pdown"])
        error = capsys.readouterr().err
        print(f"pdown bench exit {code}: {error}")
        return code, error

    environment = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": str(tmp_path / "run"),
                   "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_CORNER": "tt", "SIGNOFF_VDDH_SCALE": "1.0"}
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(bench, "prepare", prepare)
    return run


def test_pdown_bench_reads_the_committed_table(pdown, root):
    with pytest.raises(Reached):
        pdown((root / "design" / "pa_stage.toml").read_text())


@pytest.mark.parametrize("garble, message", [
    (lambda text: sizing_tables.without_key(text, "vddh", "nominal_v"), "design/pa_stage.toml has no key vddh.nominal_v"),
    (lambda text: sizing_tables.without_key(text, "mirror", "ibias_a"), "design/pa_stage.toml has no key mirror.ibias_a"),
    (lambda text: sizing_tables.cut_before(text, "mirror"), "design/pa_stage.toml has no section [mirror]"),
    (lambda text: sizing_tables.cut_before(text, "finger"), "design/pa_stage.toml has no section [finger]"),
    (lambda text: sizing_tables.cut_inside(text, "network_report", "f1_network_ohm"),
     "design/pa_stage.toml is not valid TOML (Unclosed array (at "),
    (sizing_tables.cut_in_the_last_number, "design/pa_stage.toml ends mid-line"),
    (lambda text: None, "design/pa_stage.toml cannot be read (No such file or directory)"),
], ids=["no vddh.nominal_v", "no mirror.ibias_a", "cut before mirror", "cut before finger", "cut in a list",
        "cut in the last number", "absent"])
def test_pdown_bench_names_the_fault_of_its_table(pdown, root, garble, message):
    code, error = pdown(garble((root / "design" / "pa_stage.toml").read_text()))
    assert code == 1 and f"bench pdown failed: {message}" in error


def test_table_names_a_missing_key_of_a_list_entry_and_keeps_doing_so_in_a_copy(tmp_path, root):
    path = tmp_path / "pa_stage.toml"
    path.write_text((root / "design" / "pa_stage.toml").read_text())
    copied = copy.deepcopy(bench.table(path))
    del copied["output_network"]["element"][2]["value"]
    with pytest.raises(SizingError, match=rf"^{re.escape(str(path))} has no key output_network.element\[2\].value$"):
        copied["output_network"]["element"][2]["value"]
    assert copied.get("nokit", "absent") == "absent" and "vddh" in copied


def test_bench_deck_returns_vss_through_the_down_bonds(root):
    networks = root / "cells" / "pa_networks.spice"
    lines = deck.circuit_lines("header.spice", "dut.spice", networks, [], 4.1, 3.3, 1.6e-4, 1.0, True)
    print("\n".join(lines))
    assert f".include {networks}" in lines
    assert [line for line in lines if line.endswith(" pa_package")] == [
        "xpackage rfin out vddnom bias_en ibias vss rfin_lead out_lead vddnom_board bias_en_lead ibias_lead 0 pa_package"]
    assert [line for line in lines if line.endswith(" pa_stage")] == [f"xdut {' '.join(deck.PORTS)} pa_stage"]

    # nothing but the package and the 0 V substrate tie touches the die's VSS, and every stage port is a die node
    words = [line.split() for line in lines if not line.startswith(".")]
    on_vss = sorted(line[0] for line in words if "vss" in line[1:])
    assert on_vss == ["vsubtie", "xdut", "xpackage"]
    for port in ("rfin", "out", "vddnom", "bias_en", "ibias"):
        assert sorted(line[0] for line in words if port in line[1:]) == ["xdut", "xpackage"], port

    # the board's sources and networks sit on the leads
    assert [line for line in lines if line.endswith(" pa_output_network")] == ["xout out_lead vddh load 0 pa_output_network"]
    assert [line for line in lines if line.endswith(" pa_input_network")] == ["xin src rfin_lead 0 pa_input_network"]
    assert "ven bias_en_lead 0 3.3" in lines and any(line.startswith("bibias ibias_supply ibias_lead ") for line in lines)

    # every VSS down-bond of the sizing table runs from the VSS pads to the paddle, the board's ground
    text = networks.read_text()
    package = text[text.index(".subckt pa_package"):]
    package = package[:package.index(".ends")]
    wires = re.findall(r"^Lvss(\d+) VSS_PAD (\S+) ", package, re.MULTILINE)
    count = tomllib.loads((root / "design" / "pa_stage.toml").read_text())["pads"]["count"]["vss"]
    print(f"{len(wires)} VSS down-bonds in pa_package, {count} in the sizing table")
    assert len(wires) == count >= 4
    for index, node in wires:
        assert re.search(rf"^Rvss{index} {node} GND ", package, re.MULTILINE)
