"""The oscillator at one band and corner, from the vco bench's own transient and operating decks."""

import concurrent.futures
import sys

import numpy as np

from gerspan import deck, spice, vco_measure
from gerspan.spice import SimulationError, read_wrdata, run
from gerspan.vco_measure import MeasurementError

LOW, CENTRE, HIGH = 0.5, 1.2, 1.9
REACH_POINTS = (LOW, CENTRE, HIGH)
GAIN_POINTS = (0.675, 0.85, 1.025, 1.375, 1.55, 1.725)
POINTS = tuple(sorted(REACH_POINTS + GAIN_POINTS))
CIN_POINTS = (LOW, CENTRE, HIGH)
# the decks' tap and gate vectors are those of seven varactor slices
SLICES = 7
# decks side by side; a bench's own RunSlots may hold it to fewer
WORKERS = 4
KICK = 4e-3
# The stops come at a fixed time for a given ramp, so a retry first moves the ramp. Ramps from 1 to 2 ns
# moved the frequency by up to 0.7 MHz (band 1 at 1.2 V, ff process at 125 C).
RETRIES_WITH = ((1.5e-9, 4e-3), (1e-9, 4e-3), (2e-9, 3.8e-3))
RETRIES = []

# A 4.5 ps step gives 50 steps a cycle at 4.4 GHz, enough for frequency; the trapezoidal rule reads
# about 0.08% low there (3.77 GHz at ff_cold, against a 1.1 ps step), the same at every point. The
# measurement takes MEASURE cycles from the first rising crossing after SETTLE, which lies after the
# prescaler's supply ramp, and the run is long enough for them down to 3.2 GHz.
STEP = 4.5e-12
PRESCALER_RAMP = 2e-9
SETTLE = 2.5e-9
MEASURE = 10
SLOWEST = 3.2e9
STOP = SETTLE + (MEASURE + 2) / SLOWEST

# in the order of the transient deck's wrdata
GATES = [f"g{side}{k}" for k in range(SLICES) for side in "pn"]
COLUMNS = ["outp", "outn", "bufp", "bufn", "icore", "tail", "bq1", "bq2", "bp", "bn", "buftail", "vtune", "tap6", *GATES]


def log(*text):
    print(*text, file=sys.stderr, flush=True)


# Decks

def operating_deck(env):
    """Tank DC level, taps and small-signal vtune capacitance at the bias point, with the prescaler unpowered."""
    return deck.fill("vco_operating", env, low=CIN_POINTS[0], centre=CIN_POINTS[1], high=CIN_POINTS[2],
                     prescaler_ramp=PRESCALER_RAMP)


def transient_deck(env, band, vtune, temp, kick=KICK, ramp=PRESCALER_RAMP, ladder_pull=0.0):
    # The drift runs keep the corner's process and supplies and set their own temperature, which
    # overrides the header's; every log is checked for the temperature it ran at.
    return deck.fill("vco_transient", env, temperature=temp, band0=band & 1, band1=band >> 1 & 1,
                     band2=band >> 2 & 1, vtune=vtune, prescaler_ramp=float(f"{ramp:.3g}"),
                     kick=float(f"{kick:.3g}"), step=STEP, stop=float(f"{STOP:.4e}"), ladder_pull=ladder_pull)


# Logs

def check_temperature(text, temp, name):
    """Every analysis in the log must have run at `temp`."""
    try:
        seen = [float(line.split("=")[1].split()[0]) for line in text.splitlines()
                if line.startswith("Doing analysis at TEMP")]
    except (IndexError, ValueError):
        raise SimulationError(f"{name}: unreadable temperature line") from None
    if not seen or any(abs(value - temp) > 1e-6 for value in seen):
        raise SimulationError(f"{name}: analyses at {sorted(set(seen))} C, {temp:g} C asked")


def parse_log(text, key):
    values = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == key:
            try:
                values[words[-2] if len(words) == 3 else ""] = float(words[-1])
            except ValueError:
                raise SimulationError(f"unreadable line: {line}") from None
    if not values:
        raise SimulationError(f"no {key} line in the log")
    return values


