"""Power sequence study runs"""

import argparse
import copy
import csv
import io
import json
import os
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("tt", "ss_hot_low", "ss_cold_high", "ff_cold_high", "ff_hot_high", "fs_cold_low", "ss_hot_low_rclow")
# table value or bench constant varied, and the values tried; the table's own value is among them
SWEEPS = {
    "ramp_s": (0.5e-6, 2e-6, 5e-6, 20e-6, 100e-6, 1e-3),
    "rf_ramp_cycles": (1, 8, 20, 48, 96),
    "steps_per_ramp": (100, 300, 500, 1000),
    "rf_points_per_cycle": (100, 200),
}
# bench constants, varied at three corners only
CONSTANTS = {"steps_per_ramp": "STEPS_PER_RAMP", "rf_points_per_cycle": "RF_POINTS_PER_CYCLE"}
STEP_CORNERS = ("tt", "fs_cold_low", "ss_cold_high")
FIELDS = ("varied", "value", "corner", "stress_v", "forward_v", "worst_pair", "worst_junction", "junction_reverse_ratio",
          "sequence_done", "full_power_cycles", "cpu_s", "failures")


def base_runs(folder, corners):
    """Run the ramp bench under signoff at each corner, keeping its header, netlist and ngspice set-up."""
    for corner in corners:
        print(f"power sequence: signoff sim of the ramp bench at {corner}", flush=True)
        subprocess.run(["signoff", "sim", "signoff/pa_stage.toml", "ramp", "--corner", corner, "--schematic"],
                       cwd=ROOT, check=False, capture_output=True)
        run = ROOT / "build" / "signoff" / "pa_stage.sim.ramp"
        if not (run / "spec" / "ramp" / corner / "header.spice").is_file():
            raise SystemExit(f"power sequence: signoff sim left no header at {corner}")
        shutil.rmtree(folder / "base" / corner, ignore_errors=True)
        shutil.copytree(run / "spec" / "ramp" / corner, folder / "base" / corner)
        shutil.rmtree(folder / "spice", ignore_errors=True)
        shutil.copytree(run / "spice", folder / "spice")


def one_run(job):
    """Figures of the ramp bench with one table value or bench constant changed."""
    folder, varied, value, corner, scale = job
    sys.path.insert(0, str(ROOT))
    os.chdir(ROOT)
    os.environ["SPICE_USERINIT_DIR"] = str(folder / "spice")
    from garst.bench import ramp
    from garst.bench.common import table

    stage = copy.deepcopy(table())
    if varied in CONSTANTS:
        setattr(ramp, CONSTANTS[varied], value)
    else:
        stage["supply"][varied] = value
    base = folder / "base" / corner
    run = folder / f"{varied}_{value:g}" / corner
    shutil.rmtree(run, ignore_errors=True)
    run.mkdir(parents=True)
    env = {"SIGNOFF_HEADER": str(base / "header.spice"), "SIGNOFF_NETLIST": str(base / "cells.spice"),
           "SIGNOFF_DIR": str(run), "SIGNOFF_PROCESS": corner.split("_")[0], "SIGNOFF_VDD": "3.3",
           "SIGNOFF_CORNER": corner, "vdd": 3.3, "vddh_scale": scale}
    row = {"varied": varied, "value": value, "corner": corner}
    try:
        failures = ramp.run_ramp(env, run, stage=stage, stream=io.StringIO())

        figures = json.loads((run / "figures.json").read_text())
        row.update({name: figures[name] for name in FIELDS if name in figures})
        row["failures"] = "; ".join(failures)
    except Exception as error:  # a run that stops is a row of the study, not the end of it
        row["failures"] = f"{type(error).__name__}: {error}".replace(f"{ROOT}/", "")
    print(f"power sequence: {varied} = {value:g} at {corner}: stress {row.get('stress_v', '-')}, "
          f"forward {row.get('forward_v', '-')} {row['failures']}", flush=True)
    return row


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/studies/power_sequence", help="folder of the study's runs")
    parser.add_argument("--out", default="doc/studies/power_sequence.csv")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--sweeps", nargs="+", choices=sorted(SWEEPS), default=sorted(SWEEPS),
                        help="sweeps to run; the rows of the others are kept from the file")
    parser.add_argument("--keep-base", action="store_true", help="use the base runs already in the runs folder")
    args = parser.parse_args(argv)
    folder = (ROOT / args.runs).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sys.path.insert(0, str(ROOT))
    from garst.sizing.table import load

    # corner scales from the limits, base runs under signoff, then every variant
    import tomllib

    limits = tomllib.loads((ROOT / "signoff" / "pa_stage.limits.toml").read_text())
    scales = {corner["name"]: corner["params"]["vddh_scale"] for corner in limits["corner"]}
    if not args.keep_base:
        base_runs(folder, CORNERS)
    load(ROOT / "design" / "pa_stage.toml")
    jobs = [(folder, varied, value, corner, scales[corner])
            for varied, values in SWEEPS.items() if varied in args.sweeps for value in values
            for corner in (STEP_CORNERS if varied in CONSTANTS else CORNERS)]
    # give every job a fresh process, because a job may change a constant of the bench module
    with ProcessPoolExecutor(max_workers=args.jobs, max_tasks_per_child=1) as pool:
        rows = list(pool.map(one_run, jobs))

    # write one row a run, after the kept rows of the sweeps not run
    out = ROOT / args.out
    if out.is_file():
        with open(out, newline="", encoding="utf-8") as stream:
            rows = [row for row in csv.DictReader(stream) if row["varied"] not in args.sweeps] + rows
    with open(out, "w", newline="", encoding="utf-8") as stream:
        writer = csv.DictWriter(stream, fieldnames=FIELDS, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow({name: (f"{value:.6g}" if isinstance(value, float) else value) for name, value in row.items()})
    print(f"power sequence: {len(rows)} runs written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
