"""Deck of the pa and pdown benches"""

import math

FREQUENCY = 915e6
CYCLES = 45
MEASURED = 8
LONG_CYCLES = 150
LONG_MEASURED = 20
EARLIER = 16
POINTS_PER_CYCLE = 200
R_LOAD = 25.0
R_SOURCE = 50.0
PORTS = ("rfin", "out", "vddnom", "bias_en", "ibias", "vss")
# board side of the package in the order of pa_package's ports, the VSS wires landing on the paddle at node 0
LEADS = tuple("vddnom_board" if port == "vddnom" else f"{port}_lead" for port in PORTS if port != "vss")
SUPPLIES = ("vvddh", "vvddnom", "vibias")


def source_amplitude(available_dbm):
    """Open-circuit amplitude of a 50 ohm source whose available power is given."""
    return math.sqrt(8 * R_SOURCE * 10 ** (available_dbm / 10) * 1e-3)


def circuit_lines(header, netlist, networks, models, vddh, vdd, ibias, amplitude, enable):
    """The stage in its package, between the board's networks, supplies and sources."""
    return [
        *stage_lines(header, netlist, networks, models),
        f"vvddh vddh 0 {vddh:.6g}",
        f"vvddnom vddnom_board 0 {vdd:.6g}",
        f"vibias ibias_supply 0 {vdd:.6g}",
        f"vsrc source_open 0 dc 0 sin(0 {amplitude:.6g} {FREQUENCY:g})",
        reference_line("ibias_supply", ibias),
        f"ven bias_en_lead 0 {vdd if enable else 0:.6g}",
    ]


def stage_lines(header, netlist, networks, models):
    """The stage in its package between the board's networks, the load and the source resistance.

    The supplies go on nodes vddh and vddnom_board, the RF source's open-circuit voltage on
    source_open, the reference current into ibias_lead and BIAS_EN on bias_en_lead.
    """
    return [
        f".include {header}",
        *models,
        ".global sub_tub",
        f".include {netlist}",
        f".include {networks}",
        f"xpackage {' '.join(PORTS)} {' '.join(LEADS)} 0 pa_package",
        "xsupply vddnom_board vddh 0 pa_board_supply",
        "xout out_lead vddh load 0 pa_output_network",
        f"rload load 0 {R_LOAD:g}",
        f"rsrc source_open src {R_SOURCE:g}",
        "xin src rfin_lead 0 pa_input_network",
        f"xdut {' '.join(PORTS)} pa_stage",
        "vsubtie sub_tub vss 0",
    ]


def reference_line(supply, ibias):
    """The reference current from its supply node into IBIAS's lead.

    The current runs out of headroom as its pin nears the supply, as a real source would.
    """
    return f"bibias {supply} ibias_lead i = {ibias:.6g}*(1-exp(-max(v({supply})-v(ibias_lead),0)/0.05))"


def voltage(node):
    """A node's voltage in a control script, where ground has no vector."""
    return "0" if node == "0" else f"v({node})"


def measure_lines(name, expression, t0, t1):
    """Largest and smallest of an expression over the window, and the larger magnitude as name."""
    return [f"let {name}_expr = {expression}",
            f"meas tran {name}_hi max {name}_expr from={t0:.6g} to={t1:.6g}",
            f"meas tran {name}_lo min {name}_expr from={t0:.6g} to={t1:.6g}"]


def harmonic_lines(name, node, order, t0, t1):
    omega = f"2*pi*{order * FREQUENCY:g}"
    return [f"let {name}_c = v({node})*cos({omega}*time)", f"let {name}_s = v({node})*sin({omega}*time)",
            f"meas tran {name}_ci integ {name}_c from={t0:.6g} to={t1:.6g}",
            f"meas tran {name}_si integ {name}_s from={t0:.6g} to={t1:.6g}",
            f"let {name} = 2*sqrt({name}_ci^2+{name}_si^2)/{t1 - t0:.6g}",
            f'echo "{name} = $&{name}"']


def pa_control(devices, vdd, vddh, amplitude, raw, saved, cycles=CYCLES, measured=MEASURED):
    """The transient and the primary figures: load harmonics, supply power, every pair and junction."""
    period = 1 / FREQUENCY
    t1, t0 = cycles * period, (cycles - measured) * period
    lines = [".control", "set num_threads=1", "option klu", f"tran {period / POINTS_PER_CYCLE:.6g} {t1:.6g}",
             f"write {raw} {' '.join(saved)}"]

    # measure the load harmonics and the supply power
    for order in (1, 3, 5):
        lines += harmonic_lines(f"load_h{order}", "load", order, t0, t1)
    for source in ("vvddh", "vvddnom", "vibias"):
        lines += [f"meas tran {source}_avg avg i({source}) from={t0:.6g} to={t1:.6g}"]
    lines += [f"let pdc_vddh = -{vddh:.6g}*vvddh_avg", f"let pdc_vddnom = -{vdd:.6g}*(vvddnom_avg+vibias_avg)",
              'echo "pdc_vddh = $&pdc_vddh"', 'echo "pdc_vddnom = $&pdc_vddnom"',
              f"meas tran out_peak max v(out) from={t0:.6g} to={t1:.6g}", 'echo "out_peak = $&out_peak"']

    lines += probe_lines(devices, t0, t1)
    lines += [".endc", ".end"]
    return lines


