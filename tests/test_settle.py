"""Settling test of the pa bench"""

import math

import numpy as np
import pytest

from garst.analysis import AnalysisError, settle

FREQUENCY = 915e6
PERIOD = 1 / FREQUENCY
VDDH, VDD = 4.1, 3.3
SUPPLIES = {"i(vvddh)": VDDH, "i(vvddnom)": VDD}


def stepped_run(pout_db=0.0, out_mv=0.0, vddh_pct=0.0, vddnom_a=(-2e-4, -2e-4), vddh_a=-0.06):
    """45 cycles whose load amplitude, mean V(OUT) and supply currents step once, at cycle 33.

    The step lies between the measured window (cycles 37 to 45) and the one 16 cycles earlier, so
    each quantity moves by exactly the given amount. vddh_pct is the change of the VDDh supply's
    power in percent of the total DC power of the measured window.
    """
    steps = np.random.default_rng(7).uniform(1 / 3, 2, 45 * 200)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time *= 45 * PERIOD / time[-1]
    late = time > 33 * PERIOD
    phase = 2 * np.pi * FREQUENCY * time

    # size the VDDh step so that its power change is vddh_pct of the measured window's total
    nominal_now = -VDDH * vddh_a
    vddnom_now = -VDD * vddnom_a[1]
    power_before = nominal_now - vddh_pct / 100 * (nominal_now + vddnom_now)
    vddh = np.where(late, vddh_a, -power_before / VDDH)

    load = 5.0 * np.where(late, 10 ** (pout_db / 20), 1.0) * np.cos(phase)
    out = 4.0 + np.where(late, out_mv * 1e-3, 0.0) + 3 * np.cos(phase)
    vddnom = np.where(late, vddnom_a[1], vddnom_a[0])
    return time, {"load": load, "out": out, "i(vvddh)": vddh, "i(vvddnom)": vddnom}


def drift(**moves):
    time, series = stepped_run(**moves)
    result = settle.drift(time, series, FREQUENCY, 8, SUPPLIES)
    print(f"{moves}: {result['text']}")
    return result


def test_power_limit_is_005_db_of_the_total():
    # 10^(0.05/10) - 1
    assert settle.LIMIT_POWER_PCT == pytest.approx(1.1579, abs=1e-4)


@pytest.mark.parametrize("moves, exceeded", [
    ({}, False),
    ({"pout_db": 0.051}, True),
    ({"pout_db": -0.051}, True),
    ({"pout_db": 0.049}, False),
    ({"pout_db": -0.06}, True),
    ({"pout_db": -0.049}, False),
    ({"out_mv": 10.2}, True),
    ({"out_mv": -11.0}, True),
    ({"out_mv": 9.8}, False),
    ({"out_mv": -9.8}, False),
    ({"vddh_pct": 1.17}, True),
    ({"vddh_pct": -1.17}, True),
    ({"vddh_pct": 1.15}, False),
    ({"vddh_pct": -1.15}, False),
])
def test_each_quantity_in_both_directions(moves, exceeded):
    result = drift(**moves)
    assert result["moved"] == exceeded
    assert result["pout_db"] == pytest.approx(moves.get("pout_db", 0), abs=1e-4)
    assert result["out_mv"] == pytest.approx(moves.get("out_mv", 0), abs=0.01)
    assert result["powers_pct"]["i(vvddh)"] == pytest.approx(moves.get("vddh_pct", 0), abs=1e-4)


@pytest.mark.parametrize("vddh_db", [0.06, -0.06, -0.07])
def test_main_supply_moving_by_a_few_hundredths_of_a_db_fails(vddh_db):
    # the VDDh supply carries nearly all the power, so its own change in dB is nearly the total's
    ratio = 10 ** (vddh_db / 10)
    nominal_now = VDDH * 0.06
    total = nominal_now + VDD * 2e-4
    result = drift(vddh_pct=(nominal_now - nominal_now / ratio) / total * 100)
    assert result["moved"]
    assert abs(result["powers_pct"]["i(vvddh)"]) > 1.3


def test_near_zero_supply_moving_by_microamps_is_settled():
    # fs, 27 C, VDDh x1.1: VDDNOM's mean current -21 uA moving by 3.3 uA scored 1.49 dB as a current
    result = drift(vddnom_a=(-21e-6 + 3.3e-6, -21e-6))
    assert not result["moved"]
    assert 20 * math.log10(21 / 17.7) > 1.4
    assert abs(result["powers_pct"]["i(vvddnom)"]) == pytest.approx(VDD * 3.3e-6 / (VDDH * 0.06 + VDD * 21e-6) * 100, rel=1e-3)
    assert abs(result["powers_pct"]["i(vvddnom)"]) < 0.01


def test_supply_changing_sign_on_a_large_current_fails():
    result = drift(vddnom_a=(0.06, -0.06))
    assert result["moved"]
    # 3.3 V x 0.12 A of change against 4.1 V x 0.06 A + 3.3 V x 0.06 A delivered now
    assert result["powers_pct"]["i(vvddnom)"] == pytest.approx(3.3 * 0.12 / (4.1 * 0.06 + 3.3 * 0.06) * 100, rel=1e-6)


def test_settle_db_is_the_larger_of_pout_and_supply_moves_in_either_order():
    pout_first = drift(pout_db=0.03, vddh_pct=0.3)
    supply_first = drift(pout_db=0.005, vddh_pct=0.9)
    assert pout_first["settle_db"] == pytest.approx(0.03, abs=1e-4)
    assert supply_first["settle_db"] == pytest.approx(10 * math.log10(1.009), abs=1e-4)


def test_missing_or_garbled_supply_is_refused():
    time, series = stepped_run()
    partial = {key: wave for key, wave in series.items() if key != "i(vvddnom)"}
    with pytest.raises(AnalysisError, match=r"no wave of supply current i\(vvddnom\)"):
        settle.drift(time, partial, FREQUENCY, 8, SUPPLIES)
    with pytest.raises(AnalysisError, match="no supply"):
        settle.drift(time, series, FREQUENCY, 8, {})
    with pytest.raises(AnalysisError, match="no finite voltage"):
        settle.drift(time, series, FREQUENCY, 8, {"i(vvddh)": VDDH, "i(vvddnom)": float("nan")})
    with pytest.raises(AnalysisError, match=r"neither the load, V\(OUT\) nor a listed supply"):
        settle.drift(time, series, FREQUENCY, 8, {"i(vvddh)": VDDH})
    for name, cause in (("load", "no load voltage"), ("out", r"no V\(OUT\)")):
        with pytest.raises(AnalysisError, match=cause):
            settle.drift(time, {key: wave for key, wave in series.items() if key != name}, FREQUENCY, 8, SUPPLIES)
    with pytest.raises(AnalysisError, match="before the run starts"):
        settle.drift(time, series, FREQUENCY, 8, SUPPLIES, earlier_cycles=40)


def test_supplies_that_deliver_nothing_cannot_be_judged():
    time, series = stepped_run()
    series["i(vvddh)"] = np.zeros_like(time)
    series["i(vvddnom)"] = np.zeros_like(time)
    with pytest.raises(AnalysisError, match="no change can be judged"):
        settle.drift(time, series, FREQUENCY, 8, SUPPLIES)
