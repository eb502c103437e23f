"""Stack design runs"""

import argparse
import copy
import inspect
import json
import math
import os
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from garst.bench import deck
from garst.bench.__main__ import run_pa
from garst.bench.tubs import BenchError
from garst.netlist import read_entries, subckt
from garst.netlist.networks import networks_text
from garst.netlist.stage import stage_text
from garst.sizing.kit import SizingError, kit_file, pick_corners, read_corners
from garst.sizing.table import load

RESCAP = {"high": "high", "low": "low", None: "nom"}
RESCAP_FILE = {"high": "high", "low": "low", None: "typical"}
SUPPORT_CELLS = ("bias_mirror", "decap_mim_g2", "decap_mim_vddnom")


def header_text(corner):
    """The kit's continuous models at a corner's process, resistor and capacitor corner and temperature."""
    process, res, cap = corner["process"], corner.get("res"), corner.get("cap")
    continuous = ("libs.tech", "combined", "continuous")
    lines = [f"* {corner['name']}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {kit_file(*continuous, f'parameters_fet_{process}.spice')}",
             f".include {kit_file(*continuous, f'parameters_res_{RESCAP[res]}.spice')}",
             f".include {kit_file(*continuous, f'parameters_cap_{RESCAP[cap]}.spice')}"]
    lines += [f".include {kit_file(*continuous, f'models_{kind}.spice')}"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    rescap = f"res_{RESCAP_FILE[res]}__cap_{RESCAP_FILE[cap]}"
    lines += [f".include {kit_file('libs.tech', 'combined', 'corners', f'{process}.spice')}",
              f".include {kit_file('libs.tech', 'combined', 'corners', process, 'specialized_cells.spice')}",
              f".include {kit_file('libs.tech', 'combined', 'rescap', f'{rescap}.spice')}",
              f".include {kit_file('libs.tech', 'combined', 'rescap', f'{rescap}__lin.spice')}",
              f".temp {corner['temp']:g}"]
    return "\n".join(lines) + "\n"


def corners_with_rescap(limits):
    """The limits' corners with their resistor and capacitor corners."""
    table = tomllib.loads(Path(limits).read_text())
    found = {entry["name"]: entry for entry in table["corner"]}
    return [dict(corner, res=found[corner["name"]].get("res"), cap=found[corner["name"]].get("cap"))
            for corner in read_corners(limits)]


class Progress:
    """Whole lines from runs on many threads, each run's line with the count of runs done out of the total."""

    def __init__(self, total, prefix="sizing", stream=None):
        if isinstance(total, bool) or not isinstance(total, int) or total < 1:
            raise ValueError(f"a progress count needs a whole number of runs of at least 1, got {total!r}")
        self.total, self.prefix, self.stream = total, prefix, stream
        self.done = 0
        self.lock = threading.Lock()

    def note(self, text):
        """Write one line that counts no run."""
        with self.lock:
            self.write(f"{self.prefix}: {text}")

    def count(self, text):
        """Count one run as done and write its line."""
        with self.lock:
            if self.done >= self.total:
                raise ValueError(f"run {self.done + 1} counted, but the progress expects {self.total}")
            self.done += 1
            self.write(f"{self.prefix}: [{self.done}/{self.total}] {text}")

    def write(self, line):
        # write the line and its end in one call, so that no other thread's text lands inside it
        stream = sys.stdout if self.stream is None else self.stream
        stream.write(line + "\n")
        stream.flush()


LINE_FIGURES = (("pout_dbm", "Pout {:.2f} dBm"), ("pae_pct", "PAE {:.1f} %"), ("stress_v", "stress {:.3f} V"),
                ("forward_v", "forward {:.3f} V"), ("junction_reverse_ratio", "reverse ratio {:.3f}"))


def run_line(label, figures=None, failures=(), error=None):
    """One pa run as a line: its figures and whether it settled, with every failure, or the error that stopped it."""
    if error is not None:
        return f"{label}: failed: {error}"
    if not isinstance(figures, dict):
        raise ValueError(f"{label}: no figures to report")
    parts = []
    for name, form in LINE_FIGURES:
        value = figures.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{label}: the figures have no number {name} (found {value!r})")
        parts.append(form.format(value))
    unsettled = [failure for failure in failures if failure.startswith("not settled")]
    parts += unsettled or ["settled"]
    parts += [f"failed: {failure}" for failure in failures if failure not in unsettled]
    return f"{label}: {', '.join(parts)}"


def evaluate(stage, corner, folder, input_dbm=None, root=Path("."), progress=None):
    """Run the pa bench on the stage that a sizing table describes, at one corner, and return its figures.

    The bench's own output goes into bench.log of the run folder, and one line of the run into the progress.
    """
    progress = Progress(1) if progress is None else progress
    label = f"VDDh {stage['vddh']['nominal_v']:g} V {corner['name']}"
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "bench.log", "w") as log:
        try:
            # write the stage, its support cells, its networks and the corner's models
            schematic = folder / "pa_stage.spice"
            schematic.write_text(stage_text(stage))
            entries = {entry["name"]: entry for entry in read_entries(root / "design" / "cells.toml")}
            support = "".join(subckt(entries[name], stage) for name in SUPPORT_CELLS)
            (folder / "cells.spice").write_text(schematic.read_text() + support)
            (folder / "networks.spice").write_text(networks_text(stage))
            (folder / "header.spice").write_text(header_text(corner))

            # run the bench as signoff would, its output into the log
            env = {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                   "SIGNOFF_DIR": str(folder), "SIGNOFF_PROCESS": corner["process"], "SIGNOFF_VDD": "3.3",
                   "SIGNOFF_CORNER": corner["name"], "vdd": 3.3, "vddh_scale": corner["vddh_scale"]}
            print(f"bench pa at {corner['name']}", file=log, flush=True)
            failures = run_pa(env, folder, stage=stage, schematic=schematic, networks=folder / "networks.spice",
                              input_dbm=input_dbm, stream=log)
            figures = json.loads((folder / "figures.json").read_text())
            line = run_line(label, figures, failures)
        except Exception as error:
            print(f"bench pa failed: {error}", file=log)
            progress.count(run_line(label, error=error))
            raise
        for failure in failures:
            print(f"bench pa failed: {failure}", file=log)
    figures["failures"] = failures
    progress.count(line)
    return figures


