"""Independent recheck of the pa figures"""

import argparse
import json
import math
import sys
from pathlib import Path

from garst.analysis import AnalysisError, harmonics, power, raw, stress
from garst.analysis.netlist import kit_devices, nodes
from garst.checks.schematic import NUMBER, logical_lines

# largest differences from the primary figures, in each figure's unit
TOLERANCES = {"pout_dbm": 0.05, "pae_pct": 0.5, "stress_v": 0.005, "forward_v": 0.005, "junction_reverse_ratio": 0.001}
UNITS = {"pout_dbm": "dB", "pae_pct": "percentage points", "stress_v": "V", "forward_v": "V", "junction_reverse_ratio": ""}
# figures that every recheck gives; the reverse ratio only where breakdown voltages are given
CORE = ("pout_dbm", "pae_pct", "stress_v", "forward_v")


def read_deck(deck):
    """Top-level V sources of a bench deck as (+ node, - node, DC volts or None) by name, and its .global nodes."""
    path = Path(deck)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise AnalysisError(f"deck {path} cannot be read ({error})") from None
    sources, global_nodes, depth = {}, set(), 0

    # skip the title line, subcircuits and the control block
    for number, line in logical_lines(text, str(path)):
        words = line.lower().split()
        if number == 1:
            continue
        if words[0] in (".subckt", ".control"):
            depth += 1
        elif words[0] in (".ends", ".endc"):
            depth -= 1
        elif words[0] == ".global":
            global_nodes.update(words[1:])
        elif depth == 0 and words[0].startswith("v") and len(words) >= 3:
            plus, minus = ("0" if node == "gnd" else node for node in words[1:3])
            value = words[4:] if words[3:4] == ["dc"] else words[3:]
            volts = float(value[0]) if len(value) == 1 and NUMBER.match(value[0]) else None
            sources[words[0]] = (plus, minus, volts)
    return sources, global_nodes


def supply_sources(entries, deck=None):
    """(source, + node, - node, DC volts or None) of every supply, given as SOURCE=NODE or found in the deck."""
    if isinstance(entries, str):
        entries = entries.split(",")
    found = read_deck(deck)[0] if deck is not None else {}
    result = []
    for entry in entries:
        source, equals, node = entry.strip().lower().partition("=")
        if not source or (equals and not node):
            raise AnalysisError(f"supply {entry.strip()!r} is not SOURCE or SOURCE=NODE")
        if equals:
            result.append((source, node, "0", None))
        elif deck is None:
            raise AnalysisError(f"supply {source} needs its node ({source}=NODE) or the bench deck that defines it")
        elif source not in found:
            raise AnalysisError(f"deck {deck} has no source {source}")
        else:
            result.append((source, *found[source]))
    if not result:
        raise AnalysisError("no supply given")
    return result


def figures(raw_path, netlist, top, ports, load, r_load, source_amplitude, r_source, sources,
            frequency, cycles, global_nodes=(), breakdown=None):
    """Worst stress, worst forward bias, Pout and PAE recomputed from the raw file.

    With breakdown, the diode models' breakdown voltages by model name, the worst ratio of a
    diode's reverse voltage to its breakdown voltage is recomputed too.
    """
    devices = kit_devices(netlist, top, ports=ports, global_nodes=global_nodes)
    if not devices:
        raise AnalysisError(f".subckt {top} holds no kit device")

    # read every vector at once, so that every missing one is named
    currents = [f"i({source})" for source, *_ in sources]
    terminals = [node for _, plus, minus, volts in sources if volts is None for node in (plus, minus) if node != "0"]
    wanted = list(dict.fromkeys(nodes(devices) + [load.lower()] + terminals + currents))
    time, vectors = raw.read(raw_path, wanted)
    t0, t1 = harmonics.window(time, frequency, cycles)

    # stress and forward bias of the listed devices
    worst_pair = stress.worst(stress.pair_peaks(devices, vectors, time, t0, t1))
    worst_junction = stress.worst(stress.forward(devices, vectors, time, t0, t1))

    # output power, and DC power from each source's constant or saved voltage
    fundamental = harmonics.phasors(time, vectors[load.lower()], frequency, t0, cycles, orders=(1,))[1]
    pout = power.pout_watts(fundamental, r_load)
    pdc = 0.0
    for source, plus, minus, volts in sources:
        if volts is None:
            volts = (vectors[plus] if plus != "0" else 0.0) - (vectors[minus] if minus != "0" else 0.0)
        pdc += power.supply_watts(time, volts, vectors[f"i({source})"], t0, t1)
    pin = power.available_watts(source_amplitude, r_source)
    result = {"stress_v": worst_pair.volts, "forward_v": worst_junction.volts,
              "pout_dbm": power.dbm(pout), "pae_pct": power.pae_pct(pout, pin, pdc),
              "stress_at": f"{worst_pair.device} {worst_pair.pair}",
              "forward_at": f"{worst_junction.device} {worst_junction.pair}"}

    # reverse bias of the tub and well diodes against their breakdown voltages
    if breakdown is not None:
        result.update(_reverse(devices, vectors, time, t0, t1, breakdown))
    return result


