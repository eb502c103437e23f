"""Off-chip network subcircuits"""

import subprocess
import tomllib

import pytest

from garst.netlist.networks import networks_text, read_stage
from garst.netlist.spice import SizingError
from garst.sizing import first_pass
from garst.sizing.kit import mosfet_library
from garst.ngspice import parse_figures

F0 = 915e6


def ac_deck(spice, stage):
    """Drive 1 A into the die's OUT and into SRC at f0, 2f0 and 3f0, through the package, with the table's load and gate model.

    The die's VSS is held at 0 V, as the script takes it for AC ground, and every lead but OUT's and
    RFIN's is grounded.
    """
    network = stage["output_network"]
    entry = stage["input_network"]
    lines = ["Network impedances", f".lib {mosfet_library()} tt", ".temp 27", f".include {spice}",
             "xpackage rfin out vddnom bias_en ibias vss rfin_lead out_lead 0 0 0 0 pa_package", "vvss vss 0 0",
             "xout out_lead 0 load 0 pa_output_network", f"rload load 0 {network['load_ohm']:g}",
             "iout 0 out dc 0 ac 1",
             "xin src rfin_lead 0 pa_input_network", f"cgate rfin 0 {entry['gate_farad']:g}", f"rgate rfin 0 {entry['gate_ohm']:g}",
             "isrc 0 src dc 0 ac 1", ".control", "set num_threads=1"]
    for harmonic in (1, 2, 3):
        frequency = harmonic * F0
        lines += [f"ac lin 1 {frequency:g} {frequency:g}",
                  f"let out_re_{harmonic} = real(v(out))", f"let out_im_{harmonic} = imag(v(out))",
                  f"let src_re_{harmonic} = real(v(src))", f"let src_im_{harmonic} = imag(v(src))"]
        for name in ("out_re", "out_im", "src_re", "src_im"):
            lines.append(f'echo "{name}_{harmonic} = $&{name}_{harmonic}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def test_output_network_ac_matches_script(root, tmp_path):
    stage = tomllib.loads((root / "design/pa_stage.toml").read_text())
    deck = tmp_path / "networks.sp"
    deck.write_text(ac_deck(root / "cells/pa_networks.spice", stage))
    print("running ngspice .ac on the committed network subcircuits")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120, cwd=tmp_path)
    assert done.returncode == 0, done.stderr[-2000:]
    names = [f"{name}_{harmonic}" for harmonic in (1, 2, 3) for name in ("out_re", "out_im", "src_re", "src_im")]
    figures = parse_figures(done.stdout, names)
    output = first_pass.output_from(stage)
    entry = first_pass.input_from(stage)
    for harmonic in (1, 2, 3):
        script = output.impedance(harmonic * F0, "out")
        spice = complex(figures[f"out_re_{harmonic}"], figures[f"out_im_{harmonic}"])
        print(f"{harmonic} f0: ngspice {spice:.4f} ohm, script {script:.4f} ohm")
        assert abs(spice - script) <= 0.005 * abs(script) + 1e-3
    script = entry.impedance(F0, "src")
    spice = complex(figures["src_re_1"], figures["src_im_1"])
    print(f"input at f0: ngspice {spice:.4f} ohm, script {script:.4f} ohm")
    assert abs(spice - script) <= 0.005 * abs(script)


def test_committed_networks_equal_writer(root):
    assert networks_text(read_stage(root / "design/pa_stage.toml")) == (root / "cells/pa_networks.spice").read_text()


def garbled(root, change):
    stage = tomllib.loads((root / "design/pa_stage.toml").read_text())
    change(stage)
    return stage


@pytest.mark.parametrize("change, message", [
    (lambda stage: stage["output_network"]["element"][1].update(value="1n"), "'value' must be a finite number"),
    (lambda stage: stage["output_network"]["element"][1].update(kind="X"), "unknown kind 'X'"),
    (lambda stage: stage["supply_network"]["element"][0].update(value=-1e-9), "must be positive"),
    (lambda stage: stage.pop("input_network"), r"no \[\[input_network.element\]\]"),
    (lambda stage: stage.pop("package"), r"no \[package\] section"),
    (lambda stage: stage["package"]["pad"][3].update(edge="up"), r"package pad 3 \(\w+\): unknown edge 'up'"),
    (lambda stage: stage["package"]["run"]["OUT"].update(metal="met9"), "unknown metal 'met9'"),
    (lambda stage: stage["stage"].pop("frequency_hz"), r"sizing table \[stage\]: 'frequency_hz' must be a finite number, got None"),
])
def test_garbled_table_refused(root, change, message):
    with pytest.raises(SizingError, match=message):
        networks_text(garbled(root, change))


def test_missing_table_refused(tmp_path):
    with pytest.raises(SizingError, match="sizing table not found"):
        read_stage(tmp_path / "pa_stage.toml")


def test_package_subcircuit_runs_each_port_through_a_kit_resistor_to_its_pads(root):
    text = (root / "cells/pa_networks.spice").read_text()
    body = text[text.index(".subckt pa_package"):text.index(".ends pa_package")].splitlines()
    print("\n".join(line for line in body if line.startswith(("Lrun", "Rrun", ".subckt"))))
    assert body[0] == ".subckt pa_package RFIN OUT VDDNOM BIAS_EN IBIAS VSS RFIN_LEAD OUT_LEAD VDDNOM_LEAD BIAS_EN_LEAD IBIAS_LEAD GND"
    stage = read_stage(root / "design/pa_stage.toml")
    for net, run in stage["package"]["run"].items():
        name = net.lower()
        assert f"Rrun{name} run{name}_q {net}_PAD sky130_fd_pr__res_generic_m{run['metal'][-1]} " \
               f"w={run['width_um']:g} l={run['length_um']:g}" in body
        assert any(line.startswith(f"Lrun{name} {net} run{name}_q ") for line in body)
    # every pad's capacitance goes to the die's VSS, IBIAS and BIAS_EN included
    pads = [line.split() for line in body if line.startswith("Cpad")]
    assert len(pads) == len(stage["package"]["pad"]) and all(words[2] == "VSS" for words in pads)
    assert {words[1] for words in pads} == {f"{net}_PAD" for net in ("VSS", "VDDNOM", "OUT", "RFIN", "IBIAS", "BIAS_EN")}