def probe_lines(devices, t0, t1):
    """The largest |V| of every terminal pair and the largest forward bias of every junction over the window."""
    lines = []
    for index, (label, expression) in enumerate(pairs(devices)):
        name = f"pair{index}"
        lines += measure_lines(name, expression, t0, t1)
        lines += [f"let {name} = (abs({name}_hi)+abs({name}_lo)+abs(abs({name}_hi)-abs({name}_lo)))/2",
                  f'echo "{name} = $&{name}"']
    for index, (label, expression) in enumerate(junctions(devices)):
        name = f"junction{index}"
        lines += measure_lines(name, expression, t0, t1)
        lines += [f"let {name} = {name}_hi", f'echo "{name} = $&{name}"']
    for index, (label, expression, _) in enumerate(reverses(devices)):
        name = f"reverse{index}"
        lines += [f"let {name}_expr = {expression}", f"meas tran {name} max {name}_expr from={t0:.6g} to={t1:.6g}",
                  f'echo "{name} = $&{name}"']
    return lines


def whole_run_probe_lines(devices):
    """The largest |V| of every terminal pair, forward bias of every junction and reverse voltage of every diode over the run.

    Vector operations take every time point, the run's last one included, as the recheck does.
    """
    lines = []
    for index, (_, expression) in enumerate(pairs(devices)):
        lines += [f"let pair{index} = vecmax(abs({expression}))", f'echo "pair{index} = $&pair{index}"']
    for index, (_, expression) in enumerate(junctions(devices)):
        lines += [f"let junction{index} = vecmax({expression})", f'echo "junction{index} = $&junction{index}"']
    for index, (_, expression, _) in enumerate(reverses(devices)):
        lines += [f"let reverse{index} = vecmax({expression})", f'echo "reverse{index} = $&reverse{index}"']
    return lines


def pairs(devices):
    """(label, expression) of every terminal pair of every MOSFET, capacitor and resistor."""
    found = []
    for device in devices:
        if device.kind == "diode":
            continue
        roles = list(device.terminals.items())
        for first in range(len(roles)):
            for second in range(first + 1, len(roles)):
                (one, one_node), (other, other_node) = roles[first], roles[second]
                if one_node != other_node:
                    found.append((f"{device.path} {one}-{other}", f"{voltage(one_node)}-{voltage(other_node)}"))
    return found


def junctions(devices):
    """(label, expression) of every forward direction: MOSFET body junctions and diodes."""
    found = []
    for device in devices:
        terminals = device.terminals
        if device.kind == "nfet":
            for end in ("d", "s"):
                if terminals["b"] != terminals[end]:
                    found.append((f"{device.path} b-{end}", f"{voltage(terminals['b'])}-{voltage(terminals[end])}"))
        elif device.kind == "pfet":
            for end in ("d", "s"):
                if terminals["b"] != terminals[end]:
                    found.append((f"{device.path} {end}-b", f"{voltage(terminals[end])}-{voltage(terminals['b'])}"))
        elif device.kind == "diode":
            found.append((f"{device.path} anode-cathode", f"{voltage(terminals['anode'])}-{voltage(terminals['cathode'])}"))
    return found


def reverses(devices):
    """(label, expression, model) of the reverse direction of every tub and well diode."""
    return [(f"{device.path} cathode-anode", f"{voltage(device.terminals['cathode'])}-{voltage(device.terminals['anode'])}", device.model)
            for device in devices if device.kind == "diode"]


def reverse_ratio(devices, values, breakdown):
    """The largest reverse voltage of a diode over its model's breakdown voltage, with that diode's label and volts."""
    rows = reverses(devices)
    if len(values) != len(rows):
        raise ValueError(f"{len(values)} reverse voltages for {len(rows)} diodes")
    if not rows:
        raise ValueError("no tub or well diode to judge")
    ratios = []
    for (label, _, model), volts in zip(rows, values):
        if model.lower() not in breakdown:
            raise ValueError(f"no breakdown voltage for model {model} of {label}")
        ratios.append((volts / breakdown[model.lower()], label, volts))
    return max(ratios, key=lambda row: (row[0], row[1]))


def pdown_control():
    """The off-state operating point and the current from every supply."""
    return [".control", "set num_threads=1", "op",
            "let current_ua = -(i(vvddh)+i(vvddnom)+i(vibias))*1e6",
            "let vddh_ua = -i(vvddh)*1e6", "let vddnom_ua = -i(vvddnom)*1e6", "let ibias_ua = -i(vibias)*1e6",
            'echo "current_ua = $&current_ua"', 'echo "vddh_ua = $&vddh_ua"', 'echo "vddnom_ua = $&vddnom_ua"',
            'echo "ibias_ua = $&ibias_ua"', ".endc", ".end"]
