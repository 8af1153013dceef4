"""Block measurements for the loop model: decks at one corner and the parsing of their results."""

import argparse
import pathlib
import sys

import numpy as np

from gerspan import deck, measure, oscillator
from gerspan.spice import SimulationError, figure, read_wrdata, run, usage
from model.parameters import ICP_RESET, SLOPE_SPAN, Parameters

F_REF = 150e6
PERIOD = 1 / F_REF
F_TARGET = 3.84e9
ICP_TABLE = ICP_RESET
TAPS = [0.63 + 0.19 * index for index in range(7)]
CODES = range(16)
BANDS = range(8)


class MeasurementError(ValueError):
    pass


def _finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} is empty or not finite")
    return values


def echo_values(log, key):
    """Values of the log lines 'key NAME VALUE' as a dict; a line that does not parse fails."""
    values = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != key:
            continue
        try:
            name, value = words[1], float(words[2])
        except (IndexError, ValueError):
            raise MeasurementError(f"unreadable line: {line.strip()}") from None
        values[name] = value
    if not values:
        raise MeasurementError(f"no '{key}' line in the log")
    return values


# Loop filter

FILTER_DELTA = 0.05


def filter_deck(env):
    """The filter alone with every node held by a source, so each element is read from one current."""
    return deck.fill("model_filter", env, inline=True, vdelta=FILTER_DELTA)


def filter_values(log):
    """R1, C1, C2, R3 and C3 from the filter deck's log, each checked for sign."""
    values = echo_values(log, "filter")
    missing = {"r1_current", "r3_current", "c1", "c2", "c3"} - set(values)
    if missing:
        raise MeasurementError("filter log lacks " + ", ".join(sorted(missing)))
    # vc1 sinks the R1 current and vvt the R3 current, which ngspice counts as positive into the source
    r1 = 2 * FILTER_DELTA / values["r1_current"]
    r3 = 2 * FILTER_DELTA / values["r3_current"]
    result = {"r1": r1, "r3": r3, "c1": values["c1"], "c2": values["c2"], "c3": values["c3"]}
    for name, value in result.items():
        if not np.isfinite(value) or value <= 0:
            raise MeasurementError(f"filter {name} = {value:g} is not positive")
    return result


# Charge pump, static

STATES = ("idle", "up", "dn")


def pump_deck(env):
    """Pump currents idle, UP on and DN on, for every code, with out forced over the tap voltages."""
    return deck.fill("model_pump", env, inline=True, supply=f"{env['vdd']:g}", supply33=f"{env['vdd33']:g}",
                     vforce=f"{TAPS[3]:.4f}", tap_first=f"{TAPS[0]:.4f}",
                     tap_last=f"{TAPS[-1] + 0.001:.4f}", tap_step=f"{TAPS[1] - TAPS[0]:.4f}")


def pump_currents(idle, up, down):
    """UP, DN and bleed (A, each positive) from the current the pump sends out idle, with UP and with DN on."""
    idle, up, down = (_finite(name, values) for name, values in (("idle", idle), ("up", up), ("dn", down)))
    if not idle.shape == up.shape == down.shape:
        raise MeasurementError("pump sweeps differ in length")
    source, sink, bleed = up - idle, idle - down, -idle
    if np.any(source <= 0) or np.any(sink <= 0):
        raise MeasurementError("UP does not source or DN does not sink")
    if np.any(bleed <= 0):
        raise MeasurementError("the idle pump does not sink a bleed")
    return source, sink, bleed


def at_voltage(voltages, values, vtune):
    voltages, values = _finite("voltages", voltages), _finite("values", values)
    if not voltages[0] - 0.2 <= vtune <= voltages[-1] + 0.2:
        raise MeasurementError(f"vtune {vtune:.3f} V lies outside the swept {voltages[0]:.2f} to {voltages[-1]:.2f} V")
    return float(np.interp(vtune, voltages, values))


# PFD with the pump

