"""First-pass sizing of the stage"""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from garst import tech
from garst.primitives.fet import draw_fet
from garst.sizing import classf, devices, package
from garst.sizing.kit import SizingError, pick_corners, read_corners, run_deck
from garst.sizing.network import (OUTPUT_GROUNDS, Element, Network, capacitor, design_input, design_output, input_network,
                                  output_network, pad_farad, supply_network)

FREQUENCY = 915e6
LOAD_OHM = 25.0
SOURCE_OHM = 50.0
VDDNOM = 3.3
STRESS_LIMIT = 3.63
TARGET_POUT_DBM = 22.0

# feasibility point of the plan, the one simulated reference
FEASIBILITY = {"width_um": 1500.0, "drain_ohm": 40.0, "vddh_v": 4.0, "pout_dbm": 19.05, "pae_pct": 32.9,
               "knee_v": 1.5, "m1_drain_peak_v": 3.142, "vddh_window_v": [3.71, 4.45]}

# drive and bias of M1
M1_BIAS = 1.1
GATE_SHUNT_OHM = 200.0

# gate resistance budget, as the gate's series resistance over its reactance at f0
GATE_LOSS_RATIO = 0.05
FINGER_STEP = 5.0

# tub drawn this far outside the transistor until the isolated p-well primitive reports its own
TUB_MARGIN = 1.5

# pads
PAD_SIDE = 80.0
PAD_COUNTS = {"out": 2, "vss": 4, "vddnom": 2}
MET1_AREA_AF_UM2, MET1_PERIMETER_AF_UM = 25.78, 40.57

# package and bond wires
# A wire's loop height is its mean height above the paddle, which is where its image is taken.
PACKAGE = {"kind": "QFN with an exposed paddle as the board's ground, VSS down-bonded to the paddle", "ground_plane": True,
           "die_side_um": 2500.0, "pad_pitch_um": 100.0, "pad_side_um": PAD_SIDE, "wire_diameter_um": 25.0,
           "down_bond": {"length_mm": 0.6, "loop_height_um": 200.0},
           "lead_wire": {"length_mm": 1.0, "loop_height_um": 250.0},
           "supply_edge": "south", "out_edge": "east", "rfin_edge": "west", "bias_edge": "north"}

# on-chip runs from each port to its pads
RUNS = {"VSS": {"length_um": 100.0, "width_um": 1000.0, "metal": "met4"},
        "VDDNOM": {"length_um": 100.0, "width_um": 400.0, "metal": "met4"},
        "OUT": {"length_um": 150.0, "width_um": 100.0, "metal": "met4"},
        "RFIN": {"length_um": 150.0, "width_um": 30.0, "metal": "met4"},
        "IBIAS": {"length_um": 300.0, "width_um": 5.0, "metal": "met4"},
        "BIAS_EN": {"length_um": 300.0, "width_um": 5.0, "metal": "met4"}}

# fixed off-chip parts
CHOKE_HENRY = 22e-9
TANK_HENRY = 2.2e-9
BLOCK_FARAD = 100e-12
DECOUPLING_FARAD = 100e-12

# bias mirror
MIRROR_FINGER = 5.0
MIRROR_FINGERS = 2
ENABLE_WIDTHS = {"switch": 10.0, "pulldown": 5.0, "inverter_n": 2.0, "inverter_p": 4.0}
BIAS_DECOUPLING_RATIO = 10.0

# on-chip decoupling of VDDNOM, with the pad resonance put between f0 and 2f0
VDDNOM_RESONANCE_RATIO = math.sqrt(2)
G2_SHARE = 2 / 3

# supply sequencing
# a soft start of 1 ms keeps the charging currents of the wells and tubs small enough that no junction
# reaches 0.4 V forward as the rails come up
RAMP_SECONDS = 1e-3
POWER_GOOD_FRACTION = {"vddnom": 0.9, "vddh": 0.8}
OFF_FRACTION = 0.1
REGULATOR_OHM = 0.1
# the sequencer's clock is the RF synthesiser's divided by 32, and its burst is two clocks
CLOCK_RF_CYCLES = 32
RF_BURST_CYCLES = 64
RF_RAMP_CYCLES = 48
# the bias wait is the sequencer counter's end count plus one; it must cover the rest of VDDh's ramp
# after its power-good at the highest corner, and twice the time that IBIAS takes to charge the
# input's DC block and the BIAS capacitor to the bias voltage
BIAS_WAIT_CLOCKS = 8192

