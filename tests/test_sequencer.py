"""Power sequencer in ngspice"""

import bisect
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from garst import ngspice
from garst.analysis.sequence import DONE, STATES, entries, full_power_cycles, judge, read_states
from garst.sizing.table import load

ROOT = Path(__file__).resolve().parents[1]
SEQUENCER = ROOT / "sequencer"
DESIGN = ROOT / "design" / "pa_stage.toml"
CASES = Path(__file__).parent / "cases" / "sequence"
FREQUENCY = 915e6
CLOCK = 32 / FREQUENCY
CLOCK_LINES = [
    "vclock_control clock_control 0 1",
    "aclock clock_control clk sequencer_clock",
    ".model sequencer_clock d_osc(cntl_array=[0 1] freq_array=[28593750 28593750] duty_cycle=0.5 init_phase=180 "
    "rise_delay=1e-12 fall_delay=1e-12)",
]
# The d_osc starts high at 0 s, so its first rising edge comes one period in and the rest follow on
# whole periods.
FIRST_EDGE = CLOCK
# clk_delay of d_state
DELAY = 1e-9
# adc_bridge delay of the rail and envelope levels
INPUT_DELAY = 1e-9
# dac_bridge outputs cross 50 % halfway through their 1 ns edge
EDGE = 0.5e-9
RAMP = 48 / FREQUENCY
VDD, VDDH = 3.3, 4.1
SLEW = 0.5e-6
# VDDNOM's sense falls to its lower level over this time when the rail is lost
DROP_FALL = 1e-9
PG_NOM, PG_H, OFF_NOM, OFF_H = 2.97, 3.28, 0.33, 0.41
SET_CYCLES = 64
TOLERANCE = 0.2e-9
# The 13-bit counter is held clear outside bias_wait and counts once on every clock after the state
# is entered, so it reaches its end count on clock 8191 and the state steps on clock 8192.
COUNTER_BITS = 13
END_COUNT = 2 ** COUNTER_BITS - 1
BIAS_WAIT_CLOCKS = END_COUNT + 1
# Allow 14 ns from the clock edge to count_done, because ngspice-45 moves a d_tff output 1 ns after
# its clk_delay and the carry chain holds twelve 1 ns d_and gates behind it.
COUNT_SETTLE = 14e-9
# A 1 ns step keeps the 290 us run to seconds. A power-good level can be seen up to one step late,
# so every level must cross at least a step and a margin ahead of the clock edge that reads it.
MAX_STEP = 1e-9
CLEARANCE = 0.5e-9
# Force a time point every 50 ps over the RF states, because ngspice places none where the
# envelope's ramp ends and the 0.999 crossing is interpolated across that corner.
FINE_STEP = 50e-12
# The digital counter run needs no analog detail.
COUNTER_STEP = 10e-9
STOP = 290e-6
# allowed drift of a run from the stored reader case
STORED_TOLERANCE = 10e-12

# output, its level, the edge measured and the state that moves it
OUTPUTS = {
    "nom_up": ("en_vddnom", 1.65, "rise", 1), "nom_down": ("en_vddnom", 1.65, "fall", 11),
    "h_up": ("en_vddh", 1.65, "rise", 2), "h_down": ("en_vddh", 1.65, "fall", 10),
    "bias_up": ("bias_en", 1.65, "rise", 3), "bias_down": ("bias_en", 1.65, "fall", 8),
    "env_up_quarter": ("rf_env", 0.25, "rise", 4), "env_up_three": ("rf_env", 0.75, "rise", 4),
    "env_down_three": ("rf_env", 0.75, "fall", 7), "env_down_quarter": ("rf_env", 0.25, "fall", 7),
}


def clock_after(ready):
    """First rising clock edge after ready, which must lie clear of the edges around it to give one answer."""
    count = max(1, math.ceil((ready - FIRST_EDGE) / CLOCK) + 1)
    edge = FIRST_EDGE + (count - 1) * CLOCK
    assert edge - ready > MAX_STEP + CLEARANCE, f"{ready:.4e} s lies just before the clock edge at {edge:.4e} s"
    assert count == 1 or ready - (edge - CLOCK) > CLEARANCE, f"{ready:.4e} s lies just after a clock edge"
    return edge


