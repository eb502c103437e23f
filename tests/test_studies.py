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
