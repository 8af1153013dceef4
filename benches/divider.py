"""Divider bench: prescaler and counters at 4.4 GHz on the tank's smallest swing, s changing between periods, and
the div edge's delay against the modulus history there and at the lock point."""

import argparse
import concurrent.futures
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from gerspan import divider_history, spice  # noqa: E402
from gerspan.divider_history import (COLUMNS, clocked, lock_point, lock_run, log, power_up,  # noqa: E402,F401
                                     snapshot, tank)
from gerspan.divider_measure import MeasureError, half_swing, modulus_margins, rising_edges  # noqa: E402

FREQUENCY = 4.4e9
PERIODS = 16            # the s sequence repeats after 16 periods
SHORT_PERIODS = 6

# tank run: band 0 at the top of vtune gives the smallest swing
BAND = 0
VTUNE = 1.9


def prescaler_moduli(moduli):
    """The modulus of each prescaler cycle: 9 in the first s cycles of a period, else 8."""
    return np.array([9 if cycle < modulus - 24 else 8 for modulus in moduli for cycle in range(3)])


def lock_chain(env):
    band, vtune, search_cost = lock_point(env, env["dir"] / "search")
    return band, vtune, search_cost, lock_run(env, env["dir"] / "lock", band, vtune)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--short", action="store_true", help="few periods, counts only")
    parser.add_argument("--lock-point", action="store_true",
                        help="also the delay table at the lock point, which the model bench measures in CI")
    parser.add_argument("--snapshot", nargs=2, metavar=("STARTUP", "OUT"),
                        help="write the clocked run's snapshot.ic from a power-up run's startup.ic, and stop")
    arguments = parser.parse_args()
    if arguments.snapshot:
        snapshot(*arguments.snapshot)
        return 0
    short = arguments.short
    periods = SHORT_PERIODS if short else PERIODS

    env = spice.bench_env()
    env["dir"].mkdir(parents=True, exist_ok=True)

    # The lock point's search and run go beside the nominal run, two ngspice runs at most, when asked
    # for. CI leaves them out, because the model bench measures the same table at its lock point.
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    lock = pool.submit(lock_chain, env) if arguments.lock_point and not short and not env["seed"] else None
    amplitude, level, _, tank_cost = tank(env, env["dir"] / "tank", BAND, VTUNE)
    startup, power_up_cost = power_up(env, env["dir"] / "power_up", level, FREQUENCY)
    data, clocked_cost = clocked(env, env["dir"] / "clocked", startup, FREQUENCY, amplitude, level, periods)
    time = data["time"]

    result = divider_history.judged(data, env["vdd"])
    for count, modulus, edge in zip(result["counts"], result["moduli"], result["div_edges"]):
        mark = "" if count == modulus else "  wrong"
        log(f"{edge * 1e9:9.3f} ns  counted {count}  commanded {modulus}{mark}")
    if result["periods"] < periods:
        raise MeasureError(f"only {result['periods']} divider periods checked, {periods} needed")
    cycles = prescaler_moduli(result["moduli"])
    log(f"modulus changed in {np.sum(np.diff(result['moduli']) != 0)} of {result['periods'] - 1} period boundaries "
        f"and {np.sum(np.diff(cycles) != 0)} of {cycles.size - 1} prescaler cycle boundaries")
    judged = (time >= result["div_edges"][0]) & (time <= result["div_edges"][-1])
    clock_amplitude = half_swing(time, data["clkp"], result["div_edges"][0], result["div_edges"][-1])
    log(f"clock at the prescaler input: {clock_amplitude:.4f} V peak a side")

    costs = [tank_cost, power_up_cost, clocked_cost]
    spice.figure("errors", result["errors"])
    spice.figure("periods", result["periods"])
    spice.figure("tank_swing_mv", amplitude * 1e3)
    if short:
        spice.figure("steps", sum(cost[0] for cost in costs))
        spice.figure("cpu_s", sum(cost[1] for cost in costs))
        return 0

    # mc margin: mc settling at the gating pair to Q4 rising, which opens the modulus gate
    pout_edges = rising_edges(time, data["pout"], env["vdd"] / 2)
    pout_edges = pout_edges[pout_edges > result["div_edges"][0]]
    margins = modulus_margins(time, data["mcgate"], data["q4"], pout_edges, 0.0)

    # gate output against the divide-by-2 latch, both as half their differential peak-to-peak
    start, end = result["div_edges"][0], result["div_edges"][-1]
    gate = half_swing(time, data["gate"], start, end)
    latch = half_swing(time, data["q4"], start, end)

    supply = data["i33"] * env["vdd33"] + data["i12"] * env["vdd"]
    power = np.trapezoid(supply[judged], time[judged]) / np.ptp(time[judged])
    if power <= 0:
        raise MeasureError(f"supply power {power * 1e3:.3f} mW is not positive")

    spice.figure("mc_margin_ps", np.min(margins) * 1e12)
    spice.figure("gate_swing_mv", gate * 1e3)
    spice.figure("latch_swing_mv", latch * 1e3)
    spice.figure("gate_swing_pct", 100 * gate / latch)
    spice.figure("power_mw", power * 1e3)

    # div edge against the modulus history, here and at the lock point
    # A miscounted period moves every later edge by a whole input cycle, so the table needs a clean count.
    if result["errors"]:
        log("no delay table: periods counted wrong")
    else:
        divider_history.report(divider_history.delays_of(data, result))
    if lock is None:
        log("no lock-point run (--lock-point runs it)")
    else:
        band, vtune, search_cost, run = lock.result()
        log(f"lock point: {run['periods']} periods judged, {run['steps']} steps, {run['cpu']:.1f} CPU seconds")
        divider_history.report(run["table"], "_lock")
        spice.figure("lock_band", band)
        spice.figure("lock_vtune_v", vtune)
        spice.figure("lock_cpu_s", run["cpu"])
        costs += [search_cost, (run["steps"], run["cpu"])]
    spice.figure("steps", sum(cost[0] for cost in costs))
    spice.figure("cpu_s", sum(cost[1] for cost in costs))
    return 0


if __name__ == "__main__":
    spice.bench_main("divider", main, MeasureError)
