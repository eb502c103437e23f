"""Power sequence readers and judge"""

import math
from pathlib import Path

import pytest

from garst.analysis import AnalysisError
from garst.analysis.sequence import DONE, STATES, entries, full_power_cycles, judge, named, read_states

CASES = Path(__file__).parent / "cases" / "sequence"
NORMAL = (CASES / "normal.out").read_text()
TWO_TABLES = (CASES / "two_tables.out").read_text()
IN_ORDER = [(state, state * 1e-7) for state in range(DONE + 1)]
# rows of vddh_up and done in the normal case
ROW = "4.906174863e-07    0s    0s    1s    0s"
LAST = "2.885955355e-04    1s    1s    0s    0s"


def refused(error, *words):
    message = str(error.value)
    print(f"refused: {message}")
    assert all(word in message for word in words), message


def garble(old, new):
    assert NORMAL.count(old) == 1, old
    return NORMAL.replace(old, new)


# states

def test_thirteen_states_with_done_last():
    print(f"{len(STATES)} states, last {STATES[-1]}")
    assert len(STATES) == 13 and DONE == 12
    assert STATES[0] == "off" and STATES[3] == "bias_wait" and STATES[4] == "rf_up"
    assert STATES[5:7] == ("rf_full1", "rf_full2")
    assert STATES[7:12] == ("rf_down", "bias_off1", "bias_off2", "vddh_down", "vddnom_down")
    assert STATES[DONE] == "done"


# eprint tables

def test_normal_table_gives_every_state_in_order():
    history = read_states(NORMAL)
    print(f"{len(history)} rows, last {history[-1]}")
    assert [state for _, state in history] == list(range(13))
    assert history[0] == (0.0, 0)
    assert history[1] == (3.597267760e-08, 1)
    assert history[-1] == (2.885955355e-04, 12)


def test_table_of_the_given_bits_is_taken_among_others():
    history = read_states(TWO_TABLES)
    assert [state for _, state in history] == list(range(13))
    outputs = read_states(TWO_TABLES, bits=("xseq.den_vddnom", "xseq.drf_en"))
    print(f"enable table {outputs}")
    assert outputs == [(0.0, 0), (3.597267760e-08, 2), (2.874064645e-04, 3), (2.875463552e-04, 2),
                       (2.881408907e-04, 0)]


def test_two_tables_of_the_same_bits_fail():
    print("reading two outputs run together")
    with pytest.raises(AnalysisError) as error:
        read_states(NORMAL + TWO_TABLES)
    refused(error, "2 eprint tables of s3 s2 s1 s0")


@pytest.mark.parametrize("text", ["", "No. of Data Rows : 312871\n", NORMAL.replace("Time or Step", "Index time")])
def test_missing_table_fails(text):
    with pytest.raises(AnalysisError) as error:
        read_states(text)
    refused(error, "no eprint table")


@pytest.mark.parametrize("bits", [("s2", "s3", "s1", "s0"), ("s3", "s2", "s1"),
                                  ("s4", "s3", "s2", "s1", "s0")])
def test_other_names_fail(bits):
    with pytest.raises(AnalysisError) as error:
        read_states(NORMAL, bits)
    refused(error, "no eprint table of", "the output has s3 s2 s1 s0")


def test_table_without_rows_fails():
    text = NORMAL.split("0.000000000e+00")[0]
    with pytest.raises(AnalysisError) as error:
        read_states(text)
    refused(error, "has no rows")


@pytest.mark.parametrize("old, new, words", [
    (ROW, "4.906174863e-07    0s    0s    Us    0s", ("gives s1 an unknown value Us",)),
    (ROW, "4.906174863e-07    0s    0s    Xs    0s", ("gives s1 an unparsed value Xs",)),
    (ROW, "4.906174863e-07    0s    0s    1q    0s", ("gives s1 an unparsed value 1q",)),
    (ROW, "4.906174863e-07    0s    0s    1    0s", ("gives s1 an unparsed value 1",)),
    (ROW, "4.906174863e-07    0s    1s    0s", ("has 4 fields, not 5",)),
    (ROW, "4.906174863e-07    0s    0s    1s    0s    0s", ("has 6 fields, not 5",)),
    ("4.906174863e-07    0s", "4.90617486e-07x    0s", ("has no time",)),
    ("4.906174863e-07    0s", "nan    0s", ("has no finite time",)),
    ("4.906174863e-07    0s", "3.597267760e-08    0s", ("does not follow 3.59726776e-08 s",)),
    ("4.906174863e-07    0s", "1.000000000e-08    0s", ("does not follow 3.59726776e-08 s",)),
    (LAST, "2.885955355e-04    1s    1s    0s    1s", ("gives state 13, past the last state 12",)),
    (LAST, "2.885955355e-04    1s    1s    1s    1s", ("gives state 15, past the last state 12",)),
])
def test_garbled_row_fails(old, new, words):
    print(f"reading '{new}' in place of '{old}'")
    with pytest.raises(AnalysisError) as error:
        read_states(garble(old, new))
    refused(error, *words)


