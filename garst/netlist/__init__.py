"""SPICE schematics of the cells"""

from garst.netlist.spice import SizingError, fet_subckt, junctions, read_entries, subckt

__all__ = ["SizingError", "fet_subckt", "junctions", "read_entries", "subckt"]
