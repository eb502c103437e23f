#!/usr/bin/env python3
"""Study runner"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from garst import ngspice  # noqa: E402
TEMPLATES = Path(__file__).resolve().parent
MARKER = "* kit models:"
PROGRESS = re.compile(r"^[a-z]\w*: ")
TIMEOUT_MINUTES = 10


class StudyError(Exception):
    pass


def kit_path(environ):
    for name in ("PDK_ROOT", "PDK"):
        if not environ.get(name):
            raise StudyError(f"{name} is not set, so the kit cannot be found")
    return Path(environ["PDK_ROOT"]) / environ["PDK"]


def kit_lines(marker, kit):
    words = marker[len(MARKER):].split()
    if not words:
        raise StudyError(f"'{marker}' names no library section")
    section, *parasitics = words

    # resolve the combined library and each parasitics model
    cards = [(".lib", kit / "libs.tech" / "combined" / "sky130.lib.spice", f" {section}")]
    for model in parasitics:
        path = kit / "libs.tech" / "ngspice" / "parasitics" / f"{model}.model.spice"
        cards.append((".include", path, ""))

    # check every file before anything is written
    lines = []
    for card, path, suffix in cards:
        if not path.is_file():
            raise StudyError(f"kit file missing: {path}")
        lines.append(f"{card} {path}{suffix}")
    return lines


def write_deck(template, folder, environ):
    kit = kit_path(environ)
    if not template.is_file():
        raise StudyError(f"deck template missing: {template}")

    # replace the marker with the kit's model lines
    lines = template.read_text().splitlines()
    markers = [index for index, line in enumerate(lines) if line.startswith(MARKER)]
    if len(markers) != 1:
        raise StudyError(f"{template} holds {len(markers)} '{MARKER}' lines, not one")
    index = markers[0]
    lines[index:index + 1] = kit_lines(lines[index], kit)

    # write the deck into its run folder
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{folder.name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run_deck(deck):
    log = deck.with_suffix(".log")
    shown = log.relative_to(ROOT) if log.is_relative_to(ROOT) else log

    # run ngspice in the run folder so that raw files land there
    try:
        output, _ = ngspice.run(deck, TIMEOUT_MINUTES)
    except ngspice.SimulationError as error:
        raise StudyError(str(error)) from None

    # echo the deck's own progress lines and its figures
    figures = []
    for line in output.splitlines():
        match = ngspice.FIGURE_LINE.match(line)
        if match:
            if not math.isfinite(float(match[2])):
                raise StudyError(f"ngspice printed {match[1]} = {match[2]}, see {shown}")
            figures.append(match.groups())
            print(f"{match[1]} = {match[2]}")
        elif PROGRESS.match(line):
            print(line)

    # fail on a run that printed nothing to judge
    if not figures:
        raise StudyError(f"ngspice printed no 'name = number' line, see {shown}")
    failed = [name for name, value in figures if name.endswith("_ok") and float(value) != 1]
    if failed:
        raise StudyError(f"{', '.join(failed)} not 1, see {shown}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a study deck with the kit's models and run it in build/studies/STUDY/.")
    parser.add_argument("study", help="study name, which is also the name of its run folder")
    parser.add_argument("--deck", type=Path, help="template to use instead of benches/studies/STUDY.sp")
    args = parser.parse_args(argv)

    # pick the template and the run folder
    if not re.fullmatch(r"[\w-]+", args.study):
        print(f"{args.study}: a study name is a single word", file=sys.stderr)
        return 2
    template = args.deck if args.deck else TEMPLATES / f"{args.study}.sp"
    if not args.deck and not template.is_file():
        names = sorted(path.stem for path in TEMPLATES.glob("*.sp"))
        known = f"the studies are {', '.join(names)}" if names else f"{TEMPLATES} holds no study"
        print(f"{args.study}: no such study; {known}", file=sys.stderr)
        return 2
    folder = ROOT / "build" / "studies" / args.study

    # write the deck and run it
    try:
        deck = write_deck(template, folder, os.environ)
        print(f"{args.study}: wrote {deck.relative_to(ROOT)}")
        print(f"{args.study}: running ngspice -b in {folder.relative_to(ROOT)}")
        figures = run_deck(deck)
    except StudyError as error:
        print(f"{args.study}: {error}", file=sys.stderr)
        return 1
    print(f"{args.study}: {len(figures)} figures, log in {folder.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