def sweep(stage, corners, folder, input_dbm=None, workers=4, progress=None):
    """The pa figures of one design at every corner, corners run side by side."""
    progress = Progress(len(corners)) if progress is None else progress
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = {corner["name"]: pool.submit(evaluate, stage, corner, Path(folder) / corner["name"], input_dbm,
                                            progress=progress)
                for corner in corners}
        return {name: run.result() for name, run in runs.items()}


KINDS = ((bool, "true or false"), ((int, float), "a number"), (str, "text"), (list, "a list"), (dict, "a section"))


def kind(value):
    return next((name for types, name in KINDS if isinstance(value, types)), type(value).__name__)


def apply(stage, settings, source="the sizing table"):
    """A copy of the sizing table with KEY.PATH=VALUE settings applied to keys that it already holds."""
    result = copy.deepcopy(stage)
    for setting in settings:
        key, equals, text = setting.partition("=")
        if not equals or not key:
            raise SizingError(f"--set {setting!r} is not KEY.PATH=VALUE")

        # refuse a key that the table lacks, so that a misspelt one is not run as if it were set
        parts, node = key.split("."), result
        for depth, part in enumerate(parts):
            if not isinstance(node, dict) or part not in node:
                raise SizingError(f"--set {key}: {source} has no key {'.'.join(parts[:depth + 1])}")
            if depth < len(parts) - 1:
                node = node[part]

        # take the value as JSON, else as text, of the kind the table holds there
        try:
            value = json.loads(text)
        except json.JSONDecodeError:
            value = text
        if kind(value) != kind(node[parts[-1]]):
            raise SizingError(f"--set {setting}: {source} holds {kind(node[parts[-1]])} at {key}, not {kind(value)}")
        node[parts[-1]] = value
    return result


def redesign_arguments(text):
    """The --redesign JSON as keyword arguments of redesign()."""
    try:
        changes = json.loads(text)
    except json.JSONDecodeError as error:
        raise SizingError(f"--redesign is not JSON ({error})") from None
    if not isinstance(changes, dict):
        raise SizingError(f"--redesign must be a JSON object, got {text}")
    known = list(inspect.signature(redesign).parameters)[1:]
    unknown = [key for key in changes if key not in known]
    if unknown:
        raise SizingError(f"--redesign has no argument {', '.join(unknown)}; it takes {', '.join(known)}")
    return changes


def chosen_corners(corners, names, limits):
    """The named corners, each once, refusing a name that the limits lack with the names they have."""
    return pick_corners(corners, list(dict.fromkeys(names)), limits)


