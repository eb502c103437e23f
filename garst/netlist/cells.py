"""Cell schematics by primitive"""

from garst.netlist.cascode import cascode_subckt
from garst.netlist.decap import decap_size, decap_subckt
from garst.netlist.guard import guard_subckt
from garst.netlist.mirror import mirror_subckt
from garst.netlist.pair import pair_subckt
from garst.netlist.resistor import resistor_size, resistor_subckt
from garst.netlist.spice import HEADER, SizingError, entry_field, fet_subckt, iso_subckt


def _needs(stage, entry):
    if stage is None:
        raise SizingError(f"cell {entry.get('name')!r}: its sizes come from design/pa_stage.toml, which was not given")
    return stage


def _pair(entry, stage):
    label = f"cell {entry.get('name')}"
    return pair_subckt(entry_field(entry, "name", str, label), entry_field(entry, "finger_width_um", float, label),
                       entry_field(entry, "fingers_per_device", int, label))


def _mirror(entry, stage):
    return mirror_subckt(entry_field(entry, "name", str, "sizing entry"), _needs(stage, entry))


def _decap(entry, stage):
    return decap_subckt(*decap_size(entry, _needs(stage, entry)))


def _cascode(entry, stage):
    label = f"cell {entry.get('name')}"
    return cascode_subckt(entry_field(entry, "name", str, label), entry_field(entry, "variant", str, label),
                          _needs(stage, entry))


WRITERS = {
    "fet": lambda entry, stage: fet_subckt(entry),
    "iso": lambda entry, stage: iso_subckt(entry),
    "guard": lambda entry, stage: guard_subckt(entry),
    "pair": _pair,
    "bias_mirror": _mirror,
    "decap": _decap,
    "switched_cascode": _cascode,
    "resistor": lambda entry, stage: resistor_subckt(*resistor_size(entry)),
}


def subckt(entry, stage=None):
    """SPICE text of one cell entry, with its title and generator line."""
    if not isinstance(entry, dict):
        raise SizingError(f"sizing entry must be a table, got {entry!r}")
    primitive = entry.get("primitive")
    if primitive not in WRITERS:
        raise SizingError(f"cell {entry.get('name')!r}: unknown primitive {primitive!r}")
    try:
        body = WRITERS[primitive](entry, stage)
    except ValueError as error:
        if isinstance(error, SizingError):
            raise
        raise SizingError(f"cell {entry.get('name')!r}: {error}") from None
    return f"* {entry['name']} schematic\n{HEADER}\n\n{body}"
