"""The divider's runs on its bench decks, and the div edge's delay against the modulus history at the lock point."""

import sys

import numpy as np

from gerspan import deck, spice, vco_measure
from gerspan.divider_measure import (MeasureError, divider_periods, history_delays, levels_at, rising_edges,
                                     settled_swing)

STEPS_PER_CYCLE = 50
LONGEST = 27            # input cycles in the longest divider period
START_UP = 2            # periods not judged at the start of a clocked run

# tank run
COIL_Q = 10             # a poorer coil than the design's Q of 11, for the smallest swing
TANK_STOP = 7.5e-9
TANK_STEP = 2.5e-12
TANK_CYCLES = 6         # swing measured over the last 6 cycles, checked against the 6 before
TANK_TOLERANCE = 0.02

# power-up run, just inside the sequencer's 667 ns bias wait
POWER_UP_END = 650e-9
BIAS_ON = 0.5           # a mirror gate above this carries current
BIAS_DRIFT = 3e-3       # at most this much movement over the last 50 ns
BIAS_OUTPUTS = ("ib_cp", "ib_vco", "ib_pre", "ib_buf", "ib_ota")
# The snapshot leaves these nodes free. Nodes inside kit devices (HBT thermal and substrate nodes,
# the resistor's thermal node, the MIM's series node) stop the first time step when clamped, the
# clock path is released from its hold, and the output stage starts from what Q4 gives it rather
# than from its power-up hold.
DEVICE_NODES = ("t", "s1", "dt", "1")
FREE = ("xdivider.xprescaler.base", "xdivider.xprescaler.ck", "xdivider.xprescaler.out", "pout",
        "clkp", "clkn", "tankp", "tankn")

COLUMNS = ["clock", "clkp", "div", "s0", "s1", "pout", "mcgate", "q4", "gate", "i33", "i12"]

# lock point, found as the logic's band search finds it: the band nearer the spread's centre at
# the centre tap, then the tuning voltage for 3.84 GHz along that band
LOCK_FREQUENCY = 3.84e9
SEARCH_TARGET = LOCK_FREQUENCY * (1 - 0.005 / 2)
LOW, CENTRE, HIGH = 0.5, 1.2, 1.9
BANDS = 8
FIRST_BANDS = (3, 4)
TRIAL_STEP = 4.5e-12
TRIAL_STOP = 6.25e-9
TRIAL_CYCLES = 10
LOCK_TOLERANCE = 0.01   # the tank at the lock point within 1% of 3.84 GHz, about half a band step
# 15 judged periods have 16 edges, which hold every history of the decks' 16-period s sequence
LOCK_PERIODS = 15


def log(*text):
    print(*text, file=sys.stderr, flush=True)


def snapshot(startup, path):
    """The power-up run's node voltages as the clocked run's snapshot.ic, less the free nodes."""
    return spice.write_snapshot(startup, path, FREE, DEVICE_NODES, 100)


def tank(env, folder, band, vtune, name="tank"):
    """The loaded oscillator at one band and tuning voltage: its settled swing a side, mean level and frequency."""
    text = deck.fill("divider_tank", env, inline=True, band=band, vtune=f"{vtune:.4f}", coil_q=COIL_Q,
                     tstep=f"{TANK_STEP:.4g}", tstop=f"{TANK_STOP:.4g}")
    cost = spice.simulate(text, folder, name)
    data = spice.read_wrdata(folder / "tank.dat", ["outp", "outn"])
    if data["time"][-1] < 0.999 * TANK_STOP:
        raise spice.SimulationError(f"tank run stopped at {data['time'][-1]:.4e} s")
    amplitude, level, frequency = settled_swing(data["time"], data["outp"], data["outn"], TANK_CYCLES, TANK_TOLERANCE)
    log(f"tank at band {band}, vtune {vtune:.3f} V, Q {COIL_Q}: {amplitude:.4f} V peak a side around {level:.4f} V "
        f"at {frequency / 1e9:.4f} GHz")
    return amplitude, level, frequency, cost