PFD_START = 2e-9
PFD_EDGE = 60e-12
PFD_SETTLE = 0.3e-9
# The operating point leaves the dummy branch about 1.2 V below out, and the buffer takes some 15 cycles
# to bring it back. Cycles read before then carry up to 10 fC of that slew.
PFD_SETTLE_CYCLES = 16
# The locked offset is expected near bleed T / Iup less this, the pump's usual widening.
PFD_GUESS = 0.1e-9
# In lock the PFD sees the locked offset plus the modulator's dither and the offset with which the loop
# follows the spread, so the charge curve spans the offset plus and minus CURVE_SPAN.
CURVE_SPAN = 0.4e-9
CURVE_STEP = 50e-12
CURVE_LEAST_LEAD = 50e-12


def pfd_plan(centre):
    """The phase error of each cycle (divider edge minus reference edge, positive when the reference
    leads), in named groups: settling cycles at centre, the locked range of centre plus and minus
    CURVE_SPAN in steps of CURVE_STEP with each error run twice, a sweep of each sign for the late flag,
    and one cycle at the end that closes the last sweep."""
    steps = np.round(centre + np.arange(-CURVE_SPAN, CURVE_SPAN + CURVE_STEP / 2, CURVE_STEP), 12)
    if steps[0] < CURVE_LEAST_LEAD:
        raise MeasurementError(f"the locked range around {centre * 1e12:.0f} ps would reach {steps[0] * 1e12:.0f} ps, "
                               "where DN no longer lasts the reset delay alone")
    return [
        ("settle", [float(round(centre, 12))] * PFD_SETTLE_CYCLES),
        ("locked", [float(error) for error in np.repeat(steps, 2)]),
        ("late_up", [float(error) for error in np.round(centre + 0.1e-9 * np.arange(3, 11), 12)]),
        ("settle", [PFD_SETTLE] * 2),
        ("late_dn", [float(error) for error in np.round(-0.15e-9 * np.arange(1, 9), 12)]),
        ("end", [PFD_SETTLE]),
    ]


def pfd_offsets(plan):
    return [error for _, group in plan for error in group]


def pfd_groups(cycles, plan):
    """pfd_cycles split into the plan's groups; pfd_cycles drops the first and the last cycle."""
    expected = len(pfd_offsets(plan)) - 2
    if len(cycles) != expected:
        raise MeasurementError(f"{len(cycles)} PFD cycles, {expected} expected")
    groups, position = {}, -1
    for name, group in plan:
        groups.setdefault(name, [])
        groups[name] += cycles[max(position, 0):position + len(group)]
        position += len(group)
    return groups


def pfd_edges(offsets):
    ref = PFD_START + PERIOD * np.arange(len(offsets))
    return ref, ref + np.array(offsets)


def write_pfd_clocks(folder, plan):
    """The clocks' PWL points, pfd_ref.pwl and pfd_div.pwl, for the PFD deck in folder; returns the run's stop."""
    ref, div = pfd_edges(pfd_offsets(plan))
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pfd_ref.pwl").write_text(deck.clock_points(ref, PERIOD, PFD_EDGE))
    (folder / "pfd_div.pwl").write_text(deck.clock_points(div, PERIOD, PFD_EDGE))
    return ref[-1] + PERIOD


def pfd_deck(env, code, vout, plan, folder):
    """The PFD driving the pump into out forced at vout, with ref and div through 50 ohm and kit buffers.

    The clocks' points go into folder, where the deck runs.
    """
    stop = write_pfd_clocks(folder, plan)
    return deck.fill("model_pfd", env, inline=True, supply=f"{env['vdd']:g}", supply33=f"{env['vdd33']:g}",
                     code=code, vout=f"{vout:.4f}", tstop=f"{stop:.6e}")


