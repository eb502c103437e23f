#!/usr/bin/env python3
"""Tub extraction in Magic"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = Path(__file__).resolve().parent / "tub_magic.tcl"
FOLDER = ROOT / "build" / "studies" / "tub_magic"
SCRIPT = "tub.tcl"
FINISHED = "SCRIPT FINISHED"
TIMEOUT_MINUTES = 5

# capacitors read from the netlists, as (netlist, node, node)
WANTED = {
    "tub_pw_dnw_farad": ("tub.spice", "DNW", "PW"),
    "tub_dnw_vss_farad": ("tub.spice", "DNW", "VSS"),
    "nodnw_dnw_pw_farad": ("nodnw.spice", "DNW", "PW"),
}
LVS_NETLISTS = ("tub_lvs.spice", "nodnw_lvs.spice")

CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)")
VALUE = re.compile(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)([pfa]?)")
UNITS = {"": 1.0, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class MagicError(Exception):
    pass


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def kit_rcfile(environ):
    """The kit's Magic startup file, found through PDK_ROOT and PDK."""
    for name in ("PDK_ROOT", "PDK"):
        if not environ.get(name):
            raise MagicError(f"{name} is not set, so the kit cannot be found")
    rcfile = Path(environ["PDK_ROOT"]) / environ["PDK"] / "libs.tech" / "magic" / f"{environ['PDK']}.magicrc"
    if not rcfile.is_file():
        raise MagicError(f"kit file missing: {rcfile}")
    return rcfile


def write_script(folder, template=TEMPLATE):
    if not template.is_file():
        raise MagicError(f"script template missing: {template}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / SCRIPT
    script.write_text(template.read_text())
    return script


def run_magic(script, rcfile):
    """Run the script in its own folder and refuse a run that did not reach its end."""
    if shutil.which("magic") is None:
        raise MagicError("magic is not on PATH")
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name]
    try:
        result = subprocess.run(command, cwd=script.parent, capture_output=True, text=True,
                                timeout=TIMEOUT_MINUTES * 60, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise MagicError(f"magic did not finish within {TIMEOUT_MINUTES} minutes") from None

    # keep the log and judge the run by it
    log = script.with_suffix(".log")
    log.write_text(result.stdout + result.stderr)
    errors = [line for line in result.stdout.splitlines() if line.startswith("Error:")]
    if result.returncode != 0 or errors or FINISHED not in result.stdout:
        reason = errors[0] if errors else f"exit {result.returncode}, no '{FINISHED}'"
        raise MagicError(f"magic failed ({reason}), see {shown(log)}")
    return log


def capacitors(netlist):
    """Every capacitor of a netlist as {(node, node): farad}, the nodes sorted."""
    if not netlist.is_file():
        raise MagicError(f"magic wrote no {shown(netlist)}")
    found = {}
    for number, line in enumerate(netlist.read_text().splitlines(), 1):
        match = CAPACITOR.match(line)
        if not match:
            continue
        value = VALUE.fullmatch(match[3])
        if not value:
            raise MagicError(f"{shown(netlist)} line {number}: capacitor value {match[3]!r} is not a number in F, pF, fF or aF")
        pair = tuple(sorted((match[1], match[2])))
        found[pair] = found.get(pair, 0.0) + float(value[1]) * UNITS[value[2]]
    return found


def figures(folder):
    """The tub capacitors of both cells, and the number of capacitors in each LVS netlist."""
    folder = Path(folder)
    result = {}
    for name, (netlist, *nodes) in WANTED.items():
        found = capacitors(folder / netlist)
        pair = tuple(sorted(nodes))
        if pair not in found:
            raise MagicError(f"{name}: {netlist} holds no capacitor between {nodes[0]} and {nodes[1]}")
        result[name] = found[pair]
    for netlist in LVS_NETLISTS:
        result[f"{netlist.removesuffix('.spice')}_capacitors"] = len(capacitors(folder / netlist))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a deep n-well tub in Magic and read the capacitors of its netlists.")
    parser.add_argument("--folder", type=Path, default=FOLDER, help="run folder (default build/studies/tub_magic)")
    parser.add_argument("--write-only", action="store_true", help="write the script and do not run Magic")
    args = parser.parse_args(argv)

    try:
        # find the kit, then write the script into the run folder
        rcfile = kit_rcfile(os.environ)
        script = write_script(args.folder)
        print(f"tub_magic: wrote {shown(script)}")
        if args.write_only:
            return 0

        # run Magic and read its netlists
        print(f"tub_magic: running magic in {shown(args.folder)}")
        run_magic(script, rcfile)
        for name, value in figures(args.folder).items():
            print(f"{name} = {value:.6g}")
    except (MagicError, OSError) as error:
        print(f"tub_magic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