def test_weak_strengths_are_read():
    text = garble(ROW, "4.906174863e-07    0r    0z    1u    0s")
    history = read_states(text)
    print(f"third row {history[2]}")
    assert history[2] == (4.906174863e-07, 2)


def test_no_bits_fail():
    with pytest.raises(AnalysisError) as error:
        read_states(NORMAL, ())
    refused(error, "no state bits")


# entries

def test_repeated_rows_merge_into_one_entry():
    history = [(0.0, 0), (1e-8, 1), (2e-8, 1), (3e-8, 2), (4e-8, 2), (5e-8, 1)]
    entered = entries(history)
    print(f"entries {entered}")
    assert entered == [(0, 0.0), (1, 1e-8), (2, 3e-8), (1, 5e-8)]


def test_entries_of_the_normal_run():
    entered = entries(read_states(NORMAL))
    print(f"{len(entered)} entries")
    assert [state for state, _ in entered] == list(range(13))
    assert entered[2] == (2, 4.906174863e-07)

    # check that bias_wait lasts 8192 clocks of 32 RF cycles at 915 MHz
    held = entered[4][1] - entered[3][1]
    print(f"bias_wait held {held * 1e9:.4f} ns")
    assert held == pytest.approx(8192 * 32 / 915e6, abs=0.2e-9)


@pytest.mark.parametrize("history, words", [
    ([], ("no state history",)),
    ([(0.0, 0), (2e-8, 1), (1e-8, 2)], ("does not follow",)),
    ([(0.0, 0), (1e-8, 1), (1e-8, 2)], ("does not follow",)),
])
def test_bad_history_fails(history, words):
    with pytest.raises(AnalysisError) as error:
        entries(history)
    refused(error, *words)


# full-power cycles

def test_crossings_are_interpolated_between_samples():
    # above 0.999 from 5 to 26 periods of 1 Hz
    cycles = full_power_cycles([0, 4, 6, 25, 27, 30], [0, 0.998, 1.0, 1.0, 0.998, 0], 1.0)
    print(f"{cycles} cycles")
    assert cycles == pytest.approx(21.0)


@pytest.mark.parametrize("envelope, cycles", [
    ([0.0, 1.0, 1.0], 1.5),
    ([1.0, 1.0, 0.0], 1.5),
    ([0.0, 1.0, 0.0], 1.0),
    ([1.0, 0.0, 1.0], 1.0),
])
def test_rising_and_falling_crossings_count_alike(envelope, cycles):
    measured = full_power_cycles([0.0, 1e-9, 2e-9], envelope, 1e9, level=0.5)
    print(f"{envelope}: {measured} cycles")
    assert measured == pytest.approx(cycles)


def test_level_itself_counts_as_full():
    print("envelope exactly at, and just under, 0.999")
    assert full_power_cycles([0, 1, 2], [0.999, 0.999, 0.999], 1.0) == pytest.approx(2.0)
    assert full_power_cycles([0, 1, 2], [0.999, 0.998, 0.999], 1.0) == pytest.approx(0.0)
    assert full_power_cycles([0, 1, 2], [0.9989, 0.9989, 0.9989], 1.0) == 0.0


def test_frequency_scales_the_cycles():
    period = 1 / 915e6
    time = [0, 10 * period, 74 * period, 84 * period]
    cycles = full_power_cycles(time, [0, 1, 1, 0], 915e6)
    print(f"{cycles:.4f} cycles")
    assert cycles == pytest.approx(64 + 2 * 10 * 0.001)


@pytest.mark.parametrize("time, envelope, frequency, words", [
    ([0, 1, 2], [0, 1], 1.0, ("3 times but 2 envelope samples",)),
    ([0, 1], [0, 1, 1], 1.0, ("2 times but 3 envelope samples",)),
    ([0], [1], 1.0, ("1 envelope samples, too few",)),
    ([], [], 1.0, ("0 envelope samples, too few",)),
    ([0, math.nan, 2], [0, 1, 1], 1.0, ("not finite",)),
    ([0, 1, 2], [0, math.inf, 1], 1.0, ("not finite",)),
    ([0, 1, 2], [0, 1, 1], math.nan, ("not finite",)),
    ([0, 1, 2], [0, 1, 1], 0.0, ("is not positive",)),
    ([0, 2, 1], [0, 1, 1], 1.0, ("does not follow",)),
    ([0, 1, 1], [0, 1, 1], 1.0, ("does not follow",)),
    ([0, "x", 2], [0, 1, 1], 1.0, ("not a number",)),
])
def test_bad_envelope_fails(time, envelope, frequency, words):
    with pytest.raises(AnalysisError) as error:
        full_power_cycles(time, envelope, frequency)
    refused(error, *words)


