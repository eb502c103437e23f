"""Study driver"""

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DRIVER = ROOT / "benches" / "studies" / "run.py"
TEMPLATES = sorted((ROOT / "benches" / "studies").glob("*.sp"))
PATH_TOKEN = re.compile(r"(?:^|(?<=[\s'\"=(,]))(?:~|\.{1,2})?/[^\s'\"]+")


def load_driver():
    spec = importlib.util.spec_from_file_location("study_driver", DRIVER)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_driver(arguments, environ, tmp_path):
    # Give the driver an empty PATH, so that a driver which got past its checks
    # fails on a missing ngspice instead of starting a simulation.
    empty = tmp_path / "empty_path"
    empty.mkdir()
    environ = dict(environ, PATH=str(empty))
    result = subprocess.run(
        [sys.executable, str(DRIVER), *arguments],
        env=environ,
        capture_output=True,
        text=True,
        timeout=60,
    )
    print(f"exit {result.returncode}: {result.stderr.strip()}")
    return result


def stand_in_kit(root):
    kit = root / "sky130A"
    combined = kit / "libs.tech" / "combined"
    parasitics = kit / "libs.tech" / "ngspice" / "parasitics"
    combined.mkdir(parents=True)
    parasitics.mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text("* stand-in\n")
    (parasitics / "sky130_fd_pr__model__parasitic__diode_ps2nw.model.spice").write_text("* stand-in\n")
    return kit


def test_templates_found():
    names = [path.stem for path in TEMPLATES]
    print(f"templates: {', '.join(names)}")
    assert {"switch_well", "switch_well_alt", "tub_cap"} <= set(names)


@pytest.mark.parametrize("name", ["tub_capacitance", "switch", "Tub_cap"])
def test_unknown_study_lists_the_studies(name, tmp_path):
    environ = {key: value for key, value in os.environ.items() if key not in ("PDK_ROOT", "PDK")}
    result = run_driver([name], environ, tmp_path)
    assert result.returncode == 2
    assert result.stderr.strip() == f"{name}: no such study; the studies are {', '.join(path.stem for path in TEMPLATES)}"


def test_missing_pdk_root_named(tmp_path):
    environ = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    environ["PDK"] = "sky130A"
    result = run_driver(["tub_cap"], environ, tmp_path)
    assert result.returncode != 0
    assert "PDK_ROOT" in result.stderr


def test_missing_kit_file_named(tmp_path):
    environ = dict(os.environ, PDK_ROOT=str(tmp_path), PDK="nokit")
    result = run_driver(["tub_cap"], environ, tmp_path)
    missing = tmp_path / "nokit" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert result.returncode != 0
    assert str(missing) in result.stderr


@pytest.mark.parametrize("template", TEMPLATES, ids=lambda path: path.stem)
def test_template_names_no_path(template):
    text = template.read_text()

    # check the kit marker and the absence of any path
    assert sum(line.startswith("* kit models:") for line in text.splitlines()) == 1
    assert PATH_TOKEN.findall(text) == []
    assert "build/" not in text
    assert "sky130A" not in text

    # check that raw files land in the run folder
    written = re.findall(r"^\s*write\s+(\S+)", text, re.MULTILINE)
    print(f"{template.stem}: writes {written or 'no raw file'}")
    assert all("/" not in name for name in written)


@pytest.mark.parametrize("template", TEMPLATES, ids=lambda path: path.stem)
def test_written_deck_names_only_kit(template, tmp_path):
    driver = load_driver()
    kit = stand_in_kit(tmp_path / "pdk")
    environ = {"PDK_ROOT": str(tmp_path / "pdk"), "PDK": "sky130A"}

    deck = driver.write_deck(template, tmp_path / "run" / template.stem, environ)
    text = deck.read_text()
    paths = PATH_TOKEN.findall(text)
    print(f"{template.stem}: {len(paths)} paths in the written deck")

    # check the model lines against the resolved kit
    assert "* kit models:" not in text
    assert f".lib {kit}/libs.tech/combined/sky130.lib.spice tt" in text
    assert paths
    assert all(path.startswith(f"{kit}/") for path in paths)
    assert "build/" not in text


