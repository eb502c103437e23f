"""Ramp bench parts"""

import math
import re

import pytest

from garst.bench import deck, ramp
from garst.bench.common import table

STAGE = table()
TIMING = ramp.Timing(STAGE, 3.3, STAGE["vddh"]["nominal_v"])


def carrier_points(lines):
    return [tuple(float(word) for word in line[1:].split()) for line in lines if re.match(r"^\+ \S+ \S+$", line)]


def test_carrier_has_its_points_in_the_window_only():
    print("checking the carrier's points and window")
    window = (1000 * TIMING.period, 1010 * TIMING.period)
    points = carrier_points(ramp.carrier_lines(2.0, window, TIMING))
    assert points[0] == (0.0, 0.0)
    times = [time for time, _ in points[1:]]
    assert times[0] == pytest.approx(window[0], rel=1e-9)
    assert times[-1] == pytest.approx(window[1], rel=1e-9)
    assert len(times) == 10 * ramp.RF_POINTS_PER_CYCLE + 1
    assert ramp.RF_POINTS_PER_CYCLE >= 100
    assert max(abs(value) for _, value in points) == pytest.approx(2.0, rel=1e-3)
    assert abs(points[-1][1]) < 1e-9 and abs(points[1][1]) < 1e-9


def test_carrier_is_zero_without_a_window():
    print("checking the carrier without a window")
    lines = ramp.carrier_lines(2.0, None, TIMING)
    assert "vcarrier carrier 0 0" in lines
    assert not carrier_points(lines)


def test_carrier_window_starts_just_before_rf_up():
    print("checking the carrier window's start")
    start, _ = ramp.carrier_window([(0, 0.0), (3, 0.5e-6), (4, 1.0e-6)], TIMING)
    margin = ramp.CARRIER_MARGIN_CYCLES * TIMING.period
    assert 1.0e-6 - margin - TIMING.period < start <= 1.0e-6 - margin
    assert start / TIMING.period == pytest.approx(round(start / TIMING.period), abs=1e-6)
    assert ramp.carrier_window([(0, 0.0), (1, 1e-8)], TIMING) is None


def test_carrier_window_outlasts_the_longest_envelope():
    print("checking the carrier window's end against the RF states' clocks")
    _, end = ramp.carrier_window([(0, 0.0), (4, 1.0e-6)], TIMING)

    # rf_up holds until the clock after the envelope is full, then two full clocks, then the ramp down
    ramp_clocks = math.ceil(TIMING.rf_ramp_s / TIMING.clock)
    longest = 1.0e-6 + (ramp_clocks + 1 + 2) * TIMING.clock + TIMING.rf_ramp_s
    assert end >= longest + ramp.CARRIER_MARGIN_CYCLES * TIMING.period
    assert end < longest + TIMING.clock + (ramp.CARRIER_MARGIN_CYCLES + 1) * TIMING.period


def test_envelope_outside_the_window_fails():
    print("checking the envelope against the carrier window")
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert ramp._envelope_outside(time, [0, 0, 1, 0, 0], (1.0, 3.0)) is None
    assert "outside" in ramp._envelope_outside(time, [0, 0, 1, 1e-3, 0], (1.0, 2.5))
    assert "outside" in ramp._envelope_outside(time, [1e-3, 0, 1, 0, 0], (0.5, 3.0))
    assert "outside" in ramp._envelope_outside(time, [0, 0, 1e-6, 0, 0], None)
    assert ramp._envelope_outside(time, [0, 0, 0, 0, 0], None) is None


def test_regulator_ramps_in_the_table_ramp_time():
    print("checking the regulator model's slope and resistance")
    lines = ramp.regulator_lines("vddh", "en_vddh", "vddh", 4.1, TIMING)
    slope = float(re.search(r"rise_slope=(\S+)", "\n".join(lines)).group(1))
    assert 4.1 / slope == pytest.approx(STAGE["supply"]["ramp_s"], rel=1e-5)
    assert lines[-1].endswith(f"vddh {STAGE['supply']['regulator_ohm']:g}")


def test_timing_follows_the_table():
    print("checking the ramp bench's timing against the table")
    supply = STAGE["supply"]
    assert TIMING.clock == pytest.approx(supply["clock_rf_cycles"] / deck.FREQUENCY)
    assert TIMING.rf_ramp_s == pytest.approx(supply["rf_ramp_cycles"] / deck.FREQUENCY)
    assert TIMING.tmax == pytest.approx(supply["ramp_s"] / ramp.STEPS_PER_RAMP)
    assert supply["rf_burst_cycles"] >= 45


def test_state_file_burst_agrees_with_the_table(root):
    from garst.analysis.sequence import STATES

    print("checking the state file's burst against the table")
    text = (root / "sequencer" / "pa_sequencer.state").read_text()
    defined = {int(line.split()[0]) for line in text.splitlines() if re.match(r"^\d+\s", line)}
    full = [number for number, name in enumerate(STATES) if name.startswith("rf_full")]
    assert defined == set(range(len(STATES)))
    assert len(full) * STAGE["supply"]["clock_rf_cycles"] == STAGE["supply"]["rf_burst_cycles"]


def test_sequencer_levels_come_from_the_table():
    print("checking the sequencer's levels against the table")
    line = ramp.sequencer_lines(TIMING)[-1]
    good, off = STAGE["supply"]["power_good_v"], STAGE["supply"]["off_v"]
    for name, value in (("pg_vddnom", good["vddnom"]), ("pg_vddh", good["vddh"]), ("off_vddnom", off["vddnom"]),
                        ("off_vddh", off["vddh"])):
        assert float(re.search(rf"{name}=(\S+)", line).group(1)) == pytest.approx(value)
    assert float(re.search(r"rf_ramp_s=(\S+)", line).group(1)) == pytest.approx(TIMING.rf_ramp_s, rel=1e-5)
    assert not math.isnan(TIMING.bound)


def test_bias_wait_covers_vddh_settling_and_the_bias_charge(root):
    print("checking the bias wait against the time it must cover")
    supply = STAGE["supply"]
    assert supply["bias_wait_clocks"] * TIMING.clock == pytest.approx(supply["bias_wait_s"], rel=1e-4)
    assert supply["bias_wait_s"] >= supply["bias_wait_needed_s"]
    assert supply["bias_wait_needed_s"] == pytest.approx(supply["vddh_settle_s"] + 2 * supply["bias_charge_s"], rel=1e-4)

    # the counter's flip-flops count to all ones, and the state leaves on the clock after
    text = (root / "sequencer" / "pa_sequencer.spice").read_text()
    bits = len(re.findall(r"^acount\d+ ", text, flags=re.M))
    print(f"{bits} counter bits, bias wait {supply['bias_wait_clocks']} clocks")
    assert 2 ** bits == supply["bias_wait_clocks"]


def test_bias_charge_by_hand():
    print("checking the bias charge time by hand")
    mirror = STAGE["mirror"]
    farad = 100e-12 + mirror["bias_decoupling_farad"]
    assert STAGE["supply"]["bias_charge_s"] == pytest.approx(farad * mirror["bias_v"] / mirror["ibias_a"], rel=1e-3)
    assert 0.5e-6 < STAGE["supply"]["bias_charge_s"] < 1e-6