def hand_entries(drop=None, scale=1.0, stall=False):
    """(state, time) entries worked from the clock, the delays and the model rails.

    drop is the time at which VDDNOM's sense starts to fall to scale times its rail.
    """
    entered = [(0, 0.0)]

    # enter a state at the first clock after the wait from the last entry
    def enter(state, wait=0.0, ready=None):
        ready = entered[-1][1] + wait if ready is None else ready
        entered.append((state, clock_after(ready) + DELAY))

    enter(1)
    enter(2, EDGE + PG_NOM / VDD * SLEW + INPUT_DELAY)
    if stall:
        return entered

    # VDDh crosses 3.28 V 0.40 us after its enable
    enter(3, EDGE + PG_H / VDDH * SLEW + INPUT_DELAY)

    # leave bias_wait on the clock after count_done rises, 8192 clocks after the entry
    clock_of_entry = entered[-1][1] - DELAY
    enter(4, ready=clock_of_entry + END_COUNT * CLOCK + COUNT_SETTLE)

    enter(5, 0.999 * RAMP + INPUT_DELAY)
    if drop is None:
        enter(6)
        enter(7)
    else:
        crossing = (VDD - PG_NOM) / (VDD * (1 - scale)) * DROP_FALL
        enter(7, ready=drop + crossing + INPUT_DELAY)
    enter(8, 0.999 * RAMP + INPUT_DELAY)
    enter(9)
    enter(10)
    enter(11, EDGE + (VDDH - OFF_H) / VDDH * SLEW + INPUT_DELAY)
    enter(12, EDGE + (VDD - OFF_NOM / scale) / VDD * SLEW + INPUT_DELAY)
    return entered


def references(names, hand):
    """Reference time of each named output, the hand entry of the state that moves it."""
    times = dict(hand)
    return {name: times[OUTPUTS[name][3]] for name in names}


def rf_window(hand):
    """Time span of the RF states with a clock either side, from hand entries."""
    times = dict(hand)
    return times[4] - CLOCK, times[7] + RAMP + CLOCK


def deck_lines(measured, vddh_top=VDDH, drop=None, scale=1.0, fixed_rails=False, stop=STOP, max_step=MAX_STEP,
               fine=None, prints=()):
    """The sequencer on slew-limited model rails, or on rails held at their nominal values from the start.

    measured gives the outputs to measure and their reference times, and fine is a (start, end) span
    given a time point every FINE_STEP.
    """
    sense = f"pwl(0 1 {drop} 1 {drop + DROP_FALL} {scale})" if drop is not None else "1"
    if fixed_rails:
        rails = [f"vnom vddnom 0 {VDD}", f"vh vddh 0 {vddh_top}"]
    else:
        rails = [
            f"bn tn 0 v = {VDD}*(v(en_vddnom) > 1.65 ? 1 : 0)",
            "an tn rail ramp",
            f"vsense scale 0 {sense}",
            "bs vddnom 0 v = v(rail)*v(scale)",
            f"bh th 0 v = {vddh_top}*(v(en_vddh) > 1.65 ? 1 : 0)",
            "ah th vddh ramph",
            f".model ramp slew(rise_slope={VDD / SLEW} fall_slope={VDD / SLEW})",
            f".model ramph slew(rise_slope={VDDH / SLEW} fall_slope={VDDH / SLEW})",
        ]
    # place a corner every FINE_STEP with a pulse train
    points = []
    if fine is not None:
        start, end = fine
        pulses = math.ceil((end - start) / (4 * FINE_STEP))
        points = [f"vpoints points 0 pulse(0 1 {start:.9e} {FINE_STEP} {FINE_STEP} {FINE_STEP} {4 * FINE_STEP} {pulses})"]
    return [
        "sequencer alone",
        ".include pa_sequencer.spice",
        *CLOCK_LINES,
        *rails,
        *points,
        "xseq clk vddnom vddh en_vddnom en_vddh bias_en rf_env s3 s2 s1 s0 pa_sequencer",
        f"+ pg_vddnom={PG_NOM} pg_vddh={PG_H} off_vddnom={OFF_NOM} off_vddh={OFF_H} logic_v=3.3 rf_ramp_s={RAMP}",
        ".control",
        "set num_threads=1",
        f"tran 1n {stop} 0 {max_step}",
        "eprint s3 s2 s1 s0",
        *prints,
        # Print to 12 digits from here, because 9 merge the envelope's forced points a few ps apart.
        # The eprint tables above keep the bench's 9.
        "set numdgt=12",
        # Measure each output from its reference time, because meas keeps 7 digits, which step by
        # 100 ps near 290 us. The target is found from the start of the run whatever the reference.
        *(f"meas tran {name} trig at={time!r} targ v({OUTPUTS[name][0]}) val={OUTPUTS[name][1]} {OUTPUTS[name][2]}=1"
          for name, time in measured.items()),
        f"meas tran vddh_end find v(vddh) at={stop * 0.999}",
        f"print {' '.join([*measured, 'vddh_end'])}",
        "let bias_peak = vecmax(v(bias_en))",
        "let env_peak = vecmax(v(rf_env))",
        "print bias_peak env_peak",
        "set wr_singlescale",
        "wrdata envelope.txt rf_env",
        ".endc",
        ".end",
    ]