def pfd_cycles(time, ref, div, up, dn, late, current, half):
    """Per reference cycle: phase error, UP and DN widths, net charge sent out, and late after the cycle.

    late is read just before the next reference edge, because the PFD registers it at the falling edge.
    """
    arrays = [_finite(name, values) for name, values in
              (("time", time), ("ref", ref), ("div", div), ("up", up), ("dn", dn), ("late", late),
               ("current", current))]
    time, ref, div, up, dn, late, current = arrays
    ref_edges = measure.crossings(time, ref, half, +1)
    div_edges = measure.crossings(time, div, half, +1)
    up_rise, up_fall = measure.crossings(time, up, half, +1), measure.crossings(time, up, half, -1)
    dn_rise, dn_fall = measure.crossings(time, dn, half, +1), measure.crossings(time, dn, half, -1)
    if ref_edges.size < 2 or ref_edges.size != div_edges.size:
        raise MeasurementError(f"{ref_edges.size} reference and {div_edges.size} divider edges")
    cycles = []
    # the first cycle starts from the operating point, where UP may already be high
    for index, edge in enumerate(ref_edges[:-1]):
        if index == 0:
            continue
        # from just before this cycle's first edge to just before the next cycle's
        start = min(edge, div_edges[index]) - 0.1e-9
        end = min(ref_edges[index + 1], div_edges[index + 1]) - 0.1e-9

        def width(rises, falls):
            rise = rises[(rises >= start) & (rises < end)]
            fall = falls[(falls > start) & (falls < end)]
            if rise.size != 1 or fall.size != 1 or fall[0] <= rise[0]:
                raise MeasurementError(f"cycle {index}: no single pulse")
            return fall[0] - rise[0]

        inside = (time >= start) & (time <= end)
        cycles.append({
            "error": div_edges[index] - edge,
            "up": width(up_rise, up_fall),
            "dn": width(dn_rise, dn_fall),
            "charge": float(np.trapezoid(current[inside], time[inside])),
            "late": bool(np.interp(ref_edges[index + 1] - 0.3e-9, time, late) > half),
        })
    return cycles


def late_threshold(errors, flags, sign):
    """Phase error at which late rises, midway between the last cycle without it and the first with it.

    sign +1 reads the UP side (errors rising), -1 the DN side (errors falling). The flags must change
    exactly once along the sweep.
    """
    errors = sign * _finite("errors", errors)
    if np.any(np.diff(errors) <= 0):
        raise MeasurementError("late sweep is not monotonic")
    flags = np.asarray(flags, dtype=bool)
    changes = np.flatnonzero(np.diff(flags.astype(int)))
    if flags[0] or not flags[-1] or changes.size != 1:
        raise MeasurementError(f"late does not rise exactly once along the sweep: {flags.astype(int).tolist()}")
    index = changes[0]
    return sign * (errors[index] + errors[index + 1]) / 2


def charge_line(errors, charges):
    """Slope (A) and zero (s) of the line through each cycle's net charge against its phase error, and the
    largest distance of a cycle from that line (C). The zero must lie inside the errors given."""
    errors, charges = _finite("errors", errors), _finite("charges", charges)
    if errors.shape != charges.shape or errors.size < 3:
        raise MeasurementError(f"{errors.size} errors and {charges.size} charges, three pairs or more needed")
    if np.ptp(errors) <= 0:
        raise MeasurementError("the phase errors of the locked range are all the same")
    slope, intercept = np.polyfit(errors, charges, 1)
    if slope <= 0:
        raise MeasurementError(f"net charge falls as the reference leads further ({slope * 1e6:.1f} uA)")
    zero = -intercept / slope
    if not errors.min() <= zero <= errors.max():
        raise MeasurementError(f"net charge is zero at {zero * 1e12:.0f} ps, outside the locked range: "
                               + " ".join(f"{value * 1e15:.1f}" for value in charges) + " fC")
    residual = float(np.max(np.abs(charges - slope * (errors - zero))))
    return float(slope), float(zero), residual