def report(results):
    """One line a corner: the rows' figures, the worst pair and the worst junction."""
    lines = [f"{'corner':16} {'pout':>7} {'pae':>6} {'stress':>7} {'fwd':>6} {'rev':>5} {'peak':>6}  worst pair / worst junction"]
    for name, figures in results.items():
        lines.append(f"{name:16} {figures['pout_dbm']:7.2f} {figures['pae_pct']:6.1f} {figures['stress_v']:7.3f} "
                     f"{figures['forward_v']:6.3f} {figures['junction_reverse_ratio']:5.3f} {figures['swing_ratio'] * 3.3:6.2f}  {figures['worst_pair']} / "
                     f"{figures['worst_junction']}" + (f"  FAILED: {'; '.join(figures['failures'])}" if figures["failures"] else ""))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m garst.sizing.stack",
                                     description="Run the pa bench on a variant of the sizing table at every corner.")
    parser.add_argument("--table", default="design/pa_stage.toml",
                        help="sizing table of the stage to vary (default: %(default)s)")
    parser.add_argument("--limits", default="signoff/pa_stage.limits.toml",
                        help="limits file whose corners are run (default: %(default)s)")
    parser.add_argument("--runs", default="build/stack/run",
                        help="folder of the runs, one subfolder per VDDh and corner (default: %(default)s)")
    parser.add_argument("--corner", action="append", help="a corner name; every corner when not given")
    parser.add_argument("--input-dbm", type=float,
                        help="available power of the RF source in dBm "
                             "(default: the table's stack.input_dbm, else first_pass.input_dbm)")
    parser.add_argument("--redesign", default="{}", help="JSON of redesign() arguments: width, drain_ohm, out_wires, "
                                                          "vss_wires, vddnom_wires, switch_ratios, decoupling_farad")
    parser.add_argument("--set", action="append", default=[], help="KEY.PATH=VALUE in the sizing table, VALUE as JSON")
    parser.add_argument("--vddh", type=float, nargs="*",
                        help="nominal VDDh values to sweep, in V (default: the table's vddh.nominal_v)")
    args = parser.parse_args(argv)
    try:
        # check every input before the first run, the limits file through read_corners for its messages
        if any(not math.isfinite(volts) or volts <= 0 for volts in args.vddh or []):
            raise SizingError(f"--vddh takes positive volts, got {' '.join(map(str, args.vddh))}")
        if args.input_dbm is not None and not math.isfinite(args.input_dbm):
            raise SizingError(f"--input-dbm must be a finite number, got {args.input_dbm}")
        stage = load(args.table)
        changes = redesign_arguments(args.redesign)
        stage = apply(redesign(stage, **changes) if changes else stage, args.set, args.table)
        read_corners(args.limits)

        # keep the named corners, or every corner
        corners = corners_with_rescap(args.limits)
        if args.corner:
            corners = chosen_corners(corners, args.corner, args.limits)

        # run every corner at each VDDh
        voltages = args.vddh or [stage["vddh"]["nominal_v"]]
        progress = Progress(len(voltages) * len(corners), "stack")
        for volts in voltages:
            trial = copy.deepcopy(stage)
            trial["vddh"]["nominal_v"] = volts
            results = sweep(trial, corners, Path(args.runs) / f"vddh_{volts}", args.input_dbm, progress=progress)
            print(f"VDDh {volts} V, rows {'hold' if holds(results) else 'fail'}, runs {'settled' if settled(results) else 'not settled'}")
            print("\n".join(report(results)), flush=True)
    except (BenchError, SizingError, OSError, ValueError) as error:
        print(f"stack: {error}", file=sys.stderr)
        return 1
    return 0


