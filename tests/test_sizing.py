"""Class-F sizing"""

import io
import math
import os
import re
import time
import tomllib

import pytest

from garst import ngspice
from garst.sizing import classf, first_pass, kit, table
from garst.sizing.network import Element, Network, inductor
from tests.conftest import ROOT

TABLE = "design/pa_stage.toml"
F0 = 915e6


@pytest.fixture(scope="module")
def stage():
    return tomllib.loads((ROOT / TABLE).read_text())


def test_class_f_fundamental_against_hand():
    # 4 V supply, 1 V knee: flat-topped fundamental 2/sqrt(3) x 3 V, 0.24 W in 25 ohm
    print("fundamental and power for 4 V, 1 V knee, 25 ohm")
    assert classf.fundamental(4.0, 1.0) == pytest.approx(3.4641, rel=1e-4)
    assert classf.drain_power(4.0, 1.0, 25.0) == pytest.approx(0.24, rel=1e-4)
    assert classf.peak_current(4.0, 1.0, 25.0) == pytest.approx(0.27713, rel=1e-4)
    assert classf.supply_power(4.0, 1.0, 25.0) == pytest.approx(4.0 * 0.27713 / math.pi, rel=1e-4)


def test_knee_against_hand_on_a_linear_stack():
    # a stack of 2 ohm mm per um: knee = a VDD / (1 + a) with a = 2 (2/sqrt 3) R_on / R_drain
    width, drain = 2000.0, 30.0
    curve = [(0.1 * step, 0.1 * step / 2000.0 * 1e3) for step in range(1, 41)]
    ron = 2000.0 / width
    a = 2 * (2 / math.sqrt(3)) * ron / drain
    hand = a * 4.0 / (1 + a)
    found = classf.knee(4.0, drain, width, curve)
    print(f"knee {found:.4f} V, hand {hand:.4f} V")
    assert found == pytest.approx(hand, rel=1e-3)


def test_knee_none_when_stack_saturates():
    curve = [(0.1 * step, min(0.1 * step, 0.2) * 1e-2) for step in range(1, 31)]
    assert classf.knee(4.0, 25.0, 100.0, curve) is None


def test_network_efficiency_against_hand():
    # 10 nH of Q 50 in series with 25 ohm: efficiency 25 / (25 + X/Q)
    net = Network([inductor("series", "in", "load", 10e-9, F0), Element("load", "R", "load", "0", 25.0)])
    loss = 2 * math.pi * F0 * 10e-9 / 50
    hand = 25.0 / (25.0 + loss)
    found = net.efficiency(F0, "in", "load")
    print(f"efficiency {found:.5f}, hand {hand:.5f}")
    assert found == pytest.approx(hand, rel=1e-6)


def test_table_figures_against_hand(stage):
    first = stage["first_pass"]
    vddh = first["vddh_v"]
    hand_v1 = 2 / math.sqrt(3) * (vddh - first["knee_v"])
    hand_dbm = 10 * math.log10(hand_v1 ** 2 / (2 * first["drain_ohm"]) * first["network_efficiency"] * 1e3)
    print(f"table {first['pout_model_dbm']} dBm, hand {hand_dbm:.3f} dBm")
    assert first["fundamental_v"] == pytest.approx(hand_v1, rel=1e-3)
    assert first["pout_model_dbm"] == pytest.approx(hand_dbm, abs=0.01)
    assert first["pout_expected_dbm"] == pytest.approx(first["pout_model_dbm"] - first["model_gap_db"], abs=0.01)


def test_network_report_is_what_it_claims(stage):
    report = stage["network_report"]
    drain_ohm = stage.get("stack", {}).get("drain_ohm", stage["first_pass"]["drain_ohm"])
    print(f"f0 {report['f1_drain_ohm']}, 2f0 {report['f2_drain_ohm']}, 3f0 {report['f3_drain_ohm']}")
    assert report["f1_drain_ohm"][0] == pytest.approx(drain_ohm, rel=0.01)
    assert abs(report["f1_drain_ohm"][1]) < 0.01 * drain_ohm
    assert math.hypot(*report["f2_drain_ohm"]) < 0.2 * drain_ohm
    assert math.hypot(*report["f3_drain_ohm"]) > 2 * drain_ohm
    assert report["input_ohm"][0] == pytest.approx(50.0, rel=0.01)