# search grid of the first pass
WIDTHS = tuple(float(width) for width in range(1500, 4001, 250))
DRAIN_OHMS = (25.0, 28.0, 32.0, 36.0, 40.0)


def figures_at(limits, folder, corner_names=None, stream=None):
    from garst.sizing.stack import Progress

    corners = read_corners(limits)
    if corner_names:
        corners = pick_corners(corners, corner_names)
    gate_peak = M1_BIAS + gate_amplitude()
    progress = Progress(len(corners), stream=stream)
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(corner_run, corner, Path(folder) / corner["name"], gate_peak, progress) for corner in corners]
        return corners, {corner["name"]: run.result() for corner, run in zip(corners, runs)}


def corner_run(corner, folder, gate_peak, progress):
    """The device figures at one corner, with one whole progress line when they are in or have failed."""
    deck, names = devices.corner_deck(corner, gate_peak, VDDNOM)
    try:
        figures = run_deck(folder, deck, names)
    except SizingError as error:
        progress.count(f"device figures at {corner['name']} failed: {error}")
        raise
    progress.count(f"device figures at {corner['name']} in {folder}")
    return figures


def gate_amplitude():
    """Largest gate swing of M1 that keeps its gate to drain pair and its gate to source voltage in bounds."""
    by_drain = M1_BIAS - (FEASIBILITY["m1_drain_peak_v"] - STRESS_LIMIT)
    return round(min(VDDNOM - M1_BIAS, by_drain) - 0.1, 2)


def stack_curve(figures):
    return [(float(name.split("vout")[1].replace("p", ".")), value)
            for name, value in figures.items() if name.startswith("stack_ma_um_vout")]


def interpolate(figures, prefix, volts, points):
    """A figure between fixed sweep points, linear in voltage."""
    points = sorted(points)
    volts = min(max(volts, points[0]), points[-1])
    for low, high in zip(points, points[1:]):
        if low <= volts <= high:
            a, b = figures[f"{prefix}{devices.tag(low)}"], figures[f"{prefix}{devices.tag(high)}"]
            return a + (b - a) * (volts - low) / (high - low)
    return figures[f"{prefix}{devices.tag(points[0])}"]


def tub_farad(figures, kind, area, perimeter, reverse):
    area_af = interpolate(figures, f"{kind}_af_um2_rev", reverse, devices.TUB_REVERSE)
    perimeter_af = interpolate(figures, f"{kind}_af_um_rev", reverse, devices.TUB_REVERSE)
    return (area_af * area + perimeter_af * perimeter) * 1e-18


def finger_width(figures):
    """Longest finger on the 5 um step whose both-end gate resistance meets the loss budget at f0."""
    gate_ff_um = figures["n_cgs_ff_um_vgs3p3_vds1"] + figures["n_cgd_ff_um_vgs3p3_vds1"]
    per_um2 = tech.POLY_SHEET_OHM / (12 * tech.FET_GATE_LENGTH) * 2 * math.pi * FREQUENCY * gate_ff_um * 1e-15
    longest = math.sqrt(GATE_LOSS_RATIO / per_um2)
    chosen = math.floor(longest / FINGER_STEP) * FINGER_STEP
    if chosen < FINGER_STEP:
        raise SizingError(f"the gate resistance budget allows only {longest:.2f} um fingers")
    return chosen, longest, longest / 2


def tub_geometry(width_um, finger_um):
    fingers = max(1, round(width_um / finger_um))
    x0, y0, x1, y1 = draw_fet("tub", devices.NFET, finger_um, fingers).bbox
    sides = (x1 - x0 + 2 * TUB_MARGIN, y1 - y0 + 2 * TUB_MARGIN)
    return fingers, sides[0] * sides[1], 2 * (sides[0] + sides[1])


