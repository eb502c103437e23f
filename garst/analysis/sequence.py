"""Power sequence of a ramp"""

import math
import re

from garst.analysis import AnalysisError

STATES = (
    "off", "vddnom_up", "vddh_up", "bias_wait", "rf_up", "rf_full1", "rf_full2",
    "rf_down", "bias_off1", "bias_off2", "vddh_down", "vddnom_down", "done",
)
DONE = 12

BIT = re.compile(r"([01])[srzu]")


def named(state):
    return f"state {state} ({STATES[state]})"


def tables(text):
    """Every eprint table of the text as its node names and its rows of fields."""
    lines = text.splitlines()
    found = []
    for start, line in enumerate(lines):
        if line.strip() != "Time or Step":
            continue
        index = start + 1
        names = []
        while index < len(lines) and lines[index].strip():
            names.append(lines[index].strip())
            index += 1
        while index < len(lines) and not lines[index].strip():
            index += 1
        rows = []
        while index < len(lines) and lines[index].strip():
            rows.append(lines[index].split())
            index += 1
        found.append((names, rows))
    return found


def check_order(times):
    for earlier, later in zip(times, times[1:]):
        if not later > earlier:
            raise AnalysisError(f"time {later:.9g} s does not follow {earlier:.9g} s")


def read_states(text, bits=("s3", "s2", "s1", "s0")):
    """(time in s, state number) rows of ngspice's eprint table of the state bits, first bit the most significant."""
    bits = [bit.lower() for bit in bits]
    if not bits:
        raise AnalysisError("no state bits to read")
    found = tables(text)
    if not found:
        raise AnalysisError("the output holds no eprint table")
    matching = [rows for names, rows in found if [name.lower() for name in names] == bits]
    if not matching:
        printed = "; ".join(" ".join(names) for names, _ in found)
        raise AnalysisError(f"no eprint table of {' '.join(bits)} (the output has {printed})")
    if len(matching) > 1:
        raise AnalysisError(f"the output holds {len(matching)} eprint tables of {' '.join(bits)}")
    if not matching[0]:
        raise AnalysisError(f"the eprint table of {' '.join(bits)} has no rows")

    # decode each row
    history = []
    for fields in matching[0]:
        row = " ".join(fields)
        if len(fields) != len(bits) + 1:
            raise AnalysisError(f"eprint row '{row}' has {len(fields)} fields, not {len(bits) + 1}")
        try:
            time = float(fields[0])
        except ValueError:
            raise AnalysisError(f"eprint row '{row}' has no time") from None
        if not math.isfinite(time):
            raise AnalysisError(f"eprint row '{row}' has no finite time")
        state = 0
        for bit, field in zip(bits, fields[1:]):
            match = BIT.fullmatch(field)
            if not match:
                known = "an unknown" if field[:1] in "Uu" else "an unparsed"
                raise AnalysisError(f"eprint row '{row}' gives {bit} {known} value {field}")
            state = 2 * state + int(match.group(1))
        if state > DONE:
            raise AnalysisError(f"eprint row '{row}' gives state {state}, past the last state {DONE}")
        history.append((time, state))
    check_order([time for time, _ in history])
    return history


def entries(history):
    """(state, time) at which each state was entered; rows that repeat the state are merged."""
    if not history:
        raise AnalysisError("no state history")
    check_order([time for time, _ in history])
    entered = []
    for time, state in history:
        if not entered or entered[-1][0] != state:
            entered.append((state, time))
    return entered


def full_power_cycles(time, envelope, frequency, level=0.999):
    """RF periods during which the envelope is at or above level, linear between samples."""
    try:
        time, envelope = [float(value) for value in time], [float(value) for value in envelope]
        frequency, level = float(frequency), float(level)
    except (TypeError, ValueError):
        raise AnalysisError("the envelope, its time, the frequency or the level is not a number") from None
    if len(time) != len(envelope):
        raise AnalysisError(f"{len(time)} times but {len(envelope)} envelope samples")
    if len(time) < 2:
        raise AnalysisError(f"{len(time)} envelope samples, too few to measure")
    if not all(math.isfinite(value) for value in (*time, *envelope, frequency, level)):
        raise AnalysisError("the envelope, its time, the frequency or the level is not finite")
    if not frequency > 0:
        raise AnalysisError(f"frequency {frequency:g} Hz is not positive")
    check_order(time)

    # sum the part of each segment at or above the level
    seconds = 0.0
    for index in range(len(time) - 1):
        start, end = time[index], time[index + 1]
        first, last = envelope[index] - level, envelope[index + 1] - level
        if first >= 0 and last >= 0:
            seconds += end - start
        elif first >= 0:
            seconds += (end - start) * first / (first - last)
        elif last >= 0:
            seconds += (end - start) * last / (last - first)
    return seconds * frequency


def judge(entered, cycles, set_cycles):
    """(done, reasons): done only for states 0 to DONE entered once each in order and a full burst."""
    if not entered:
        raise AnalysisError("no state was entered")
    for state, _ in entered:
        if isinstance(state, bool) or not isinstance(state, int) or not 0 <= state <= DONE:
            raise AnalysisError(f"{state!r} is not a state number")
    for name, value in (("full-power cycles", cycles), ("set cycles", set_cycles)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise AnalysisError(f"{name} {value!r} is not a finite number of at least 0")

    reasons = []
    states = [state for state, _ in entered]

    # name missing and repeated states
    for state in range(DONE + 1):
        count = states.count(state)
        if count == 0:
            reasons.append(f"{named(state)} was never entered")
        elif count > 1:
            reasons.append(f"{named(state)} was entered {count} times")

    # name steps back to an earlier state
    for earlier, later in zip(states, states[1:]):
        if later < earlier:
            reasons.append(f"{named(later)} was entered after {named(earlier)}")

    # check the full-power burst
    if cycles < set_cycles:
        reasons.append(f"the envelope was at full power for {cycles:g} RF cycles, fewer than the set {set_cycles:g}")
    return not reasons, reasons
