"""Command bench vco: bands, gain, lock point, drift with the band held, stress, swing and power."""

import concurrent.futures
import csv
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from gerspan import deck, vco_measure  # noqa: E402
from gerspan.spice import SimulationError, bench_env, bench_main, figure, read_wrdata, run  # noqa: E402

BANDS = range(8)
LOW, CENTRE, HIGH = 0.5, 1.2, 1.9
REACH_POINTS = (LOW, CENTRE, HIGH)
GAIN_POINTS = (0.675, 0.85, 1.025, 1.375, 1.55, 1.725)
DRIFT_POINTS = (LOW, CENTRE, HIGH)
CIN_POINTS = (LOW, CENTRE, HIGH)
TARGET = 3.84e9
SPREAD_LOW = 3.8208e9
SEARCH_TARGET = 0.5 * (TARGET + SPREAD_LOW)
HOT, COLD = 125.0, -40.0
# the decks' tap and gate vectors are those of seven varactor slices
SLICES = 7
WORKERS = 2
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
COLUMNS = ["outp", "outn", "bufp", "bufn", "icore", "tail", "bq1", "bq2", "bp", "bn", "buftail", "vtune", *GATES]


def log(*text):
    print(*text, file=sys.stderr, flush=True)


def check_temperature(text, temp, name):
    """Every analysis in the log must have run at `temp`."""
    try:
        seen = [float(line.split("=")[1].split()[0]) for line in text.splitlines()
                if line.startswith("Doing analysis at TEMP")]
    except (IndexError, ValueError):
        raise SimulationError(f"{name}: unreadable temperature line") from None
    if not seen or any(abs(value - temp) > 1e-6 for value in seen):
        raise SimulationError(f"{name}: analyses at {sorted(set(seen))} C, {temp:g} C asked")


def operating_deck(env):
    """Tank DC level, taps and small-signal vtune capacitance at the bias point, with the prescaler unpowered."""
    return deck.fill("vco_operating", env, low=CIN_POINTS[0], centre=CIN_POINTS[1], high=CIN_POINTS[2],
                     prescaler_ramp=PRESCALER_RAMP)


def transient_deck(env, band, vtune, temp, kick=KICK, ramp=PRESCALER_RAMP):
    # The drift runs keep the corner's process and supplies and set their own temperature, which
    # overrides the header's; every log is checked for the temperature it ran at.
    return deck.fill("vco_transient", env, temperature=temp, band0=band & 1, band1=band >> 1 & 1,
                     band2=band >> 2 & 1, vtune=vtune, prescaler_ramp=float(f"{ramp:.3g}"),
                     kick=float(f"{kick:.3g}"), step=STEP, stop=float(f"{STOP:.4e}"))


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


def measure_point(data, band, vtune, vdd33):
    tank = data["outp"] - data["outn"]
    crossings = vco_measure.rising_crossings(data["time"], tank)
    settle = int(np.searchsorted(crossings, SETTLE))
    try:
        freq = vco_measure.frequency_from_crossings(data["time"], tank, settle, MEASURE)
    except vco_measure.MeasurementError as error:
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
    }


def simulate_point(env, folder, name, band, vtune, temp):
    """One point in its own run. A point that stops with "timestep too small" is run again with another
    prescaler ramp or start pulse, which changes its path but not its step. Returns the data file."""
    try:
        text = run(transient_deck(env, band, vtune, temp), folder / name, name)
    except SimulationError:
        log_path = folder / name / f"{name}.log"
        text = log_path.read_text(errors="replace") if log_path.exists() else ""
        if not vco_measure.failed_transients(text):
            raise
        for attempt, (ramp, kick) in enumerate(RETRIES_WITH, 1):
            retry = f"{name}_retry{attempt}"
            try:
                text = run(transient_deck(env, band, vtune, temp, kick, ramp), folder / retry, retry)
            except SimulationError as error:
                log(f"{retry}: {error}")
                continue
            check_temperature(text, temp, retry)
            RETRIES.append(retry)
            return folder / retry / "point.txt"
        raise SimulationError(f"{name}: point {(band, vtune)} stopped in every retry") from None
    check_temperature(text, temp, name)
    return folder / name / "point.txt"


def simulate(env, points, tag, temp):
    """Run the points one after another, each in its own run under the tag's folder."""
    results = []
    for index, (band, vtune) in enumerate(points):
        path = simulate_point(env, env["dir"] / tag, f"{tag}_{index}", band, vtune, temp)
        result = measure_point(read_wrdata(path, COLUMNS), band, vtune, env["vdd33"])
        result["temp"] = temp
        results.append(result)
    return results


