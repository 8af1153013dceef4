"""Divider bench: prescaler and counters at 4.4 GHz on the tank's smallest swing, s changing between periods."""

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from gerspan import deck, spice  # noqa: E402
from gerspan.divider_measure import (MeasureError, divider_periods, half_swing, modulus_margins,  # noqa: E402
                                     rising_edges, settled_swing)

FREQUENCY = 4.4e9
STEPS_PER_CYCLE = 50
PERIODS = 16            # the s sequence repeats after 15 periods
SHORT_PERIODS = 6
LONGEST = 27            # input cycles in the longest divider period

# tank run: band 0 at the top of vtune gives the smallest swing
BAND = 0
VTUNE = 1.9
COIL_Q = 10
TANK_STOP = 7.5e-9
TANK_CYCLES = 6         # swing measured over the last 6 cycles, checked against the 6 before
TANK_TOLERANCE = 0.02

# power-up run, just inside the sequencer's 667 ns bias wait
POWER_UP_END = 650e-9
BIAS_ON = 0.5           # a mirror gate above this carries current
BIAS_DRIFT = 3e-3       # at most this much movement over the last 50 ns
BIAS_OUTPUTS = ("ib_cp", "ib_vco", "ib_pre", "ib_buf", "ib_ota")
# The snapshot leaves these nodes free. Nodes inside kit devices (HBT thermal and substrate nodes,
# the resistor's thermal node, the MIM's series node) stop the first time step when clamped, the
# clock path is released from its hold, and the output stage starts at its own threshold rather
# than from the held offset, which would take its 4 ns time constant to leave.
DEVICE_NODES = ("t", "s1", "dt", "1")
FREE = ("xdivider.xprescaler.base", "xdivider.xprescaler.ck", "xdivider.xprescaler.out", "pout",
        "clkp", "clkn", "tankp", "tankn")

COLUMNS = ["clock", "clkp", "div", "s0", "s1", "pout", "mcgate", "q4", "gate", "i33", "i12"]


def log(*text):
    print(*text, file=sys.stderr, flush=True)


def snapshot(startup, path):
    """The power-up run's node voltages as the clocked run's snapshot.ic, less the free nodes."""
    return spice.write_snapshot(startup, path, FREE, DEVICE_NODES, 100)


def tank_swing(env):
    folder = env["dir"] / "tank"
    text = deck.fill("divider_tank", env, inline=True, band=BAND, vtune=VTUNE, coil_q=COIL_Q, tstop=TANK_STOP)
    cost = spice.simulate(text, folder, "tank")
    data = spice.read_wrdata(folder / "tank.dat", ["outp", "outn"])
    if data["time"][-1] < 0.999 * TANK_STOP:
        raise spice.SimulationError(f"tank run stopped at {data['time'][-1]:.4e} s")
    amplitude, level, frequency = settled_swing(data["time"], data["outp"], data["outn"], TANK_CYCLES, TANK_TOLERANCE)
    log(f"tank at band {BAND}, vtune {VTUNE} V, Q {COIL_Q}: {amplitude:.4f} V peak a side around {level:.4f} V "
        f"at {frequency / 1e9:.4f} GHz")
    return amplitude, level, cost


def power_up(env, level):
    folder = env["dir"] / "power_up"
    text = deck.fill("divider_power_up", env, inline=True, frequency=FREQUENCY, tank_dc=f"{level:.4f}",
                     tstop=POWER_UP_END)
    cost = spice.simulate(text, folder, "power_up")
    data = spice.read_wrdata(folder / "power_up.dat", list(BIAS_OUTPUTS))
    time = data["time"]
    if time[-1] < 0.999 * POWER_UP_END:
        raise spice.SimulationError(f"power-up run stopped at {time[-1]:.4e} s")
    for name in BIAS_OUTPUTS:
        last = data[name][-1]
        drift = last - np.interp(POWER_UP_END - 50e-9, time, data[name])
        if last < BIAS_ON or abs(drift) > BIAS_DRIFT:
            raise spice.SimulationError(f"the bias has not settled by the end of the power-up run: {name} is "
                                        f"{last:.4f} V and moved {drift * 1e3:+.2f} mV in its last 50 ns")
    return folder / "startup.ic", cost


def prescaler_moduli(moduli):
    """The modulus of each prescaler cycle: 9 in the first s cycles of a period, else 8."""
    return np.array([9 if cycle < modulus - 24 else 8 for modulus in moduli for cycle in range(3)])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--short", action="store_true", help="few periods, counts only")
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
    amplitude, level, tank_cost = tank_swing(env)
    startup, power_up_cost = power_up(env, level)

    # clocked run, long enough for the periods judged after two start-up periods of any length and
    # one longest period to spare for a slow start
    stop = (periods + 3.2) * LONGEST / FREQUENCY
    folder = env["dir"] / "clocked"
    snapshot(startup, folder / "snapshot.ic")
    step = 1 / FREQUENCY / STEPS_PER_CYCLE
    text = deck.fill("divider_clocked", env, inline=True, frequency=FREQUENCY, amplitude=f"{amplitude:.4f}",
                     tank_dc=f"{level:.4f}", tstep=f"{step:.4g}", tstop=f"{stop:.4g}")
    clocked_cost = spice.simulate(text, folder, "divider")
    data = spice.read_wrdata(folder / "divider.dat", COLUMNS)
    time = data["time"]
    if time[-1] < 0.999 * stop:
        raise spice.SimulationError(f"clocked run stopped at {time[-1]:.4e} s of {stop:.4e} s")

    # every period from the third div edge on
    # The first two periods are start-up. At ss, -40 C and low supplies the first prescaler cycles
    # came out 7.3 and 7.8 input cycles long while the output stage's delay settled.
    div_edges = rising_edges(time, data["div"], env["vdd"] / 2)
    if div_edges.size < 3:
        raise MeasureError("fewer than three divider edges in the clocked run")
    result = divider_periods(time, data["clock"], data["div"], data["s0"], data["s1"], env["vdd"], div_edges[2])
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

    steps = tank_cost[0] + power_up_cost[0] + clocked_cost[0]
    cpu = tank_cost[1] + power_up_cost[1] + clocked_cost[1]
    spice.figure("errors", result["errors"])
    spice.figure("periods", result["periods"])
    spice.figure("tank_swing_mv", amplitude * 1e3)
    spice.figure("steps", steps)
    spice.figure("cpu_s", cpu)
    if short:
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
    return 0


if __name__ == "__main__":
    spice.bench_main("divider", main, MeasureError)