def drain_farad(figures, width_um, switch_um, tub, vddh):
    """Capacitance at OUT, with every part counted as if its far node were AC ground."""
    _, area, perimeter = tub
    vds = vddh / 4
    device = width_um * (interpolate(figures, "n_cdj_ff_um_vgs3p3_vds", vds, devices.CAP_VDS)
                         + interpolate(figures, "n_cgd_ff_um_vgs3p3_vds", vds, devices.CAP_VDS)) * 1e-15
    switch = switch_um * (interpolate(figures, "p_cdj_ff_um_vgs3p3_vds", vds, devices.CAP_VDS)
                          + interpolate(figures, "p_cgd_ff_um_vgs3p3_vds", vds, devices.CAP_VDS)) * 1e-15
    junctions = tub_farad(figures, "ps2dn", area, perimeter, vddh) + tub_farad(figures, "pw2dn", area, perimeter, vds)
    return {"device": device, "switch": switch, "tub": junctions, "total": device + switch + junctions}


def gate_farad(figures, width_um):
    """Gate capacitance of M1 at its bias, with the gate to drain part doubled for the cascode's gain of one."""
    return width_um * (figures["n_cgs_ff_um_vgs1p1_vds1"] + 2 * figures["n_cgd_ff_um_vgs1p1_vds1"]) * 1e-15


def package_plan(counts, order=None, runs=None):
    """The package section for pad counts, with the supply pads in the given order or the default one."""
    order = package.default_order(counts["vss"], counts["vddnom"]) if order is None else order
    section = package.plan(PACKAGE, counts, order, runs or RUNS, pad_farad(PAD_SIDE, MET1_AREA_AF_UM2, MET1_PERIMETER_AF_UM))
    return dict(section, **package.summary(section, FREQUENCY))


def out_path(section):
    return package.path_elements(section, "OUT", "out", "board", "vss", FREQUENCY)


def rfin_path(section):
    return package.path_elements(section, "RFIN", "gate", "lead", "vss", FREQUENCY)


def fixed_output(section):
    tank_farad = 1 / ((2 * math.pi * 3 * FREQUENCY) ** 2 * TANK_HENRY)
    return {"package": out_path(section), "choke_henry": CHOKE_HENRY, "tank_henry": TANK_HENRY, "tank_farad": tank_farad,
            "block_farad": BLOCK_FARAD, "load_ohm": LOAD_OHM}


def drive(figures, width_um, swing, section):
    """Input network, its values, the gate capacitance and the available power that gives M1 its swing."""
    gate_farads = gate_farad(figures, width_um)
    values = design_input(BLOCK_FARAD, gate_farads, GATE_SHUNT_OHM, SOURCE_OHM, FREQUENCY, rfin_path(section))
    entry = input_network(values, FREQUENCY, gate_farads, GATE_SHUNT_OHM)
    watts = swing ** 2 / (2 * GATE_SHUNT_OHM) / entry.efficiency(FREQUENCY, "src", "gateshunt")
    return entry, values, gate_farads, watts


def check_width(width_um):
    if isinstance(width_um, bool) or not isinstance(width_um, (int, float)) or not math.isfinite(width_um) or width_um <= 0:
        raise SizingError(f"stack width must be a positive number of um, got {width_um!r}")
    return float(width_um)


def evaluate(figures, width_um, drain_ohm, vddh, finger_um, section):
    """Power, efficiency and network of one stack width and drain load at one corner's figures and package."""
    width_um = check_width(width_um)
    knee = classf.knee(vddh, drain_ohm, width_um, stack_curve(figures))
    if knee is None:
        return None
    tub = tub_geometry(width_um, finger_um)
    drain = drain_farad(figures, width_um, width_um / 2, tub, vddh)
    values = design_output(fixed_output(section), drain["total"], drain_ohm, FREQUENCY)
    network = output_network(values, FREQUENCY, drain["total"])
    efficiency = network.efficiency(FREQUENCY, "out", "load")
    drain_watts = classf.drain_power(vddh, knee, drain_ohm)
    return {"width_um": width_um, "drain_ohm": drain_ohm, "knee_v": knee, "drain_watts": drain_watts,
            "supply_watts": classf.supply_power(vddh, knee, drain_ohm), "network_efficiency": efficiency,
            "pout_dbm": classf.dbm(drain_watts * efficiency), "drain": drain, "tub": tub, "output": values}