def card(text, name):
    match = re.search(rf"\+\s*{name}\s*=\s*'?([-+0-9.eE]+)", text)
    assert match, name
    return float(match.group(1))


@pytest.mark.parametrize("corner, process, temp, volts, tag", [
    ("tt", "tt", 27.0, 0.0, "0"), ("tt", "tt", 27.0, 3.3, "3p3"), ("ss_hot_low", "ss", 105.0, 0.0, "0"),
])
def test_tub_junction_against_hand(stage, corner, process, temp, volts, tag):
    # area term cj (1 + cta (T - 27)) / (1 + V/pb)^mj; ngspice holds the card at 27 C
    model = kit.tub_model("pw2dn").read_text()
    mult = kit.tub_multipliers(process)["sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult"]
    cj = card(model, "cj") * 1e6 * mult
    pb = card(model, "pb") - card(model, "tpb") * (temp - 27.0)
    hand = cj * (1 + card(model, "cta") * (temp - 27.0)) / (1 + volts / pb) ** card(model, "mj")
    found = stage["corner"][corner][f"pw2dn_af_um2_rev{tag}"]
    print(f"{corner} {volts} V: pw2dn {found} aF/um2, hand {hand:.2f}")
    assert found == pytest.approx(hand, rel=0.02)


def test_vss_down_bonds_at_least_four(stage, root):
    wires = [entry for entry in stage["package"]["pad"] if entry["name"] == "VSS"]
    written = len(re.findall(r"^Lvss\d+ VSS_PAD ", (root / "cells/pa_networks.spice").read_text(), re.MULTILINE))
    print(f"{len(wires)} VSS bond wires in the table, {written} in the subcircuit")
    assert stage["pads"]["count"]["vss"] >= 4
    assert len(wires) == stage["pads"]["count"]["vss"] == written


def test_ramp_slow_against_choke_resonance(stage):
    choke = next(entry for entry in stage["output_network"]["element"] if entry["name"] == "choke")["value"]
    pads = stage["package"]["pad_farad"] * sum(entry["name"] == "OUT" for entry in stage["package"]["pad"])
    assert pads == pytest.approx(2 * 0.178e-12, rel=1e-3)
    period = 2 * math.pi * math.sqrt(choke * (stage["output_network"]["drain_farad"] + pads))
    ratio = stage["supply"]["ramp_s"] / period
    print(f"ramp {stage['supply']['ramp_s']} s over a resonance period of {period:.3e} s: {ratio:.0f}")
    assert ratio == pytest.approx(stage["supply"]["ramp_over_resonance_period"], rel=0.01)
    assert ratio >= 100


def test_power_good_below_lowest_rail(stage, root):
    corners = kit.read_corners(root / "signoff/pa_stage.limits.toml")
    lowest = min(corner["vddh_scale"] for corner in corners) * stage["vddh"]["nominal_v"]
    assert stage["supply"]["lowest_rail_v"]["vddh"] == pytest.approx(lowest, rel=1e-3)
    good = stage["supply"]["power_good_v"]
    print(f"VDDh power good {good['vddh']} V under the lowest rail {lowest} V")
    assert good["vddh"] <= 0.95 * lowest
    assert good["vddnom"] <= 0.95 * stage["stage"]["vddnom_v"]


def test_pair_peaks_takes_the_larger_state_in_either_order():
    low = {"A": 0.0, "B": 1.0}
    high = {"A": 0.0, "B": 3.0}
    terminals = {"X": ("A", "B", "A", "A")}
    assert first_pass.pair_peaks([low, high], terminals)["X_dg"] == 3.0
    assert first_pass.pair_peaks([high, low], terminals)["X_dg"] == 3.0


def test_pair_peaks_refuses_a_node_without_voltage():
    with pytest.raises(kit.SizingError, match="node C has no voltage"):
        first_pass.pair_peaks([{"A": 0.0, "B": 1.0}], {"X": ("A", "C", "A", "A")})