def tank_frequency(env, folder, band, vtune):
    """Frequency of a short tank run over its last cycles, for the band search."""
    text = deck.fill("divider_tank", env, inline=True, band=band, vtune=f"{vtune:.4f}", coil_q=COIL_Q,
                     tstep=f"{TRIAL_STEP:.4g}", tstop=f"{TRIAL_STOP:.4g}")
    cost = spice.simulate(text, folder, f"search_{folder.name}")
    data = spice.read_wrdata(folder / "tank.dat", ["outp", "outn"])
    if data["time"][-1] < 0.999 * TRIAL_STOP:
        raise spice.SimulationError(f"tank run stopped at {data['time'][-1]:.4e} s")
    edges = rising_edges(data["time"], data["outp"] - data["outn"], 0.0)
    if edges.size < TRIAL_CYCLES + 1:
        raise MeasureError(f"band {band} at {vtune:.3f} V: {edges.size} rising crossings, {TRIAL_CYCLES + 1} needed")
    frequency = TRIAL_CYCLES / (edges[-1] - edges[-TRIAL_CYCLES - 1])
    log(f"band search: band {band} at {vtune:.3f} V runs at {frequency / 1e9:.4f} GHz")
    return frequency, cost


def lock_point(env, folder):
    """Band and tuning voltage for 3.84 GHz at the corner, from short tank runs: bands at the centre tap
    from the middle two outwards until two bracket the search target, then one more point in the
    chosen band towards 3.84 GHz. Returns the band, the tuning voltage and the runs' cost."""
    steps, cpu = 0, 0.0

    def trial(band, vtune):
        nonlocal steps, cpu
        frequency, cost = tank_frequency(env, folder / f"band{band}_{vtune:.2f}", band, vtune)
        steps, cpu = steps + cost[0], cpu + cost[1]
        return frequency

    centre = {band: trial(band, CENTRE) for band in FIRST_BANDS}
    while True:
        lowest, highest = min(centre), max(centre)
        if SEARCH_TARGET < centre[lowest] and lowest > 0:
            centre[lowest - 1] = trial(lowest - 1, CENTRE)
        elif SEARCH_TARGET > centre[highest] and highest < BANDS - 1:
            centre[highest + 1] = trial(highest + 1, CENTRE)
        else:
            break
    band = vco_measure.choose_band(centre, SEARCH_TARGET, BANDS)
    end = HIGH if centre[band] < LOCK_FREQUENCY else LOW
    vtunes = sorted((CENTRE, end))
    frequencies = [centre[band] if vtune == CENTRE else trial(band, vtune) for vtune in vtunes]
    vtune = vco_measure.vtune_for(vtunes, frequencies, LOCK_FREQUENCY)
    if not LOW <= vtune <= HIGH:
        raise MeasureError(f"band {band} needs {vtune:.3f} V for {LOCK_FREQUENCY / 1e9:.2f} GHz, outside "
                           f"{LOW} to {HIGH} V")
    log(f"lock point: band {band}, vtune {vtune:.3f} V")
    return band, vtune, (steps, cpu)


def power_up(env, folder, level, frequency, name="power_up"):
    """The divider and bias from zero supplies with the clock held; returns the snapshot file and the cost."""
    text = deck.fill("divider_power_up", env, inline=True, frequency=frequency, tank_dc=f"{level:.4f}",
                     tstop=POWER_UP_END)
    cost = spice.simulate(text, folder, name)
    data = spice.read_wrdata(folder / "power_up.dat", list(BIAS_OUTPUTS))
    time = data["time"]
    if time[-1] < 0.999 * POWER_UP_END:
        raise spice.SimulationError(f"power-up run stopped at {time[-1]:.4e} s")
    for output in BIAS_OUTPUTS:
        last = data[output][-1]
        drift = last - np.interp(POWER_UP_END - 50e-9, time, data[output])
        if last < BIAS_ON or abs(drift) > BIAS_DRIFT:
            raise spice.SimulationError(f"the bias has not settled by the end of the power-up run: {output} is "
                                        f"{last:.4f} V and moved {drift * 1e3:+.2f} mV in its last 50 ns")
    return folder / "startup.ic", cost


def clocked(env, folder, startup, frequency, amplitude, level, periods, name="divider"):
    """The divider clocked from the power-up snapshot, long enough for `periods` judged periods after the
    start-up periods of any length and one longest period to spare for a slow start."""
    stop = (periods + START_UP + 1.2) * LONGEST / frequency
    snapshot(startup, folder / "snapshot.ic")
    step = 1 / frequency / STEPS_PER_CYCLE
    text = deck.fill("divider_clocked", env, inline=True, frequency=frequency, amplitude=f"{amplitude:.4f}",
                     tank_dc=f"{level:.4f}", tstep=f"{step:.4g}", tstop=f"{stop:.4g}")
    cost = spice.simulate(text, folder, name)
    data = spice.read_wrdata(folder / "divider.dat", COLUMNS)
    if data["time"][-1] < 0.999 * stop:
        raise spice.SimulationError(f"clocked run stopped at {data['time'][-1]:.4e} s of {stop:.4e} s")
    return data, cost