def choose(figures, vddh, finger_um, gap_db, section):
    """Narrowest stack, with its best drain load, whose model power less the gap reaches the target."""
    for width in WIDTHS:
        options = [result for result in (evaluate(figures, width, ohm, vddh, finger_um, section) for ohm in DRAIN_OHMS)
                   if result]
        if not options:
            continue
        best = max(options, key=lambda result: result["pout_dbm"])
        if best["pout_dbm"] - gap_db >= TARGET_POUT_DBM:
            return best
    raise SizingError(f"no stack up to {WIDTHS[-1]:g} um reaches {TARGET_POUT_DBM} dBm after the model gap of {gap_db:.2f} dB")


TERMINALS = {
    "M1": ("D1", "G1", "VSS", "VSS"), "M2": ("D2", "VDDNOM", "D1", "D1"), "M3": ("D3", "G3", "D2", "D2"),
    "M4": ("OUT", "G4", "D3", "D3"), "SA3": ("VDDNOM", "D3", "G3", "G3"), "SB3": ("D3", "VDDNOM", "G3", "G3"),
    "SA4": ("G3", "OUT", "G4", "G4"), "SB4": ("OUT", "G3", "G4", "G4"),
}


def expected_peaks(vddh, knee, gate_swing):
    """Largest voltage on each terminal pair, from the trough and the peak of an evenly shared swing."""
    peak_out = 2 * vddh - knee
    d1_peak = FEASIBILITY["m1_drain_peak_v"]
    share = (peak_out - d1_peak) / 3
    states = [
        {"VSS": 0, "G1": M1_BIAS + gate_swing, "D1": knee / 4, "D2": knee / 2, "D3": 3 * knee / 4,
         "OUT": knee, "VDDNOM": VDDNOM, "G3": VDDNOM, "G4": VDDNOM},
        {"VSS": 0, "G1": M1_BIAS - gate_swing, "D1": d1_peak, "D2": d1_peak + share, "D3": d1_peak + 2 * share,
         "OUT": peak_out, "VDDNOM": VDDNOM, "G3": d1_peak + 2 * share, "G4": peak_out},
    ]
    return peak_out, pair_peaks(states, TERMINALS), states


def pair_peaks(states, terminals):
    """Largest |V| over the states for every pair of a device's d, g, s and b that are not one node."""
    peaks = {}
    for device, nodes in terminals.items():
        named = list(zip("dgsb", nodes))
        for first in range(len(named)):
            for second in range(first + 1, len(named)):
                (one, a), (other, b) = named[first], named[second]
                if a == b:
                    continue
                missing = [node for node in (a, b) for state in states if node not in state]
                if missing:
                    raise SizingError(f"{device}: node {missing[0]} has no voltage")
                peaks[f"{device}_{one}{other}"] = max(abs(state[a] - state[b]) for state in states)
    return peaks


def mirror_plan(figures, m1_width):
    """Reference current, bias voltage and enable devices of the mirror that sets M1's gate."""
    width = MIRROR_FINGER * MIRROR_FINGERS
    ibias = round(interpolate(figures, "n_diode_ua_um_vgs", M1_BIAS, devices.DIODE_VGS) * width) * 1e-6
    points = [(volts, figures[f"n_diode_ua_um_vgs{devices.tag(volts)}"]) for volts in devices.DIODE_VGS]
    wanted = ibias * 1e6 / width
    bias = None
    for (low_v, low_i), (high_v, high_i) in zip(points, points[1:]):
        if low_i <= wanted <= high_i:
            bias = low_v + (wanted - low_i) * (high_v - low_v) / (high_i - low_i)
    if bias is None:
        raise SizingError(f"the mirror's current density {wanted:.3g} uA/um lies outside the swept diode curve")
    switch_ohm = figures["n_ron_ohm_um_vgs3p3"] / ENABLE_WIDTHS["switch"]
    return {"ibias_a": ibias, "reference_width_um": width, "reference_fingers": MIRROR_FINGERS,
            "finger_width_um": MIRROR_FINGER, "bias_v": bias, "ratio": m1_width / width,
            "m1_quiescent_a": ibias * m1_width / width, "switch_drop_v": ibias * switch_ohm,
            "enable_widths_um": dict(ENABLE_WIDTHS),
            "bias_decoupling_farad": BIAS_DECOUPLING_RATIO / (2 * math.pi * FREQUENCY * GATE_SHUNT_OHM)}