def window_figures(raw_path, netlist, top, ports, t0, t1, global_nodes=(), breakdown=None):
    """Worst stress, worst forward bias and, with breakdown, the worst reverse ratio over [t0, t1] from the raw file."""
    devices = kit_devices(netlist, top, ports=ports, global_nodes=global_nodes)
    if not devices:
        raise AnalysisError(f".subckt {top} holds no kit device")
    time, vectors = raw.read(raw_path, nodes(devices))
    worst_pair = stress.worst(stress.pair_peaks(devices, vectors, time, t0, t1))
    worst_junction = stress.worst(stress.forward(devices, vectors, time, t0, t1))
    result = {"stress_v": worst_pair.volts, "forward_v": worst_junction.volts,
              "stress_at": f"{worst_pair.device} {worst_pair.pair}",
              "forward_at": f"{worst_junction.device} {worst_junction.pair}"}
    if breakdown is not None:
        result.update(_reverse(devices, vectors, time, t0, t1, breakdown))
    return result


def _reverse(devices, vectors, time, t0, t1, breakdown):
    """The worst ratio of a diode's reverse voltage to its model's breakdown voltage, and its diode."""
    models = {device.path: device.model.lower() for device in devices}
    limits = {model.lower(): volts for model, volts in breakdown.items()}
    rows = stress.diode_reverse(devices, vectors, time, t0, t1)
    missing = sorted({models[row.device] for row in rows} - set(limits))
    if missing:
        raise AnalysisError(f"no breakdown voltage for {', '.join(missing)}")
    ratios = [stress.Row(row.device, row.pair, row.volts / limits[models[row.device]]) for row in rows]
    worst_ratio = stress.worst(ratios)
    return {"junction_reverse_ratio": worst_ratio.volts, "reverse_at": worst_ratio.device}


def primary_figures(primary):
    """The four primary figures from a dict or from the bench's JSON file."""
    where = "primary figures"
    if not isinstance(primary, dict):
        path = Path(primary)
        where = f"primary figures {path}"
        try:
            primary = json.loads(path.read_text(encoding="utf-8"))
        except FileNotFoundError:
            raise AnalysisError(f"primary figures not found: {path}") from None
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise AnalysisError(f"{where} cannot be read ({error})") from None
        if not isinstance(primary, dict):
            raise AnalysisError(f"{where} are not a JSON object")
    result = {}
    for name in TOLERANCES:
        if name not in CORE and name not in primary:
            continue
        value = primary.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise AnalysisError(f"{where} have no number {name} (found {value!r})")
        result[name] = float(value)
    return result


def compare(recheck, primary, core=CORE):
    """One line for every figure that differs from the primary by more than its tolerance.

    Every figure of core must be in both sets, and every other figure that the recheck gives.
    """
    mismatches = []
    for name, tolerance in TOLERANCES.items():
        if name not in core and name not in recheck:
            continue
        if name not in recheck or name not in primary:
            mismatches.append(f"{name} is missing from the {'recheck' if name not in recheck else 'primary'} figures")
            continue
        difference = abs(recheck[name] - primary[name])
        if not difference <= tolerance * (1 + 1e-9):
            mismatches.append(f"{name} differs by {difference:.4g} {UNITS[name]} (primary {primary[name]:.6g}, "
                              f"recheck {recheck[name]:.6g}, tolerance {tolerance:g})")
    return mismatches


