#!/usr/bin/env python3
"""Pump bench: reference spur, smallest UP lead and late flag of the transistor PFD, pump and filter in lock."""

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from gerspan import deck, measure, pump_measure, vco_measure  # noqa: E402
from gerspan.pump_measure import MeasurementError  # noqa: E402
from gerspan.spice import SimulationError, bench_env, bench_main, figure, read_raw, read_wrdata, run, usage  # noqa: E402
from model.parameters import ICP_RESET  # noqa: E402

F_REF = 150e6
T_REF = 1 / F_REF
NOMINAL = (25, round(0.6 * 2**24))
# lowest mean N of the 0.5% down-spread
SPREAD_LOW = (25, round(0.472 * 2**24))

# oscillator runs
VCO_STEP = 4e-12
VCO_SETTLE = 6
VCO_MEASURE = 6
VCO_STOP = (VCO_SETTLE + VCO_MEASURE + 3) / 3.2e9
PRESCALER_RAMP = 0.5e-9
SEARCH_VTUNE = 1.2
GAIN_SPAN = 0.35
# The band search aims at the centre of the spread, as the logic's does.
SEARCH_TARGET = (NOMINAL[0] + SPREAD_LOW[0] + (NOMINAL[1] + SPREAD_LOW[1]) / 2**24) / 2 * F_REF
# kit-device nodes (thermal, substrate, the MIM's series node), left out of the bias seed
DEVICE_NODES = ("t", "s1", "dt", "1")
PROBE_SIDE = 30.0       # um, a MIM whose capacitance gives the kit's density at this corner

# pump runs
EDGE = 100e-12
FIRST_EDGE = 2e-9
DIV_HIGH = 1.5e-9
STEP = 5e-12
TAPS = [0.63 + 0.19 * index for index in range(7)]
MAX_STEP = 50e-12
SETTLE_CYCLES = 3
BALANCE_CYCLES = 10
SPUR_CYCLES = 10
LEAD_GUESS = 0.45e-9
SEQUENCE = 1 << 16
WINDOW_TOLERANCE = 3e-12

# late flag
LATE_SAMPLE = 0.9           # of a period after the reference edge of the cycle it flags
COARSE_FROM = -0.25e-9      # from the largest locked lead
COARSE_STEP = 125e-12
COARSE_POINTS = 8
FINE_POINTS = 6
LATE_SETTLE = 2
# DN leads, coarse, for the threshold of the other sign
DN_LEADS = -0.2e-9 - 0.15e-9 * np.arange(6)
# cases in which late must rise: UP or DN 1 ns longer than in lock, a slip each way
CASE_EXCESS = 1.0e-9


def log(*text):
    print(*text, file=sys.stderr, flush=True)


def pwl_points(rises, high, stop):
    """PWL points of a logic source with a rising edge at each time and a fall `high` later, as the
    continuation lines that the pump deck includes."""
    points = ["0 0"]
    for rise in rises:
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {{vdd}}", f"{rise + high:.6e} {{vdd}}",
                   f"{rise + high + EDGE:.6e} 0"]
    if stop > rises[-1] + high + EDGE:
        points.append(f"{stop:.6e} 0")
    return "".join("+ " + " ".join(points[start:start + 8]) + "\n" for start in range(0, len(points), 8))


# Oscillator gain at this corner

def seed_line(log_text):
    """The bias nodes of an operating point's `print all` as one .nodeset line."""
    nodes = []
    for line in log_text.splitlines():
        words = line.split()
        if (len(words) == 3 and words[1] == "=" and words[0].startswith(("xbias.", "ib_"))
                and "#" not in words[0] and words[0].split(".")[-1] not in DEVICE_NODES):
            try:
                nodes.append(f"v({words[0]})={float(words[2]):.5g}")
            except ValueError:
                raise SimulationError(f"bias seed: unreadable line: {line}") from None
    if len(nodes) < 20:
        raise SimulationError(f"bias seed: {len(nodes)} bias nodes in the log")
    return ".nodeset " + " ".join(nodes)


def bias_seed(env):
    """A .nodeset of the bias block's own operating point, so Newton starts the oscillator deck near it."""
    return seed_line(run(deck.fill("pump_bias_seed", env), env["dir"] / "bias_seed", "bias_seed"))


def vco_deck(env, band, vtune, with_cin):
    """Oscillator with bias, output buffer and prescaler as loads at one band and tuning voltage."""
    return deck.fill("pump_oscillator", env, band0=band & 1, band1=band >> 1 & 1, band2=band >> 2 & 1,
                     vtune=float(f"{vtune:.4f}"), with_cin=int(with_cin), prescaler_ramp=PRESCALER_RAMP,
                     probe_side=PROBE_SIDE * 1e-6, step=VCO_STEP, stop=float(f"{VCO_STOP:.4e}"))


