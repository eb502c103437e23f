"""Switched-cascode cell schematic and testbench"""

import copy
import os
import subprocess
import sys
import tomllib

import pytest

from garst.bench.cascode import DRIVE, pwl, read_drive
from garst.bench.tubs import BenchError
from garst.netlist.cascode import cascode_capacitors, cascode_subckt
from garst.netlist.spice import SizingError
from garst.sizing.stack import header_text
from tests.conftest import ROOT


@pytest.fixture
def stage():
    return tomllib.loads((ROOT / "design" / "pa_stage.toml").read_text())


def count(text, prefix):
    return sum(1 for line in text.splitlines() if line.startswith(prefix))


@pytest.mark.parametrize("variant, switch_drain, coupling", [("m3", "SB3", 0), ("m4", "SB4", 1)])
def test_schematic_follows_the_table(stage, variant, switch_drain, coupling):
    text = cascode_subckt(f"switched_cascode_{variant}", variant, stage)
    finger = stage["finger"]["width_um"]
    holds = stage["stack"]["g3_hold_units" if variant == "m3" else "g4_hold_units"]
    print(f"{variant}: {count(text, 'XM')} cascode, {count(text, 'XSA')} and {count(text, 'XSB')} switch fingers")
    assert text.splitlines()[0] == f".subckt switched_cascode_{variant} D G S REF DNW"
    assert count(text, "XM") == stage["widths_um"]["M3"] / finger
    assert count(text, "XSB") == stage["widths_um"][switch_drain] / finger
    assert count(text, "XCH") == holds and count(text, "XCDG") == coupling
    assert count(text, "* tub ") == 2 and count(text, "* well ps2nw anode=VSS cathode=G ") == 1
    assert all(line.split()[1:5] == ["G", "D", "REF", "G"] for line in text.splitlines() if line.startswith("XSA"))
    assert " m=" not in text


@pytest.mark.parametrize("units", [2.5, True, -1, "three"])
def test_hold_units_not_whole_refused(stage, units):
    stage["stack"]["g3_hold_units"] = units
    with pytest.raises(SizingError, match="g3_hold_units must be a whole number"):
        cascode_capacitors("m3", stage)


@pytest.mark.parametrize("side", [0.995, 30.005, "x"])
def test_coupling_side_out_of_range_refused(stage, side):
    stage["stack"]["out_to_g4_unit_um"] = side
    with pytest.raises(SizingError, match="out_to_g4_unit_um must be a MIM side"):
        cascode_capacitors("m4", stage)


def test_unknown_variant_refused(stage):
    with pytest.raises(SizingError, match="variant 'm5' is neither m3 nor m4"):
        cascode_capacitors("m5", stage)


def test_stack_not_a_table_refused(stage):
    stage["stack"] = 3
    with pytest.raises(SizingError, match=r"\[stack\] is not a table"):
        cascode_capacitors("m3", stage)


def test_drive_file_reads(root):
    waves = read_drive(DRIVE)
    print(f"{len(waves['phase'])} points, OUT from {min(waves['out']):.2f} to {max(waves['out']):.2f} V")
    assert len(waves["phase"]) == 200 and max(waves["out"]) > max(waves["d3"])


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(",g4,", ",g5,"), "has no column g4"),
    (lambda text: text.replace("0.0100,", "0.0100,x", 1), "row 4 holds a value that is not a number"),
    (lambda text: "\n".join(text.splitlines()[:12]) + "\n", "holds only 10 points"),
])
def test_garbled_drive_file_fails(root, tmp_path, edit, message):
    path = tmp_path / "drive.csv"
    path.write_text(edit(DRIVE.read_text()))
    with pytest.raises(BenchError, match=message):
        read_drive(path)


def test_missing_drive_file_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot be read"):
        read_drive(tmp_path / "none.csv")


def test_source_repeats_a_closed_period():
    line = pwl("vd", "d", [0.0, 0.5], [1.0, 2.0], 1e-9)
    assert line == "vd d 0 pwl(0 1 5e-10 2 1e-09 1) r=0"


def test_drive_is_current(root, tmp_path):
    from garst.bench import drive

    out = tmp_path / "drive.csv"
    drive.main(out, tmp_path / "run")
    assert out.read_text() == DRIVE.read_text(), \
        "garst/bench/cascode_drive.csv is stale: run .venv/bin/python -m garst.bench.drive"


def test_bench_on_the_m3_schematic(root, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(header_text({"name": "tt", "process": "tt", "temp": 27.0, "res": None, "cap": None}))
    netlist = tmp_path / "cells.spice"
    netlist.write_text((root / "cells" / "switched_cascode_m3.spice").read_text())
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path / "run"),
                       SIGNOFF_PROCESS="tt", SIGNOFF_VDD="3.3", SIGNOFF_CORNER="tt", SIGNOFF_VDDH_SCALE="1.0")
    print("running the cascode bench on the M3 cell's schematic at tt")
    done = subprocess.run([sys.executable, "-m", "garst.bench", "cascode", "--variant", "m3"], capture_output=True, text=True,
                          cwd=root, env=environment, timeout=600)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines() if " = " in line}
    assert 0 < figures["forward_v"] < 0.4 and 0 < figures["stress_v"] < 3.63
    assert "4 tub and well junctions added" in done.stdout
