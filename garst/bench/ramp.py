"""Ramp bench"""

import json
import math
import shutil
import sys
from pathlib import Path

from garst.bench import deck
from garst.bench.common import NETWORKS, STAGE_SCHEMATIC, need, prepare, reverse_figure, run_ngspice, table
from garst.bench.tubs import MODELS, model_lines
from garst.sizing.kit import tub_breakdown

SEQUENCER = Path("sequencer")
STATE_BITS = ("s3", "s2", "s1", "s0")
RF_POINTS_PER_CYCLE = 100
# 100 steps a ramp left a numerical overshoot of G4 as SB4 turns on during VDDh's ramp, and 1000
# stop ngspice with too small a time step at the cold corners as VDDNOM passes 0.78 V
STEPS_PER_RAMP = 500
RF_UP = 4
# RF cycles of carrier before the envelope starts and after it can have ended, and the clocks of the
# RF states besides the two ramps (two at full power, one each for the clocks that find the ramps' ends)
CARRIER_MARGIN_CYCLES = 2
RF_STATE_CLOCKS = 4
# time steps that the run goes on after the timing pass saw the sequence end
AFTER_DONE_STEPS = 3
# the timing pass runs this many ramp times and clocks, enough for every state with room to spare
BOUND_RAMPS = 6
BOUND_CLOCKS = 40


class Timing:
    """Clock, ramps and levels of one ramp run, from the table and the corner."""

    def __init__(self, stage, vdd, vddh):
        supply = stage["supply"]
        self.period = 1 / deck.FREQUENCY
        self.clock = supply["clock_rf_cycles"] * self.period
        self.ramp_s = supply["ramp_s"]
        self.rf_ramp_s = supply["rf_ramp_cycles"] * self.period
        self.burst_cycles = supply["rf_burst_cycles"]
        self.regulator_ohm = supply["regulator_ohm"]
        self.good = supply["power_good_v"]
        self.off = supply["off_v"]
        self.vdd, self.vddh = vdd, vddh
        self.tmax = self.ramp_s / STEPS_PER_RAMP
        clocks = BOUND_CLOCKS + supply["bias_wait_clocks"]
        self.bound = float(f"{BOUND_RAMPS * self.ramp_s + clocks * self.clock + 2 * self.rf_ramp_s:.6g}")


def regulator_lines(name, enable, node, volts, timing):
    """A regulator that ramps its rail from 0 to volts in the ramp time while enabled, behind its output resistance."""
    slope = volts / timing.ramp_s
    return [f"b{name}_target {name}_target 0 v = {volts:.6g}*(v({enable}) > {timing.vdd / 2:.6g} ? 1 : 0)",
            f"a{name}_slew {name}_target {name}_ramped {name}_slew",
            f".model {name}_slew slew(rise_slope={slope:.6g} fall_slope={slope:.6g})",
            f"e{name} {name}_source 0 {name}_ramped 0 1",
            f"v{name} {name}_source {name}_sense 0",
            f"r{name}_out {name}_sense {node} {timing.regulator_ohm:g}"]


def sequencer_lines(timing):
    """The sequencer on the bench's clock, reading the rails at the board and driving BIAS_EN's lead."""
    return [f".include {(SEQUENCER / 'pa_sequencer.spice').resolve()}",
            # clock the sequencer digitally, because an analog clock's breakpoints stall the time step as
            # the stack's switches turn on during the VDDNOM ramp
            "vclock_control clock_control 0 1",
            "aclock clock_control clk sequencer_clock",
            f".model sequencer_clock d_osc(cntl_array=[0 1] freq_array=[{1 / timing.clock:.9g} {1 / timing.clock:.9g}] "
            "duty_cycle=0.5 init_phase=180 rise_delay=1e-12 fall_delay=1e-12)",
            f"xseq clk vddnom_board vddh en_vddnom en_vddh bias_en_lead rf_env {' '.join(STATE_BITS)} pa_sequencer "
            f"pg_vddnom={timing.good['vddnom']:.6g} pg_vddh={timing.good['vddh']:.6g} "
            f"off_vddnom={timing.off['vddnom']:.6g} off_vddh={timing.off['vddh']:.6g} "
            f"logic_v={timing.vdd:.6g} rf_ramp_s={timing.rf_ramp_s:.6g}"]


