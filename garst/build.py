"""Cell build"""

import argparse
import sys
from datetime import datetime
from pathlib import Path

import gdstk

from garst.netlist import SizingError, read_entries, subckt
from garst.netlist.decap import decap_size
from garst.netlist.networks import networks_text, read_stage
from garst.netlist.resistor import resistor_size
from garst.netlist.stage import stage_text
from garst.primitives.cascode import draw_switched_cascode
from garst.primitives.decap import draw_decap
from garst.primitives.fet import draw_fet
from garst.primitives.guard import draw_guarded_fet
from garst.primitives.iso import draw_iso
from garst.primitives.mirror import draw_bias_mirror
from garst.primitives.pair import draw_matched_pair
from garst.primitives.resistor import draw_resistor

# a fixed date in every GDS, so that the same sources give the same bytes
GDS_TIMESTAMP = datetime(2000, 1, 1)


def draw(entry, stage=None):
    """Draw the layout of one cell entry."""
    primitive, name = entry.get("primitive"), entry.get("name")
    if primitive == "fet":
        return draw_fet(name, entry["device"], float(entry["finger_width_um"]), entry["fingers"]).cell
    if primitive == "iso":
        return draw_iso(name, float(entry["finger_width_um"]), entry["fingers"]).cell
    if primitive == "guard":
        return draw_guarded_fet(name, entry["device"], float(entry["finger_width_um"]), entry["fingers"], entry["ring"]).cell
    if primitive == "pair":
        return draw_matched_pair(name, float(entry["finger_width_um"]), entry["fingers_per_device"]).cell
    if primitive == "bias_mirror":
        drawn = draw_bias_mirror(name, stage)
        return getattr(drawn, "cell", drawn)
    if primitive == "decap":
        drawn = draw_decap(*decap_size(entry, stage))
        return getattr(drawn, "cell", drawn)
    if primitive == "switched_cascode":
        drawn = draw_switched_cascode(name, entry["variant"], stage)
        return getattr(drawn, "cell", drawn)
    if primitive == "resistor":
        return draw_resistor(*resistor_size(entry)).cell
    raise SizingError(f"cell {name!r}: no layout generator for primitive {primitive!r}")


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
        stage = read_stage(args.stage)
        for entry in entries:
            text = subckt(entry, stage)
            cell = draw(entry, stage)
            library = gdstk.Library(unit=1e-6, precision=1e-9)
            library.add(cell)
            library.write_gds(out / "gds" / f"{entry['name']}.gds", timestamp=GDS_TIMESTAMP)
            (out / "cells" / f"{entry['name']}.spice").write_text(text)
            print(f"built {entry['name']}: {out / 'gds' / (entry['name'] + '.gds')}, {out / 'cells' / (entry['name'] + '.spice')}")

        # write the off-chip networks from the sizing table
        networks = out / "cells" / "pa_networks.spice"
        networks.write_text(networks_text(stage))
        print(f"built pa_networks: {networks}")

        # write the stage's schematic from the sizing table
        schematic = out / "cells" / "pa_stage.spice"
        schematic.write_text(stage_text(stage))
        print(f"built pa_stage schematic: {schematic}")
    except (SizingError, ValueError) as error:
        print(f"build failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
