"""Kit models and ngspice runs"""

import os
import re
import subprocess
import tomllib
from pathlib import Path

NGSPICE_MINUTES = 5

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")
TUB_MODELS = ("pw2dn", "ps2dn")


class SizingError(ValueError):
    """An input or a run that the sizing cannot use."""


def kit_root():
    """Folder of the kit, from $PDK_ROOT and $PDK."""
    for name in ("PDK_ROOT", "PDK"):
        if not os.environ.get(name):
            raise SizingError(f"${name} is not set; the sizing finds the kit through $PDK_ROOT and $PDK")
    root = Path(os.environ["PDK_ROOT"]) / os.environ["PDK"]
    if not root.is_dir():
        raise SizingError(f"kit {os.environ['PDK']!r} not found under $PDK_ROOT")
    return root


def kit_file(*parts):
    path = kit_root().joinpath(*parts)
    if not path.is_file():
        raise SizingError(f"kit file missing: $PDK_ROOT/$PDK/{'/'.join(parts)}")
    return path


def mosfet_library():
    return kit_file("libs.tech", "combined", "sky130.lib.spice")


def tub_model(kind):
    return kit_file("libs.tech", "ngspice", "parasitics", f"sky130_fd_pr__model__parasitic__diode_{kind}.model.spice")


def tub_multipliers(process, kinds=TUB_MODELS):
    """Area and perimeter multipliers of the junction models for one process corner, from the kit's corner file."""
    text = kit_file("libs.tech", "ngspice", "corners", process, "nonfet.spice").read_text()
    found = {}
    for kind in kinds:
        for part in ("ajunction", "pjunction"):
            key = f"sky130_fd_pr__model__parasitic__diode_{kind}__{part}_mult"
            match = re.search(rf"\+\s*{key}\s*=\s*([-+0-9.eE]+)", text)
            if not match:
                raise SizingError(f"corner {process}: {key} not found in the kit's corner file")
            found[key] = float(match.group(1))
    return found


def tub_model_lines(process, kinds=TUB_MODELS):
    """Deck lines that load the junction models with the corner's multipliers."""
    lines = [f".param {key}={value:g}" for key, value in tub_multipliers(process, kinds).items()]
    lines += [f".include {tub_model(kind)}" for kind in kinds]
    return lines


def read_corners(limits_path):
    """Corners of the locked limits, as a list of dicts with name, process, temp and vddh_scale."""
    path = Path(limits_path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"{path}: limits file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not valid TOML ({error})") from None
    corners = table.get("corner")
    if not isinstance(corners, list) or not corners:
        raise SizingError(f"{path}: no [[corner]] entries")
    result = []
    for entry in corners:
        name = entry.get("name")
        process, temp = entry.get("process"), entry.get("temp")
        scale = entry.get("params", {}).get("vddh_scale")
        if process not in ("tt", "ss", "ff", "sf", "fs"):
            raise SizingError(f"{path}: corner {name!r} has no known process ({process!r})")
        for key, value in (("temp", temp), ("vddh_scale", scale)):
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise SizingError(f"{path}: corner {name!r} has no numeric {key}")
        result.append({"name": name, "process": process, "temp": float(temp), "vddh_scale": float(scale)})
    return result


def pick_corners(corners, names):
    """The named corners, refusing a name that the limits do not have."""
    known = {corner["name"]: corner for corner in corners}
    missing = [name for name in names if name not in known]
    if missing:
        raise SizingError(f"corner {', '.join(map(repr, missing))} is not in the limits file")
    return [known[name] for name in names]


def parse_figures(text, expected):
    """name = number lines of an ngspice log; every expected name must be there and finite."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in expected if name not in figures]
    if missing:
        raise SizingError(f"ngspice printed no {', '.join(missing[:5])}{' and more' if len(missing) > 5 else ''}")
    bad = [name for name in expected if figures[name] != figures[name] or abs(figures[name]) == float("inf")]
    if bad:
        raise SizingError(f"ngspice printed no finite value for {', '.join(bad[:5])}")
    return figures


def run_deck(folder, deck, expected):
    """Write a deck into its own folder, run ngspice on one thread and return its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=NGSPICE_MINUTES * 60)
    except FileNotFoundError:
        raise SizingError("ngspice not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise SizingError(f"{folder}: ngspice ran past {NGSPICE_MINUTES} minutes") from None
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SizingError(f"{folder}: ngspice exited with {done.returncode}")
    errors = [line for line in done.stdout.splitlines() + done.stderr.splitlines() if line.lower().startswith("error")]
    if errors:
        raise SizingError(f"{folder}: ngspice reported {errors[0].strip()!r}")
    return parse_figures(done.stdout, expected)