def operating_values(text):
    """Tank DC level, the outer taps and the vtune capacitance at CIN_POINTS from the operating deck's log."""
    cin = parse_log(text, "cin")
    try:
        curve = {float(key): value for key, value in cin.items()}
    except ValueError:
        raise SimulationError(f"vtune capacitance at {sorted(cin)}") from None
    if sorted(curve) != sorted(CIN_POINTS):
        raise SimulationError(f"vtune capacitance at {sorted(cin)} only")
    if any(not np.isfinite(value) or value <= 0 for value in curve.values()):
        raise SimulationError("vtune capacitance is not positive")
    return {"tank_dc": parse_log(text, "tank_dc")[""], "tap_low": parse_log(text, "tap_low")[""],
            "tap_high": parse_log(text, "tap_high")[""], "cin": sorted(curve.items())}


# One point

def measure_point(data, band, vtune, vdd33):
    tank = data["outp"] - data["outn"]
    crossings = vco_measure.rising_crossings(data["time"], tank)
    settle = int(np.searchsorted(crossings, SETTLE))
    try:
        freq = vco_measure.frequency_from_crossings(data["time"], tank, settle, MEASURE)
    except MeasurementError as error:
        raise SimulationError(f"band {band} at {vtune} V: {error}") from None
    window = (data["time"] >= crossings[settle]) & (data["time"] <= crossings[settle + MEASURE])
    pick = {name: values[window] for name, values in data.items()}
    core_vce = np.concatenate([pick["outp"] - pick["tail"], pick["outn"] - pick["tail"]])
    buffer_vce = np.concatenate([pick["bufn"] - pick["buftail"], pick["bufp"] - pick["buftail"]])
    gate_channel = [max(vco_measure.stress_peak(pick[f"gp{k}"], pick["vtune"]),
                        vco_measure.stress_peak(pick[f"gn{k}"], pick["vtune"])) for k in range(SLICES)]
    ground = np.zeros(np.count_nonzero(window))
    gate_body = max(vco_measure.stress_peak(pick[gate], ground) for gate in GATES)
    return {
        "band": band, "vtune": vtune, "freq": freq,
        "swing": np.ptp(tank[window]), "out": np.ptp(pick["bufp"] - pick["bufn"]),
        "power": -np.mean(pick["icore"]) * vdd33,
        "vce_dc": max(np.mean(core_vce), np.mean(buffer_vce)),
        "vce_peak": max(np.max(core_vce), np.max(buffer_vce)),
        "core_vbc": max(vco_measure.forward_peak(pick["bq1"], pick["outp"]),
                        vco_measure.forward_peak(pick["bq2"], pick["outn"])),
        "buffer_vbc": max(vco_measure.forward_peak(pick["bp"], pick["bufn"]),
                          vco_measure.forward_peak(pick["bn"], pick["bufp"])),
        "gate_channel": gate_channel,
        "gate_body": gate_body,
        "steps": data["time"].size,
        "tap6": float(np.mean(pick["tap6"])),
    }


def simulate_point(env, folder, name, band, vtune, temp, ladder_pull=0.0):
    """One point in its own run. A point that stops with "timestep too small" is run again with another
    prescaler ramp or start pulse, which changes its path but not its step. Returns the data file."""
    try:
        text = run(transient_deck(env, band, vtune, temp, ladder_pull=ladder_pull), folder / name, name)
    except SimulationError:
        log_path = folder / name / f"{name}.log"
        text = log_path.read_text(errors="replace") if log_path.exists() else ""
        if not vco_measure.failed_transients(text):
            raise
        for attempt, (ramp, kick) in enumerate(RETRIES_WITH, 1):
            retry = f"{name}_retry{attempt}"
            try:
                text = run(transient_deck(env, band, vtune, temp, kick, ramp, ladder_pull), folder / retry, retry)
            except SimulationError as error:
                log(f"{retry}: {error}")
                continue
            check_temperature(text, temp, retry)
            RETRIES.append(retry)
            return folder / retry / "point.txt"
        raise SimulationError(f"{name}: point {(band, vtune)} stopped in every retry") from None
    check_temperature(text, temp, name)
    return folder / name / "point.txt"