def sweep(env, jobs):
    """Run (points, tag, temp) jobs, at most two ngspice runs at once."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(simulate, env, points, tag, temp) for points, tag, temp in jobs if points]
        return [future.result() for future in futures]


def halves(points, tag, temp):
    return [(points[0::2], f"{tag}0", temp), (points[1::2], f"{tag}1", temp)]


def measured(results):
    return {(result["band"], result["vtune"]) for result in results}


def curve(results, band, temp):
    points = sorted((result["vtune"], result["freq"]) for result in results
                    if result["band"] == band and result["temp"] == temp)
    return [vtune for vtune, _ in points], [freq for _, freq in points]


def search(env, trials, temp):
    """Band search at `temp` from the corner's bracketing pair, with one more band where the pair no longer brackets."""
    centre = {trial["band"]: trial["freq"] for trial in trials}
    codes = sorted(centre)
    extra = None
    if SEARCH_TARGET < centre[codes[0]] and codes[0] > 0:
        extra = codes[0] - 1
    elif SEARCH_TARGET > centre[codes[-1]] and codes[-1] < max(BANDS):
        extra = codes[-1] + 1
    if extra is not None:
        name = f"search_{temp:g}_{extra}".replace("-", "m")
        (more,) = sweep(env, [([(extra, CENTRE)], name, temp)])
        trials += more
        centre[extra] = more[0]["freq"]
    return vco_measure.choose_band(centre, SEARCH_TARGET)


