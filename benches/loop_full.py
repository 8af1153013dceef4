#!/usr/bin/env python3
"""The whole loop on transistors for 3 us at one corner, run by hand outside signoff (make loop-full).

Usage: loop_full.py CORNER FOLDER [CYCLES]
"""

import concurrent.futures
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import loop  # noqa: E402
from gerspan import measure  # noqa: E402
from gerspan.spice import bench_main, corner_env, figure, write_phase_error  # noqa: E402

FULL_CYCLES = 450


def centre_trials(env, vvp):
    """Every band at the centre tap, side by side, for the band search to read."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=8) as pool:
        runs = {band: pool.submit(loop.trial_frequency, env, band, loop.CENTRE_TAP, vvp) for band in range(8)}
        return {(band, loop.CENTRE_TAP): run.result() for band, run in runs.items()}


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__.strip())
    corner, folder = sys.argv[1], pathlib.Path(sys.argv[2]) / sys.argv[1]
    cycles = int(sys.argv[3]) if len(sys.argv) == 4 else FULL_CYCLES
    env = corner_env(corner, folder)
    vvp = loop.build_vvp(env["dir"])

    # power-up, preset search and the divider's phase, as in the loop bench
    startup_steps, startup_cpu = loop.start_up(env, vvp)
    band, tap, vtune, kvco, _ = loop.find_preset(env, vvp, centre_trials(env, vvp))
    first_div = loop.divider_edge(env, band, tap, vvp)

    # The reference starts in phase with the divider and steps 0.5 ns early at the first pumped edge,
    # as the settling run's does, and the pump is released 1.5 ns before that edge.
    end = loop.RELEASE + (cycles + 2) * loop.T_REF
    edges = loop.aligned_edges(first_div, 0.0, end)
    pumped = edges[edges >= loop.RELEASE + 2e-9][0]
    edges[edges >= pumped] -= loop.PHASE_STEP
    pumped -= loop.PHASE_STEP
    release = pumped - 1.5e-9
    data, steps, cpu = loop.simulate(env, "full", band, tap, end, edges, release, vvp, loop.FULL_SAVE)
    time, half = data["time"], env["vdd"] / 2
    start_frequency = loop.vco_frequency(data, loop.TRIAL_FROM, release)

    # phase error from its settled value, and the pump's charge against it
    div = loop.rising(time, data["v(div)"], half)
    t_ref, error = loop.phase_error(loop.rising(time, data["v(ref)"], half), div, pumped - 1e-12, end - loop.T_REF)
    write_phase_error(env["dir"] / "phase_error.csv", t_ref, error, time, data["v(vtune)"])
    settled = measure.settled_value(error, loop.WINDOW)
    locked = t_ref >= t_ref[-loop.WINDOW]
    filter_nodes = {k: data[k] for k in loop.FILTER}
    wrong, signed = loop.signs(time, filter_nodes, loop.FILTER, t_ref, error - settled)
    wrong_locked, _ = loop.signs(time, filter_nodes, loop.FILTER, t_ref[locked], error[locked] - settled)
    drift = np.polyfit(t_ref[locked], error[locked], 1)[0]

    # divider counts over the whole run, power and late over the locked window
    vco = loop.tank_edges(data)
    div_run = div[(div >= pumped - loop.T_REF) & (div <= vco[-1])]
    moduli = loop.requested_moduli(data, div_run, half)
    power = loop.supply_power(env, data, t_ref[-loop.WINDOW])
    late = np.interp(t_ref[locked] + loop.T_REF / 2, time, data["v(late)"]) > half

    figure("lock_error_ps", measure.lock_error(error, loop.WINDOW, 32) * 1e12)
    figure("drift_ps_per_us", drift * 1e12 / 1e6)
    figure("phase_step_ps", (error[0] - settled) * 1e12)
    figure("settled_offset_ps", settled * 1e12)
    figure("count_errors", measure.count_errors(vco, div_run, moduli))
    figure("count_periods", len(moduli))
    figure("wrong_sign", wrong_locked)
    figure("wrong_sign_whole_run", wrong)
    figure("signed_cycles_whole_run", signed)
    figure("late_cycles", int(np.count_nonzero(late)))
    figure("power_mw", power * 1e3)
    figure("start_error_mhz", (start_frequency - loop.F_TARGET) / 1e6)
    figure("band", band)
    figure("tap", tap)
    figure("preset_vtune_v", vtune)
    figure("kvco_mhz_v", kvco / 1e6)
    figure("final_vtune_v", float(np.mean(data["v(vtune)"][time >= t_ref[-loop.WINDOW]])))
    figure("steps", steps)
    figure("cpu_s", cpu)
    figure("startup_steps", startup_steps)
    figure("startup_cpu_s", startup_cpu)

    # last, because a loop that has not settled fails the run here
    figure("settle_us", (measure.settling_time(t_ref, error, loop.TOLERANCE, 32, loop.WINDOW) - release) * 1e6)


if __name__ == "__main__":
    bench_main("loop-full", main, measure.MeasurementError)
