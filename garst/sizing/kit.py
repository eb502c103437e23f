"""Kit models and ngspice runs"""

import os
import re
import tomllib
from pathlib import Path

from garst import ngspice

NGSPICE_MINUTES = 5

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


def model_parameter(text, model, parameter, source):
    """A plain number parameter of one .model card, comment lines and trailing comments skipped."""
    card, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".model":
            inside = len(words) > 1 and words[1].lower() == model.lower()
            if inside:
                card.append(" ".join(words[3:]))
        elif inside and words[0].startswith("+"):
            card.append(line.split(";")[0].lstrip()[1:])
        else:
            inside = False
    if not card:
        raise SizingError(f"{source}: no .model card {model}")
    found = re.findall(rf"(?<![A-Za-z0-9_]){re.escape(parameter)}\s*=\s*(\S+)", " ".join(card), re.IGNORECASE)
    if len(found) != 1:
        raise SizingError(f"{source}: model {model} gives {parameter} {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise SizingError(f"{source}: {parameter} of model {model} is {found[0]!r}, not a number") from None


def tub_breakdown(kinds=TUB_MODELS):
    """Breakdown voltage (bv) of each junction model, by the model's full name."""
    result = {}
    for kind in kinds:
        model = f"sky130_fd_pr__model__parasitic__diode_{kind}"
        path = tub_model(kind)
        volts = model_parameter(path.read_text(), model, "bv", f"$PDK_ROOT/$PDK/libs.tech/ngspice/parasitics/{path.name}")
        if not volts > 0:
            raise SizingError(f"{path.name}: breakdown voltage {volts} of {model} is not positive")
        result[model] = volts
    return result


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
        if not isinstance(entry, dict):
            raise SizingError(f"{path}: a [[corner]] entry is not a table ({entry!r})")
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


def pick_corners(corners, names, source="the limits file"):
    """The named corners, refusing a name that the limits do not have and listing the ones they do."""
    known = {corner["name"]: corner for corner in corners}
    missing = [name for name in names if name not in known]
    if missing:
        raise SizingError(f"corner {', '.join(map(repr, missing))} is not in {source}, which has {', '.join(map(str, known))}")
    return [known[name] for name in names]


def run_deck(folder, deck, expected):
    """Write a deck into its own folder, run ngspice on one thread and return its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    try:
        output, _ = ngspice.run(folder / "deck.sp", NGSPICE_MINUTES)
        return ngspice.parse_figures(output, expected)
    except ngspice.SimulationError as error:
        raise SizingError(f"{folder}: {error}") from None