# judge

def test_full_sequence_is_done():
    done, reasons = judge(IN_ORDER, 64.0, 64)
    print(f"done {done}, {reasons}")
    assert done and reasons == []


@pytest.mark.parametrize("cycles, set_cycles, done", [(64.0, 65, False), (65.0, 64, True), (63.999, 64, False)])
def test_burst_against_the_set_cycles(cycles, set_cycles, done):
    result, reasons = judge(IN_ORDER, cycles, set_cycles)
    print(f"{cycles} against {set_cycles}: {reasons}")
    assert result is done
    if not done:
        assert reasons == [f"the envelope was at full power for {cycles:g} RF cycles, fewer than the set {set_cycles:g}"]


def test_state_never_entered_is_named():
    entered = [entry for entry in IN_ORDER if entry[0] != 6]
    done, reasons = judge(entered, 80.0, 64)
    print(reasons)
    assert not done
    assert reasons == ["state 6 (rf_full2) was never entered"]


def test_state_entered_twice_and_back_is_named():
    states = list(range(6)) + [4, 5] + list(range(6, 13))
    entered = [(state, index * 1e-7) for index, state in enumerate(states)]
    done, reasons = judge(entered, 80.0, 64)
    print(reasons)
    assert not done
    assert reasons == ["state 4 (rf_up) was entered 2 times", "state 5 (rf_full1) was entered 2 times",
                       "state 4 (rf_up) was entered after state 5 (rf_full1)"]


@pytest.mark.parametrize("states, missing", [
    ([0, 1, 2, 10, 11, 12], list(range(3, 10))),
    ([0, 1, 2, 3, 8, 9, 10, 11, 12], [4, 5, 6, 7]),
    ([0, 1, 2, 3, 4, 5, 7, 8, 9, 10, 11, 12], [6]),
])
def test_power_down_after_a_lost_rail_names_the_skipped_states(states, missing):
    entered = [(state, index * 1e-7) for index, state in enumerate(states)]
    done, reasons = judge(entered, 32.0, 64)
    print(f"{states}: {reasons}")
    assert not done
    assert reasons == [*(f"{named(state)} was never entered" for state in missing),
                       "the envelope was at full power for 32 RF cycles, fewer than the set 64"]


@pytest.mark.parametrize("first, second", [(3, 4), (4, 3)])
def test_order_of_two_states(first, second):
    states = list(range(13))
    states[3], states[4] = first, second
    done, reasons = judge([(state, index * 1e-7) for index, state in enumerate(states)], 80.0, 64)
    print(f"{first} then {second}: {reasons}")
    assert done is (first < second)
    if not done:
        assert reasons == ["state 3 (bias_wait) was entered after state 4 (rf_up)"]


def test_every_failure_is_named_together():
    done, reasons = judge([(0, 0.0), (1, 1e-8), (2, 2e-8)], 0.0, 64)
    print(reasons)
    assert not done
    assert len(reasons) == 11
    assert reasons[0] == "state 3 (bias_wait) was never entered"
    assert reasons[-1] == "the envelope was at full power for 0 RF cycles, fewer than the set 64"


@pytest.mark.parametrize("entered, cycles, set_cycles, words", [
    ([], 64.0, 64, ("no state was entered",)),
    ([(13, 0.0)], 64.0, 64, ("13 is not a state number",)),
    ([(19, 0.0)], 64.0, 64, ("19 is not a state number",)),
    ([(-1, 0.0)], 64.0, 64, ("-1 is not a state number",)),
    ([("3", 0.0)], 64.0, 64, ("'3' is not a state number",)),
    ([(True, 0.0)], 64.0, 64, ("True is not a state number",)),
    (IN_ORDER, math.nan, 64, ("full-power cycles nan",)),
    (IN_ORDER, -1.0, 64, ("full-power cycles -1.0",)),
    (IN_ORDER, None, 64, ("full-power cycles None",)),
    (IN_ORDER, 64.0, math.inf, ("set cycles inf",)),
    (IN_ORDER, 64.0, "64", ("set cycles '64'",)),
])
def test_bad_judge_input_fails(entered, cycles, set_cycles, words):
    print(f"judging {entered[:2]} with {cycles!r} of {set_cycles!r} cycles")
    with pytest.raises(AnalysisError) as error:
        judge(entered, cycles, set_cycles)
    refused(error, *words)