def normal_lines(prints=()):
    """The deck of the normal sequence, fine over its hand-worked RF states."""
    hand = hand_entries()
    return deck_lines(references(OUTPUTS, hand), fine=rf_window(hand), prints=prints)


def run(folder, lines, measured, stop=STOP):
    """One run of a deck; gives its output, its figures with the outputs' times and the envelope samples."""
    for name in ("pa_sequencer.spice", "pa_sequencer.state"):
        shutil.copy(SEQUENCER / name, folder / name)
    print(f"running ngspice on the sequencer in {folder.name}")
    output, seconds = ngspice.run_lines(folder, "sequencer", lines, 1)
    print(f"ngspice took {seconds:.2f} s of CPU time")
    figures = ngspice.parse_figures(output, [*measured, "vddh_end", "bias_peak", "env_peak"])
    for name, time in measured.items():
        figures[name] += time
    samples = np.loadtxt(folder / "envelope.txt", ndmin=2)
    assert samples.shape[1] == 2 and samples[-1, 0] == pytest.approx(stop), "the envelope does not reach the end"
    return output, figures, samples


def ramps(figures):
    """Start and end of the envelope's rise and fall, extrapolated from its quarter and three-quarter crossings."""
    up = figures["env_up_three"] - figures["env_up_quarter"]
    down = figures["env_down_quarter"] - figures["env_down_three"]
    return (figures["env_up_quarter"] - up / 2, figures["env_up_three"] + up / 2,
            figures["env_down_three"] - down / 2, figures["env_down_quarter"] + down / 2)


def report(entered, hand):
    for (state, time), (_, expected) in zip(entered, hand):
        print(f"{state:2d} {STATES[state]:12s} {time * 1e9:12.4f} ns, hand {expected * 1e9:12.4f} ns")


def rising_edges(history):
    """Times at which bit 0 of a read table rises."""
    return [time for (_, before), (time, after) in zip(history, history[1:]) if not before & 1 and after & 1]


def state_table(text=None):
    """State number to its outputs, bits and (inputs, next state) lines, read from the state file."""
    text = (SEQUENCER / "pa_sequencer.state").read_text() if text is None else text
    table = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if len(fields) == 19 and fields[17] == "->":
            state = int(fields[0])
            table[state] = {"outputs": fields[1:6], "bits": fields[6:10], "next": [(fields[10:17], int(fields[18]))]}
        else:
            assert len(fields) == 9 and fields[7] == "->" and table, f"unparsed state line '{line}'"
            table[state]["next"].append((fields[:7], int(fields[8])))
    return table