def redesign(stage, width=None, drain_ohm=None, out_wires=None, vss_wires=None, vddnom_wires=None,
             switch_ratios=None, decoupling_farad=None, supply_order=None, g2_farad=None):
    """A copy of the sizing table with the stack, the networks and the package made again for new values.

    The supply pads keep the table's order unless a new order is given or the counts change, in which
    case the VDDNOM pads go between two halves of the VSS pads. The runs keep the table's geometry.
    """
    from garst.sizing import first_pass
    from garst.sizing.network import design_input, design_output, input_network, output_network, supply_network

    result = copy.deepcopy(stage)
    typical = result["corner"]["tt"]
    finger = result["finger"]["width_um"]
    width = width or result["widths_um"]["M1"]
    drain_ohm = drain_ohm or result.get("stack", {}).get("drain_ohm", result["first_pass"]["drain_ohm"])
    counts = dict(result["pads"]["count"])
    counts.update({key: value for key, value in (("out", out_wires), ("vss", vss_wires), ("vddnom", vddnom_wires)) if value})
    switches = ("SA3", "SB3", "SA4", "SB4")
    if switch_ratios is not None and sorted(switch_ratios) != sorted(switches):
        raise SizingError(f"switch_ratios must give {', '.join(switches)}, got {', '.join(map(str, switch_ratios)) or 'none'}")
    ratios = switch_ratios or {name: result["widths_um"][name] / result["widths_um"]["M3"] for name in switches}
    result["pads"]["count"] = counts

    # place the pads and their wires for the counts and the supply order
    kept = result.get("package", {}).get("supply_order")
    if supply_order is None and isinstance(kept, list) and sorted(kept) == sorted(["VSS"] * counts["vss"] + ["VDDNOM"] * counts["vddnom"]):
        supply_order = kept
    runs = {net: {key: run[key] for key in ("length_um", "width_um", "metal")}
            for net, run in result.get("package", {}).get("run", {}).items()} or None
    result["package"] = first_pass.package_plan(counts, supply_order, runs)
    result["pads"]["farad"] = result["package"]["pad_farad"]

    # size the stack and the switches on whole fingers
    whole = lambda value: max(1, round(value / finger)) * finger
    result["widths_um"] = {"M1": whole(width), "M2": whole(width), "M3": whole(width), "M4": whole(width),
                           **{name: whole(width * ratio) for name, ratio in ratios.items()}}
    fingers = round(result["widths_um"]["M1"] / finger)
    result["fingers"] = {"per_stack_device": fingers, "stack_total": 4 * fingers}

    # output network for the new drain capacitance and OUT wires
    fixed = first_pass.fixed_output(result["package"])
    tub = first_pass.tub_geometry(result["widths_um"]["M4"], finger)
    result["tub"] = {"area_um2": tub[1], "perimeter_um": tub[2], "margin_um": first_pass.TUB_MARGIN}
    drain = first_pass.drain_farad(typical, result["widths_um"]["M4"], result["widths_um"]["SB4"], tub, result["vddh"]["nominal_v"])
    values = design_output(fixed, drain["total"], drain_ohm, first_pass.FREQUENCY)
    result["output_network"] = {"drain_farad": drain["total"], "load_ohm": first_pass.LOAD_OHM,
                                "match_order": values["match_order"],
                                "element": first_pass.elements_table(output_network(values, first_pass.FREQUENCY))}
    result.setdefault("stack", {})["drain_ohm"] = drain_ohm

    # input network for the new gate
    gate = first_pass.gate_farad(typical, result["widths_um"]["M1"])
    entry = input_network(design_input(first_pass.BLOCK_FARAD, gate, first_pass.GATE_SHUNT_OHM, first_pass.SOURCE_OHM,
                                       first_pass.FREQUENCY, first_pass.rfin_path(result["package"])),
                          first_pass.FREQUENCY, gate, first_pass.GATE_SHUNT_OHM)
    result["input_network"].update(gate_farad=gate, efficiency=entry.efficiency(first_pass.FREQUENCY, "src", "gateshunt"),
                                   element=first_pass.elements_table(entry))

    # board decoupling and on-chip decoupling
    supply = supply_network({"decoupling_farad": first_pass.DECOUPLING_FARAD}, first_pass.FREQUENCY)
    result["supply_network"] = {"element": first_pass.elements_table(supply)}

    # keep the first pass's decoupling plan where it belongs, and record the decoupling of this design
    result["first_pass"].setdefault("decoupling", copy.deepcopy(stage["decoupling"]))
    total = decoupling_farad or result["decoupling"]["total_farad"]
    loop = result["package"]["coupling"]["supply_loop_henry"]
    g2 = g2_farad or total * first_pass.G2_SHARE
    if not 0 < g2 < total:
        raise SizingError(f"the decoupling at the gate of M2 ({g2:.4g} F) must be a part of the total ({total:.4g} F)")
    result["decoupling"] = {"total_farad": total, "g2_farad": g2, "vddnom_farad": total - g2, "vddnom_wires": counts["vddnom"],
                            "supply_loop_henry": loop, "pad_resonance_hz": 1 / (2 * math.pi * math.sqrt(loop * total))}
    result["mirror"]["ratio"] = result["widths_um"]["M1"] / result["mirror"]["reference_width_um"]
    result["mirror"]["m1_quiescent_a"] = result["mirror"]["ibias_a"] * result["mirror"]["ratio"]
    return result


