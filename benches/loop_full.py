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
from gerspan.spice import SimulationError, bench_main, corner_env, figure, write_phase_error  # noqa: E402

FULL_CYCLES = 450
ALIGN_END = 30e-9


def divider_edge(env, band, tap, vvp):
    """The first divider edge after the preset window, with the reference on its nominal grid.

    The reference is then moved by less than half a period, so that edge keeps its place.
    """
    edges = loop.ref_edges(loop.FIRST_EDGE, ALIGN_END)
    data, _, _ = loop.simulate(env, "align", band, tap, ALIGN_END, edges, None, vvp, loop.SHORT_SAVE)
    div = measure.crossings(data["time"], data["v(div)"], env["vdd"] / 2, +1)
    after = div[div > loop.RELEASE + 2e-9]
    if not len(after):
        raise SimulationError("the divider gave no edge after the preset window")
    return after[0]


def aligned_edges(first_div, lag, end):
    """Reference edges on the grid that leads the align run's divider edge by lag, up to end."""
    shift = (first_div - lag - loop.FIRST_EDGE) % loop.T_REF
    if shift > loop.T_REF / 2:
        shift -= loop.T_REF
    first = loop.FIRST_EDGE + shift
    if first < loop.EDGE:
        first += loop.T_REF  # the reference source starts low at time zero
    return loop.ref_edges(first, end)


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__.strip())
    corner, folder = sys.argv[1], pathlib.Path(sys.argv[2]) / sys.argv[1]
    cycles = int(sys.argv[3]) if len(sys.argv) == 4 else FULL_CYCLES
    env = corner_env(corner, folder)
    vvp = loop.build_vvp(env["dir"])

    # power-up, preset search and the divider's phase, as in the loop bench
    startup_steps, startup_cpu = loop.start_up(env, vvp)
    with concurrent.futures.ThreadPoolExecutor(max_workers=8) as pool:
        trials = loop.Trials(env, vvp, pool, loop.Costs())
        trials.run([(band, loop.CENTRE_TAP) for band in range(8)])
        preset = loop.find_preset(env, vvp, trials)
    band, tap = preset["band"], preset["tap"]
    first_div = divider_edge(env, band, tap, vvp)

    # The reference starts in phase with the divider and steps 0.5 ns early at the first pumped edge,
    # as the settling run's does, and the pump is released 1.5 ns before that edge.
    end = loop.RELEASE + (cycles + 2) * loop.T_REF
    edges = aligned_edges(first_div, 0.0, end)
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
    wrong, signed = loop.signs(time, data[loop.SENSE], t_ref, error - settled)
    wrong_locked, _ = loop.signs(time, data[loop.SENSE], t_ref[locked], error[locked] - settled)
    drift = measure.drift(t_ref, error, loop.WINDOW, loop.AVERAGE)

    # divider counts over the whole run, power and late over the locked window
    vco = loop.tank_edges(data)
    div_run = div[(div >= pumped - loop.T_REF) & (div <= vco[-1])]
    moduli = loop.requested_moduli(data, div_run, half)
    power, _ = loop.supply_power(env, data, t_ref[-loop.WINDOW])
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
    figure("preset_vtune_v", preset["held"])
    figure("kvco_mhz_v", preset["kvco"] / 1e6)
    figure("final_vtune_v", float(np.mean(data["v(vtune)"][time >= t_ref[-loop.WINDOW]])))
    figure("steps", steps)
    figure("cpu_s", cpu)
    figure("startup_steps", startup_steps)
    figure("startup_cpu_s", startup_cpu)

    # last, because a loop that has not settled fails the run here
    figure("settle_us", (measure.settling_time(t_ref, error, loop.TOLERANCE, 32, loop.WINDOW) - release) * 1e6)


if __name__ == "__main__":
    bench_main("loop-full", main, measure.MeasurementError)
