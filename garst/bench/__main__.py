"""pa, pdown, ramp and cascode benches"""

import argparse
import json
import math
import sys
import time
from pathlib import Path

from garst.bench import deck
from garst.bench.common import (NETWORKS, STAGE_SCHEMATIC, environment, need, prepare, reverse_figure, run_ngspice,
                                table)
from garst.bench.tubs import MODELS, BenchError, model_lines
from garst.sizing.kit import SizingError, tub_breakdown


def run_pa(env, folder, cycles=deck.CYCLES, measured=deck.MEASURED, stage=None, schematic=STAGE_SCHEMATIC,
           networks=NETWORKS, input_dbm=None, stream=None):
    """Failures of one pa run, its figures written to stream (standard output when None) and into the run folder."""
    from garst.analysis.netlist import kit_devices, netlist_size

    stream = sys.stdout if stream is None else stream
    stage = table() if stage is None else stage

    # annotate the netlist and find its kit devices
    netlist = prepare(env, folder, schematic, stream=stream)
    devices = kit_devices(netlist, "pa_stage", ports=list(deck.PORTS), global_nodes=("sub_tub",))
    size = netlist_size(netlist, "pa_stage")

    # run the transient at the corner's VDDh and the table's drive
    vddh = stage["vddh"]["nominal_v"] * env["vddh_scale"]
    if input_dbm is None:
        input_dbm = stage.get("stack", {}).get("input_dbm", stage["first_pass"]["input_dbm"])
    amplitude = deck.source_amplitude(input_dbm)
    output, cpu = run_ngspice(folder, "pa", pa_lines(env, netlist, networks, stage, devices, vddh, amplitude, cycles, measured))

    # pick the primary figures from what ngspice printed
    primary, pair_rows, junction_rows, reverse = primary_figures(output, devices, env["vdd"], amplitude)
    worst_pair = max(pair_rows, key=lambda row: row[1])[0]
    worst_junction = max(junction_rows, key=lambda row: row[1])[0]
    (folder / "primary.json").write_text(json.dumps(primary, indent=1))
    (folder / "pairs.txt").write_text("".join(f"{label} {value:.4f}\n" for label, value in pair_rows))
    (folder / "junctions.txt").write_text("".join(f"{label} {value:.4f}\n" for label, value in junction_rows))

    # settle and recheck from the raw file with the project's own code
    settle = settled(folder / "pa.raw", measured, vddh, env["vdd"])
    recheck_errors = rechecked(folder, netlist, primary, amplitude, measured, stream)
    primary["settle_db"] = settle["settle_db"]

    # print the figures that signoff reads
    print(f"netlist: {size}", file=stream)
    print(f"worst pair {worst_pair}, worst junction {worst_junction}, largest reverse bias {reverse[2]:.4g} V on {reverse[1]}",
          file=stream)
    print(f"ngspice CPU time {cpu:.1f} s", file=stream)
    for name, value in primary.items():
        print(f"{name} = {value:.6g}", file=stream)
    primary["worst_pair"], primary["worst_junction"] = worst_pair, worst_junction
    (folder / "figures.json").write_text(json.dumps(primary, indent=1))

    # collect what fails the run
    failures = []
    if settle["moved"]:
        failures.append(f"not settled: {settle['text']}")
    failures += recheck_errors
    return failures


def pa_lines(env, netlist, networks, stage, devices, vddh, amplitude, cycles, measured):
    """The pa deck, saving every device node and every supply current in pa.raw."""
    nodes = sorted({node for device in devices for node in device.terminals.values() if node != "0"} | {"load", "out"})
    saved = [f"v({node})" for node in nodes] + [f"i({source})" for source in deck.SUPPLIES]
    return ["pa bench",
            *deck.circuit_lines(env["SIGNOFF_HEADER"], netlist, Path(networks).resolve(), model_lines(env["SIGNOFF_PROCESS"]),
                                vddh, env["vdd"], stage["mirror"]["ibias_a"], amplitude, True),
            *deck.pa_control(devices, env["vdd"], vddh, amplitude, "pa.raw", saved, cycles, measured)]