# the stack as the study "Stack design" chose it
CHOSEN = {
    "width_um": 1750.0, "drain_ohm": 35.0, "out_wires": 2, "vss_wires": 16, "vddnom_wires": 4,
    "supply_order": ["VSS", "VSS", "VDDNOM", "VSS", "VSS", "VSS", "VDDNOM", "VSS", "VSS", "VSS",
                     "VSS", "VDDNOM", "VSS", "VSS", "VSS", "VDDNOM", "VSS", "VSS", "VSS", "VSS"],
    "switch_ratios": {"SA3": 1.0, "SB3": 0.5, "SA4": 1.0, "SB4": 1.0},
    "decoupling_farad": 60e-12, "g2_farad": 20e-12,
    "stack": {"drive": "plan", "sa3_gate": "D3", "g3_hold_units": 3, "g4_hold_units": 2, "decoupling_damping_ohm": 5.0,
              "input_dbm": 5.0, "vddnom_feed_ohm": 0.0, "vddnom_feed_width_um": 50.0, "g3_hold_to": "VDDNOM"},
    "vddh_v": 4.1,
}
WINDOW_STEP = 0.1
WINDOW_SPAN = (3.1, 4.5)


def holds(results, stress_limit=3.63, forward_limit=0.4, reverse_limit=0.8):
    """Whether every corner holds the stress, forward-bias, reverse-ratio, Pout and PAE rows."""
    return not any(row_failures(name, figures, stress_limit, forward_limit, reverse_limit)
                   for name, figures in results.items())


def settled(results):
    return all(not figures["failures"] for figures in results.values())


def span(values, inside):
    """The run of consecutive values around inside."""
    values = sorted(values)
    if inside not in values:
        return None
    low = high = values.index(inside)
    while low > 0 and round(values[low] - values[low - 1], 6) <= WINDOW_STEP + 1e-9:
        low -= 1
    while high < len(values) - 1 and round(values[high + 1] - values[high], 6) <= WINDOW_STEP + 1e-9:
        high += 1
    return [values[low], values[high]]


def row_failures(name, figures, stress_limit=3.63, forward_limit=0.4, reverse_limit=0.8):
    """One line for every row that one corner's figures fail."""
    for key in ("stress_v", "forward_v", "junction_reverse_ratio", "pout_dbm", "pae_pct"):
        value = figures.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name}: the figures have no number {key} (found {value!r})")
    least = 18 if name == "tt" else 16
    rows = [(figures["stress_v"] > stress_limit,
             f"stress {figures['stress_v']:.4g} V over {stress_limit:g} V on {figures.get('worst_pair', 'an unnamed pair')}"),
            (figures["forward_v"] > forward_limit, f"forward bias {figures['forward_v']:.4g} V over {forward_limit:g} V"),
            (figures["junction_reverse_ratio"] > reverse_limit,
             f"reverse ratio {figures['junction_reverse_ratio']:.4g} over {reverse_limit:g}"),
            (figures["pout_dbm"] < least, f"Pout {figures['pout_dbm']:.4g} dBm under {least} dBm"),
            (name == "tt" and figures["pae_pct"] < 15, f"PAE {figures['pae_pct']:.4g} % under 15 %")]
    return [f"{name}: {text}" for failed, text in rows if failed]


def failing_rows(results, stress_limit=3.63, forward_limit=0.4, reverse_limit=0.8):
    """One line for every row that a corner fails, and for every failure of a run."""
    lines = []
    for name, figures in results.items():
        lines += row_failures(name, figures, stress_limit, forward_limit, reverse_limit)
        lines += [f"{name}: {failure}" for failure in figures["failures"]]
    return lines