def test_corner_not_in_limits_refused(root):
    corners = kit.read_corners(root / "signoff/pa_stage.limits.toml")
    with pytest.raises(kit.SizingError, match="'nokit_corner' is not in the limits file, which has tt"):
        kit.pick_corners(corners, ["tt", "nokit_corner"])


@pytest.mark.parametrize("case, message", [
    ("garbled_limits.toml", "not valid TOML"), ("limits_without_temp.toml", "no numeric temp"),
    ("no_such_limits.toml", "limits file not found"),
])
def test_garbled_limits_refused(root, case, message):
    with pytest.raises(kit.SizingError, match=message):
        kit.read_corners(root / "tests/cases" / case)


@pytest.mark.parametrize("width", ["3500", None, float("nan"), -1.0, True])
def test_width_not_a_number_refused(width):
    with pytest.raises(kit.SizingError, match="stack width must be a positive number"):
        first_pass.check_width(width)


def test_missing_kit_refused(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kit.SizingError, match="kit 'nokit' not found"):
        kit.mosfet_library()


def test_unset_kit_root_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.SizingError, match=r"\$PDK_ROOT is not set"):
        kit.kit_root()


def test_ngspice_figure_missing_fails():
    with pytest.raises(ngspice.SimulationError, match="printed no n_vth_v"):
        ngspice.parse_figures("n_ron = 1.0\n", ["n_ron", "n_vth_v"])


def test_ngspice_figure_nan_fails():
    with pytest.raises(ngspice.SimulationError, match="no finite value for n_vth_v"):
        ngspice.parse_figures("n_vth_v = nan\n", ["n_vth_v"])


def test_table_refuses_a_value_it_cannot_hold():
    with pytest.raises(ValueError, match="cannot hold"):
        table.dumps({"figure": float("inf")})


def test_table_is_current(root, tmp_path):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("$PDK_ROOT is not set, so the sizing table cannot be regenerated")
    out = tmp_path / "pa_stage.toml"
    from garst.sizing.__main__ import main
    print("regenerating the sizing table at every corner")
    assert main(["--limits", str(root / "signoff/pa_stage.limits.toml"), "--out", str(out), "--runs", str(tmp_path / "runs")]) == 0
    assert out.read_text() == (root / TABLE).read_text(), "design/pa_stage.toml is stale: run 'make sizing'"


def test_decoupling_against_hand(stage):
    # the supply loop of the first pass's pads resonates with its on-chip capacitance at sqrt(2) f0
    section = stage["first_pass"]["decoupling"]
    bond = section["supply_loop_henry"]
    plan = first_pass.package_plan(first_pass.PAD_COUNTS)
    print(f"first pass supply loop {bond:.4e} H, {plan['group']['VDDNOM']['wires']} VDDNOM and {plan['group']['VSS']['wires']} VSS wires")
    assert bond == pytest.approx(plan["coupling"]["supply_loop_henry"], rel=1e-4, abs=0)
    hand_total = 1 / ((2 * math.pi * math.sqrt(2) * F0) ** 2 * bond)
    print(f"on-chip VDDNOM {section['total_farad']:.4e} F, hand {hand_total:.4e} F")
    # the table rounds to five figures; pytest.approx would otherwise add its own 1e-12 absolute tolerance
    assert section["total_farad"] == pytest.approx(hand_total, rel=1e-4, abs=0)
    # each part is rounded to five figures on its own
    assert section["g2_farad"] + section["vddnom_farad"] == pytest.approx(section["total_farad"], rel=1e-4, abs=0)

    # below resonance the rail looks like wL / (1 - (f0/fr)^2), driven by M2's coupling current, and at
    # (f0/fr)^2 = 1/2 its magnitude stays 2 wL whatever the loop's resistance
    omega = 2 * math.pi * F0
    rail_ohm = omega * bond / (1 - 0.5)
    typical = stage["corner"]["tt"]
    width = section["m2_width_um"]
    coupling = width * 1e-15 * (typical["n_cgd_ff_um_vgs3p3_vds1"] * section["m2_swing_v"]
                                + typical["n_cgs_ff_um_vgs3p3_vds1"] * section["m2_source_swing_v"])
    hand_ripple = rail_ohm * omega * coupling
    print(f"G2 ripple {section['g2_ripple_f0_v']:.4f} V, hand {hand_ripple:.4f} V")
    assert section["g2_ripple_f0_v"] == pytest.approx(hand_ripple, rel=0.2)