def judged(data, vdd):
    """Counts of every period from the first judged div edge on, the div edges and the s of the period
    that ends at each of them.

    The first START_UP periods are start-up. At ss, -40 C and low supplies the first prescaler cycles
    came out 7.3 and 7.8 input cycles long while the output stage's delay settled. Their s still
    serves as the history of the first judged edge.
    """
    time = data["time"]
    div_edges = rising_edges(time, data["div"], vdd / 2)
    if div_edges.size < START_UP + 2:
        raise MeasureError(f"{div_edges.size} divider edges in the clocked run")
    counts = divider_periods(time, data["clock"], data["div"], data["s0"], data["s1"], vdd, div_edges[START_UP])
    s_values = 2 * levels_at(time, data["s1"], div_edges, vdd / 2) + levels_at(time, data["s0"], div_edges, vdd / 2)
    last = START_UP + counts["periods"]
    counts["ending_s"] = s_values[START_UP - 1:last]
    return counts


def delays_of(data, counts):
    """The delay of each judged div edge against its modulus history (history_delays)."""
    clock_edges = rising_edges(data["time"], data["clock"], 0.0)
    return history_delays(clock_edges, counts["div_edges"][:counts["periods"] + 1], counts["ending_s"])


def report(delays, suffix=""):
    """Print the history table's figures and log the table."""
    for (before, after), value in delays["delays"].items():
        spice.figure(f"delay{suffix}_s{before}{after}_ps", value * 1e12)
    spice.figure(f"delay_spread{suffix}_ps", delays["spread"] * 1e12)
    spice.figure(f"delay_histories{suffix}", len(delays["delays"]))
    rows = ["previous s \\ s      0        1        2        3"]
    for before in range(4):
        cells = [f"{delays['delays'][(before, after)] * 1e12:+8.2f}" if (before, after) in delays["delays"]
                 else "  absent" for after in range(4)]
        rows.append(f"{before:10d}    " + " ".join(cells))
    log("div edge delay against the modulus history (ps, from the mean of the histories):\n" + "\n".join(rows))
    log(f"spread {delays['spread'] * 1e12:.2f} ps peak to peak, {delays['residual_rms'] * 1e12:.2f} ps rms about "
        f"the history means")
    if delays["missing"]:
        absent = ", ".join(f"({before}, {after})" for before, after in delays["missing"])
        log(f"histories absent from the run: {absent}")


def lock_run(env, folder, band, vtune):
    """measure, with the whole history table (history_delays) and the period count beside it."""
    amplitude, level, frequency, tank_cost = tank(env, folder / "tank", band, vtune, "lock_tank")
    if abs(frequency / LOCK_FREQUENCY - 1) > LOCK_TOLERANCE:
        raise MeasureError(f"the tank runs at {frequency / 1e9:.4f} GHz at band {band} and {vtune:.3f} V, "
                           f"not at {LOCK_FREQUENCY / 1e9:.2f} GHz")
    startup, power_up_cost = power_up(env, folder / "power_up", level, LOCK_FREQUENCY, "lock_power_up")
    data, clocked_cost = clocked(env, folder / "clocked", startup, LOCK_FREQUENCY, amplitude, level, LOCK_PERIODS,
                                 "lock_divider")
    counts = judged(data, env["vdd"])
    if counts["errors"]:
        raise MeasureError(f"{counts['errors']} of {counts['periods']} periods counted wrong at the lock point")
    if counts["periods"] < LOCK_PERIODS:
        raise MeasureError(f"only {counts['periods']} periods judged at the lock point, {LOCK_PERIODS} needed")
    table = delays_of(data, counts)
    if table["missing"]:
        raise MeasureError("histories absent from the lock-point run: " + ", ".join(map(str, table["missing"])))
    costs = (tank_cost, power_up_cost, clocked_cost)
    return {"delays": table["delays"], "spread": table["spread"], "steps": int(sum(cost[0] for cost in costs)),
            "cpu": float(sum(cost[1] for cost in costs)), "table": table, "periods": counts["periods"]}


def measure(env, folder, band, vtune):
    """The div edge's delay against the modulus history with the divider on the tank's swing at the given
    band and tuning voltage, clocked at 3.84 GHz.

    Returns the delay of each (previous s, s) history in seconds from the mean of the 16
    (history_delays says which s is which), their peak-to-peak spread, and the time steps and CPU
    seconds of the tank, power-up and clocked runs. Every history must be present and every period
    must count right.
    """
    result = lock_run(env, folder, band, vtune)
    return {key: result[key] for key in ("delays", "spread", "steps", "cpu")}
