"""Command bench vco: bands, gain, lock point, drift with the band held, stress, swing and power."""

import concurrent.futures
import csv
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from gerspan import deck, oscillator, spice, vco_measure  # noqa: E402
from gerspan.spice import SimulationError, bench_env, bench_main, figure, read_wrdata  # noqa: E402

BANDS = range(8)
LOW, CENTRE, HIGH = oscillator.LOW, oscillator.CENTRE, oscillator.HIGH
REACH_POINTS = oscillator.REACH_POINTS
GAIN_POINTS = oscillator.GAIN_POINTS
DRIFT_POINTS = (LOW, CENTRE, HIGH)
CIN_POINTS = oscillator.CIN_POINTS
TARGET = 3.84e9
SPREAD_LOW = 3.8208e9
SEARCH_TARGET = 0.5 * (TARGET + SPREAD_LOW)
HOT, COLD = 125.0, -40.0
SLICES = oscillator.SLICES
WORKERS = 2
RETRIES = oscillator.RETRIES
COLUMNS, GATES = oscillator.COLUMNS, oscillator.GATES
operating_deck, transient_deck = oscillator.operating_deck, oscillator.transient_deck

# start-up: supplies ramp, pd falls at RELEASE, and pre_en falls after the shortest bias wait, band search
# and preset; the run goes on long enough for the filter's own time constant after it
REFERENCE = 150e6
BIAS_WAIT = 100
PRE_CYCLES = BIAS_WAIT + 3 * 256 + 30
RAMP = 1e-6
RELEASE = 1.6e-6
PRE_END = RELEASE + PRE_CYCLES / REFERENCE
AFTER = 1e-6
TAPS = [f"tap{k}" for k in range(SLICES)]
STARTUP_COLUMNS = ["pd", "pre_en", "lgate", "ib", *TAPS, "foot"]
# about 5% of the ladder's current, a tap step of about 0.1 V
LADDER_PULL = 2e-6


def log(*text):
    print(*text, file=sys.stderr, flush=True)


def simulate(env, points, tag, temp):
    """Run the points one after another, each in its own run under the tag's folder."""
    results = []
    for index, (band, vtune) in enumerate(points):
        results.append(oscillator.point(env, env["dir"] / tag, f"{tag}_{index}", band, vtune, temp))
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


def startup_deck(env):
    return deck.fill("vco_startup", env, ramp=RAMP, release=RELEASE, pre_end=float(f"{PRE_END:.6e}"),
                     stop=float(f"{PRE_END + AFTER:.6e}"))


def final_values(path, columns):
    """The one operating point that wrdata writes after an op, as a dict."""
    if not path.exists():
        raise SimulationError(f"missing simulation output {path.name}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (1, 2 * len(columns)):
        raise SimulationError(f"{path.name}: expected one row of {2 * len(columns)} columns, got {data.shape}")
    return {name: float(data[0, 2 * index + 1]) for index, name in enumerate(columns)}


def startup(env):
    """The ladder's taps through start-up and their final values with pre_en low."""
    folder = env["dir"] / "startup"
    spice.run(startup_deck(env), folder, "startup")
    return read_wrdata(folder / "startup.txt", STARTUP_COLUMNS), final_values(folder / "final.txt", STARTUP_COLUMNS)


def ladder_figures(env, data, final, plain, pulled):
    taps = [data[name] for name in TAPS]
    final_taps = [final[name] for name in TAPS]
    level = env["vdd"] / 2
    release = vco_measure.falling_edge(data["time"], data["pd"], level, RAMP)
    bias_wait = release + BIAS_WAIT / REFERENCE
    opening = vco_measure.falling_edge(data["time"], data["pre_en"], level, bias_wait)
    error = vco_measure.ladder_error(data["time"], taps, final_taps, opening)
    change = vco_measure.ladder_change(data["time"], taps, final_taps, opening)
    gain = vco_measure.ladder_gain((plain["freq"], plain["tap6"]), (pulled["freq"], pulled["tap6"]))
    figure("ladder_error_mv", 1e3 * abs(error))
    figure("ladder_error_signed_mv", 1e3 * error)
    figure("ladder_bias_wait_error_mv", 1e3 * vco_measure.ladder_error(data["time"], taps, final_taps, bias_wait))
    figure("ladder_settle_us", 1e6 * vco_measure.settle_time(data["time"], taps, final_taps, 1e-3, release, opening))
    figure("ladder_change_mv", 1e3 * change)
    figure("ladder_gain_mhz_v", gain / 1e6)
    figure("ladder_step_mhz", gain * change / 1e6)
    figure("ladder_tap6_v", final["tap6"])
    figure("ladder_gate_v", final["lgate"])
    figure("ladder_diode_v", final["ib"])
    figure("pre_en_fall_us", 1e6 * (opening - release))


def main():
    env = bench_env()
    env["dir"].mkdir(parents=True, exist_ok=True)
    temp = env["temp"]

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

    # the lock band's description beside the band search at both ends of the temperature range, all of
    # them on the same two slots
    spice.SLOTS = spice.RunSlots(WORKERS)
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as side:
        lock = side.submit(oscillator.describe, env, lock_band, "gain",
                           [result for result in results if result["band"] == lock_band])
        hot_search, cold_search = sweep(env, [
            ([(band, CENTRE) for band in candidates], "search_hot", HOT),
            ([(band, CENTRE) for band in candidates], "search_cold", COLD),
        ])
        description = lock.result()
    results += [result for result in description.results if (lock_band, result["vtune"]) not in measured(results)]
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
    vtunes, freqs = (list(values) for values in zip(*description.points))
    lock_vtune = description.vtune_for(TARGET)
    spread_vtune = description.vtune_for(SPREAD_LOW)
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
    figure("kvco_lock_mhz_v", description.gain(lock_vtune) / 1e6)
    figure("cin_lock_pf", description.load(lock_vtune) * 1e12)
    figure("kvco_min_mhz_v", np.min(slopes) / 1e6)
    figure("kvco_max_mhz_v", np.max(slopes) / 1e6)
    figure("kvco_mean_mhz_v", mean_gain / 1e6)
    figure("kvco_spread_pct", 100 * spread)
    figure("kvco_1v2_mhz_v", description.gain(CENTRE) / 1e6)
    figure("cin_min_pf", min(load for _, load in description.cin) * 1e12)
    figure("cin_max_pf", max(load for _, load in description.cin) * 1e12)
    figure("drift_margin_v", min(margins))
    figure("tank_dc_v", description.tank_dc)
    figure("tap_low_v", description.tap_low)
    figure("tap_high_v", description.tap_high)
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

    # the ladder's filter from start-up, and the oscillator's gain against the ladder at the lock band
    plain = next(result for result in results if result["band"] == lock_band and result["vtune"] == CENTRE
                 and result["temp"] == temp)
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        started = pool.submit(startup, env)
        pulled = pool.submit(oscillator.point, env, env["dir"] / "pulled", "pulled", lock_band, CENTRE, temp,
                             LADDER_PULL)
        data, final = started.result()
        pulled = pulled.result()
    everything.append(pulled)
    ladder_figures(env, data, final, plain, pulled)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("transients", len(everything))
    figure("retried_transients", len(RETRIES))
    figure("steps", sum(result["steps"] for result in everything))
    figure("cpu_s", usage.ru_utime + usage.ru_stime)


if __name__ == "__main__":
    bench_main("vco", main, vco_measure.MeasurementError)
