"""Bench analysis"""

import json
import math
import shutil
import subprocess
import sys
from collections import OrderedDict
from pathlib import Path

import numpy as np
import pytest

from garst.analysis import AnalysisError, harmonics, power, raw, recheck, stress
from garst.analysis.netlist import Device, kit_devices, netlist_size, nodes
from garst.checks.schematic import SchematicError

CASES = Path(__file__).resolve().parent / "cases"
STAGE = CASES / "analysis_stage.spice"
PROBE = CASES / "analysis_probe.spice"
FREQUENCY = 915e6
PERIOD = 1 / FREQUENCY
BENCH_PORTS = "rfin out vddnom bias_en ibias 0"
BENCH_GLOBALS = ("sub_tub",)


def uneven_axis(cycles, points_per_cycle=400, seed=1):
    """A time axis with steps scattered between a third and twice the mean, like ngspice's."""
    steps = np.random.default_rng(seed).uniform(1 / 3, 2, cycles * points_per_cycle)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time * (cycles * PERIOD / time[-1])


def fet(path, kind, d, g, s, b):
    return Device(path, f"sky130_fd_pr__{kind}_g5v0d10v5", kind, OrderedDict(d=d, g=g, s=s, b=b))


def diode(path, anode, cathode):
    return Device(path, "sky130_fd_pr__model__parasitic__diode_pw2dn", "diode",
                  OrderedDict(anode=anode, cathode=cathode))