def pfd_figures(cycles, plan, up_current, dn_current, bleed):
    """Reset delay, UP widening, the charge curve, the charge slope near lock and both late thresholds
    from pfd_cycles.

    The pump's charge per cycle is not its DC UP current times the UP width, so the charge of a cycle
    against its phase error over the locked range is the pump's curve, and the slope of that curve within
    SLOPE_SPAN of the range's middle is the pump's gain in the loop. Each error of the locked range is run
    twice and only the second cycle is read. The slope and the locked offset are those of a line through
    the cycles near the middle, and the widening is set so that the model's charge with the DC currents,
    Iup (e + reset + widening) - Idn reset - Ibleed T, is zero at that offset. curve_residual is the
    largest distance of a cycle of the whole range from a line through all of them.
    """
    groups = pfd_groups(cycles, plan)
    locked = groups.get("locked", [])
    if len(locked) < 6 or len(locked) % 2:
        raise MeasurementError(f"the locked range holds {len(locked)} cycles, pairs of three errors or more needed")
    first, second = locked[0::2], locked[1::2]
    if any(abs(a["error"] - b["error"]) > 5e-12 for a, b in zip(first, second)):
        raise MeasurementError("the two cycles of a locked error differ in phase error")
    # the DN pulse lasts the reset delay whenever the reference leads
    reset_delay = float(np.mean([cycle["dn"] for cycle in locked]))
    errors = np.array([cycle["error"] for cycle in second])
    charges = np.array([cycle["charge"] for cycle in second])
    history = max(abs(a["charge"] - b["charge"]) for a, b in zip(first, second))
    middle = (errors.min() + errors.max()) / 2
    near = np.abs(errors - middle) <= SLOPE_SPAN + 5e-12
    slope, offset, residual = charge_line(errors[near], charges[near])
    curve_residual = charge_line(errors, charges)[2]
    widening = (bleed * PERIOD + dn_current * reset_delay) / up_current - reset_delay - offset
    up_sweep, dn_sweep = groups["late_up"], groups["late_dn"]
    return {
        "reset_delay": reset_delay,
        "up_widening": float(widening),
        "offset": offset,
        "slope": slope,
        "residual": residual,
        "curve": (errors.tolist(), charges.tolist()),
        "curve_residual": curve_residual,
        "history": float(history),
        "late_up": late_threshold([c["error"] for c in up_sweep], [c["late"] for c in up_sweep], +1),
        "late_dn": late_threshold([c["error"] for c in dn_sweep], [c["late"] for c in dn_sweep], -1),
    }


# Oscillator

VCO_STEP = 4.5e-12
VCO_SETTLE = 2.5e-9
VCO_PERIODS = 6
VCO_SLOWEST = 3.2e9
VCO_STOP = VCO_SETTLE + (VCO_PERIODS + 2) / VCO_SLOWEST
VCO_RAMP = 0.5e-9
# The table serves band search and the lock point's band, so the lowest, centre and highest taps suffice;
# the oscillator's description replaces the lock band's entry with its nine points.
TABLE_TAPS = (0, 3, 6)
# two bands in each of four decks side by side
BAND_GROUPS = ((0, 1), (2, 3), (4, 5), (6, 7))
# A band whose transients stop is run again alone with a slower prescaler ramp, then a shorter step.
# The stop is the solver's, not the circuit's: each point that stopped passed alone or with another ramp.
VCO_RETRIES = ((1e-9, 4.5e-12), (0.5e-9, 3.5e-12))


def bands_deck(env, first=0, last=7, ramp=VCO_RAMP, step=VCO_STEP):
    """Bands first to last at every tap, loaded by the output buffer and the prescaler, with the bias."""
    return deck.fill("model_bands", env, inline=True, supply=f"{env['vdd']:g}", supply33=f"{env['vdd33']:g}",
                     band_first=first, band_last=last, tap_first=f"{TAPS[0]:.4f}",
                     tap_step=f"{TAPS[1] - TAPS[0]:.4f}", step=f"{step:.3g}", stop=f"{VCO_STOP:.4e}",
                     prescaler_ramp=f"{ramp:.3g}")


