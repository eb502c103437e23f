"""SKY130 layers and rule values"""

# GDS layer and datatype pairs
LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_res": (66, 13),       # poly.res of the kit's KLayout layers, POLYRES of its Magic tech
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvi": (75, 20),
    "li": (67, 20),
    "li_label": (67, 5),
    "li_pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "capm": (89, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "prbndry": (235, 4),
}

# manufacturing grid in um
GRID = 0.005

# rule values in um, keyed by the kit's rule name
RULES = {
    # thick-oxide diffusion, taps and wells
    "diff/tap.14": 0.29,        # diffusion width inside HVI
    "diff/tap.1": 0.15,         # tap width
    "diff/tap.15a": 0.30,       # HV diffusion spacing
    "diff/tap.3": 0.27,         # HV diffusion to HV tap spacing
    "diff/tap.15b": 0.37,       # HV n+ diffusion to HV p+ tap spacing
    "diff/tap.9": 0.34,         # n+ diffusion to n-well spacing
    "diff/tap.11": 0.13,        # p+ tap to n-well spacing
    "diff/tap.17": 0.33,        # n-well enclosure of HV p+ diffusion
    "diff/tap.18": 0.43,        # HV n+ diffusion to n-well spacing
    "diff/tap.19": 0.33,        # n-well enclosure of HV n+ tap
    "diff/tap.20": 0.43,        # HV p+ tap to n-well spacing
    "nwell.1": 0.84,
    "nwell.8": 2.0,             # HV n-well to n-well spacing
    "hvi.1": 0.60,
    "nsd.5a": 0.125,            # implant enclosure of diffusion
    "nsd.1": 0.38,              # implant width
    "nsd.2": 0.38,              # n+ implant spacing
    "psd.2": 0.38,              # p+ implant spacing
    # poly
    "poly.1a": 0.15,
    "poly.2": 0.21,
    "poly.4": 0.075,            # poly to diffusion spacing
    "poly.7": 0.25,             # diffusion extension beyond gate
    "poly.8": 0.13,             # poly end cap beyond diffusion
    "poly.3": 0.33,             # poly resistor width
    "poly.9": 0.48,             # poly resistor to other poly or diffusion
    # contacts
    "licon.1": 0.17,
    "licon.2": 0.17,
    "licon.5a": 0.04,           # diffusion enclosure of contact
    "licon.5c": 0.06,           # diffusion enclosure of contact, one direction
    "licon.7": 0.12,            # tap enclosure of contact, one direction
    "licon.8": 0.05,            # poly enclosure of contact
    "licon.8a": 0.08,           # poly enclosure of contact, one direction
    "licon.9": 0.11,            # poly contact to p+ implant spacing
    "licon.11": 0.055,          # diffusion contact to thick-oxide gate
    "licon.14": 0.19,           # poly contact to diffusion
    "licon.15": 0.10,           # npc enclosure of poly contact
    "npc.1": 0.27,
    # local interconnect
    "li.1": 0.17,
    "li.3": 0.17,
    "li.5": 0.08,               # li enclosure of contact on two adjacent edges
    "li.6": 0.0561,             # li area, um2
    "ct.1": 0.17,
    "ct.2": 0.19,
    # metal 1, via and metal 2
    "m1.1": 0.14,
    "m1.2": 0.14,
    "m1.4": 0.03,
    "m1.5": 0.06,
    "m1.6": 0.083,              # met1 area, um2
    "via.1a": 0.15,
    "via.2": 0.17,
    "via.4a": 0.055,
    "via.5a": 0.085,
    "m2.1": 0.14,
    "m2.2": 0.14,
    "m2.4": 0.055,
    "m2.5": 0.085,
}

# poly sheet resistance in ohm per square, from the kit's extraction deck
POLY_SHEET_OHM = 48.2

# devices that the transistor primitive draws, and their polarity
# kit devices of the stage
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"

DEVICES = {
    "sky130_fd_pr__nfet_g5v0d10v5": "n",
    "sky130_fd_pr__pfet_g5v0d10v5": "p",
}

# smallest finger width that the thick-oxide models bin
FINGER_WIDTH_MIN = 0.42


def snap(value):
    """Round a length in um to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 6)


def device_polarity(device):
    """Return 'n' or 'p' for a kit device name, refusing any other name."""
    try:
        return DEVICES[device]
    except KeyError:
        known = ", ".join(sorted(DEVICES))
        raise ValueError(f"unknown device {device!r}; the transistor primitive draws {known}") from None

# length of every source and drain column of the transistor primitive, shared
# by the layout and the netlist writer so that junction areas agree
FET_SD_LENGTH = 0.34

# gate length of the thick-oxide devices used by the stage
FET_GATE_LENGTH = 0.5