def supply_loop(section):
    """The loop out on the VDDNOM wires and back on the VSS wires, runs included, as one lossy inductor."""
    groups = section["group"]
    loss = sum(groups[net]["ohm"] + groups[net]["run_ohm"] for net in ("VDDNOM", "VSS"))
    return Element("supplyloop", "L", "vddnom", "vddnom_board", section["coupling"]["supply_loop_henry"], loss)


def decoupling_plan(figures, width_um, states, section):
    """On-chip VDDNOM and G2 capacitance, and the ripple that M2's coupling leaves on G2."""
    wire_count = section["group"]["VDDNOM"]["wires"]
    loop = supply_loop(section)
    total = 1 / ((2 * math.pi * VDDNOM_RESONANCE_RATIO * FREQUENCY) ** 2 * loop.value)
    trough, peak = states
    swing_d2 = (peak["D2"] - trough["D2"]) / 2
    swing_s2 = (peak["D1"] - trough["D1"]) / 2
    coupling_farad = width_um * 1e-15 * (figures["n_cgd_ff_um_vgs3p3_vds1"] * swing_d2 + figures["n_cgs_ff_um_vgs3p3_vds1"] * swing_s2)
    # hold the board side at AC ground, as the benches' ideal VDDNOM source does
    rail = Network([loop, capacitor("ondie", "vddnom", "0", total, FREQUENCY)], ("0", "vddnom_board"))
    ripple = {f"f{harmonic}_v": abs(rail.impedance(harmonic * FREQUENCY, "vddnom")) * 2 * math.pi * harmonic * FREQUENCY * coupling_farad
              for harmonic in (1,)}
    return {"total_farad": total, "g2_farad": total * G2_SHARE, "vddnom_farad": total * (1 - G2_SHARE), "vddnom_wires": wire_count,
            "m2_width_um": width_um, "supply_loop_henry": loop.value,
            "pad_resonance_hz": VDDNOM_RESONANCE_RATIO * FREQUENCY, "m2_swing_v": swing_d2, "m2_source_swing_v": swing_s2,
            "g2_ripple_f0_v": ripple["f1_v"]}


def supply_plan(corners, vddh, out_farad, mirror=None):
    resonance = 1 / (2 * math.pi * math.sqrt(CHOKE_HENRY * out_farad))
    lowest_scale = min(corner["vddh_scale"] for corner in corners)
    good = {"vddnom": POWER_GOOD_FRACTION["vddnom"] * VDDNOM, "vddh": POWER_GOOD_FRACTION["vddh"] * vddh}
    lowest = {"vddnom": VDDNOM, "vddh": lowest_scale * vddh}
    return {"ramp_s": RAMP_SECONDS, "choke_resonance_hz": resonance, "ramp_over_resonance_period": RAMP_SECONDS * resonance,
            "regulator_ohm": REGULATOR_OHM, "clock_rf_cycles": CLOCK_RF_CYCLES, "rf_ramp_cycles": RF_RAMP_CYCLES,
            "rf_burst_cycles": RF_BURST_CYCLES, "bias_wait_clocks": BIAS_WAIT_CLOCKS,
            "bias_wait_s": BIAS_WAIT_CLOCKS * CLOCK_RF_CYCLES / FREQUENCY, **bias_charge(mirror, corners, vddh, good["vddh"]),
            "power_good_v": good,
            "off_v": {"vddnom": OFF_FRACTION * VDDNOM, "vddh": OFF_FRACTION * vddh},
            "lowest_rail_v": lowest, "margin_v": {rail: lowest[rail] - good[rail] for rail in good}}


def bias_charge(mirror, corners, vddh, vddh_good):
    """The time that the bias wait must cover, by hand, and the parts of it."""
    if mirror is None:
        return {}
    farad = BLOCK_FARAD + mirror["bias_decoupling_farad"]
    charge = farad * mirror["bias_v"] / mirror["ibias_a"]
    highest = max(corner["vddh_scale"] for corner in corners) * vddh
    settle = (1 - vddh_good / highest) * RAMP_SECONDS
    return {"bias_charge_s": charge, "vddh_settle_s": settle, "bias_wait_needed_s": settle + 2 * charge}


BENCH_SIDE = ("load", "gate", "gateshunt", "drain")