def settled_frequency(time, tank):
    """Mean frequency over the whole periods that start VCO_SETTLE into the transient.

    At least VCO_PERIODS periods are needed, and every one must lie within 1% of their mean, so a
    stopped or glitching oscillator fails.
    """
    edges = measure.crossings(time, tank, 0.0, +1)
    window = edges[edges > VCO_SETTLE]
    if window.size < VCO_PERIODS + 1:
        raise MeasurementError(f"{max(window.size - 1, 0)} tank periods after {VCO_SETTLE * 1e9:.1f} ns, "
                               f"{VCO_PERIODS} needed")
    periods = np.diff(window)
    mean = (window[-1] - window[0]) / periods.size
    if np.max(np.abs(periods - mean)) > 0.01 * mean:
        raise MeasurementError("tank periods differ by more than 1%")
    return 1 / mean


def band_frequencies(folder, band):
    """The band's frequency at each of TABLE_TAPS from the data files vco_BAND_TAP.dat in folder."""
    frequencies = []
    for tap in TABLE_TAPS:
        data = read_wrdata(pathlib.Path(folder) / f"vco_{band}_{tap}.dat", ["tank"])
        try:
            frequencies.append(settled_frequency(data["time"], data["tank"]))
        except MeasurementError as error:
            raise MeasurementError(f"band {band} at tap {tap}: {error}") from None
    if np.any(np.diff(frequencies) <= 0):
        raise MeasurementError(f"band {band}: frequency does not rise over the taps")
    return frequencies


def oscillator_runs(env, folder, totals):
    """The band table's decks, side by side, with every band that stopped run again alone.

    Returns the folder that holds each band's data files.
    """
    places = {}
    for stale in folder.glob("vco_*/vco_*.dat"):
        stale.unlink()

    def group(first, last):
        name = f"vco_{first}{last}"
        try:
            text = run(bands_deck(env, first, last), folder / name, name)
            spent(name, text, totals)
        except SimulationError as error:
            log_path = folder / name / f"{name}.log"
            if not log_path.exists() or "timestep too small" not in log_path.read_text(errors="replace").lower():
                raise
            log(f"{name}: {error}; every band without its data is run again alone")
        return name

    for (first, last), name in zip(BAND_GROUPS, oscillator.beside(*(lambda pair=pair: group(*pair)
                                                                   for pair in BAND_GROUPS))):
        for band in range(first, last + 1):
            places[band] = folder / name

    retried = []
    for band in BANDS:
        try:
            band_frequencies(places[band], band)
            continue
        except (OSError, ValueError, SimulationError):
            pass
        for attempt, (ramp, step) in enumerate(VCO_RETRIES, 1):
            name = f"vco_band{band}_retry{attempt}"
            try:
                text = run(bands_deck(env, band, band, ramp, step), folder / name, name)
            except SimulationError:
                log(f"{name}: stopped as well")
                continue
            spent(name, text, totals)
            places[band] = folder / name
            retried.append(band)
            break
        else:
            raise SimulationError(f"vco: band {band} stopped in every retry")
    if retried:
        log("vco: bands run again alone: " + " ".join(str(band) for band in retried))
    return places, retried


# All blocks at one corner

def log(*text):
    print(*text, file=sys.stderr, flush=True)


def spent(name, text, totals):
    steps, cpu = usage(text, name)
    totals.append((name, steps, cpu))
    log(f"{name}: {steps} steps, {cpu:.1f} CPU s")


def measure_blocks(env, description=None):
    """Every block the loop model needs, measured at env's corner. Returns Parameters, the lock point and the runs' cost.

    Without a description, the band table is run at every band and the lock band is the one whose table
    holds the target nearest the taps' middle, as band search picks it; the oscillator's description is
    then measured there. A bench that has measured the description of its own band at the same corner
    (the loop bench, which compares the loop in that band alone) gives it as (band, description): the
    table is not run, and the other bands stay unmeasured, so the model refuses to run in them.
    """
    return pump_blocks(env, oscillator_blocks(env, description))