def point(env, folder, name, band, vtune, temp, ladder_pull=0.0):
    result = measure_point(read_wrdata(simulate_point(env, folder, name, band, vtune, temp, ladder_pull), COLUMNS),
                           band, vtune, env["vdd33"])
    result["temp"] = temp
    return result


# The description

def beside(*calls):
    """Results of the calls, run WORKERS at a time. Each worker takes the caller's place in the shared
    run slots, so work that a bench runs in the background stays there."""
    slots = spice.SLOTS
    background = bool(slots is not None and getattr(slots.background, "on", False))

    def job(call):
        if slots is not None:
            slots.background.on = background
        return call()

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return [future.result() for future in [pool.submit(job, call) for call in calls]]


class Description:
    """Frequency at POINTS and vtune capacitance at CIN_POINTS of one band at one temperature.

    frequency, gain, load and vtune_for read them between the points, never beyond 0.5 to 1.9 V, except
    vtune_for, which follows the end segment so that a band that does not reach gives a voltage outside.
    """

    def __init__(self, band, temp, results, operating_log):
        self.band, self.temp = band, temp
        operating = operating_values(operating_log)
        self.operating_log = operating_log
        chosen = [result for result in results if result["band"] == band and result["temp"] == temp]
        table = {}
        for result in chosen:
            if result["vtune"] in table:
                raise MeasurementError(f"band {band}: two points at {result['vtune']} V")
            table[result["vtune"]] = result["freq"]
        if sorted(table) != sorted(POINTS):
            raise MeasurementError(f"band {band}: points at {sorted(table)}, {list(POINTS)} needed")
        vtune, freq = vco_measure._curve(list(table), list(table.values()))
        if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
            raise MeasurementError(f"band {band}: frequency does not rise with vtune")
        self.points = [(float(v), float(f)) for v, f in zip(vtune, freq)]
        self.results = sorted(chosen, key=lambda result: result["vtune"])
        self.cin = operating["cin"]
        self.tank_dc, self.tap_low, self.tap_high = operating["tank_dc"], operating["tap_low"], operating["tap_high"]

    def _inside(self, vtune):
        if not LOW <= vtune <= HIGH:
            raise MeasurementError(f"{vtune:.3f} V lies outside {LOW} to {HIGH} V")

    def frequency(self, vtune):
        self._inside(vtune)
        return float(np.interp(vtune, *zip(*self.points)))

    def gain(self, vtune):
        """Slope of the segment that holds vtune, or of the two neighbours of a measured point."""
        return float(vco_measure.gain_at(*zip(*self.points), vtune))

    def load(self, vtune):
        self._inside(vtune)
        return float(np.interp(vtune, *zip(*self.cin)))

    def vtune_for(self, frequency):
        return vco_measure.vtune_for(*zip(*self.points), frequency)


def describe(env, band, tag, known=(), operating=None):
    """Measure band at env's corner: the operating deck and each point of POINTS not in known, two at a time.

    known holds results of this module's point at the corner's temperature, which are reused, and operating
    the operating deck's log if it has run already. The runs go into env's folder under tag.
    """
    temp = env["temp"]
    folder = env["dir"] / tag
    done = {(result["band"], result["vtune"]) for result in known if result["temp"] == temp}
    missing = [vtune for vtune in POINTS if (band, vtune) not in done]
    calls = [lambda index=index, vtune=vtune: point(env, folder, f"{tag}_{index}", band, vtune, temp)
             for index, vtune in enumerate(missing)]
    if operating is None:
        calls.append(lambda: run(operating_deck(env), folder / "operating", f"{tag}_operating"))
    results = beside(*calls)
    if operating is None:
        operating = results.pop()
        check_temperature(operating, temp, f"{tag}_operating")
    return Description(band, temp, list(known) + results, operating)