def second_pass(stage, limits, runs, chosen=CHOSEN):
    """The chosen stack with its figures at every corner, its pair peaks and the window of VDDh that holds.

    Rows that the chosen stack fails at its nominal VDDh are listed in the table's stack.failing_rows
    and in a warning line, and a window that holds nowhere is recorded as empty, so that the table is
    written for the redesign that follows.
    """
    corners = corners_with_rescap(limits)
    result = redesign(stage, width=chosen["width_um"], drain_ohm=chosen["drain_ohm"], out_wires=chosen["out_wires"],
                      vss_wires=chosen["vss_wires"], vddnom_wires=chosen["vddnom_wires"],
                      switch_ratios=chosen["switch_ratios"], decoupling_farad=chosen["decoupling_farad"],
                      supply_order=chosen["supply_order"], g2_farad=chosen["g2_farad"])
    result["stack"].update(chosen["stack"])
    result["vddh"] = {"nominal_v": chosen["vddh_v"]}

    # ramp and power-good levels for the chosen VDDh and the capacitance now at OUT
    from garst.sizing import first_pass

    pads = result["package"]["pad_farad"] * result["package"]["group"]["OUT"]["wires"]
    result["supply"] = first_pass.supply_plan(corners, chosen["vddh_v"], result["output_network"]["drain_farad"] + pads,
                                              result["mirror"])

    # count the runs at the nominal VDDh and over the window
    steps = round((WINDOW_SPAN[1] - WINDOW_SPAN[0]) / WINDOW_STEP)
    voltages = [round(WINDOW_SPAN[0] + index * WINDOW_STEP, 3) for index in range(steps + 1)]
    progress = Progress((1 + len(voltages)) * len(corners))

    # run the chosen stack at every corner and keep each pair's peak over them
    progress.note("running the chosen stack at every corner")
    nominal = sweep(result, corners, Path(runs) / "nominal", chosen["stack"]["input_dbm"], progress=progress)
    failing = failing_rows(nominal)
    if failing:
        progress.note(f"warning: the chosen stack fails {len(failing)} rows at its nominal VDDh; see {Path(runs) / 'nominal'}: "
                      + "; ".join(failing))
    result["stack"]["failing_rows"] = failing
    peaks = {}
    for name in nominal:
        for line in (Path(runs) / "nominal" / name / "pairs.txt").read_text().splitlines():
            device, pair, volts = line.rsplit(" ", 2)
            key = f"{device.removeprefix('xdut.')} {pair}"
            if key not in peaks or float(volts) > peaks[key][0]:
                peaks[key] = (float(volts), name)
    result["stack"]["corner"] = {name: {key: figures[key] for key in ("pout_dbm", "pae_pct", "drain_eff_pct", "stress_v",
                                                                       "forward_v", "junction_reverse_ratio", "swing_ratio",
                                                                       "settle_db")}
                                 | {"worst_pair": figures["worst_pair"], "worst_junction": figures["worst_junction"]}
                                 for name, figures in nominal.items()}
    result["stack"]["peak_v"] = {key: value for key, (value, _) in sorted(peaks.items())}
    result["stack"]["peak_corner"] = {key: corner for key, (_, corner) in sorted(peaks.items())}

    # find the window of nominal VDDh that holds every row at every corner, and where the runs settle
    progress.note(f"the chosen stack at every corner for VDDh from {voltages[0]} to {voltages[-1]} V")
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        jobs = {}
        for volts in voltages:
            trial = copy.deepcopy(result)
            trial["vddh"]["nominal_v"] = volts
            for corner in corners:
                jobs[volts, corner["name"]] = pool.submit(evaluate, trial, corner, Path(runs) / f"vddh_{volts}" / corner["name"],
                                                          chosen["stack"]["input_dbm"], progress=progress)
        swept = {volts: {name: jobs[volts, name].result() for name in (corner["name"] for corner in corners)}
                 for volts in voltages}
    holding, unsettled, limits = [], [], {}
    for volts, results in swept.items():
        if holds(results):
            holding.append(volts)
        if not settled(results):
            unsettled.append(volts)
        worst = max(results.items(), key=lambda item: item[1]["stress_v"])
        least = min(results.items(), key=lambda item: item[1]["pout_dbm"])
        limits[f"{volts:.1f}"] = {"stress_v": worst[1]["stress_v"], "stress_corner": worst[0], "stress_pair": worst[1]["worst_pair"],
                                  "forward_v": max(figures["forward_v"] for figures in results.values()),
                                  "reverse_ratio": max(figures["junction_reverse_ratio"] for figures in results.values()),
                                  "pout_least_dbm": least[1]["pout_dbm"], "pout_least_corner": least[0]}
    window = span(holding, chosen["vddh_v"])
    if window is None:
        progress.note(f"warning: the chosen VDDh {chosen['vddh_v']} V lies outside every window that holds "
                      f"({', '.join(map(str, holding)) or 'none'}), so the window is recorded as empty")
    result["vddh"]["window_v"] = window or []
    result["vddh"]["window_step_v"] = WINDOW_STEP
    result["vddh"]["unsettled_v"] = unsettled
    result["stack"]["vddh_sweep"] = limits
    return result


if __name__ == "__main__":
    sys.exit(main())