def subcircuit(text=None):
    """Ports, XSPICE instances (name to fields) and model types of the sequencer subcircuit."""
    text = (SEQUENCER / "pa_sequencer.spice").read_text() if text is None else text
    lines = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        if line.startswith("+"):
            assert lines, f"continuation with nothing to continue '{line}'"
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports, instances, models = None, {}, {}
    for line in lines:
        fields = line.replace("[", " [ ").replace("]", " ] ").split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            assert fields[1] == "pa_sequencer" and "params:" in fields, f"unparsed subcircuit line '{line}'"
            ports = fields[2:fields.index("params:")]
        elif keyword == ".model":
            assert len(fields) >= 3 and "(" in fields[2], f"unparsed model line '{line}'"
            models[fields[1]] = fields[2].split("(")[0]
        elif keyword.startswith("a"):
            instances[fields[0]] = fields[1:]
        else:
            assert keyword == ".ends", f"unparsed line '{line}'"
    assert ports is not None, "no pa_sequencer subcircuit"
    return ports, instances, models


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    print("running the sequencer without ngspice on PATH")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="ngspice not found on PATH") as error:
        run(tmp_path, deck_lines({}), {})
    print(f"refused: {error.value}")


@pytest.mark.parametrize("ready, refused", [
    (0.0, False),
    (2 * CLOCK - MAX_STEP - CLEARANCE - 1e-12, False),
    (2 * CLOCK - MAX_STEP - CLEARANCE + 1e-12, True),
    (2 * CLOCK, True),
    (CLOCK + CLEARANCE - 1e-12, True),
    (CLOCK + CLEARANCE + 1e-12, False),
])
def test_hand_time_near_a_clock_edge_is_refused(ready, refused):
    print(f"finding the clock after {ready * 1e9:.4f} ns")
    if refused:
        with pytest.raises(AssertionError, match="lies just"):
            clock_after(ready)
    else:
        edge = clock_after(ready)
        print(f"clock edge at {edge * 1e9:.4f} ns")
        assert ready < edge <= ready + CLOCK


@pytest.mark.parametrize("reader, text, words", [
    (state_table, "3  1s 1s 1s 0s 1s  0s 0s 1s 1s  0 x x x x x x 8\n", "unparsed state line"),
    (state_table, "                                1 0 x x x x x -> 8\n", "unparsed state line"),
    (subcircuit, ".subckt pa_sequencer clk\n+ params: logic_v=3.3\nr1 clk 0 1k\n.ends\n", "unparsed line"),
    (subcircuit, ".subckt pa_sequencer clk\n+ params: logic_v=3.3\n.model fsm\n.ends\n", "unparsed model line"),
    (subcircuit, "aclear count_en count_clear inverter\n", "no pa_sequencer subcircuit"),
])
def test_garbled_sequencer_file_is_refused(reader, text, words):
    print(f"reading {text!r} with {reader.__name__}")
    with pytest.raises(AssertionError, match=words):
        reader(text)