def vco_run(env, band, vtune, with_cin=False):
    name = f"vco_b{band}_{vtune:.3f}" + ("_cin" if with_cin else "")
    folder = env["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bias_seed.ic").write_text(env["bias_seed"] + "\n")
    text = run(vco_deck(env, band, vtune, with_cin), folder, "vco")
    steps, cpu = usage(text, name)
    data = read_wrdata(folder / "tank.txt", ["outp", "outn"])
    try:
        freq = vco_measure.frequency_from_crossings(data["time"], data["outp"] - data["outn"], VCO_SETTLE, VCO_MEASURE)
    except vco_measure.MeasurementError as error:
        raise SimulationError(f"band {band} at {vtune} V: {error}") from None
    log(f"band {band} at {vtune:.3f} V: {freq / 1e9:.5f} GHz")
    capacitances = {}
    if with_cin:
        for key in ("cin", "cprobe"):
            lines = [line.split() for line in text.splitlines() if line.startswith(key + " ")]
            if len(lines) != 1 or len(lines[0]) != 2:
                raise SimulationError(f"no {key} line in the oscillator log")
            capacitances[key] = float(lines[0][1])
    return freq, capacitances, steps, cpu


def oscillator_gain(env):
    """Band search at 1.2 V as the logic does it, then the gain between 1.2 V and a point towards the target."""
    cost = [0, 0.0]
    found = {}

    def trial(band):
        if band not in found:
            freq, _, steps, cpu = vco_run(env, band, SEARCH_VTUNE)
            found[band] = freq
            cost[0] += steps
            cost[1] += cpu
        return found[band]

    env["bias_seed"] = bias_seed(env)
    code = 0
    for bit in (2, 1, 0):
        if trial(code | 1 << bit) <= SEARCH_TARGET:
            code |= 1 << bit
    bracket = [code, code + 1] if code < 7 else [6, 7]
    if trial(code) > SEARCH_TARGET:
        bracket = [0, 1]
    band = min(bracket, key=lambda b: abs(trial(b) - SEARCH_TARGET))

    other = SEARCH_VTUNE + (GAIN_SPAN if trial(band) < SEARCH_TARGET else -GAIN_SPAN)
    f_other, capacitances, steps, cpu = vco_run(env, band, other, with_cin=True)
    cost[0] += steps
    cost[1] += cpu
    gain = measure.kvco([SEARCH_VTUNE, other], [trial(band), f_other])
    if gain <= 0:
        raise SimulationError(f"oscillator gain {gain:.3e} Hz/V is not positive")
    return {"band": band, "kvco": gain, "f_centre": trial(band), "cin": capacitances["cin"],
            "mim_density": capacitances["cprobe"] / PROBE_SIDE**2, "steps": cost[0], "cpu": cost[1]}


def lock_vtune(oscillator, frequency):
    return SEARCH_VTUNE + (frequency - oscillator["f_centre"]) / oscillator["kvco"]


# PFD, pump and filter

def pump_code(vstart):
    """The ICP table's code for the preset tap nearest the lock voltage, as the logic programs it."""
    return ICP_RESET[int(np.argmin([abs(vstart - tap) for tap in TAPS]))]


def pump_deck(env, vstart, load, stop):
    capacitance, density = load
    return deck.fill("pump_lock", env, vstart=float(f"{vstart:.4f}"), code=pump_code(vstart),
                     varactor_side=float(f"{np.sqrt(capacitance / density):.2f}") * 1e-6,
                     step=STEP, max_step=MAX_STEP, stop=float(f"{stop:.6e}"))


def pump_run(env, name, ref_rises, div_rises, vstart, load, stop):
    folder = env["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ref.pwl").write_text(pwl_points(ref_rises, T_REF / 2, stop))
    (folder / "div.pwl").write_text(pwl_points(div_rises, DIV_HIGH, stop))
    steps, cpu = usage(run(pump_deck(env, vstart, load, stop), folder, name), name)
    data = read_raw(folder / "pump.raw")
    if data["time"][-1] < 0.999 * stop:
        raise SimulationError(f"{name}: stopped at {data['time'][-1]:.4e} s of {stop:.4e} s")
    log(f"{name}: {steps} steps, {cpu:.1f} CPU s")
    return data, steps, cpu


def pattern(word, cycles, sides):
    """Divider edge shifts (s) over a window of the modulator's sequence that holds its largest excursions.

    Returns the window and the smallest and largest shift of the whole sequence.
    """
    n_int, n_frac = word
    mean = n_int + n_frac / 2**24
    moduli = pump_measure.mash_moduli(n_int, n_frac, SEQUENCE)
    shift = pump_measure.excursion(moduli, mean) * T_REF / mean
    start = pump_measure.window_with_extremes(shift, cycles, WINDOW_TOLERANCE, sides)
    return shift[start:start + cycles], shift.min(), shift.max()


