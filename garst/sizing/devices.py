"""Device and tub junction figures per corner"""

from garst import tech
from garst.netlist.spice import junctions
from garst.sizing.kit import mosfet_library, tub_model_lines

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
POLARITIES = {"n": NFET, "p": PFET}

# fixed sweep points
FIGURE_WIDTH = 10.0         # um, one finger; every figure is divided by it
RON_VDS = 0.05
RON_VGS = (1.5, 2.0, 2.6, 3.0, 3.3)
VTH_VGS, VTH_VDS = 1.0, 0.1
CAP_VGS = (1.1, 3.3)
DIODE_VGS = (0.9, 1.0, 1.1, 1.2, 1.4)
CAP_VDS = (0.5, 1.0, 2.0, 3.3)
TUB_REVERSE = (0.0, 1.0, 2.0, 3.3, 5.0, 7.0)
STACK_VOUT = tuple(round(0.1 * step, 2) for step in range(1, 31))
TUB_PROBE_AREA = 1000.0      # um2
TUB_PROBE_PERIMETER = 1000.0  # um
FREQUENCY = 915e6


def tag(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")


def _instance(name, drain, gate, source, body, device):
    width = FIGURE_WIDTH
    shares = junctions(width, 2)[0]
    return (f"x{name} {drain} {gate} {source} {body} {device} l={tech.FET_GATE_LENGTH:g} w={width:g} "
            f"ad={shares['ad']:.5g} as={shares['as']:.5g} pd={shares['pd']:.5g} ps={shares['ps']:.5g}")


def _probe(name, device, parameter):
    return f"@m.x{name}.m{device}[{parameter}]"


def device_lines(polarity):
    """Netlist and control lines that print every figure of one device type."""
    device = POLARITIES[polarity]
    sign = 1 if polarity == "n" else -1
    netlist, control, names = [], [], []

    # on-resistance in deep triode
    for vgs in RON_VGS:
        name = f"ron{polarity}{tag(vgs)}"
        netlist += [f"v{name}g {name}g 0 {sign * vgs:g}", f"v{name}d {name}d 0 {sign * RON_VDS:g}",
                    _instance(name, f"{name}d", f"{name}g", "0", "0", device)]
        figure = f"{polarity}_ron_ohm_um_vgs{tag(vgs)}"
        control += [f"let {figure} = {RON_VDS:g}/abs({_probe(name, device, 'id')})*{FIGURE_WIDTH:g}",
                    f'echo "{figure} = $&{figure}"']
        names.append(figure)

    # threshold voltage
    name = f"vth{polarity}"
    netlist += [f"v{name}g {name}g 0 {sign * VTH_VGS:g}", f"v{name}d {name}d 0 {sign * VTH_VDS:g}",
                _instance(name, f"{name}d", f"{name}g", "0", "0", device)]
    control += [f"let {polarity}_vth_v = abs({_probe(name, device, 'vth')})", f'echo "{polarity}_vth_v = $&{polarity}_vth_v"']
    names.append(f"{polarity}_vth_v")

    # diode-connected current, for the bias mirror
    if polarity == "n":
        for vgs in DIODE_VGS:
            name = f"dio{polarity}{tag(vgs)}"
            netlist += [f"v{name} {name}d 0 {vgs:g}", _instance(name, f"{name}d", f"{name}d", "0", "0", device)]
            figure = f"{polarity}_diode_ua_um_vgs{tag(vgs)}"
            control += [f"let {figure} = abs({_probe(name, device, 'id')})*1e6/{FIGURE_WIDTH:g}", f'echo "{figure} = $&{figure}"']
            names.append(figure)

    # gate and drain junction capacitances
    for vgs in CAP_VGS:
        for vds in CAP_VDS:
            name = f"c{polarity}{tag(vgs)}x{tag(vds)}"
            netlist += [f"v{name}g {name}g 0 {sign * vgs:g}", f"v{name}d {name}d 0 {sign * vds:g}",
                        _instance(name, f"{name}d", f"{name}g", "0", "0", device)]
            suffix = f"vgs{tag(vgs)}_vds{tag(vds)}"
            terms = {
                "cgs": f"(-{_probe(name, device, 'cgs')}+{_probe(name, device, 'cgso')})",
                "cgd": f"(-{_probe(name, device, 'cgd')}+{_probe(name, device, 'cgdo')})",
                "cdj": _probe(name, device, "capbd"),
            }
            for key, expression in terms.items():
                figure = f"{polarity}_{key}_ff_um_{suffix}"
                control += [f"let {figure} = {expression}*1e15/{FIGURE_WIDTH:g}", f'echo "{figure} = $&{figure}"']
                names.append(figure)
    return netlist, control, names


def tub_lines():
    """Netlist and control lines for the area and perimeter capacitance of both tub junctions."""
    netlist, control, names = [], [], []
    for kind in ("pw2dn", "ps2dn"):
        model = f"sky130_fd_pr__model__parasitic__diode_{kind}"
        for volts in TUB_REVERSE:
            # take the sidewall as the difference of two diodes, because ngspice
            # misreads a diode whose area is near zero
            plain, edged = f"{kind}a{tag(volts)}", f"{kind}ap{tag(volts)}"
            netlist += [f"v{plain} {plain} 0 dc {volts:g} ac 1",
                        f"d{plain} 0 {plain} {model} area={TUB_PROBE_AREA:g} pj=0",
                        f"v{edged} {edged} 0 dc {volts:g} ac 1",
                        f"d{edged} 0 {edged} {model} area={TUB_PROBE_AREA:g} pj={TUB_PROBE_PERIMETER:g}"]
            area_figure, perimeter_figure = f"{kind}_af_um2_rev{tag(volts)}", f"{kind}_af_um_rev{tag(volts)}"
            omega = f"(2*pi*{FREQUENCY:g})"
            control += [f"let {area_figure} = -imag(i(v{plain}))/{omega}*1e18/{TUB_PROBE_AREA:g}",
                        f"let {perimeter_figure} = (imag(i(v{plain}))-imag(i(v{edged})))/{omega}*1e18/{TUB_PROBE_PERIMETER:g}",
                        f'echo "{area_figure} = $&{area_figure}"', f'echo "{perimeter_figure} = $&{perimeter_figure}"']
            names += [area_figure, perimeter_figure]
    return netlist, control, names


def stack_lines(gate_peak, cascode_gate):
    """A stack of four equal nfets with the gates at the trough of the swing, swept at its top drain."""
    netlist = [f"vstkg1 stkg1 0 {gate_peak:g}", f"vstkgc stkgc 0 {cascode_gate:g}", "vstkout stkout 0 0",
               _instance("stk1", "stkd1", "stkg1", "0", "0", NFET),
               _instance("stk2", "stkd2", "stkgc", "stkd1", "stkd1", NFET),
               _instance("stk3", "stkd3", "stkgc", "stkd2", "stkd2", NFET),
               _instance("stk4", "stkout", "stkgc", "stkd3", "stkd3", NFET)]
    control, names = [], []
    for volts in STACK_VOUT:
        figure = f"stack_ma_um_vout{tag(volts)}"
        control += [f"alter vstkout dc = {volts:g}", "op", f"let {figure} = -i(vstkout)*1e3/{FIGURE_WIDTH:g}",
                    f'echo "{figure} = $&{figure}"']
        names.append(figure)
    return netlist, control, names


def corner_deck(corner, gate_peak, cascode_gate):
    """The deck of one corner and the names it must print."""
    parts = [device_lines("n"), device_lines("p"), tub_lines()]
    stack = stack_lines(gate_peak, cascode_gate)
    netlist = [line for part in parts + [stack] for line in part[0]]
    names = [name for part in parts + [stack] for name in part[2]]
    lines = [f"Device figures at corner {corner['name']}",
             f".lib {mosfet_library()} {corner['process']}", *tub_model_lines(corner["process"]),
             f".temp {corner['temp']:g}", "", *netlist, "", ".control", "set num_threads=1",
             "op", *[line for part in parts[:2] for line in part[1]],
             f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", *parts[2][1], *stack[1], ".endc", ".end", ""]
    return "\n".join(lines), names