def compare_run(raw_path, netlist, top, ports, primary, load="load", r_load=25.0, source_amplitude=None,
                r_source=50.0, supplies=("vvddh", "vvddnom"), frequency=915e6, cycles=8, deck=None, echo=True,
                breakdown=None, stream=None):
    """Mismatches between the primary figures and the ones recomputed from the raw file, printed as it goes.

    With echo, the figures and mismatches are written to stream, or to standard output when stream is None.
    """
    stream = sys.stdout if stream is None else stream
    if source_amplitude is None:
        raise AnalysisError("no RF source amplitude given, so Pin and PAE cannot be recomputed")
    global_nodes = read_deck(deck)[1] if deck is not None else ()
    rechecked = figures(raw_path, netlist, top, ports, load, r_load, source_amplitude, r_source,
                        supply_sources(supplies, deck), frequency, cycles, global_nodes, breakdown)
    if echo:
        for name in TOLERANCES:
            if name in rechecked:
                print(f"recheck_{name} = {rechecked[name]:.6g}", file=stream)
        print(f"recheck worst pair: {rechecked['stress_at']}", file=stream)
        print(f"recheck worst junction: {rechecked['forward_at']}", file=stream)
    mismatches = compare(rechecked, primary_figures(primary))
    if echo:
        for line in mismatches:
            print(f"recheck mismatch: {line}", file=stream)
    return mismatches


def compare_window(raw_path, netlist, top, ports, primary, t0, t1, deck=None, breakdown=None, stream=None):
    """Mismatches between the primary stress, forward and reverse figures and the ones recomputed over [t0, t1]."""
    stream = sys.stdout if stream is None else stream
    global_nodes = read_deck(deck)[1] if deck is not None else ()
    rechecked = window_figures(raw_path, netlist, top, ports, t0, t1, global_nodes, breakdown)
    for name in TOLERANCES:
        if name in rechecked:
            print(f"recheck_{name} = {rechecked[name]:.6g}", file=stream)
    print(f"recheck worst pair: {rechecked['stress_at']}", file=stream)
    print(f"recheck worst junction: {rechecked['forward_at']}", file=stream)
    core = ("stress_v", "forward_v") + (("junction_reverse_ratio",) if breakdown is not None else ())
    mismatches = compare(rechecked, _window_primary(primary, core), core)
    for line in mismatches:
        print(f"recheck mismatch: {line}", file=stream)
    return mismatches


def _window_primary(primary, names):
    """The named figures of a dict of primary figures, each a finite number."""
    result = {}
    for name in names:
        value = primary.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise AnalysisError(f"primary figures have no number {name} (found {value!r})")
        result[name] = float(value)
    return result


class _Parser(argparse.ArgumentParser):
    """Argument parser that fails with exit status 1 like every other failure of the recheck."""

    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"recheck failed: {message}")
        sys.exit(1)


def main(argv=None):
    parser = _Parser(prog="python -m garst.analysis.recheck", description=__doc__)
    parser.add_argument("--raw", required=True, help="ngspice raw file of the pa run")
    parser.add_argument("--netlist", required=True, nargs="+", help="SPICE files that define the stage")
    parser.add_argument("--top", required=True, help="subcircuit of the stage")
    parser.add_argument("--ports", required=True, help="bench nodes on the stage's ports, in port order")
    parser.add_argument("--primary", required=True, help="JSON file of the primary figures")
    parser.add_argument("--load", default="load", help="node of the load resistor")
    parser.add_argument("--r-load", type=float, default=25.0)
    parser.add_argument("--source-amplitude", type=float, required=True,
                        help="open-circuit peak amplitude of the RF source in V")
    parser.add_argument("--r-source", type=float, default=50.0)
    parser.add_argument("--supplies", default="vvddh,vvddnom",
                        help="supply sources, each as SOURCE=NODE or as SOURCE found in --deck")
    parser.add_argument("--deck", help="bench deck whose top-level V lines give each supply's nodes and DC value, "
                                       "and whose .global nodes keep their names inside the stage")
    parser.add_argument("--frequency", type=float, default=915e6)
    parser.add_argument("--cycles", type=int, default=8)
    args = parser.parse_args(argv)

    try:
        mismatches = compare_run(args.raw, args.netlist, args.top, args.ports, args.primary, args.load, args.r_load,
                                 args.source_amplitude, args.r_source, args.supplies, args.frequency, args.cycles,
                                 args.deck)
    except ValueError as error:
        print(f"recheck failed: {error}")
        return 1
    print("recheck failed" if mismatches else "recheck passed")
    return 1 if mismatches else 0


if __name__ == "__main__":
    sys.exit(main())