def cycles_run(env, name, plan, vstart, load):
    """Reference cycles, each with the divider edges listed for it in plan (s after its reference edge)."""
    ref = FIRST_EDGE + T_REF * np.arange(len(plan))
    div = np.array(sorted(edge + offset for edge, offsets in zip(ref, plan) for offset in offsets))
    stop = ref[-1] + T_REF
    data, steps, cpu = pump_run(env, name, ref, div, vstart, load, stop)
    half = env["vdd"] / 2
    edges = {node: measure.crossings(data["time"], data[f"v({node})"], half, +1) for node in ("ref", "up", "dn")}
    # reference edges as the PFD sees them, after the input buffer
    seen = pump_measure.nearest_edges(ref + EDGE, edges["ref"], T_REF / 4)
    late = np.interp(ref + LATE_SAMPLE * T_REF, data["time"], data["v(late)"]) > half
    return {"data": data, "ref": seen, "edges": edges, "late": late, "steps": steps, "cpu": cpu}


def locked_run(env, name, drive_lead, shift, vstart, load):
    """The modulator's pattern on the divider edges around a mean lead, after a few settling cycles."""
    plan = [[drive_lead]] * SETTLE_CYCLES + [[drive_lead + value] for value in shift]
    result = cycles_run(env, name, plan, vstart, load)
    counted = result["ref"][SETTLE_CYCLES:]
    result["leads"] = pump_measure.up_leads(counted, result["edges"]["up"], result["edges"]["dn"], T_REF)
    result["charges"] = pump_measure.cycle_charges(result["data"]["time"], result["data"]["i(vsense)"],
                                                   counted - T_REF / 2, T_REF)
    result["late"] = result["late"][SETTLE_CYCLES:]
    return result


def sweep_run(env, name, drive_lead, skew, leads, vstart, load, cases=()):
    """Cycles at the given UP leads, then the named cases, each case followed by a locked cycle.

    skew is the drive lead less the lead measured at the PFD outputs. A case is a list of divider edges for
    each of its cycles and the late flag expected in each (None where either will do).
    """
    plan = [[drive_lead]] * LATE_SETTLE + [[lead + skew] for lead in leads]
    expected = [None] * len(plan)
    for offsets, flags in cases:
        plan += offsets + [[drive_lead]]
        expected += flags + [None]
    result = cycles_run(env, name, plan, vstart, load)
    sweep = slice(LATE_SETTLE, LATE_SETTLE + len(leads))
    result["leads"] = pump_measure.up_leads(result["ref"][sweep], result["edges"]["up"], result["edges"]["dn"], T_REF)
    result["sweep_late"] = result["late"][sweep]
    judged = [index for index, flag in enumerate(expected) if flag is not None]
    result["expected"] = np.array([expected[index] for index in judged], dtype=bool)
    result["case_late"] = result["late"][judged]
    return result


