"""SPICE schematics of the cells"""

from garst.netlist.cells import subckt
from garst.netlist.spice import SizingError, fet_subckt, junctions, read_entries

__all__ = ["SizingError", "fet_subckt", "junctions", "read_entries", "subckt"]