def primary_figures(output, devices, vdd, amplitude):
    """The primary figures, every pair's and junction's (label, value) and the worst reverse bias, from ngspice's output."""
    from garst.analysis import power

    # read the load harmonics, the supply power and every probe
    fundamental, third, fifth, vddh_watts, vddnom_watts, out_peak = need(
        output, ["load_h1", "load_h3", "load_h5", "pdc_vddh", "pdc_vddnom", "out_peak"])
    pairs, junctions = deck.pairs(devices), deck.junctions(devices)
    pair_values = need(output, [f"pair{index}" for index in range(len(pairs))])
    junction_values = need(output, [f"junction{index}" for index in range(len(junctions))])
    reverse = reverse_figure(devices, output)

    # work out power, efficiency, harmonics and the worst stress
    pout_watts = power.pout_watts(fundamental, deck.R_LOAD)
    pin_watts = power.available_watts(amplitude, deck.R_SOURCE)
    primary = {
        "pout_dbm": power.dbm(pout_watts),
        "pae_pct": power.pae_pct(pout_watts, pin_watts, vddh_watts + vddnom_watts),
        "drain_eff_pct": power.drain_efficiency_pct(pout_watts, vddh_watts),
        "h3_dbc": 20 * math.log10(third / fundamental),
        "h5_dbc": 20 * math.log10(fifth / fundamental),
        "swing_ratio": out_peak / vdd,
        "stress_v": max(pair_values),
        "forward_v": max(junction_values),
        "junction_reverse_ratio": reverse[0],
    }
    pair_rows = [(label, value) for (label, _), value in zip(pairs, pair_values)]
    junction_rows = [(label, value) for (label, _), value in zip(junctions, junction_values)]
    return primary, pair_rows, junction_rows, reverse


def settled(raw, measured, vddh, vdd):
    from garst.analysis import settle
    from garst.analysis.raw import read

    supplies = {"i(vvddh)": vddh, "i(vvddnom)": vdd, "i(vibias)": vdd}
    time_axis, vectors = read(raw, ["load", "out", *supplies])
    return settle.drift(time_axis, vectors, deck.FREQUENCY, measured, supplies, deck.EARLIER)


def rechecked(folder, netlist, primary, amplitude, measured, stream=None):
    from garst.analysis import recheck

    return recheck.compare_run(folder / "pa.raw", netlist, "pa_stage", list(deck.PORTS), primary,
                               load="load", r_load=deck.R_LOAD, source_amplitude=amplitude, r_source=deck.R_SOURCE,
                               supplies=list(deck.SUPPLIES), frequency=deck.FREQUENCY, cycles=measured,
                               deck=folder / "pa.sp", breakdown=tub_breakdown(MODELS), stream=stream)


def run_pdown(env, folder):
    stage = table()
    vddh, ibias = stage["vddh"]["nominal_v"] * env["vddh_scale"], stage["mirror"]["ibias_a"]
    netlist = prepare(env, folder)
    lines = ["pdown bench", *deck.circuit_lines(env["SIGNOFF_HEADER"], netlist, NETWORKS.resolve(), model_lines(env["SIGNOFF_PROCESS"]),
                                                vddh, env["vdd"], ibias, 0.0, False),
             *deck.pdown_control()]
    output, cpu = run_ngspice(folder, "pdown", lines)
    current, vddh_ua, vddnom_ua, ibias_ua = need(output, ["current_ua", "vddh_ua", "vddnom_ua", "ibias_ua"])
    print(f"VDDh {vddh_ua:.4g} uA, VDDNOM {vddnom_ua:.4g} uA, IBIAS {ibias_ua:.4g} uA; ngspice CPU time {cpu:.1f} s")
    print(f"current_ua = {current:.6g}")
    return []


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the pa, pdown, ramp or cascode bench for signoff.")
    parser.add_argument("bench", choices=("pa", "pdown", "ramp", "cascode"))
    parser.add_argument("--variant", choices=("m3", "m4"), help="the switched-cascode cell of the cascode bench")
    parser.add_argument("--long", action="store_true", help="the datasheet's form: 150 cycles, the last 20 measured")
    args = parser.parse_args(argv)
    started = time.process_time()
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        print(f"bench {args.bench} at {env['SIGNOFF_CORNER']}", flush=True)
        if args.bench == "pdown":
            failures = run_pdown(env, folder)
        elif args.bench == "ramp":
            from garst.bench.ramp import run_ramp

            failures = run_ramp(env, folder)
        elif args.bench == "cascode":
            from garst.bench.cascode import run_cascode

            failures = run_cascode(env, folder, args.variant)
        elif args.long:
            failures = run_pa(env, folder, deck.LONG_CYCLES, deck.LONG_MEASURED)
        else:
            failures = run_pa(env, folder)
    except (BenchError, SizingError, OSError, ValueError) as error:
        print(f"bench {args.bench} failed: {error}", file=sys.stderr)
        return 1
    print(f"bench CPU time {time.process_time() - started:.1f} s")
    for failure in failures:
        print(f"bench {args.bench} failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
