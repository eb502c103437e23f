"""Cell build"""

import argparse
import sys
from pathlib import Path

import gdstk

from garst.netlist import SizingError, read_entries, subckt
from garst.netlist.networks import networks_text, read_stage
from garst.primitives.fet import draw_fet
from garst.primitives.iso import draw_iso


def draw(entry):
    """Draw the layout of one cell entry."""
    if entry.get("primitive") == "fet":
        return draw_fet(entry["name"], entry["device"], float(entry["finger_width_um"]), entry["fingers"]).cell
    if entry.get("primitive") == "iso":
        return draw_iso(entry["name"], float(entry["finger_width_um"]), entry["fingers"]).cell
    raise SizingError(f"cell {entry.get('name')!r}: no layout generator for primitive {entry.get('primitive')!r}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw every cell and write its schematic.")
    parser.add_argument("--sizing", default="design/cells.toml")
    parser.add_argument("--stage", default="design/pa_stage.toml")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    out = Path(args.out)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "cells").mkdir(parents=True, exist_ok=True)
    try:
        entries = read_entries(args.sizing)
        for entry in entries:
            text = subckt(entry)
            cell = draw(entry)
            library = gdstk.Library(unit=1e-6, precision=1e-9)
            library.add(cell)
            library.write_gds(out / "gds" / f"{entry['name']}.gds")
            (out / "cells" / f"{entry['name']}.spice").write_text(text)
            print(f"built {entry['name']}: {out / 'gds' / (entry['name'] + '.gds')}, {out / 'cells' / (entry['name'] + '.spice')}")

        # write the off-chip networks from the sizing table
        networks = out / "cells" / "pa_networks.spice"
        networks.write_text(networks_text(read_stage(args.stage)))
        print(f"built pa_networks: {networks}")
    except (SizingError, ValueError) as error:
        print(f"build failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