def oscillator_blocks(env, description=None):
    """The filter, the band table and the oscillator's description: measure_blocks up to its lock point.

    Returns what pump_blocks takes: the lock point (band, vtune, tap, pump code and the description's
    frequency there), the filter's elements, the band table, the vtune load and the runs' cost so far.
    A bench can start runs that need only the lock point beside pump_blocks.
    """
    folder = env["dir"]
    totals = []
    # filter elements
    text = run(filter_deck(env), folder / "filter", "filter")
    elements = filter_values(text)
    log("filter: " + ", ".join(f"{name} {value:.4g}" for name, value in elements.items()))

    band_table = [[] for _ in BANDS]
    if description is None:
        # oscillator: f(band, vtune) at the table's taps
        places, retried = oscillator_runs(env, folder, totals)
        figure("vco_bands_run_again", len(retried))
        for band in BANDS:
            frequencies = band_frequencies(places[band], band)
            band_table[band] = [(TAPS[tap], frequency) for tap, frequency in zip(TABLE_TAPS, frequencies)]
            log(f"band {band}: " + " ".join(f"{f / 1e9:.4f}" for f in frequencies) + " GHz")

        # lock point from the table alone, whose lock_point reads neither the load nor the pump
        provisional = Parameters(f_ref=F_REF, **elements, c_vtune=1e-12,
                                 icp_up=[1.0] * 16, icp_dn=[1.0] * 16, bleed=[0.1] * 16, reset_delay=1e-10,
                                 up_widening=0.0, late_threshold=1e-9, taps=TAPS, band_table=band_table,
                                 icp_table=ICP_TABLE)
        point = provisional.lock_point(F_TARGET)
        if point is None:
            raise MeasurementError(f"no band reaches {F_TARGET / 1e9:.2f} GHz between the taps")
        band, vtune = point

        # the oscillator's description at the lock band stands for the table there, and gives the lock
        # vtune, its gain and its load
        description = oscillator.describe(env, band, "oscillator")
        kvco_table = provisional.kvco(band, vtune)
        figure("kvco_table_mhz_v", kvco_table / 1e6)
        log(f"band {band}: table {kvco_table / 1e6:.1f} MHz/V, description "
            f"{description.gain(description.vtune_for(F_TARGET)) / 1e6:.1f} MHz/V")
    else:
        band, description = description
        log(f"band {band}: the caller's description, no band table")
    vtune = description.vtune_for(F_TARGET)
    band_table[band] = description.points
    c_vtune = description.load(vtune)
    tap = int(np.argmin([abs(voltage - vtune) for voltage in TAPS]))
    code = ICP_TABLE[tap]
    log(f"lock point: band {band}, vtune {vtune:.3f} V, nearest tap {tap}, pump code {code}, "
        f"vtune load {c_vtune * 1e12:.3f} pF, Kvco {description.gain(vtune) / 1e6:.1f} MHz/V")

    return {"band": band, "vtune": vtune, "tap": tap, "code": code, "frequency": description.frequency(vtune),
            "elements": elements, "band_table": band_table, "c_vtune": c_vtune, "totals": totals}