def test_state_file_holds_the_new_states():
    print("reading the state file")
    table = state_table()
    assert sorted(table) == list(range(DONE + 1))
    for state, entry in table.items():
        assert int("".join(bit[0] for bit in entry["bits"]), 2) == state, f"state {state} has bits {entry['bits']}"

    # find the full states after rf_up, stepping on every clock of good power
    with_rf = [state for state, entry in table.items() if entry["outputs"][3] == "1s"]
    full = with_rf[1:]
    print(f"rf_en high in {with_rf}, full power in {full}")
    assert with_rf[0] == STATES.index("rf_up")
    assert full == [5, 6]
    assert [STATES[state] for state in full] == ["rf_full1", "rf_full2"]
    assert (["1", "1", "x", "x", "x", "x", "x"], 6) in table[5]["next"]
    assert (["1", "1", "x", "x", "x", "x", "x"], 7) in table[6]["next"]
    assert len(full) * 32 == SET_CYCLES

    # check that only bias_wait runs the counter and only count_done ends it
    counting = [state for state, entry in table.items() if entry["outputs"][4] == "1s"]
    print(f"count_en high in {counting}, bias_wait leaves by {table[3]['next']}")
    assert counting == [STATES.index("bias_wait")]
    assert [inputs for inputs, following in table[3]["next"] if following == 4] == [["1", "1", "x", "x", "x", "x", "1"]]

    # check where a lost power-good leads
    lost = {state: sorted({following for inputs, following in entry["next"] if "0" in inputs[:2]})
            for state, entry in table.items() if state in (2, 3, 4, 5, 6)}
    print(f"lost power-good leads {lost}")
    assert lost == {2: [10], 3: [8], 4: [7], 5: [7], 6: [7]}


def test_subcircuit_counts_the_table_wait_on_a_digital_clock():
    print("reading the sequencer subcircuit and the design table")
    ports, instances, models = subcircuit()
    assert "clk" in ports

    # check that clk drives only the state machine and the counter, through no adc_bridge
    readers = sorted(models[fields[-1]] for fields in instances.values() if "clk" in fields)
    print(f"clk is read by {readers}")
    assert readers == ["d_state"] + ["d_tff"] * COUNTER_BITS

    # check that count_done ends a count that fills every bit and that the table waits as long
    toggles = [name for name, fields in instances.items() if models[fields[-1]] == "d_tff"]
    done = [fields for fields in instances.values() if "count_done" in fields and models[fields[-1]] == "d_and"]
    wait = load(DESIGN)["supply"]["bias_wait_clocks"]
    print(f"{len(toggles)} toggles, count_done from {done}, table bias_wait_clocks {wait}")
    assert len(toggles) == COUNTER_BITS
    assert len(done) == 1 and done[0][-2] == "count_done"
    assert wait == 2 ** len(toggles) == BIAS_WAIT_CLOCKS


def test_normal_sequence_against_hand(tmp_path):
    hand = hand_entries()
    output, figures, samples = run(tmp_path, normal_lines(), references(OUTPUTS, hand))
    history = read_states(output)
    entered = entries(history)
    report(entered, hand)
    assert [state for state, _ in entered] == list(range(DONE + 1))
    for (state, time), (_, expected) in zip(entered, hand):
        assert time == pytest.approx(expected, abs=TOLERANCE), f"state {state} ({STATES[state]})"

    # check that each enable switches halfway through its dac edge after its state
    times = dict(entered)
    for name in ("nom_up", "h_up", "bias_up", "bias_down", "h_down", "nom_down"):
        state = OUTPUTS[name][3]
        print(f"{name} {figures[name] * 1e9:.4f} ns, state {state} at {times[state] * 1e9:.4f} ns")
        assert figures[name] == pytest.approx(times[state] + EDGE, abs=TOLERANCE), name

    # check the envelope ramps from the entries of rf_up and rf_down
    up_start, up_end, down_start, down_end = ramps(figures)
    print(f"envelope up {up_start * 1e9:.4f} to {up_end * 1e9:.4f} ns, down {down_start * 1e9:.4f} to {down_end * 1e9:.4f} ns")
    assert up_start == pytest.approx(times[4], abs=TOLERANCE)
    assert up_end == pytest.approx(times[4] + RAMP, abs=TOLERANCE)
    assert down_start == pytest.approx(times[7], abs=TOLERANCE)
    assert down_end == pytest.approx(times[7] + RAMP, abs=TOLERANCE)

    # compare the full-power time with the hand figure
    # It is longer than the set burst because rf_up holds for a second clock while the envelope ramps.
    cycles = full_power_cycles(samples[:, 0], samples[:, 1], FREQUENCY)
    expected = (times[7] + 0.001 * RAMP - times[4] - 0.999 * RAMP) * FREQUENCY
    print(f"full power {cycles:.3f} RF cycles, hand {expected:.3f}")
    assert cycles == pytest.approx(expected, abs=TOLERANCE * FREQUENCY)
    assert judge(entered, cycles, SET_CYCLES) == (True, [])

    # check that the stored reader case is still this run's
    stored = read_states((CASES / "normal.out").read_text())
    print(f"stored case has {len(stored)} rows, this run {len(history)}")
    assert [state for _, state in stored] == [state for _, state in history], "regenerate tests/cases/sequence"
    for (time, state), (stored_time, _) in zip(history, stored):
        assert time == pytest.approx(stored_time, abs=STORED_TOLERANCE), f"state {state}, regenerate tests/cases/sequence"