def spice_file(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    print(text)
    return path


def refused(error, *words):
    message = str(error.value)
    print(f"refused: {message}")
    assert all(word in message for word in words), message


@pytest.fixture(scope="module")
def bench_run(tmp_path_factory):
    """Raw files, binary and ascii, of the stage on resistive stand-ins in ngspice."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH, and the raw file tests need it"
    folder = tmp_path_factory.mktemp("bench")
    for name in ("analysis_bench.spice", "analysis_stage.spice", "analysis_stubs.spice"):
        shutil.copy(CASES / name, folder / name)
    result = subprocess.run([ngspice, "-b", "analysis_bench.spice"], cwd=folder, capture_output=True,
                            text=True, timeout=60)
    print(result.stdout[-400:], result.stderr[-400:])
    assert result.returncode == 0, result.stderr
    return folder


# flattening

def test_two_level_hierarchy_gives_ngspice_paths_and_bench_nodes():
    devices = kit_devices(STAGE, "analysis_stage", ports="in_pad out_pad vddnom en ib 0", global_nodes=BENCH_GLOBALS)
    by_path = {device.path: device for device in devices}
    for device in devices:
        print(f"{device.path:16} {device.kind:6} x{device.copies} {dict(device.terminals)}")
    assert list(by_path) == ["xdut.xm1", "xdut.xm2.xm0", "xdut.xm2.xm1", "xdut.xm2.dtub", "xdut.xm2.dsub",
                             "xdut.xm3a.xm0", "xdut.xm3a.xm1", "xdut.xm3a.dtub", "xdut.xm3a.dsub",
                             "xdut.xm3b.xm0", "xdut.xm3b.xm1", "xdut.xm3b.dtub", "xdut.xm3b.dsub", "xdut.xsa3", "xdut.xcg",
                             "xdut.xrb", "xdut.dwell"]
    assert dict(by_path["xdut.xm1"].terminals) == {"d": "xdut.d1", "g": "in_pad", "s": "0", "b": "0"}
    assert dict(by_path["xdut.xm2.xm0"].terminals) == {"d": "xdut.d2", "g": "vddnom", "s": "xdut.d1", "b": "xdut.d1"}
    assert dict(by_path["xdut.xm3b.dtub"].terminals) == {"anode": "xdut.d2", "cathode": "out_pad"}
    assert dict(by_path["xdut.xm3b.dsub"].terminals) == {"anode": "sub_tub", "cathode": "out_pad"}
    assert dict(by_path["xdut.xrb"].terminals) == {"a": "ib", "b": "en", "body": "0"}
    assert by_path["xdut.xm3b.xm1"].copies == 3 and by_path["xdut.xm3b.dtub"].copies == 1
    assert by_path["xdut.xm2.dtub"].model == "sky130_fd_pr__model__parasitic__diode_pw2dn"


def test_default_ports_are_the_port_names_lowercased():
    devices = kit_devices(STAGE, "analysis_stage", instance="XPA")
    print(nodes(devices))
    assert devices[-2].terminals["body"] == "0"
    assert nodes(devices) == ["bias_en", "ibias", "out", "rfin", "vddnom", "vss", "xpa.d1", "xpa.d2", "xpa.g3",
                              "xpa.xm2.sub_tub", "xpa.xm3a.sub_tub", "xpa.xm3b.sub_tub"]


def test_node_names_are_the_vectors_that_ngspice_writes(bench_run):
    devices = kit_devices(STAGE, "analysis_stage", ports=BENCH_PORTS, global_nodes=BENCH_GLOBALS)
    wanted = nodes(devices)
    time, vectors = raw.read(bench_run / "analysis_bench.raw", wanted)
    print(f"{len(time)} points, every device node found: {sorted(vectors)}")
    assert set(vectors) == set(wanted)

    # a global of the deck left out of the flattening names a vector that ngspice never wrote
    with pytest.raises(AnalysisError) as caught:
        raw.read(bench_run / "analysis_bench.raw", nodes(kit_devices(STAGE, "analysis_stage", ports=BENCH_PORTS)))
    refused(caught, "has no vector xdut.xm2.sub_tub, xdut.xm3a.sub_tub, xdut.xm3b.sub_tub")


def test_bare_elements_are_counted_and_not_listed():
    size = netlist_size(STAGE, "analysis_stage")
    devices = kit_devices(STAGE, "analysis_stage")
    print(size)
    # M3 is two calls of the cell, which count its devices, junctions, wiring and fingers twice
    assert size == {"nfet": 7, "pfet": 1, "cap": 1, "res": 1, "diode": 7, "bare_r": 3, "bare_c": 4, "bare_l": 1,
                    "other_elements": 0, "mosfet_fingers": 20}
    assert not [device.path for device in devices if device.path.split(".")[-1][0] in "rcl"]


def test_call_to_an_unknown_subcircuit_fails(tmp_path):
    path = spice_file(tmp_path, ".subckt top A B\nXU1 A B nokit_cell\n.ends top\n")
    with pytest.raises(SchematicError) as caught:
        kit_devices(path, "top")
    refused(caught, "line 2", "XU1 calls nokit_cell")


def test_kit_device_of_an_unknown_kind_fails(tmp_path):
    path = spice_file(tmp_path, ".subckt top A B\nXV1 A B sky130_fd_pr__cap_var_lvt W=1 L=1\n.ends top\n")
    with pytest.raises(SchematicError) as caught:
        kit_devices(path, "top")
    refused(caught, "XV1", "sky130_fd_pr__cap_var_lvt")


def test_m_element_fails(tmp_path):
    path = spice_file(tmp_path, ".subckt top D G S\nM1 D G S S sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5\n.ends top\n")
    with pytest.raises(SchematicError) as caught:
        kit_devices(path, "top")
    refused(caught, "line 2", "M1 is an M element")


def test_subcircuit_calling_itself_fails(tmp_path):
    path = spice_file(tmp_path, ".subckt top A\nX1 A inner\n.ends top\n.subckt inner A\nX2 A inner\n.ends inner\n")
    with pytest.raises(SchematicError) as caught:
        kit_devices(path, "top")
    refused(caught, ".subckt inner calls itself")


@pytest.mark.parametrize("text, words", [
    (".subckt top A\nD1 A sky130_fd_pr__model__parasitic__diode_pw2dn\n.ends top\n", ("D1", "two nodes and a model")),
    (".subckt top A B\nXM0 A B A sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5\n.ends top\n", ("XM0", "3 nodes, not 4")),
    (".subckt top A B\nX1 A B inner\n.ends top\n.subckt inner A\n.ends inner\n", ("X1 gives 2 nodes", "1 ports")),
])
def test_garbled_instance_fails(text, words, tmp_path):
    with pytest.raises(SchematicError) as caught:
        kit_devices(spice_file(tmp_path, text), "top")
    refused(caught, *words)


def test_wrong_number_of_bench_ports_fails():
    with pytest.raises(AnalysisError) as caught:
        kit_devices(STAGE, "analysis_stage", ports="rfin out")
    refused(caught, "2 bench nodes", "6 ports")


def test_missing_top_and_missing_file_fail(tmp_path):
    with pytest.raises(SchematicError) as caught:
        kit_devices(STAGE, "nokit_stage")
    refused(caught, "no .subckt nokit_stage")
    with pytest.raises(SchematicError) as caught:
        kit_devices(tmp_path / "absent.spice", "analysis_stage")
    refused(caught, "schematic not found")


# stress probe

def test_probe_takes_the_mim_capacitor_and_skips_the_bare_one():
    devices = kit_devices(PROBE, "analysis_probe", ports="out mid g 0")
    time = uneven_axis(10)
    phase = 2 * np.pi * FREQUENCY * time
    vectors = {"out": 3.5 - 3.5 * np.cos(phase), "mid": 1.0 - np.cos(phase), "g": np.full_like(time, 1.2)}
    rows = stress.pair_peaks(devices, vectors, time, 2 * PERIOD, 10 * PERIOD)
    for row in rows:
        print(row)
    assert [device.path for device in devices] == ["xdut.xc0", "xdut.xm0"]
    assert not [row for row in rows if row.device == "xdut.c1"]
    worst = stress.worst(rows)
    assert (worst.device, worst.pair) == ("xdut.xc0", "a-b")
    assert worst.volts == pytest.approx(7.0, abs=1e-3)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_pair_is_picked_in_either_order(reverse):
    time = uneven_axis(4)
    ones = np.ones_like(time)
    devices = [fet("xdut.xa", "nfet", "da", "g", "0", "sub"), fet("xdut.xb", "nfet", "db", "g", "0", "sub")]
    vectors = {"da": 3.0 * ones, "db": 3.2 * ones, "g": 0.5 * ones, "sub": 0.3 * ones}
    rows = stress.pair_peaks(devices[::-1] if reverse else devices, vectors, time, PERIOD, 4 * PERIOD)
    worst = stress.worst(rows)
    print(f"order {'b, a' if reverse else 'a, b'}: worst {worst}")
    assert (worst.device, worst.pair) == ("xdut.xb", "d-s")
    assert worst.volts == pytest.approx(3.2)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_forward_bias_is_picked_in_either_order(reverse):
    time = uneven_axis(4)
    phase = 2 * np.pi * FREQUENCY * time
    devices = [diode("xdut.xm2.dtub", "s2", "dnw2"), fet("xdut.xsa3", "pfet", "g3", "d3", "vddnom", "well")]
    vectors = {"s2": 0.39 * np.sin(phase), "dnw2": np.zeros_like(time), "g3": np.full_like(time, 3.3),
               "d3": np.full_like(time, 3.3), "vddnom": 3.3 + 0.41 * np.sin(phase), "well": np.full_like(time, 3.3)}
    rows = stress.forward(devices[::-1] if reverse else devices, vectors, time, 0.0, 4 * PERIOD)
    for row in rows:
        print(row)
    worst = stress.worst(rows)
    print(f"order {'pfet, diode' if reverse else 'diode, pfet'}: worst {worst}")
    assert (worst.device, worst.pair) == ("xdut.xsa3", "s-b")
    assert worst.volts == pytest.approx(0.41, abs=1e-4)
    assert worst.volts > 0.4
    assert max(row.volts for row in rows if row.device == "xdut.xm2.dtub") == pytest.approx(0.39, abs=1e-4)


def test_junction_directions_of_nfet_pfet_and_diode():
    time = uneven_axis(2)
    level = {"hi": 1.0, "lo": 0.0, "mid": 0.5}
    vectors = {name: np.full_like(time, value) for name, value in level.items()}
    devices = [fet("n", "nfet", "lo", "mid", "mid", "hi"), fet("p", "pfet", "hi", "mid", "mid", "lo"),
               diode("d", "lo", "hi"), Device("c", "sky130_fd_pr__cap_mim_m3_1", "cap", OrderedDict(a="hi", b="lo"))]
    forward = {(row.device, row.pair): row.volts for row in stress.forward(devices, vectors, time, 0, 2 * PERIOD)}
    reverse = stress.diode_reverse(devices, vectors, time, 0, 2 * PERIOD)
    pairs = {(row.device, row.pair) for row in stress.pair_peaks(devices, vectors, time, 0, 2 * PERIOD)}
    print(forward, reverse, sorted(pairs))
    assert forward == {("n", "b-d"): 1.0, ("n", "b-s"): 0.5, ("p", "d-b"): 1.0, ("p", "s-b"): 0.5,
                       ("d", "anode-cathode"): -1.0}
    assert reverse == [("d", "cathode-anode", 1.0)]
    assert not [pair for pair in pairs if pair[0] == "d"]
    assert len(pairs) == 6 + 6 + 1


def test_node_missing_from_the_vectors_fails_by_name():
    time = uneven_axis(2)
    devices = [fet("xdut.xm1", "nfet", "xdut.d1", "rfin", "0", "0"), diode("xdut.xm2.dtub", "xdut.d1", "xdut.d2")]
    vectors = {"xdut.d1": np.zeros_like(time)}
    for measure in (stress.pair_peaks, stress.forward, stress.diode_reverse):
        with pytest.raises(AnalysisError) as caught:
            measure(devices, vectors, time, 0, PERIOD)
        refused(caught, "xdut.d2" if measure is stress.diode_reverse else "rfin")
    with pytest.raises(AnalysisError) as caught:
        stress.forward(devices, vectors, time, 0, PERIOD)
    refused(caught, "rfin, xdut.d2")


def test_worst_of_nothing_fails():
    with pytest.raises(AnalysisError) as caught:
        stress.worst([])
    refused(caught, "no rows")


# raw files

@pytest.mark.parametrize("name", ["analysis_bench.raw", "analysis_bench_ascii.raw"])
def test_raw_file_reads_voltages_and_currents(name, bench_run):
    time, vectors = raw.read(bench_run / name, ["OUT", "v(load)", "xdut.xm2.n1", "i(vvddh)"])
    print(f"{name}: {len(time)} points to {time[-1]:.6g} s, vddh current {vectors['i(vvddh)'][-1]:.4g} A")
    assert time[-1] == pytest.approx(45 * PERIOD, rel=1e-6, abs=0)
    assert set(vectors) == {"OUT", "v(load)", "xdut.xm2.n1", "i(vvddh)"}
    assert np.all(vectors["i(vvddh)"] < 0)


@pytest.mark.parametrize("name", ["analysis_bench.raw", "analysis_bench_ascii.raw"])
def test_raw_file_without_a_node_fails_naming_it(name, bench_run):
    with pytest.raises(AnalysisError) as caught:
        raw.read(bench_run / name, ["out", "xdut.nokit", "i(vnokit)"])
    refused(caught, "has no vector xdut.nokit, i(vnokit)")


def test_unreadable_raw_file_fails(bench_run, tmp_path):
    whole = (bench_run / "analysis_bench.raw").read_bytes()
    cases = {"absent.raw": None, "garbled.raw": b"nokit\x00\x01\x02", "cut.raw": whole[:len(whole) // 2]}
    for name, content in cases.items():
        if content is not None:
            (tmp_path / name).write_bytes(content)
        with pytest.raises(AnalysisError) as caught:
            raw.read(tmp_path / name, ["out"])
        refused(caught, "not found" if content is None else "cannot be read")


# harmonics

def test_phasors_of_known_harmonics_on_an_uneven_axis():
    time = uneven_axis(12, points_per_cycle=500, seed=7)
    omega = 2 * np.pi * FREQUENCY
    known = {0: 1.25, 1: 3.0 * np.exp(0.7j), 3: 0.6 * np.exp(-2.1j), 5: 0.25 * np.exp(1.3j)}
    wave = sum((value * np.exp(1j * order * omega * time)).real for order, value in known.items())
    t0, t1 = harmonics.window(time, FREQUENCY, 8)
    found = harmonics.phasors(time, wave, FREQUENCY, t0, 8)
    for order, value in found.items():
        print(f"order {order}: {value:.5f}, expected {known.get(order, 0):.5f}")
    assert t1 == time[-1] and t0 == pytest.approx(4 * PERIOD, rel=1e-9, abs=0)
    for order, value in known.items():
        assert abs(found[order] - value) <= 1e-3 * abs(value)
    assert abs(found[2]) < 1e-3


def test_window_longer_than_the_run_fails():
    time = uneven_axis(8)
    assert harmonics.window(time, FREQUENCY, 8)[0] == pytest.approx(0, abs=1e-20)
    with pytest.raises(AnalysisError) as caught:
        harmonics.window(time, FREQUENCY, 9)
    refused(caught, "9 cycles", "before the run starts")
    with pytest.raises(AnalysisError) as caught:
        harmonics.window(time, FREQUENCY, 4, end=time[-1] + PERIOD)
    refused(caught, "after the run ends")


def test_run_sampled_too_coarsely_fails():
    time = np.linspace(0, 8 * PERIOD, 8 * 10 + 1)
    with pytest.raises(AnalysisError) as caught:
        harmonics.phasors(time, np.sin(2 * np.pi * FREQUENCY * time), FREQUENCY, 0, 8)
    refused(caught, "cannot resolve harmonic 5")


@pytest.mark.parametrize("orders", [(1, 3, 7), (7, 3, 1), (3, 7, 1)])
def test_refusals_name_the_highest_harmonic_in_any_order(orders):
    def phasors(points, **options):
        time = np.linspace(0, 8 * PERIOD, points)
        return harmonics.phasors(time, np.sin(2 * np.pi * FREQUENCY * time), FREQUENCY, 0, 8, orders=orders, **options)

    # a grid of 2 x 7 points a cycle is too coarse for harmonic 7, one more is enough
    with pytest.raises(AnalysisError) as caught:
        phasors(321, points_per_cycle=14)
    refused(caught, "14 points a cycle cannot resolve harmonic 7")
    phasors(321, points_per_cycle=15)

    # a run needs 2 x 7 + 1 time points a cycle over the 8 cycles
    with pytest.raises(AnalysisError) as caught:
        phasors(119)
    refused(caught, "119 time points over 8 cycles cannot resolve harmonic 7")
    phasors(120)


# power

def test_pout_against_a_hand_calculation():
    watts = power.pout_watts(5.0 * np.exp(0.3j), 25)
    print(f"5 V peak into 25 ohm: {watts} W, {power.dbm(watts):.3f} dBm")
    assert watts == pytest.approx(0.5)
    assert power.dbm(watts) == pytest.approx(26.99, abs=0.005)


def test_supply_power_is_positive_when_the_source_delivers():
    time = uneven_axis(8)
    phase = 2 * np.pi * FREQUENCY * time
    amps = -(0.05 + 0.03 * np.sin(phase))
    watts = power.supply_watts(time, 4.0, amps, 0, 8 * PERIOD)
    print(f"4 V source with 50 mA mean out of its + node: {watts:.6f} W")
    assert watts == pytest.approx(0.2, rel=1e-6)


def test_efficiencies_and_available_power():
    pin = power.available_watts(1.0, 50)
    print(f"1 V behind 50 ohm: {pin * 1e3} mW, PAE {power.pae_pct(0.08, pin, 0.2):.3f} %")
    assert pin == pytest.approx(2.5e-3)
    assert power.pae_pct(0.08, pin, 0.2) == pytest.approx(38.75)
    assert power.drain_efficiency_pct(0.08, 0.2) == pytest.approx(40.0)
    with pytest.raises(AnalysisError):
        power.pae_pct(0.08, pin, 0.0)
    with pytest.raises(AnalysisError):
        power.dbm(0.0)


# recheck

AGREED = {"pout_dbm": 19.05, "pae_pct": 32.9, "stress_v": 3.142, "forward_v": 0.192}


@pytest.mark.parametrize("name, offset, passes", [
    (None, 0.0, True),
    ("pout_dbm", 0.04, True),
    ("pout_dbm", 0.06, False),
    ("pout_dbm", -0.06, False),
    ("pae_pct", 0.4, True),
    ("pae_pct", 0.6, False),
    ("stress_v", 0.004, True),
    ("stress_v", 0.006, False),
    ("forward_v", -0.004, True),
    ("forward_v", -0.006, False),
])
def test_recheck_comparison(name, offset, passes):
    primary = dict(AGREED)
    if name:
        primary[name] += offset
    mismatches = recheck.compare(AGREED, primary)
    print(f"{name} off by {offset}: {mismatches or 'agrees'}")
    assert (not mismatches) == passes
    if not passes:
        assert len(mismatches) == 1 and mismatches[0].startswith(name)


def run_recheck(folder, primary, *extra):
    path = folder / "figures.json"
    path.write_text(json.dumps(primary) if isinstance(primary, dict) else primary)
    argv = ["--raw", str(folder / "analysis_bench.raw"), "--netlist", str(STAGE), "--top", "analysis_stage",
            "--ports", BENCH_PORTS, "--primary", str(path), "--source-amplitude", "1.0",
            "--deck", str(folder / "analysis_bench.spice"), *extra]
    return recheck.main(argv)


def bench_figures(folder, sources=None):
    if sources is None:
        sources = recheck.supply_sources("vvddh,vvddnom", deck=folder / "analysis_bench.spice")
    return recheck.figures(folder / "analysis_bench.raw", STAGE, "analysis_stage", BENCH_PORTS, "load", 25.0,
                           1.0, 50.0, sources, FREQUENCY, 8, BENCH_GLOBALS)


def test_recheck_command_against_its_own_figures(bench_run, capsys):
    figures = bench_figures(bench_run)
    print(f"figures {figures}")

    # agree, then move each figure just past its tolerance
    assert run_recheck(bench_run, figures) == 0
    output = capsys.readouterr().out
    print(output)
    assert "recheck_pout_dbm = " in output and "recheck passed" in output
    for name, offset in (("pout_dbm", 0.06), ("pae_pct", 0.6), ("stress_v", 0.006), ("forward_v", 0.006)):
        assert run_recheck(bench_run, dict(figures, **{name: figures[name] + offset})) == 1
        output = capsys.readouterr().out
        print(output)
        assert f"recheck mismatch: {name} differs" in output


def test_supply_power_from_the_deck_value_or_the_saved_node_agrees(bench_run):
    from_deck = recheck.supply_sources(["vvddh", "vvddnom"], deck=bench_run / "analysis_bench.spice")
    from_nodes = recheck.supply_sources("vvddh=vddh,vvddnom=vddnom")
    print(from_deck, from_nodes)
    assert from_deck == [("vvddh", "vddh", "0", 4.0), ("vvddnom", "vddnom", "0", 3.3)]
    assert from_nodes == [("vvddh", "vddh", "0", None), ("vvddnom", "vddnom", "0", None)]
    results = [bench_figures(bench_run, sources) for sources in (from_deck, from_nodes)]
    print([result["pae_pct"] for result in results])
    assert results[0]["pae_pct"] == pytest.approx(results[1]["pae_pct"], abs=1e-9)


def test_supply_without_a_node_or_a_deck_fails(bench_run):
    for entries, deck, cause in (("vvddh,vvddnom", None, "vvddh needs its node"),
                                 ("vnokit", bench_run / "analysis_bench.spice", "has no source vnokit"),
                                 ("vvddh=", None, "is not SOURCE or SOURCE=NODE"),
                                 ("vvddh", bench_run / "absent.spice", "cannot be read")):
        with pytest.raises(AnalysisError) as caught:
            recheck.supply_sources(entries, deck)
        refused(caught, cause)


def test_recheck_as_a_function_of_the_bench(bench_run, capsys):
    figures = bench_figures(bench_run)
    options = dict(source_amplitude=1.0, supplies=["vvddh", "vvddnom"], deck=bench_run / "analysis_bench.spice")
    agreed = recheck.compare_run(bench_run / "analysis_bench.raw", STAGE, "analysis_stage", BENCH_PORTS.split(),
                                 figures, **options)
    moved = recheck.compare_run(bench_run / "analysis_bench.raw", STAGE, "analysis_stage", BENCH_PORTS.split(),
                                dict(figures, pae_pct=figures["pae_pct"] - 0.6), **options)
    print(capsys.readouterr().out)
    print(agreed, moved)
    assert agreed == [] and len(moved) == 1 and moved[0].startswith("pae_pct")


@pytest.mark.parametrize("primary, extra, cause", [
    ('{"pout_dbm": 1, "pae_pct": 1, "stress_v": 1}', (), "no number forward_v"),
    ("nokit", (), "cannot be read"),
    (None, ("--supplies", "vvddh,vnokit=nokit"), "has no vector nokit, i(vnokit)"),
    (None, ("--load", "nokit"), "has no vector nokit"),
    (None, ("--cycles", "50"), "before the run starts"),
])
def test_recheck_command_fails_on_what_it_cannot_read(primary, extra, cause, bench_run, capsys):
    assert run_recheck(bench_run, primary or json.dumps(AGREED), *extra) == 1
    output = capsys.readouterr().out
    print(output)
    assert "recheck failed" in output and cause in output


def test_recheck_command_without_a_raw_file_fails(tmp_path, capsys):
    shutil.copy(CASES / "analysis_bench.spice", tmp_path)
    assert run_recheck(tmp_path, AGREED) == 1
    output = capsys.readouterr().out
    print(output)
    assert "raw file not found" in output


# several files and global nodes

def test_subcircuits_are_taken_from_every_file_given(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt cell D G S\nXM0 D G S S sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5\n.ends cell\n")
    top = tmp_path / "top.spice"
    top.write_text(".global vdd_board\n.subckt top A\nX1 vdd_board A mid cell\nX2 mid A 0 cell\n.ends top\n")
    devices = kit_devices([top, cell], "top")
    print([(device.path, dict(device.terminals)) for device in devices])
    assert [dict(device.terminals) for device in devices] == [
        {"d": "vdd_board", "g": "a", "s": "xdut.mid", "b": "xdut.mid"}, {"d": "xdut.mid", "g": "a", "s": "0", "b": "0"}]
    with pytest.raises(SchematicError) as caught:
        kit_devices([top, cell, cell], "top")
    refused(caught, ".subckt cell is also defined in")


def test_recheck_runs_as_a_command(bench_run, root):
    figures = bench_figures(bench_run)
    (bench_run / "command.json").write_text(json.dumps(figures))
    (bench_run / "moved.json").write_text(json.dumps(dict(figures, pout_dbm=figures["pout_dbm"] - 0.06)))
    codes = []
    for primary in ("command.json", "moved.json"):
        command = [sys.executable, "-m", "garst.analysis.recheck", "--raw", str(bench_run / "analysis_bench.raw"),
                   "--netlist", str(STAGE), "--top", "analysis_stage", "--ports", BENCH_PORTS,
                   "--primary", str(bench_run / primary), "--source-amplitude", "1.0",
                   "--deck", str(bench_run / "analysis_bench.spice")]
        done = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=60)
        print(done.stdout, done.stderr)
        codes.append(done.returncode)
    assert codes == [0, 1]


# the ramp bench's whole-run figures

BREAKDOWN = {"sky130_fd_pr__model__parasitic__diode_pw2dn": 16.38, "sky130_fd_pr__model__parasitic__diode_ps2dn": 16.9,
             "sky130_fd_pr__model__parasitic__diode_ps2nw": 16.95}

def window_run(folder):
    time, _ = raw.read(folder / "analysis_bench.raw", ["out"])
    return recheck.window_figures(folder / "analysis_bench.raw", STAGE, "analysis_stage", BENCH_PORTS.split(),
                                  time[0], time[-1], BENCH_GLOBALS, breakdown=BREAKDOWN)


def test_whole_run_vector_probes_agree_with_the_recheck(bench_run, tmp_path):
    from garst.bench import deck

    # run the bench again with the ramp bench's vector probes in place of its control block
    devices = kit_devices(STAGE, "analysis_stage", ports=BENCH_PORTS, global_nodes=BENCH_GLOBALS)
    for name in ("analysis_stage.spice", "analysis_stubs.spice"):
        shutil.copy(CASES / name, tmp_path / name)
    text = (CASES / "analysis_bench.spice").read_text().split(".control")[0]
    lines = [".control", "set num_threads=1", "tran 10p 49.18033n", *deck.whole_run_probe_lines(devices), ".endc", ".end"]
    (tmp_path / "probe.spice").write_text(text + "\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "probe.spice"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    from garst.ngspice import parse_figures

    names = [f"{kind}{index}" for kind, rows in (("pair", deck.pairs(devices)), ("junction", deck.junctions(devices)))
             for index in range(len(rows))]
    printed = parse_figures(result.stdout, names)

    # compare the worst of each kind with the recheck over the same whole run
    pairs = [printed[f"pair{index}"] for index in range(len(deck.pairs(devices)))]
    junctions = [printed[f"junction{index}"] for index in range(len(deck.junctions(devices)))]
    figures = window_run(bench_run)
    print(f"vector probes: stress {max(pairs):.6f} V, forward {max(junctions):.6f} V; recheck {figures}")
    assert max(pairs) == pytest.approx(figures["stress_v"], abs=1e-4)
    assert max(junctions) == pytest.approx(figures["forward_v"], abs=1e-4)


def test_window_recheck_agrees_then_fails_just_past_each_tolerance(bench_run, capsys):
    figures = window_run(bench_run)
    primary = {name: figures[name] for name in ("stress_v", "forward_v", "junction_reverse_ratio")}
    time, _ = raw.read(bench_run / "analysis_bench.raw", ["out"])
    options = dict(deck=bench_run / "analysis_bench.spice",
                   breakdown=BREAKDOWN)

    def compared(changed):
        return recheck.compare_window(bench_run / "analysis_bench.raw", STAGE, "analysis_stage", BENCH_PORTS.split(),
                                      changed, time[0], time[-1], **options)

    assert compared(primary) == []
    for name, offset in (("stress_v", 0.006), ("stress_v", -0.006), ("forward_v", 0.006),
                         ("junction_reverse_ratio", 0.0011), ("stress_v", 0.004)):
        mismatches = compared(dict(primary, **{name: primary[name] + offset}))
        print(name, offset, mismatches)
        assert (len(mismatches) == 1) == (abs(offset) > TOLERANCE_OF[name])
    print(capsys.readouterr().out)


TOLERANCE_OF = recheck.TOLERANCES


@pytest.mark.parametrize("change, cause", [
    ({"stress_v": None}, "no number stress_v"),
    ({"forward_v": "nokit"}, "no number forward_v"),
    ({"junction_reverse_ratio": float("nan")}, "no number junction_reverse_ratio"),
])
def test_window_recheck_refuses_a_missing_or_garbled_primary_figure(bench_run, change, cause):
    primary = dict({"stress_v": 1.0, "forward_v": 0.1, "junction_reverse_ratio": 0.1}, **change)
    time, _ = raw.read(bench_run / "analysis_bench.raw", ["out"])
    with pytest.raises(AnalysisError) as caught:
        recheck.compare_window(bench_run / "analysis_bench.raw", STAGE, "analysis_stage", BENCH_PORTS.split(), primary,
                               time[0], time[-1], deck=bench_run / "analysis_bench.spice",
                               breakdown=BREAKDOWN)
    refused(caught, cause)


def test_window_recheck_without_a_raw_file_or_a_breakdown_fails(bench_run, tmp_path):
    with pytest.raises(AnalysisError) as caught:
        recheck.window_figures(tmp_path / "absent.raw", STAGE, "analysis_stage", BENCH_PORTS.split(), 0.0, 1e-9,
                               BENCH_GLOBALS)
    refused(caught, "not found")
    time, _ = raw.read(bench_run / "analysis_bench.raw", ["out"])
    with pytest.raises(AnalysisError) as caught:
        recheck.window_figures(bench_run / "analysis_bench.raw", STAGE, "analysis_stage", BENCH_PORTS.split(),
                               time[0], time[-1], BENCH_GLOBALS, breakdown={"sky130_fd_pr__model__parasitic__diode_pw2dn": 16.38})
    refused(caught, "no breakdown voltage")
