"""Bias mirror schematic and testbench"""

import re
import subprocess
import tomllib

import pytest

from garst.netlist.mirror import mirror_subckt
from garst.netlist.spice import SizingError
from garst.ngspice import parse_figures
from garst.sizing.kit import mosfet_library


@pytest.fixture
def stage(root):
    return tomllib.loads((root / "design/pa_stage.toml").read_text())


def test_schematic_takes_sizes_from_table(stage):
    text = mirror_subckt("bias_mirror", stage)
    widths = {}
    for line in text.splitlines():
        if line.startswith("X"):
            name = re.match(r"X([A-Z]+)\d+", line).group(1)
            widths[name] = widths.get(name, 0) + float(re.search(r" W=([0-9.]+)", line).group(1))
    print(f"widths {widths}")
    enable = stage["mirror"]["enable_widths_um"]
    assert widths["REF"] == pytest.approx(stage["mirror"]["reference_width_um"])
    assert widths["SW"] == pytest.approx(enable["switch"])
    assert widths["PD"] == pytest.approx(enable["pulldown"])
    assert widths["INN"] == pytest.approx(enable["inverter_n"])
    assert widths["INP"] == pytest.approx(enable["inverter_p"])
    assert " m=" not in text.lower()


def test_missing_mirror_section_refused(stage):
    stage.pop("mirror")
    with pytest.raises(SizingError, match=r"no usable \[mirror\] section"):
        mirror_subckt("bias_mirror", stage)


def test_width_under_minimum_refused(stage):
    stage["mirror"]["enable_widths_um"]["pulldown"] = 0.415
    with pytest.raises(SizingError, match="pulldown width 0.415 um is under the kit's minimum"):
        mirror_subckt("bias_mirror", stage)


def test_bench_reference_equals_table(root, stage):
    deck = (root / "benches/mirror.sp").read_text()
    value = re.search(r"\.param ibias_a=([0-9.]+)u", deck).group(1)
    print(f"bench {value} uA, table {stage['mirror']['ibias_a'] * 1e6:g} uA")
    assert float(value) * 1e-6 == pytest.approx(stage["mirror"]["ibias_a"], rel=1e-6)


def test_enabled_bias_against_hand(root, stage, tmp_path):
    # the table's bias_v is the diode curve of the device figures read at the reference's current density
    schematic = tmp_path / "bias_mirror.spice"
    schematic.write_text(mirror_subckt("bias_mirror", stage))
    bench = (root / "benches/mirror.sp").read_text().replace("{vdd}", "3.3")
    lines = bench.splitlines()
    lines[1:1] = [f".lib {mosfet_library()} tt", f".include {schematic}", ".temp 27"]
    deck = tmp_path / "mirror.sp"
    deck.write_text("\n".join(lines) + "\n")
    print("running the mirror bench on the schematic at tt")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120, cwd=tmp_path)
    assert done.returncode == 0, done.stderr[-2000:]
    figures = parse_figures(done.stdout, ["bias_v", "ibias_ua", "copy_error_pct", "off_current_ua"])
    print(f"bench {figures}, hand bias {stage['mirror']['bias_v']} V")
    assert figures["bias_v"] == pytest.approx(stage["mirror"]["bias_v"], abs=0.01)
    assert figures["ibias_ua"] == pytest.approx(stage["mirror"]["ibias_a"] * 1e6, rel=0.01)
    assert figures["off_current_ua"] < 1.0


@pytest.mark.parametrize("fingers", [0, -1, 2.7, "3", True])
def test_reference_fingers_not_whole_refused(stage, fingers):
    stage["mirror"]["reference_fingers"] = fingers
    with pytest.raises(SizingError, match="reference_fingers must be a whole number"):
        mirror_subckt("bias_mirror", stage)


def test_reference_width_disagreeing_with_fingers_refused(stage):
    stage["mirror"]["reference_width_um"] = 99.0
    with pytest.raises(SizingError, match="reference_width_um 99.0 is not 2 fingers of 5.0 um"):
        mirror_subckt("bias_mirror", stage)