def elements_table(network):
    """The elements that the board's network subcircuit holds, without the package, the load, the gate or the drain."""
    return [{"name": element.name, "kind": element.kind, "node_a": element.node_a, "node_b": element.node_b,
             "value": element.value, "series_ohm": element.series_ohm}
            for element in network.elements if element.name not in BENCH_SIDE and not element.name.startswith(package.ELEMENT_PREFIX)]


def sized(limits, folder):
    """Every figure, width and network value of the first pass, as nested dicts."""
    corners, figures = figures_at(limits, folder)
    if "tt" not in figures:
        raise SizingError("the limits file has no tt corner, which the first pass is aimed at")
    typical = figures["tt"]
    vddh = FEASIBILITY["vddh_v"]
    finger, longest, longest_one_end = finger_width(typical)
    section = package_plan(PAD_COUNTS)

    # compare the model with the feasibility run, then size for the target less that gap
    reference = evaluate(typical, FEASIBILITY["width_um"], FEASIBILITY["drain_ohm"], vddh, finger, section)
    if reference is None:
        raise SizingError("the stack model has no knee at the feasibility point")
    gap = reference["pout_dbm"] - FEASIBILITY["pout_dbm"]
    chosen = choose(typical, vddh, finger, gap, section)
    same_load = evaluate(typical, chosen["width_um"], FEASIBILITY["drain_ohm"], vddh, finger, section)

    # match the source to the gate of M1 and find the drive it needs
    swing = gate_amplitude()
    entry, _, gate_farads, input_watts = drive(typical, chosen["width_um"], swing, section)
    entry_efficiency = entry.efficiency(FREQUENCY, "src", "gateshunt")
    reference_input = drive(typical, FEASIBILITY["width_um"], swing, section)[3]
    reference_pae = 100 * (reference["drain_watts"] * reference["network_efficiency"] - reference_input) / reference["supply_watts"]

    pout_watts = chosen["drain_watts"] * chosen["network_efficiency"]
    peak_out, peaks, states = expected_peaks(vddh, chosen["knee_v"], swing)
    supply = supply_network({"decoupling_farad": DECOUPLING_FARAD}, FREQUENCY)
    out_net = output_network(chosen["output"], FREQUENCY)
    board_out = chosen["drain"]["total"] + section["pad_farad"] * PAD_COUNTS["out"]
    fingers, tub_area, tub_perimeter = chosen["tub"]

    table = {
        "stage": {"frequency_hz": FREQUENCY, "load_ohm": LOAD_OHM, "source_ohm": SOURCE_OHM, "vddnom_v": VDDNOM,
                  "target_pout_dbm": TARGET_POUT_DBM, "stress_limit_v": STRESS_LIMIT},
        "vddh": {"nominal_v": vddh, "provisional": True, "feasibility_window_v": FEASIBILITY["vddh_window_v"]},
        "finger": {"width_um": finger, "longest_both_ends_um": longest, "longest_one_end_um": longest_one_end,
                   "gate_loss_ratio": GATE_LOSS_RATIO, "poly_sheet_ohm": tech.POLY_SHEET_OHM},
        "widths_um": {"M1": chosen["width_um"], "M2": chosen["width_um"], "M3": chosen["width_um"],
                      "M4": chosen["width_um"], "SA3": chosen["width_um"], "SB3": chosen["width_um"] / 2,
                      "SA4": chosen["width_um"] / 2, "SB4": chosen["width_um"] / 2},
        "fingers": {"per_stack_device": fingers, "stack_total": 4 * fingers},
        "tub": {"area_um2": tub_area, "perimeter_um": tub_perimeter, "margin_um": TUB_MARGIN},
        "bias": {"m1_gate_v": M1_BIAS, "m1_gate_swing_v": swing, "gate_shunt_ohm": GATE_SHUNT_OHM},
        "first_pass": {
            "drain_ohm": chosen["drain_ohm"], "width_um": chosen["width_um"], "vddh_v": vddh, "knee_v": chosen["knee_v"],
            "fundamental_v": classf.fundamental(vddh, chosen["knee_v"]),
            "peak_current_a": classf.peak_current(vddh, chosen["knee_v"], chosen["drain_ohm"]),
            "out_peak_v": peak_out, "drain_dbm": classf.dbm(chosen["drain_watts"]),
            "network_efficiency": chosen["network_efficiency"], "pout_model_dbm": classf.dbm(pout_watts),
            "model_gap_db": gap, "pout_expected_dbm": classf.dbm(pout_watts) - gap,
            "input_dbm": classf.dbm(input_watts), "supply_w": chosen["supply_watts"],
            "drain_efficiency_pct": 100 * pout_watts / chosen["supply_watts"],
            "pae_model_pct": 100 * (pout_watts - input_watts) / chosen["supply_watts"],
            "pae_expected_pct": 100 * (pout_watts - input_watts) / chosen["supply_watts"] * FEASIBILITY["pae_pct"] / reference_pae,
        },
        "feasibility": {"model_pout_dbm": reference["pout_dbm"], "run_pout_dbm": FEASIBILITY["pout_dbm"],
                        "model_knee_v": reference["knee_v"], "run_knee_v": FEASIBILITY["knee_v"],
                        "model_pae_pct": reference_pae, "run_pae_pct": FEASIBILITY["pae_pct"],
                        "model_network_efficiency": reference["network_efficiency"]},
        "power_budget_db": {
            "knee": 10 * math.log10(same_load["drain_watts"] / reference["drain_watts"]),
            "load": 10 * math.log10(chosen["drain_watts"] / same_load["drain_watts"]),
            "network": 10 * math.log10(chosen["network_efficiency"] / reference["network_efficiency"]),
        },
        "drain_farad": chosen["drain"],
        "expected_peak_v": peaks,
        "pads": {"side_um": PAD_SIDE, "farad": section["pad_farad"], "count": dict(PAD_COUNTS)},
        "package": section,
        "supply": supply_plan(corners, vddh, board_out),
        "output_network": {"drain_farad": chosen["drain"]["total"], "load_ohm": LOAD_OHM,
                           "match_order": chosen["output"]["match_order"], "element": elements_table(out_net)},
        "input_network": {"gate_farad": gate_farads, "gate_ohm": GATE_SHUNT_OHM, "efficiency": entry_efficiency,
                          "element": elements_table(entry)},
        "supply_network": {"element": elements_table(supply)},
        "mirror": mirror_plan(typical, chosen["width_um"]),
        "decoupling": decoupling_plan(typical, chosen["width_um"], states, section),
        "corner": {corner["name"]: {"process": corner["process"], "temp_c": corner["temp"],
                                    "vddh_scale": corner["vddh_scale"], **figures[corner["name"]]} for corner in corners},
    }
    return table


