"""Drawn cell areas against the README"""

import re
from pathlib import Path

import gdstk
import pytest

from garst.build import draw
from garst.netlist import read_entries
from garst.netlist.networks import read_stage

ROOT = Path(__file__).resolve().parents[1]
TABLE_HEADER = re.compile(r"^\|\s*cell\s*\|\s*area \(um2\)\s*\|")
TABLE_RULE = re.compile(r"^\|(\s*:?-+:?\s*\|)+\s*$")

# The README gives cells under 1000 um2 to a tenth of a um2 and bigger ones to a whole um2.
BIG_CELL_UM2 = 1000.0
ABSOLUTE_UM2 = 0.1
RELATIVE = 1e-3


def readme_areas(text):
    """Area of every cell in the README's '| cell | area (um2) |' tables."""
    areas = {}
    tables = 0
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        if not TABLE_HEADER.match(lines[index]):
            index += 1
            continue
        tables += 1
        if index + 1 >= len(lines) or not TABLE_RULE.match(lines[index + 1]):
            raise ValueError(f"README table at line {index + 1} has no |---| line under its header")
        index += 2
        while index < len(lines) and lines[index].startswith("|"):
            cells = [cell.strip() for cell in lines[index].strip().strip("|").split("|")]
            name = cells[0]
            try:
                area = float(cells[1])
            except (IndexError, ValueError):
                raise ValueError(f"README row {lines[index]!r} gives no area for {name!r}") from None
            if not area > 0 or area == float("inf"):
                raise ValueError(f"README gives cell {name} an area of {cells[1]} um2")
            if name in areas:
                raise ValueError(f"README gives the area of {name} twice")
            areas[name] = area
            index += 1
    if not tables:
        raise ValueError("README has no '| cell | area (um2) |' table")
    if not areas:
        raise ValueError("README's '| cell | area (um2) |' tables hold no rows")
    return areas


def tolerance(area):
    """Allowed difference in um2: 0.1 um2 for a small cell, 0.1 % for a big one."""
    return RELATIVE * area if area >= BIG_CELL_UM2 else ABSOLUTE_UM2


def area_mismatch(name, drawn, stated):
    """A message when the drawn area is off the README's by more than the tolerance, else None."""
    if abs(drawn - stated) > tolerance(stated):
        return f"{name}: drawn {drawn:.4f} um2, README {stated:g} um2, off by more than {tolerance(stated):.3g} um2"
    return None


def drawn_area(cell):
    """Area of the bounding box of every shape of a cell, in um2."""
    box = cell.bounding_box()
    if box is None:
        raise ValueError(f"cell {cell.name} has no shapes")
    (x0, y0), (x1, y1) = box
    return (x1 - x0) * (y1 - y0)


@pytest.fixture(scope="module")
def stated():
    return readme_areas((ROOT / "README.md").read_text())


@pytest.fixture(scope="module")
def entries():
    return {entry["name"]: entry for entry in read_entries(ROOT / "design" / "cells.toml")}


def test_every_readme_cell_is_in_the_sizing_file(stated, entries):
    unknown = sorted(set(stated) - set(entries))
    print(f"README gives {len(stated)} cell areas: {', '.join(sorted(stated))}")
    assert not unknown, f"README gives areas of cells that design/cells.toml does not hold: {', '.join(unknown)}"


def test_drawn_areas_match_readme(stated, entries):
    stage = read_stage(ROOT / "design" / "pa_stage.toml")
    failures = []
    for name in sorted(set(stated) & set(entries)):
        drawn = drawn_area(draw(entries[name], stage))
        print(f"{name}: drawn {drawn:.4f} um2, README {stated[name]:g} um2")
        failures.append(area_mismatch(name, drawn, stated[name]))
    failures = [failure for failure in failures if failure]
    assert not failures, "\n".join(failures)


# the comparison on its own cases

README = """\
Some text.

| cell | area (um2) | p-well to deep n-well |
|---|---|---|
| iso_small | 151.9 | 49.91 um2, 28.82 um |

| cell | area (um2) |
|---|---|
| decap_big | 10979 |
"""


def test_both_table_forms_read():
    assert readme_areas(README) == {"iso_small": 151.9, "decap_big": 10979.0}


@pytest.mark.parametrize("drawn, stated, passes", [
    (151.99, 151.9, True),
    (151.81, 151.9, True),
    (152.01, 151.9, False),
    (151.79, 151.9, False),
    (183.1, 151.9, False),
    (1000.01, 999.9, False),
    (1000.99, 1000.0, True),
    (1001.01, 1000.0, False),
    (10989.9, 10979, True),
    (10968.1, 10979, True),
    (10990.1, 10979, False),
    (10967.9, 10979, False),
])
def test_tolerance_limits(drawn, stated, passes):
    message = area_mismatch("dut", drawn, stated)
    print(f"drawn {drawn} against {stated}: {message or 'within tolerance'}")
    assert (message is None) == passes


@pytest.mark.parametrize("text, message", [
    ("No tables here.\n", "has no '| cell | area"),
    ("| cell | area (um2) |\n|---|---|\n", "hold no rows"),
    ("| cell | area (um2) |\n| dut | 1.0 |\n", "line 1 has no |---| line"),
    ("| cell | area (um2) |\n", "line 1 has no |---| line"),
    ("| cell | area (um2) |\n|---|---|\n| dut | big |\n", "gives no area for 'dut'"),
    ("| cell | area (um2) |\n|---|---|\n| dut |\n", "gives no area for 'dut'"),
    ("| cell | area (um2) |\n|---|---|\n| dut | -5 |\n", "an area of -5 um2"),
    ("| cell | area (um2) |\n|---|---|\n| dut | nan |\n", "an area of nan um2"),
    ("| cell | area (um2) |\n|---|---|\n| dut | 1.0 |\n| dut | 2.0 |\n", "area of dut twice"),
])
def test_garbled_readme_refused(text, message):
    with pytest.raises(ValueError, match=re.escape(message)) as error:
        readme_areas(text)
    print(f"refused: {error.value}")


def test_empty_cell_refused():
    with pytest.raises(ValueError, match="cell empty has no shapes"):
        drawn_area(gdstk.Cell("empty"))