def test_counter_alone_ends_the_bias_wait(tmp_path):
    # Hold both rails good from the start, so that the states before bias_wait step on the first three clocks.
    stop = FIRST_EDGE + (3 + BIAS_WAIT_CLOCKS) * CLOCK - CLOCK / 4
    prints = ["eprint clk", "eprint xseq.count_en xseq.count_done"]
    lines = deck_lines({}, fixed_rails=True, stop=stop, max_step=COUNTER_STEP, prints=prints)
    output, _, _ = run(tmp_path, lines, {}, stop=stop)
    entered = entries(read_states(output))
    print(f"entries {[(state, round(time * 1e9, 4)) for state, time in entered]}")
    assert [state for state, _ in entered] == [0, 1, 2, 3, 4]
    times = dict(entered)
    assert times[3] == pytest.approx(FIRST_EDGE + 2 * CLOCK + DELAY, abs=TOLERANCE)
    held = times[4] - times[3]
    print(f"bias_wait held {held * 1e9:.4f} ns, {held / CLOCK:.4f} clocks")
    assert held == pytest.approx(BIAS_WAIT_CLOCKS * CLOCK, abs=TOLERANCE)

    # check that the clock rises one period in and on every period after it
    edges = rising_edges(read_states(output, bits=("clk",)))
    print(f"{len(edges)} rising clock edges, first at {edges[0] * 1e9:.4f} ns, last at {edges[-1] * 1e9:.4f} ns")
    assert len(edges) == BIAS_WAIT_CLOCKS + 3
    assert edges[0] == pytest.approx(FIRST_EDGE, abs=1e-12)
    assert edges[-1] == pytest.approx(FIRST_EDGE + (len(edges) - 1) * CLOCK, abs=1e-12)

    # sample count_en and count_done where the state machine reads them, just before chosen clocks
    counter = read_states(output, bits=("xseq.count_en", "xseq.count_done"))
    counter_times = [time for time, _ in counter]
    clock_of_entry = times[3] - DELAY
    chosen = {1: 2, END_COUNT: 2, BIAS_WAIT_CLOCKS: 3}
    sampled = {}
    for clock in chosen:
        crossing = clock_of_entry + clock * CLOCK
        sampled[clock] = counter[bisect.bisect_left(counter_times, crossing) - 1][1]
    print(f"count_en and count_done before clocks of bias_wait {sampled}")
    assert sampled == chosen

    # check that count_done last rises after clock 8191 and that no clock edge meets an earlier pulse
    rises = rising_edges(counter)
    falls = [time for (_, before), (time, after) in zip(counter, counter[1:]) if before & 1 and not after & 1]
    print(f"count_done rises at {[round(time * 1e9, 4) for time in rises]} ns")
    assert rises[-1] == pytest.approx(clock_of_entry + END_COUNT * CLOCK + COUNT_SETTLE, abs=TOLERANCE)
    assert len(falls) == len(rises)
    for rise, fall in zip(rises[:-1], falls[:-1]):
        assert edges[bisect.bisect_left(edges, rise)] > fall, f"count_done pulses across a clock edge at {rise:.6e} s"
    print(f"{len(rises) - 1} short pulses of count_done before its end, none across a clock edge")
    assert counter[-1][1] == 0 and counter[-1][0] < times[4] + CLOCK / 2

    # check the count against the design table
    wait = load(DESIGN)["supply"]["bias_wait_clocks"]
    print(f"design table bias_wait_clocks {wait}")
    assert held == pytest.approx(wait * CLOCK, abs=TOLERANCE)