def error_cases(drive_lead, skew, locked_lead):
    """Phase errors of both signs and slips both ways, in which late must rise."""
    up_excess = locked_lead + CASE_EXCESS + skew
    dn_excess = -CASE_EXCESS + skew
    return [
        ([[up_excess]], [True]),
        ([[dn_excess]], [True]),
        # a divider edge missing: UP stays high into the next cycle
        ([[]], [True]),
        # an extra divider edge half a period after the reference edge: DN stays high over the next one
        ([[drive_lead, T_REF / 2], [drive_lead]], [None, True]),
    ]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seed", nargs=2, metavar=("LOG", "OUT"),
                        help="write the oscillator deck's bias_seed.ic from the output of pump_bias_seed.cir, and stop")
    arguments = parser.parse_args()
    if arguments.seed:
        log_path, out = (pathlib.Path(name) for name in arguments.seed)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(seed_line(log_path.read_text(errors="replace")) + "\n")
        return

    env = bench_env()
    env["dir"].mkdir(parents=True, exist_ok=True)
    steps = cpu = 0

    # oscillator gain and lock voltages
    oscillator = oscillator_gain(env)
    steps, cpu = oscillator["steps"], oscillator["cpu"]
    words = {"nominal": NOMINAL, "spread": SPREAD_LOW}
    vlock = {name: lock_vtune(oscillator, (n_int + n_frac / 2**24) * F_REF) for name, (n_int, n_frac) in words.items()}
    cin = oscillator["cin"]
    load = (cin, oscillator["mim_density"])
    log(f"band {oscillator['band']}, Kvco {oscillator['kvco'] / 1e6:.2f} MHz/V, vtune input {cin * 1e12:.3f} pF, "
        f"MIM {oscillator['mim_density'] * 1e15:.3f} fF/um^2, "
        + ", ".join(f"lock {name} {value:.3f} V" for name, value in vlock.items()))

    # locked lead that balances the bleed
    shift, _, _ = pattern(NOMINAL, BALANCE_CYCLES, ("low",))
    balance = locked_run(env, "balance", LEAD_GUESS, shift, vlock["nominal"], load)
    locked_lead, up_current = pump_measure.balancing_lead(balance["leads"], balance["charges"])
    skew = float(np.mean(LEAD_GUESS + shift - balance["leads"]))
    drive = locked_lead + skew
    steps, cpu = steps + balance["steps"], cpu + balance["cpu"]
    log(f"locked lead {locked_lead * 1e12:.1f} ps at the PFD outputs, UP current {up_current * 1e6:.1f} uA, "
        f"drive skew {skew * 1e12:.1f} ps")

    # spur and leads in lock, nominal and at the bottom of the spread
    runs = {}
    # The nominal window holds the sequence's largest shift and the spread's its smallest, which are the
    # extremes of both words.
    for name, sides in (("nominal", ("high",)), ("spread", ("low",))):
        shift, lowest, highest = pattern(words[name], SPUR_CYCLES, sides)
        result = locked_run(env, name, drive, shift, vlock[name], load)
        data = result["data"]
        result["spur"] = measure.spur_dbc(data["time"], data["v(vtune)"], F_REF, oscillator["kvco"], SPUR_CYCLES)
        # The window comes within WINDOW_TOLERANCE of the sequence's extremes, and the difference is added here.
        result["lowest"] = result["leads"].min() - (shift.min() - lowest)
        result["highest"] = result["leads"].max() + (highest - shift.max())
        runs[name] = result
        steps, cpu = steps + result["steps"], cpu + result["cpu"]
        log(f"{name}: spur {result['spur']:.2f} dBc, leads {result['leads'].min() * 1e12:.1f} to "
            f"{result['leads'].max() * 1e12:.1f} ps, late in {np.count_nonzero(result['late'])} of "
            f"{result['late'].size} cycles, mean charge {np.mean(result['charges']) * 1e15:+.2f} fC")
    highest = max(result["highest"] for result in runs.values())

    # late threshold, coarse then fine, and the error cases
    coarse_leads = np.concatenate([highest + COARSE_FROM + COARSE_STEP * np.arange(COARSE_POINTS), DN_LEADS])
    coarse = sweep_run(env, "late_coarse", drive, skew, coarse_leads, vlock["nominal"], load)
    steps, cpu = steps + coarse["steps"], cpu + coarse["cpu"]
    up = coarse["leads"] > 0
    rough = pump_measure.late_threshold(coarse["leads"][up], coarse["sweep_late"][up])
    threshold_dn = -pump_measure.late_threshold(-coarse["leads"][~up], coarse["sweep_late"][~up])
    fine_leads = rough - COARSE_STEP / 2 + COARSE_STEP * (np.arange(FINE_POINTS) + 0.5) / FINE_POINTS
    fine = sweep_run(env, "late_fine", drive, skew, fine_leads, vlock["nominal"], load,
                     error_cases(drive, skew, locked_lead))
    steps, cpu = steps + fine["steps"], cpu + fine["cpu"]
    threshold = pump_measure.late_threshold(np.concatenate([coarse["leads"][up], fine["leads"]]),
                                            np.concatenate([coarse["sweep_late"][up], fine["sweep_late"]]))
    missed = pump_measure.missed_cases(fine["expected"], fine["case_late"])
    false_late = sum(int(np.count_nonzero(result["late"])) for result in (balance, *runs.values()))
    log(f"late rises at {threshold * 1e12:.1f} ps of UP lead and {threshold_dn * 1e12:.0f} ps of DN lead, "
        f"missed {missed} of {fine['expected'].size} error cases, rose in {false_late} locked cycles")

    figure("spur_dbc", max(result["spur"] for result in runs.values()))
    figure("spur_nominal_dbc", runs["nominal"]["spur"])
    figure("spur_spread_dbc", runs["spread"]["spur"])
    figure("kvco_mhz_v", oscillator["kvco"] / 1e6)
    figure("band", oscillator["band"])
    figure("vtune_cin_pf", cin * 1e12)
    figure("locked_lead_ps", locked_lead * 1e12)
    figure("up_current_ua", up_current * 1e6)
    figure("min_lead_ps", min(result["lowest"] for result in runs.values()) * 1e12)
    figure("max_lead_ps", highest * 1e12)
    figure("late_threshold_ps", threshold * 1e12)
    figure("late_threshold_dn_ps", threshold_dn * 1e12)
    figure("late_margin_ps", (threshold - highest) * 1e12)
    figure("late_missed", missed + false_late)
    figure("steps", steps)
    figure("cpu_s", cpu)


if __name__ == "__main__":
    bench_main("pump", main, MeasurementError)