MAGIC_DRIVER = ROOT / "benches" / "studies" / "tub_magic.py"


def load_magic_driver():
    spec = importlib.util.spec_from_file_location("tub_magic", MAGIC_DRIVER)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def stand_in_magic_kit(root):
    magic = root / "sky130A" / "libs.tech" / "magic"
    magic.mkdir(parents=True)
    (magic / "sky130A.magicrc").write_text("# stand-in\n")
    return root


def write_netlists(folder, tub_lines, nodnw_lines=("C1 DNW PW 80.1902f",), lvs_lines=()):
    folder.mkdir(parents=True, exist_ok=True)
    for name, lines in (("tub", tub_lines), ("nodnw", nodnw_lines), ("tub_lvs", lvs_lines), ("nodnw_lvs", ())):
        body = [f".subckt {name} DNW PW S D G", "X0 D G S PW sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5", *lines, ".ends"]
        (folder / f"{name}.spice").write_text("\n".join(body) + "\n")


@pytest.mark.parametrize("unset", ["PDK_ROOT", "PDK"])
def test_magic_driver_names_unset_variable(unset, tmp_path, monkeypatch, capsys):
    driver = load_magic_driver()
    monkeypatch.setenv("PDK_ROOT", str(stand_in_magic_kit(tmp_path / "pdk")))
    monkeypatch.setenv("PDK", "sky130A")
    monkeypatch.delenv(unset)
    folder = tmp_path / "run"

    assert driver.main(["--folder", str(folder)]) == 1
    error = capsys.readouterr().err
    print(error.strip())
    assert f"{unset} is not set" in error
    assert not folder.exists()


def test_magic_driver_names_missing_rcfile(tmp_path, monkeypatch, capsys):
    driver = load_magic_driver()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "nokit")
    folder = tmp_path / "run"

    assert driver.main(["--folder", str(folder)]) == 1
    error = capsys.readouterr().err
    print(error.strip())
    assert str(tmp_path / "nokit" / "libs.tech" / "magic" / "nokit.magicrc") in error
    assert not folder.exists()


def test_magic_driver_writes_script(tmp_path, monkeypatch):
    driver = load_magic_driver()
    monkeypatch.setenv("PDK_ROOT", str(stand_in_magic_kit(tmp_path / "pdk")))
    monkeypatch.setenv("PDK", "sky130A")
    folder = tmp_path / "run"

    assert driver.main(["--folder", str(folder), "--write-only"]) == 0
    text = (folder / "tub.tcl").read_text()
    print(f"tub.tcl: {len(text.splitlines())} lines")

    # check that the script is the committed one and names no path
    assert text == driver.TEMPLATE.read_text()
    assert PATH_TOKEN.findall(text) == []
    assert "sky130A" not in text and "build/" not in text
    for line in ("draw_tub tub 1", "draw_tub nodnw 0", "port makeall", "ext2spice cthresh 0", "ext2spice lvs"):
        assert line in text
    assert not (folder / "tub.spice").exists()


def test_magic_netlists_read(tmp_path):
    driver = load_magic_driver()
    write_netlists(tmp_path, ["C0 PW DNW 0.5343p", "C1 G PW 0.29239f", "C4 DNW VSS 613.95f $ **FLOATING"],
                   lvs_lines=["C9 DNW VSS 1p"])

    figures = driver.figures(tmp_path)
    print(figures)
    assert figures["tub_pw_dnw_farad"] == pytest.approx(0.5343e-12)
    assert figures["tub_dnw_vss_farad"] == pytest.approx(0.61395e-12)
    assert figures["nodnw_dnw_pw_farad"] == pytest.approx(80.1902e-15)
    assert figures["tub_lvs_capacitors"] == 1
    assert figures["nodnw_lvs_capacitors"] == 0