def carrier_lines(amplitude, window, timing):
    """The RF source's open-circuit voltage: its envelope times a carrier written point by point over the window.

    The carrier is a PWL of RF_POINTS_PER_CYCLE points a cycle inside the window and 0 outside it,
    so that its breakpoints force fine steps in the RF window only.
    """
    lines = ["brf source_open 0 v = v(rf_env)*v(carrier)"]
    if window is None:
        return lines + ["vcarrier carrier 0 0"]
    start, end = window
    first, last = round(start / timing.period), round(end / timing.period)
    step = timing.period / RF_POINTS_PER_CYCLE
    points = ["0 0"]
    for index in range((last - first) * RF_POINTS_PER_CYCLE + 1):
        time = first * timing.period + index * step
        value = amplitude * math.sin(2 * math.pi * index / RF_POINTS_PER_CYCLE)
        points.append(f"{time:.9e} {value:.6g}")
    lines.append("vcarrier carrier 0 pwl(")
    lines += [f"+ {point}" for point in points]
    lines.append("+ )")
    return lines


def ramp_lines(env, netlist, stage, timing, amplitude, window, tstop, control):
    """The ramp deck: the stage in its package, the regulators, the sequencer and the gated RF source."""
    return ["ramp bench",
            *deck.stage_lines(env["SIGNOFF_HEADER"], netlist, NETWORKS.resolve(), model_lines(env["SIGNOFF_PROCESS"])),
            *regulator_lines("vddnom", "en_vddnom", "vddnom_board", timing.vdd, timing),
            *regulator_lines("vddh", "en_vddh", "vddh", timing.vddh, timing),
            deck.reference_line("vddnom_board", stage["mirror"]["ibias_a"]),
            *sequencer_lines(timing),
            *carrier_lines(amplitude, window, timing),
            # keep the pa bench's truncation tolerance, because XSPICE's own (1) stalls the time step on
            # microvolt trapezoidal ringing of VSS while VDDNOM ramps up
            ".control", "set num_threads=1", "option klu xtrtol=7",
            f"tran {timing.tmax / 10:.6g} {tstop:.6g} 0 {timing.tmax:.6g}",
            *control,
            f"eprint {' '.join(STATE_BITS)}",
            ".endc", ".end"]


def carrier_window(entered, timing):
    """Start and end of the carrier in whole RF cycles, from rf_up's entry to the latest end of the envelope.

    Both passes are the same circuit until the envelope starts, so rf_up's entry carries over from
    the timing pass. The envelope's end is bounded from the clocks of the RF states rather than read
    from the timing pass, because that pass steps too coarsely to see the envelope's levels on time.
    """
    times = dict(entered)
    if RF_UP not in times:
        return None
    ramp_clocks = math.ceil(timing.rf_ramp_s / timing.clock)
    start = times[RF_UP] - CARRIER_MARGIN_CYCLES * timing.period
    end = times[RF_UP] + (ramp_clocks + RF_STATE_CLOCKS) * timing.clock + timing.rf_ramp_s + CARRIER_MARGIN_CYCLES * timing.period
    return (math.floor(start / timing.period) * timing.period, math.ceil(end / timing.period) * timing.period)