def network_from(entries, extra=(), grounds=("0",)):
    return Network([Element(entry["name"], entry["kind"], entry["node_a"], entry["node_b"], entry["value"],
                            entry["series_ohm"]) for entry in entries] + list(extra), grounds)


def output_from(table, drain=False):
    """The output network of the table behind the package's OUT path, loaded, and with the drain capacitance when asked."""
    section = table["output_network"]
    extra = out_path(table["package"]) + [Element("load", "R", "load", "0", section["load_ohm"])]
    if drain:
        extra.append(Element("drain", "C", "out", "vss", section["drain_farad"]))
    return network_from(section["element"], extra, OUTPUT_GROUNDS)


def input_from(table):
    """The input network of the table with the package's RFIN path and the gate model."""
    section = table["input_network"]
    extra = rfin_path(table["package"]) + [Element("gate", "C", "gate", "0", section["gate_farad"]),
                                           Element("gateshunt", "R", "gate", "0", section["gate_ohm"])]
    return network_from(section["element"], extra, ("0", "vss"))


def network_report(table):
    """Impedance at f0, 2f0 and 3f0 and efficiency at f0, from the table's own rounded values."""
    out, with_drain = output_from(table), output_from(table, drain=True)
    report = {"output_efficiency": out.efficiency(FREQUENCY, "out", "load")}
    for harmonic in (1, 2, 3):
        network_z = out.impedance(harmonic * FREQUENCY, "out")
        drain_z = with_drain.impedance(harmonic * FREQUENCY, "out")
        report[f"f{harmonic}_network_ohm"] = [network_z.real, network_z.imag]
        report[f"f{harmonic}_drain_ohm"] = [drain_z.real, drain_z.imag]
    entry = input_from(table)
    source_z = entry.impedance(FREQUENCY, "src")
    report["input_ohm"] = [source_z.real, source_z.imag]
    report["input_efficiency"] = entry.efficiency(FREQUENCY, "src", "gateshunt")
    return report