def test_magic_netlist_garbled_value_named(tmp_path):
    driver = load_magic_driver()
    write_netlists(tmp_path, ["C0 DNW PW 0.5343x", "C4 DNW VSS 0.61395p"])

    with pytest.raises(driver.MagicError, match=r"tub.spice line 3: capacitor value '0.5343x' is not a number"):
        driver.figures(tmp_path)


def test_magic_netlist_missing_capacitor_named(tmp_path):
    driver = load_magic_driver()
    write_netlists(tmp_path, ["C0 DNW PW 0.5343p"])

    with pytest.raises(driver.MagicError, match="tub_dnw_vss_farad: tub.spice holds no capacitor between DNW and VSS"):
        driver.figures(tmp_path)


def test_magic_netlist_missing_file_named(tmp_path):
    driver = load_magic_driver()
    write_netlists(tmp_path, ["C0 DNW PW 0.5343p", "C4 DNW VSS 0.61395p"])
    (tmp_path / "nodnw.spice").unlink()

    with pytest.raises(driver.MagicError, match="magic wrote no .*nodnw.spice"):
        driver.figures(tmp_path)


def test_magic_extraction_figures(tmp_path):
    driver = load_magic_driver()
    result = subprocess.run([sys.executable, str(MAGIC_DRIVER), "--folder", str(tmp_path / "run")],
                            capture_output=True, text=True, timeout=300)
    print(result.stdout + result.stderr)
    assert result.returncode == 0

    # compare with the study "Deep n-well tub capacitance"
    figures = driver.figures(tmp_path / "run")
    assert figures["tub_pw_dnw_farad"] == pytest.approx(0.5343e-12, rel=1e-3)
    assert figures["tub_dnw_vss_farad"] == pytest.approx(0.61395e-12, rel=1e-3)
    assert figures["nodnw_dnw_pw_farad"] == pytest.approx(80.1902e-15, rel=1e-3)
    assert figures["tub_lvs_capacitors"] == 0 and figures["nodnw_lvs_capacitors"] == 0


def test_magic_unfinished_run_fails(tmp_path):
    driver = load_magic_driver()
    template = tmp_path / "quit.tcl"
    template.write_text("quit -noprompt\n")
    script = driver.write_script(tmp_path / "run", template)

    with pytest.raises(driver.MagicError, match="magic failed \\(exit 0, no 'SCRIPT FINISHED'\\)"):
        driver.run_magic(script, driver.kit_rcfile(os.environ))


# power sequence study

def test_power_sequence_study_covers_the_chosen_values(root):
    import csv
    import importlib.util

    from garst.bench import ramp
    from garst.sizing.table import load

    print("checking the power sequence study against the table and the bench")
    spec = importlib.util.spec_from_file_location("power_sequence", root / "benches" / "studies" / "power_sequence.py")
    study = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(study)
    supply = load(root / "design" / "pa_stage.toml")["supply"]
    chosen = {"ramp_s": supply["ramp_s"], "rf_ramp_cycles": supply["rf_ramp_cycles"],
              "steps_per_ramp": ramp.STEPS_PER_RAMP, "rf_points_per_cycle": ramp.RF_POINTS_PER_CYCLE}
    assert set(chosen) == set(study.SWEEPS)
    for name, value in chosen.items():
        assert value in study.SWEEPS[name], name

    # the committed runs hold the rows at the chosen point at every corner
    with open(root / "doc" / "studies" / "power_sequence.csv", newline="") as stream:
        rows = [row for row in csv.DictReader(stream)
                if row["varied"] == "ramp_s" and float(row["value"]) == supply["ramp_s"]]
    assert sorted(row["corner"] for row in rows) == sorted(study.CORNERS)
    for row in rows:
        print(row["corner"], row["stress_v"], row["forward_v"], row["sequence_done"])
        assert not row["failures"] and float(row["stress_v"]) < 3.63 and float(row["forward_v"]) < 0.4
        assert row["sequence_done"] == "1"
