"""Prescaler bench: the 8/9 alone at 4.4 GHz on the tank's smallest swing, mc changing every cycle."""

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from gerspan import deck, spice  # noqa: E402
from gerspan.divider_measure import MeasureError, half_swing, modulus_margins  # noqa: E402
from gerspan.prescaler_measure import modulus_changes, prescaler_periods  # noqa: E402

FREQUENCY = 4.4e9
STEPS_PER_CYCLE = 50
START_EDGES = 3         # pout edges left to start-up
PERIODS = 45
START_UP = 5e-9         # the first pout edge came 7.3 ns in at 5.9 GHz, ss_hot, extracted

# Smallest tank swing that the divider bench's tank run printed in the clean-clone CI run of
# commit d3b4bcd (band 0, vtune 1.9 V, coil Q 10): 161 mV a side at ss_hot, 212 at tt and 261 at
# ff_cold. It is rounded down and used at every corner. The tank sits about 0.4 V under vdd33 there,
# and the prescaler's input is AC coupled, so that level only sets the coupling MIMs' bias.
SWING = 0.160
TANK_BELOW_VDD33 = 0.4

BIAS_CURRENT = 20e-6

# power-up run, from zero supplies and ib as in the divider bench
POWER_UP_END = 400e-9
BIAS_ON = 0.5           # a mirror gate above this carries current
BIAS_DRIFT = 3e-3       # at most this much movement over the last 50 ns
# The snapshot leaves these nodes free: the nodes inside kit devices, the clock path released
# from its hold, and the output stage, which starts from what Q4 gives it.
DEVICE_NODES = ("t", "s1", "dt", "1")
FREE = ("xpre.base", "xpre.ck", "xpre.out", "pout", "clkp", "clkn", "tankp", "tankn")

# The speed sweep drives mc from a strong kit buffer stepped right after each pout edge. mc then
# arrives before the counters' flip-flop would bring it, so neither that flip-flop nor its delay
# sets the limit. A buf_1 there was too slow into the thick-oxide mc pair: on the extracted layout
# at ss_hot its mc reached the gating pair 60 ps after Q4 opened the gate, where the flip-flop's
# came 77 ps before.
LAUNCH_DELAY = 10e-12
LATE_SAMPLE = 0.9

COLUMNS = ["clock", "clkp", "pout", "sequence", "mcgate", "q4"]


def log(*text):
    print(*text, file=sys.stderr, flush=True)


def stop_time(frequency):
    return START_UP + (START_EDGES + PERIODS + 1.5) * 9 / frequency


def values(env, frequency, stop, buffered):
    """Parameters that both decks share."""
    # The sequence moves at 30% of a divide-by-8 period after each pout edge, well clear of the
    # flip-flop that samples it on the next one.
    sequence_delay = LAUNCH_DELAY if buffered else 0.3 * 8 / frequency
    return {"frequency": f"{frequency:.6g}", "tank_dc": f"{env['vdd33'] - TANK_BELOW_VDD33:.4f}",
            "ib": f"{BIAS_CURRENT:.4g}", "tstop": f"{stop:.4g}", "sequence_delay": f"{sequence_delay:.4g}",
            "buffered": int(buffered)}


def snapshot(startup, path):
    """The power-up run's node voltages as the clocked run's snapshot.ic, less the free nodes."""
    return spice.write_snapshot(startup, path, FREE, DEVICE_NODES, 50)


def power_up(env, folder, buffered=False):
    """Supplies and ib from zero with the clock held; returns its startup.ic and the run's cost."""
    text = deck.fill("prescaler_power_up", env, inline=True, **values(env, FREQUENCY, POWER_UP_END, buffered))
    cost = spice.simulate(text, folder, "power_up")
    data = spice.read_wrdata(pathlib.Path(folder) / "power_up.dat", ["ib"])
    time, gate = data["time"], data["ib"]
    if time[-1] < 0.999 * POWER_UP_END:
        raise spice.SimulationError(f"power-up run stopped at {time[-1]:.4e} s")
    drift = gate[-1] - np.interp(POWER_UP_END - 50e-9, time, gate)
    if gate[-1] < BIAS_ON or abs(drift) > BIAS_DRIFT:
        raise spice.SimulationError(f"the mirrors have not settled by the end of the power-up run: ib is "
                                    f"{gate[-1]:.4f} V and moved {drift * 1e3:+.2f} mV in its last 50 ns")
    log(f"power-up: ib mirror gate at {gate[-1]:.4f} V")
    return pathlib.Path(folder) / "startup.ic", cost


def run_at(env, frequency, folder, startup, buffered=False):
    """One clocked run at one input frequency from the power-up run's startup.ic; returns its figures."""
    stop = stop_time(frequency)
    snapshot(startup, pathlib.Path(folder) / "snapshot.ic")
    step = 1 / frequency / STEPS_PER_CYCLE
    text = deck.fill("prescaler_clocked", env, inline=True, amplitude=f"{SWING:.4f}", tstep=f"{step:.4g}",
                     **values(env, frequency, stop, buffered))
    steps, cpu = spice.simulate(text, folder, "prescaler")
    data = spice.read_wrdata(pathlib.Path(folder) / "prescaler.dat", COLUMNS)
    time = data["time"]
    if time[-1] < 0.999 * stop:
        raise spice.SimulationError(f"run stopped at {time[-1]:.4e} s of {stop:.4e} s")

    result = prescaler_periods(time, data["clock"], data["pout"], data["sequence"], env["vdd"], skip=START_EDGES,
                               sample=LATE_SAMPLE if buffered else 0.0)
    for count, modulus, edge, wrong in zip(result["counts"], result["moduli"], result["pout_edges"], result["wrong"]):
        mark = "  wrong" if wrong else ""
        log(f"{edge * 1e9:9.3f} ns  counted {count}  commanded {modulus}{mark}")
    if result["periods"] < PERIODS:
        raise MeasureError(f"only {result['periods']} prescaler periods checked, {PERIODS} needed")
    changes, boundaries, runs = modulus_changes(result["moduli"])
    log(f"modulus changed at {changes} of {boundaries} cycle boundaries, with runs of up to {runs} cycles")

    edges = result["pout_edges"]
    margins = modulus_margins(time, data["mcgate"], data["q4"], edges, 0.0)
    return {
        "errors": result["errors"],
        "periods": result["periods"],
        "clock_mv": half_swing(time, data["clkp"], edges[0], edges[-1]) * 1e3,
        "period_ps": float(np.mean(np.diff(edges))) * 1e12,
        "edge_offset_ps": result["offset"] / frequency * 1e12,
        "mc_margin_ps": float(np.min(margins)) * 1e12,
        "steps": steps,
        "cpu_s": cpu,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--snapshot", nargs=2, metavar=("STARTUP", "OUT"),
                        help="write the clocked run's snapshot.ic from a power-up run's startup.ic, and stop")
    arguments = parser.parse_args()
    if arguments.snapshot:
        snapshot(*arguments.snapshot)
        return 0
    env = spice.bench_env()
    env["dir"].mkdir(parents=True, exist_ok=True)
    startup, (power_up_steps, power_up_cpu) = power_up(env, env["dir"] / "power_up")
    figures = run_at(env, FREQUENCY, env["dir"] / "clocked", startup)
    figures["steps"] += power_up_steps
    figures["cpu_s"] += power_up_cpu
    for name, value in figures.items():
        spice.figure(name, value)
    return 0


if __name__ == "__main__":
    spice.bench_main("prescaler", main, MeasureError)