def pump_blocks(env, lock):
    """The pump's currents and the PFD into the pump at the lock point of oscillator_blocks; the rest of
    measure_blocks, with the same returns."""
    folder = env["dir"]
    totals = list(lock["totals"])
    band, vtune, tap, code = lock["band"], lock["vtune"], lock["tap"], lock["code"]
    elements, band_table, c_vtune = lock["elements"], lock["band_table"], lock["c_vtune"]

    # pump currents at every code, read at the lock vtune
    text = run(pump_deck(env), folder / "pump", "pump")
    up, dn, bleed = [], [], []
    for each in CODES:
        sweeps = [read_wrdata(folder / "pump" / f"pump_{each}_{state}.dat", ["i"]) for state in STATES]
        if any(sweep["time"].size != len(TAPS) for sweep in sweeps):
            raise MeasurementError(f"pump sweep at code {each} has the wrong number of points")
        source, sink, drain = pump_currents(*(sweep["i"] for sweep in sweeps))
        voltages = sweeps[0]["time"]
        up.append(at_voltage(voltages, source, vtune))
        dn.append(at_voltage(voltages, sink, vtune))
        bleed.append(at_voltage(voltages, drain, vtune))
    log(f"pump at code {code}: up {up[code] * 1e6:.1f} uA, dn {dn[code] * 1e6:.1f} uA, bleed {bleed[code] * 1e6:.2f} uA")

    # PFD into the pump: reset delay, UP widening and the late flag
    centre = round((bleed[code] * PERIOD / up[code] - PFD_GUESS) / 10e-12) * 10e-12
    plan = pfd_plan(centre)
    text = run(pfd_deck(env, code, vtune, plan, folder / "pfd"), folder / "pfd", "pfd")
    spent("pfd", text, totals)
    data = read_wrdata(folder / "pfd" / "pfd.dat", ["ref", "div", "up", "dn", "late", "i"])
    cycles = pfd_cycles(data["time"], data["ref"], data["div"], data["up"], data["dn"], data["late"], data["i"],
                        env["vdd"] / 2)
    pfd = pfd_figures(cycles, plan, up[code], dn[code], bleed[code])
    log(f"pfd: reset delay {pfd['reset_delay'] * 1e12:.0f} ps, locked offset {pfd['offset'] * 1e12:.0f} ps, "
        f"UP widening {pfd['up_widening'] * 1e12:.0f} ps, charge slope {pfd['slope'] * 1e6:.0f} uA there against "
        f"{up[code] * 1e6:.0f} uA DC, late beyond {pfd['late_up'] * 1e12:.0f} ps and below "
        f"{pfd['late_dn'] * 1e12:.0f} ps, cycle history up to {pfd['history'] * 1e15:.1f} fC, "
        f"cycles up to {pfd['residual'] * 1e15:.1f} fC off the line there and {pfd['curve_residual'] * 1e15:.1f} fC "
        f"off a line over the whole range")
    log("pfd: charge curve " + ", ".join(f"{error * 1e12:.0f} ps {charge * 1e15:.1f} fC"
                                         for error, charge in zip(*pfd["curve"])))

    parameters = Parameters(f_ref=F_REF, **elements, c_vtune=c_vtune, icp_up=up, icp_dn=dn,
                            bleed=bleed, reset_delay=pfd["reset_delay"], up_widening=pfd["up_widening"],
                            late_threshold=1e-9, taps=TAPS, band_table=band_table, icp_table=ICP_TABLE,
                            pump_slope=pfd["slope"], slope_code=code, slope_span=SLOPE_SPAN)
    # the model counts the late thresholds from the locked offset
    offset = parameters.locked_offset(code)
    parameters.late_threshold = pfd["late_up"] - offset
    parameters.late_threshold_dn = offset - pfd["late_dn"]
    parameters.check()
    return parameters, {"band": band, "vtune": vtune, "tap": tap, "code": code, "slope": pfd["slope"],
                        "offset": pfd["offset"], "history": pfd["history"], "residual": pfd["residual"],
                        "curve": pfd["curve"], "curve_residual": pfd["curve_residual"]}, totals


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the PFD deck's clocks for a run by hand.")
    parser.add_argument("--pfd-clocks", metavar="FOLDER", required=True, help="run folder of model_pfd")
    parser.add_argument("--centre", type=float, default=0.55e-9, help="centre of the locked range (s), 0.55 ns at tt")
    options = parser.parse_args(arguments)
    write_pfd_clocks(options.pfd_clocks, pfd_plan(options.centre))
    return 0


if __name__ == "__main__":
    sys.exit(main())