def run_ramp(env, folder, stage=None, schematic=STAGE_SCHEMATIC, input_dbm=None, stream=None):
    """Failures of one ramp run, its figures written to stream (standard output when None) and into the run folder."""
    from garst.analysis import sequence
    from garst.analysis.netlist import kit_devices, netlist_size

    stream = sys.stdout if stream is None else stream
    stage = table() if stage is None else stage
    netlist = prepare(env, folder, schematic, stream=stream)
    devices = kit_devices(netlist, "pa_stage", ports=list(deck.PORTS), global_nodes=("sub_tub",))
    shutil.copy(SEQUENCER / "pa_sequencer.state", folder / "pa_sequencer.state")
    timing = Timing(stage, env["vdd"], stage["vddh"]["nominal_v"] * env["vddh_scale"])
    if input_dbm is None:
        input_dbm = stage["stack"]["input_dbm"]
    amplitude = deck.source_amplitude(input_dbm)

    # find the state times without RF, with steps as coarse as the supply ramps allow
    output, timing_cpu = run_ngspice(folder, "ramp_timing", ramp_lines(env, netlist, stage, timing, amplitude, None,
                                                                       timing.bound, []))
    found = sequence.entries(sequence.read_states(output, STATE_BITS))
    window = carrier_window(found, timing)
    done_at = dict(found).get(sequence.DONE)
    tstop = timing.bound if done_at is None else done_at + AFTER_DONE_STEPS * timing.tmax
    tstop = float(f"{tstop:.6g}")

    # run the sequence again with the carrier over the RF window, saving every device node
    nodes = {node for device in devices for node in device.terminals.values() if node != "0"}
    saved = [f"v({node})" for node in sorted(nodes | {"load", "out", "vddh", "vddnom_board", "rf_env", "carrier"})]
    control = [f"write ramp.raw {' '.join(saved)}", *deck.whole_run_probe_lines(devices)]
    output, rf_cpu = run_ngspice(folder, "ramp", ramp_lines(env, netlist, stage, timing, amplitude, window, tstop, control))

    # judge the sequence from the states and the envelope
    history = sequence.read_states(output, STATE_BITS)
    entered = sequence.entries(history)
    failures = []
    time_axis, vectors = _read(folder / "ramp.raw", ["rf_env"])
    outside = _envelope_outside(time_axis, vectors["rf_env"], window)
    if outside:
        failures.append(outside)
    cycles = sequence.full_power_cycles(time_axis, vectors["rf_env"], deck.FREQUENCY)
    done, reasons = sequence.judge(entered, cycles, timing.burst_cycles)

    # read the probes and recheck them over the whole sequence
    pair_values = need(output, [f"pair{index}" for index in range(len(deck.pairs(devices)))])
    junction_values = need(output, [f"junction{index}" for index in range(len(deck.junctions(devices)))])
    reverse = reverse_figure(devices, output)
    pair_rows = list(zip([label for label, _ in deck.pairs(devices)], pair_values))
    junction_rows = list(zip([label for label, _ in deck.junctions(devices)], junction_values))
    primary = {"stress_v": max(pair_values), "forward_v": max(junction_values), "junction_reverse_ratio": reverse[0]}
    (folder / "primary.json").write_text(json.dumps(primary, indent=1))
    (folder / "pairs.txt").write_text("".join(f"{label} {value:.4f}\n" for label, value in pair_rows))
    (folder / "junctions.txt").write_text("".join(f"{label} {value:.4f}\n" for label, value in junction_rows))
    failures += _rechecked(folder, netlist, primary, time_axis[0], time_axis[-1], stream)

    # print the figures that signoff reads, then the states and the CPU time
    worst_pair = max(pair_rows, key=lambda row: row[1])[0]
    worst_junction = max(junction_rows, key=lambda row: row[1])[0]
    print(f"netlist: {netlist_size(netlist, 'pa_stage')}", file=stream)
    print(f"worst pair {worst_pair}, worst junction {worst_junction}, largest reverse bias {reverse[2]:.4g} V on {reverse[1]}",
          file=stream)
    for reason in reasons:
        print(f"sequence: {reason}", file=stream)
    print(f"full-power RF cycles {cycles:.2f} against the set {timing.burst_cycles}", file=stream)
    for state, time in entered:
        print(f"t_{sequence.STATES[state]}_us = {time * 1e6:.6g}", file=stream)
    for name, value in primary.items():
        print(f"{name} = {value:.6g}", file=stream)
    print(f"sequence_done = {1 if done else 0}", file=stream)
    print(f"ngspice CPU time {timing_cpu + rf_cpu:.1f} s (timing pass {timing_cpu:.1f} s, RF pass {rf_cpu:.1f} s)",
          file=stream)
    figures = dict(primary, sequence_done=int(done), full_power_cycles=cycles, worst_pair=worst_pair,
                   worst_junction=worst_junction, entered={sequence.STATES[state]: time for state, time in entered},
                   cpu_s=timing_cpu + rf_cpu)
    (folder / "figures.json").write_text(json.dumps(figures, indent=1))
    return failures


def _read(raw, names):
    from garst.analysis.raw import read

    return read(raw, names)


def _envelope_outside(time_axis, envelope, window):
    """A failure line when the envelope is on outside the carrier's window, else None."""
    import numpy as np

    time_axis, envelope = np.asarray(time_axis, dtype=float), np.asarray(envelope, dtype=float)
    if window is None:
        outside = np.ones(time_axis.size, dtype=bool)
    else:
        outside = (time_axis < window[0]) | (time_axis > window[1])
    if np.any(envelope[outside] > 1e-9):
        where = time_axis[outside][np.argmax(envelope[outside])]
        return f"the RF envelope is on at {where * 1e6:.4g} us, outside the carrier's window"
    return None


def _rechecked(folder, netlist, primary, t0, t1, stream):
    from garst.analysis import recheck

    return recheck.compare_window(folder / "ramp.raw", netlist, "pa_stage", list(deck.PORTS), primary, t0, t1,
                                  deck=folder / "ramp.sp", breakdown=tub_breakdown(MODELS), stream=stream)