def test_second_pass_decoupling_against_hand(stage):
    # the supply loop of the chosen pads and runs with the chosen 60 pF, 20 pF of it at the gate of M2
    section = stage["decoupling"]
    loop = stage["package"]["coupling"]["supply_loop_henry"]
    print(f"{section['vddnom_wires']} VDDNOM wires, loop {loop:.4e} H, {section['total_farad']:.4e} F, "
          f"resonance {section['pad_resonance_hz']:.4e} Hz")
    assert section["vddnom_wires"] == stage["pads"]["count"]["vddnom"] == 4
    assert section["supply_loop_henry"] == loop
    assert section["total_farad"] == pytest.approx(60e-12, rel=1e-9, abs=0)
    assert section["g2_farad"] == pytest.approx(20e-12, rel=1e-9, abs=0)
    assert section["pad_resonance_hz"] == pytest.approx(1 / (2 * math.pi * math.sqrt(loop * 60e-12)), rel=1e-4, abs=0)
    # 0.179 nH and 60 pF resonate at 1 / (2 pi sqrt(1.074e-20)) = 1.536 GHz
    assert section["pad_resonance_hz"] == pytest.approx(1.536e9, rel=2e-3, abs=0)
    assert section["g2_farad"] + section["vddnom_farad"] == pytest.approx(section["total_farad"], rel=1e-9, abs=0)


def test_input_efficiency_matches_the_network_report(stage):
    assert stage["input_network"]["efficiency"] == pytest.approx(stage["network_report"]["input_efficiency"], rel=1e-3, abs=0)


# progress lines of the device-figure runs

LIMITS = ROOT / "signoff" / "pa_stage.limits.toml"
DEVICE_LINE = re.compile(r"^sizing: \[(\d+)/(\d+)\] device figures at (\w+)( in \S+| failed: .+)$")


def stand_in_runs(monkeypatch, failing=()):
    def run_deck(folder, deck, names):
        time.sleep(0.01)
        if deck in failing:
            raise kit.SizingError(f"{folder}: ngspice exited with 1; see {folder}/deck.log")
        return {name: 1.0 for name in names}

    monkeypatch.setattr(first_pass.devices, "corner_deck", lambda corner, gate_peak, cascode_gate: (corner["name"], ["figure"]))
    monkeypatch.setattr(first_pass, "run_deck", run_deck)


def test_device_figure_runs_print_one_whole_line_a_corner(monkeypatch, tmp_path):
    stand_in_runs(monkeypatch)
    stream = io.StringIO()
    corners, figures = first_pass.figures_at(LIMITS, tmp_path, stream=stream)
    lines = stream.getvalue().splitlines()
    print("\n".join(lines))
    matches = [DEVICE_LINE.match(line) for line in lines]
    assert all(matches) and len(lines) == len(corners) == len(figures)
    assert [int(match[1]) for match in matches] == list(range(1, len(corners) + 1))
    assert {match[2] for match in matches} == {str(len(corners))}
    assert sorted(match[3] for match in matches) == sorted(corner["name"] for corner in corners)


def test_failed_device_figure_run_says_so_on_its_line(monkeypatch, tmp_path):
    stand_in_runs(monkeypatch, failing=("ss_hot_low",))
    stream = io.StringIO()
    with pytest.raises(kit.SizingError, match="ngspice exited with 1"):
        first_pass.figures_at(LIMITS, tmp_path, stream=stream)
    lines = stream.getvalue().splitlines()
    print("\n".join(lines))
    matches = [DEVICE_LINE.match(line) for line in lines]
    assert all(matches)
    failed = [match for match in matches if match[4].startswith(" failed: ")]
    assert [(match[3], match[4]) for match in failed] == [
        ("ss_hot_low", f" failed: {tmp_path / 'ss_hot_low'}: ngspice exited with 1; see {tmp_path / 'ss_hot_low'}/deck.log")]