def test_stalled_power_good_holds_vddh_up(tmp_path):
    hand = hand_entries(stall=True)
    measured = references(("nom_up", "h_up"), hand)
    output, figures, samples = run(tmp_path, deck_lines(measured, vddh_top=3.0), measured)
    history = read_states(output)
    entered = entries(history)
    report(entered, hand)
    assert [state for state, _ in entered] == [0, 1, 2]
    for (state, time), (_, expected) in zip(entered, hand):
        assert time == pytest.approx(expected, abs=TOLERANCE), f"state {state} ({STATES[state]})"

    # check that the rail stays at 3.0 V and nothing after vddh_up turns on
    print(f"VDDh at the end {figures['vddh_end']} V, bias_en peak {figures['bias_peak']} V, "
          f"envelope peak {figures['env_peak']}")
    assert figures["vddh_end"] == pytest.approx(3.0, abs=1e-3)
    assert figures["bias_peak"] < 0.01
    assert figures["env_peak"] < 0.001
    cycles = full_power_cycles(samples[:, 0], samples[:, 1], FREQUENCY)
    done, reasons = judge(entered, cycles, SET_CYCLES)
    print(reasons)
    assert not done
    assert reasons[0] == "state 3 (bias_wait) was never entered"
    assert reasons[-1] == "the envelope was at full power for 0 RF cycles, fewer than the set 64"


def test_vddnom_lost_in_the_burst_powers_down_in_order(tmp_path):
    # drop VDDNOM's sense to 0.7 of its rail halfway through rf_full1
    drop = hand_entries()[5][1] + CLOCK / 2
    hand = hand_entries(drop=drop, scale=0.7)
    measured = references(OUTPUTS, hand)
    lines = deck_lines(measured, drop=drop, scale=0.7, fine=rf_window(hand))
    output, figures, samples = run(tmp_path, lines, measured)
    entered = entries(read_states(output))
    report(entered, hand)
    states = [state for state, _ in entered]
    assert states == [0, 1, 2, 3, 4, 5, 7, 8, 9, 10, 11, 12]
    for (state, time), (_, expected) in zip(entered, hand):
        assert time == pytest.approx(expected, abs=TOLERANCE), f"state {state} ({STATES[state]})"

    # check the power-down order
    times = dict(entered)
    _, _, down_start, down_end = ramps(figures)
    order = [("envelope down", down_start), ("envelope off", down_end), ("bias_en off", figures["bias_down"]),
             ("en_vddh off", figures["h_down"]), ("en_vddnom off", figures["nom_down"])]
    print(", ".join(f"{name} {time * 1e9:.4f} ns" for name, time in order))
    assert [time for _, time in order] == sorted(time for _, time in order)
    assert down_start == pytest.approx(times[7], abs=TOLERANCE)
    assert down_end == pytest.approx(times[7] + RAMP, abs=TOLERANCE)
    assert figures["bias_down"] == pytest.approx(times[8] + EDGE, abs=TOLERANCE)
    assert figures["h_down"] == pytest.approx(times[10] + EDGE, abs=TOLERANCE)
    assert figures["nom_down"] == pytest.approx(times[11] + EDGE, abs=TOLERANCE)

    cycles = full_power_cycles(samples[:, 0], samples[:, 1], FREQUENCY)
    done, reasons = judge(entered, cycles, SET_CYCLES)
    print(f"full power {cycles:.3f} RF cycles: {reasons}")
    assert not done
    assert "state 6 (rf_full2) was never entered" in reasons
    assert reasons[-1].startswith("the envelope was at full power for")
