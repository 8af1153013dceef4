#!/usr/bin/env python3
"""Behavioural closed loop with the MASH in d_cosim: lock from a 0.5 ns phase step.

Run by signoff, it takes the corner from the environment. By hand:
    python3 benches/loop_behavioural.py --header HEADER.spice --dir FOLDER [--set icp=300e-6 ...]
"""

import argparse
import os
import pathlib
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from gerspan import behavioural, measure  # noqa: E402
from gerspan.spice import (ROOT, SimulationError, bench_env, bench_main, figure, read_wrdata, run,  # noqa: E402
                           usage, write_phase_error)

WINDOW = 64
AVERAGE = 32
TOLERANCE = 25e-12


def parse_settings(pairs):
    settings = {}
    for pair in pairs:
        name, _, value = pair.partition("=")
        if name not in behavioural.DEFAULTS or not value:
            raise SystemExit(f"--set {pair}: expected NAME=VALUE with NAME one of {', '.join(behavioural.DEFAULTS)}")
        settings[name] = type(behavioural.DEFAULTS[name])(float(value))
    return settings


def build_vvp():
    result = subprocess.run(["make", "-C", str(ROOT), "rtl"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True)
    if result.returncode != 0:
        raise SimulationError("make rtl failed:\n" + result.stdout)
    vvp = behavioural.default_vvp(ROOT)
    if not vvp.exists():
        raise SimulationError(f"make rtl left no {vvp}")
    return vvp


def simulate(folder, env, params, vvp):
    data_path = folder / "loop_behavioural.txt"
    deck = behavioural.behavioural_deck(params, env, vvp, folder)
    steps, cpu = usage(run(deck, folder, "loop_behavioural"), "loop_behavioural")
    data = read_wrdata(data_path, behavioural.TRACES)
    stop = behavioural.run_length(params)
    if data["time"][-1] < 0.999 * stop:
        raise SimulationError(f"stopped at {data['time'][-1]:.4e} s of {stop:.4e} s")
    return data, steps, cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--header", help="corner header (default: $SIGNOFF_HEADER)")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE")
    arguments = parser.parse_args()
    params = dict(behavioural.DEFAULTS, **parse_settings(arguments.set))

    if os.environ.get("SIGNOFF_DIR") and not arguments.header:
        env = bench_env()
        folder = env["dir"] / "loop_behavioural"
        vdd = env["vdd"]
        folder.mkdir(parents=True, exist_ok=True)
    else:
        if not arguments.header or not arguments.dir:
            raise SystemExit("outside signoff, --header and --dir are needed")
        folder = pathlib.Path(arguments.dir)
        folder.mkdir(parents=True, exist_ok=True)
        cells = folder / "no_cells.spice"
        cells.write_text("* the behavioural loop instantiates no cell of the project\n")
        env = {"header": str(pathlib.Path(arguments.header).resolve()), "netlist": str(cells.resolve())}
        vdd = None

    vvp = build_vvp()
    data, steps, cpu = simulate(folder, env, params, vvp)
    time = data["time"]
    if vdd is None:
        vdd = float(np.max(data["ref"]))
    half = vdd / 2

    # phase error per reference cycle once the pump runs
    period = 1 / params["fref"]
    ref = measure.crossings(time, data["ref"], half, +1)
    div = measure.crossings(time, data["div"], half, +1)
    pumped = ref[ref > params["hold"]]
    t_ref, error = measure.phase_errors(pumped, div)
    settled = measure.settled_value(error, WINDOW)
    settle = measure.settling_time(t_ref, error, TOLERANCE, AVERAGE, WINDOW) - params["hold"]
    window = time >= time[-1] - WINDOW * period

    write_phase_error(folder / "phase_error.csv", t_ref, error, time, data["vtune"])

    figure("behavioural.phase_step_ps", (error[0] - settled) * 1e12)
    figure("behavioural.settled_offset_ps", settled * 1e12)
    figure("behavioural.lock_error_ps", measure.lock_error(error, WINDOW, AVERAGE) * 1e12)
    figure("behavioural.settle_us", settle * 1e6)
    figure("behavioural.final_vtune_v", float(np.mean(data["vtune"][window])))
    figure("behavioural.steps", steps)
    figure("behavioural.cpu_s", cpu)


if __name__ == "__main__":
    bench_main("behavioural loop", main, measure.MeasurementError, ValueError)