def main():
    env = bench_env()
    env["dir"].mkdir(parents=True, exist_ok=True)
    temp = env["temp"]

    # bias point and vtune capacitance
    text = run(operating_deck(env), env["dir"] / "operating", "operating")
    check_temperature(text, temp, "operating")
    tank_dc = parse_log(text, "tank_dc")[""]
    cin = parse_log(text, "cin")
    if sorted(float(key) for key in cin) != sorted(CIN_POINTS):
        raise SimulationError(f"vtune capacitance at {sorted(cin)} only")
    cin_curve = [cin[key] for key in sorted(cin, key=float)]

    # every band at the ends and centre of the tuning range
    reach_points = [(band, vtune) for band in BANDS for vtune in REACH_POINTS]
    (reach_a, reach_b) = sweep(env, halves(reach_points, "reach", temp))
    results = reach_a + reach_b
    table = {band: {} for band in BANDS}
    for result in results:
        table[result["band"]][result["vtune"]] = result["freq"]
    lock_band = vco_measure.choose_band({band: table[band][CENTRE] for band in BANDS}, SEARCH_TARGET)
    lower = max(band for band in BANDS if band == 0 or table[band][CENTRE] <= SEARCH_TARGET)
    candidates = sorted({lower, min(lower + 1, max(BANDS))})

    # gain along vtune in the lock band, and band search at both ends of the temperature range
    gain, hot_search, cold_search = sweep(env, [
        ([(lock_band, vtune) for vtune in GAIN_POINTS], "gain", temp),
        ([(band, CENTRE) for band in candidates], "search_hot", HOT),
        ([(band, CENTRE) for band in candidates], "search_cold", COLD),
    ])
    results += gain
    hot_band = search(env, hot_search, HOT)
    cold_band = search(env, cold_search, COLD)

    # each band held at the other end of the range, reusing the search's own point
    held_cold, held_hot = sweep(env, [
        ([(hot_band, vtune) for vtune in DRIFT_POINTS if (hot_band, vtune) not in measured(cold_search)],
         "held_cold", COLD),
        ([(cold_band, vtune) for vtune in DRIFT_POINTS if (cold_band, vtune) not in measured(hot_search)],
         "held_hot", HOT),
    ])
    drift = hot_search + cold_search + held_cold + held_hot

    with open(env["dir"] / "vco_table.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["temp_c", "band", "vtune_v", "frequency_ghz", "swing_vppd", "out_vppd", "power_mw"])
        for result in sorted(results + drift, key=lambda item: (item["temp"], item["band"], item["vtune"])):
            writer.writerow([f"{result['temp']:g}", result["band"], f"{result['vtune']:.3f}",
                             f"{result['freq'] / 1e9:.6f}", f"{result['swing']:.4f}", f"{result['out']:.4f}",
                             f"{result['power'] * 1e3:.3f}"])

    # lock point and gain
    vtunes, freqs = curve(results, lock_band, temp)
    lock_vtune = vco_measure.vtune_for(vtunes, freqs, TARGET)
    spread_vtune = vco_measure.vtune_for(vtunes, freqs, SPREAD_LOW)
    _, slopes = vco_measure.gain_segments(vtunes, freqs)
    mean_gain, spread = vco_measure.gain_spread(vtunes, freqs)
    below, above = vco_measure.reach_min(table, LOW, CENTRE, HIGH)

    # drift, each band held from one end of the range to the other
    margins = []
    for name, band, held_temp in (("hot_to_cold", hot_band, COLD), ("cold_to_hot", cold_band, HOT)):
        held_vtunes, held_freqs = curve(drift, band, held_temp)
        needed = [vco_measure.vtune_for(held_vtunes, held_freqs, SPREAD_LOW),
                  vco_measure.vtune_for(held_vtunes, held_freqs, TARGET)]
        margins.append(vco_measure.range_margin(needed, LOW, HIGH))
        figure(f"drift_{name}_band", band)
        figure(f"drift_{name}_vtune_low_v", needed[0])
        figure(f"drift_{name}_vtune_high_v", needed[1])

    everything = results + drift
    figure("fmin_ghz", min(table[band][LOW] for band in BANDS) / 1e9)
    figure("fmax_ghz", max(table[band][HIGH] for band in BANDS) / 1e9)
    figure("overlap_min_mhz", vco_measure.band_overlap_min(table, LOW, HIGH) / 1e6)
    figure("overlap_min_pct", 100 * vco_measure.band_overlap_fraction_min(table, LOW, CENTRE, HIGH))
    for band in BANDS:
        figure(f"f_b{band}_ghz", table[band][CENTRE] / 1e9)
    figure("reach_low_mhz", below / 1e6)
    figure("reach_high_mhz", above / 1e6)
    figure("lock_band", lock_band)
    figure("lock_vtune_v", lock_vtune)
    figure("lock_spread_vtune_v", spread_vtune)
    figure("kvco_lock_mhz_v", vco_measure.gain_at(vtunes, freqs, lock_vtune) / 1e6)
    figure("cin_lock_pf", float(np.interp(lock_vtune, CIN_POINTS, cin_curve)) * 1e12)
    figure("kvco_min_mhz_v", np.min(slopes) / 1e6)
    figure("kvco_max_mhz_v", np.max(slopes) / 1e6)
    figure("kvco_mean_mhz_v", mean_gain / 1e6)
    figure("kvco_spread_pct", 100 * spread)
    figure("kvco_1v2_mhz_v", vco_measure.gain_at(vtunes, freqs, CENTRE) / 1e6)
    figure("cin_min_pf", min(cin_curve) * 1e12)
    figure("cin_max_pf", max(cin_curve) * 1e12)
    figure("drift_margin_v", min(margins))
    figure("tank_dc_v", tank_dc)
    figure("tap_low_v", parse_log(text, "tap_low")[""])
    figure("tap_high_v", parse_log(text, "tap_high")[""])
    figure("swing_vppd", min(result["swing"] for result in results))
    figure("swing_max_vppd", max(result["swing"] for result in results))
    figure("out_vppd", min(result["out"] for result in results))
    at_lock = min((result for result in results if result["band"] == lock_band),
                  key=lambda result: abs(result["vtune"] - lock_vtune))
    figure("power_mw", at_lock["power"] * 1e3)
    figure("vce_dc_max_v", max(result["vce_dc"] for result in everything))
    figure("vce_peak_v", max(result["vce_peak"] for result in everything))
    figure("core_vbc_peak_v", max(result["core_vbc"] for result in everything))
    figure("buffer_vbc_peak_v", max(result["buffer_vbc"] for result in everything))
    figure("vbc_peak_v", max(max(result["core_vbc"], result["buffer_vbc"]) for result in everything))
    for k in range(SLICES):
        figure(f"varactor{k}_peak_v", max(result["gate_channel"][k] for result in everything))
    figure("varactor_body_peak_v", max(result["gate_body"] for result in everything))
    figure("varactor_peak_v", max(max(*result["gate_channel"], result["gate_body"]) for result in everything))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("transients", len(everything))
    figure("retried_transients", len(RETRIES))
    figure("steps", sum(result["steps"] for result in everything))
    figure("cpu_s", usage.ru_utime + usage.ru_stime)


if __name__ == "__main__":
    bench_main("vco", main, vco_measure.MeasurementError)
