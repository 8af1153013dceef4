"""Command bench vco: band coverage, gain, reach, swing and power of the loaded oscillator."""

import concurrent.futures
import csv
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from gerspan import vco_measure  # noqa: E402
from gerspan.spice import SimulationError, bench_env, bench_main, figure, preamble, read_wrdata, run  # noqa: E402

BANDS = range(8)
REACH_POINTS = (0.5, 0.85, 1.2, 1.55, 1.9)
GAIN_POINTS = (0.675, 1.025, 1.375, 1.725)
CIN_POINTS = (0.5, 1.2, 1.9)
LOW, CENTRE, HIGH = 0.5, 1.2, 1.9
TARGET = 3.84e9

# Windows are counted in cycles. The step gives 100 steps a cycle at 4 GHz, and the run is long
# enough for SETTLE + MEASURE + 1 rising crossings down to 3.2 GHz. After the start pulse the
# frequency holds within 0.01% from the sixth cycle on.
STEP = 2.5e-12
SETTLE = 8
MEASURE = 12
SLOWEST = 3.2e9
STOP = (SETTLE + MEASURE + 3) / SLOWEST

COLUMNS = ["outp", "outn", "bufp", "bufn", "icore", "tail", "bq1", "bq2", "gp3", "gn3", "gp1", "gn1", "vtune"]
VECTORS = ("v(outp) v(outn) v(bufp) v(bufn) i(vcore) v(xvco.tail) v(xvco.bq1) v(xvco.bq2) "
           "v(xvco.gp3) v(xvco.gn3) v(xvco.gp1) v(xvco.gn1) v(vtune)")


def netlist(env, kick=False):
    """The oscillator with its bias, its loads and the bench drivers."""
    vdd, vdd33 = env["vdd"], env["vdd33"]
    start = ""
    if kick:
        # An .ic on the tank leaves the prescaler's operating point unsolvable, so the tank
        # is started by one 60 ps current pulse from the bench, which is zero afterwards.
        start = "ikick outp outn pulse(0 4m 0 20p 20p 60p 1)\n"
    return preamble(env) + f"""
* supplies, the core supply feeds only the oscillator and its buffer
vcore vdd33c 0 dc {vdd33}
vaux vdd33a 0 dc {vdd33}
vlogic vdd 0 dc {vdd}

* bias, with diode loads on the outputs this bench does not use
vpd pd_in 0 dc 0
xpdbuf pd pd_in vdd 0 sg13g2_buf_1
xbias vdd33a 0 pd ib_cp ib_vco ib_pre ib_buf ib_ota bias
xdcp ib_cp ib_cp 0 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdota ib_ota ib_ota 0 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* band code and tuning voltage
vband0 band0_in 0 dc 0
vband1 band1_in 0 dc 0
vband2 band2_in 0 dc 0
xband0 band0 band0_in vdd 0 sg13g2_buf_1
xband1 band1 band1_in vdd 0 sg13g2_buf_1
xband2 band2 band2_in vdd 0 sg13g2_buf_1
vvt vtune_in 0 dc {CENTRE} ac 1
rvt vtune_in vtune 1k

* oscillator
xvco vdd33c vdd 0 vtune band0 band1 band2 ib_vco outp outn vco

* output buffer into 100 fF a side
xbuf vdd33c 0 outp outn ib_buf bufp bufn out_buffer
cbufp bufp 0 100f
cbufn bufn 0 100f

* prescaler at divide by 8, its output into a kit inverter
vmc mc_in 0 dc 0
xmcbuf mc mc_in vdd 0 sg13g2_buf_1
xpre vdd33a vdd 0 outp outn mc ib_pre pout prescaler
xpload pout_load pout vdd 0 sg13g2_inv_1

{start}.option method=trap
* Some band codes leave the operating point unsolved (gmin and source stepping fail) unless
* every node has a path to ground, so 1 Tohm shunts are added, far below any current here.
.option rshunt=1e12
"""


def operating_deck(env):
    """Tank DC level and small-signal vtune capacitance at the non-oscillating bias point."""
    lines = ["op", "let tank_dc = v(outp)", 'echo "tank_dc $&tank_dc"']
    for vtune in CIN_POINTS:
        lines += [f"alter vvt dc = {vtune}", "ac lin 1 1e6 1e6",
                  "let cin = abs(imag(i(vvt))) / (2 * pi * 1e6)", f'echo "cin {vtune} $&cin"']
    return f"* vco bench, operating point\n{netlist(env)}.control\n" + "\n".join(lines) + "\n.endc\n.end\n"


def transient_deck(env, points, tag):
    lines = []
    for index, (band, vtune) in enumerate(points):
        lines += [f"alter vband{bit} dc = {env['vdd'] * ((band >> bit) & 1)}" for bit in range(3)]
        lines += [f"alter vvt dc = {vtune}", f"tran {STEP} {STOP:.4e} 0 {STEP}",
                  f"wrdata {tag}_{index}.txt {VECTORS}"]
    return (f"* vco bench, transient {tag}\n{netlist(env, kick=True)}.control\n" + "\n".join(lines)
            + "\n.endc\n.end\n")


def parse_log(log, key):
    values = {}
    for line in log.splitlines():
        words = line.split()
        if words and words[0] == key:
            try:
                values[words[-2] if len(words) == 3 else ""] = float(words[-1])
            except ValueError:
                raise SimulationError(f"unreadable line: {line}") from None
    if not values:
        raise SimulationError(f"no {key} line in the log")
    return values


def simulate(env, points, tag):
    folder = env["dir"] / tag
    run(transient_deck(env, points, tag), folder, tag)
    results = []
    for index, (band, vtune) in enumerate(points):
        data = read_wrdata(folder / f"{tag}_{index}.txt", COLUMNS)
        tank = data["outp"] - data["outn"]
        try:
            freq = vco_measure.frequency_from_crossings(data["time"], tank, SETTLE, MEASURE)
        except vco_measure.MeasurementError as error:
            raise SimulationError(f"band {band} at {vtune} V: {error}") from None
        crossings = vco_measure.rising_crossings(data["time"], tank)
        window = (data["time"] >= crossings[SETTLE]) & (data["time"] <= crossings[SETTLE + MEASURE])
        buffer = data["bufp"] - data["bufn"]
        vce = np.concatenate([data["outp"] - data["tail"], data["outn"] - data["tail"]])[np.tile(window, 2)]
        vbc = np.concatenate([data["bq1"] - data["outp"], data["bq2"] - data["outn"]])[np.tile(window, 2)]
        gates = np.concatenate([data[name][window] - data["vtune"][window] for name in ("gp3", "gn3", "gp1", "gn1")])
        results.append({
            "band": band, "vtune": vtune, "freq": freq,
            "swing": np.ptp(tank[window]), "out": np.ptp(buffer[window]),
            "power": -np.mean(data["icore"][window]) * env["vdd33"],
            "vce_dc": np.mean(vce), "vce_peak": np.max(vce), "vbc_peak": np.max(vbc),
            "gate_peak": np.max(np.abs(gates)),
        })
    return results


def sweep(env, points, name):
    """Split the points over two ngspice runs at once."""
    halves = [points[0::2], points[1::2]]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(simulate, env, half, f"{name}{index}") for index, half in enumerate(halves) if half]
        return [result for job in jobs for result in job.result()]


def main():
    env = bench_env()
    env["dir"].mkdir(parents=True, exist_ok=True)

    # bias point and vtune capacitance
    log = run(operating_deck(env), env["dir"] / "operating", "operating")
    tank_dc = parse_log(log, "tank_dc")[""]
    cin = parse_log(log, "cin")
    if sorted(float(key) for key in cin) != sorted(CIN_POINTS):
        raise SimulationError(f"vtune capacitance at {sorted(cin)} only")

    # every band over the tuning range
    results = sweep(env, [(band, vtune) for band in BANDS for vtune in REACH_POINTS], "reach")
    table = {band: {} for band in BANDS}
    for result in results:
        table[result["band"]][result["vtune"]] = result["freq"]

    # finer points for the gain in the band nearest the target
    nearest = min(BANDS, key=lambda band: abs(table[band][CENTRE] - TARGET))
    extra = sweep(env, [(nearest, vtune) for vtune in GAIN_POINTS], "gain")
    for result in extra:
        table[nearest][result["vtune"]] = result["freq"]
    results += extra

    with open(env["dir"] / "vco_table.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vtune_v", "frequency_ghz", "swing_vppd", "out_vppd", "power_mw"])
        for result in sorted(results, key=lambda item: (item["band"], item["vtune"])):
            writer.writerow([result["band"], f"{result['vtune']:.3f}", f"{result['freq'] / 1e9:.6f}",
                             f"{result['swing']:.4f}", f"{result['out']:.4f}", f"{result['power'] * 1e3:.3f}"])

    vtunes = sorted(table[nearest])
    _, slopes = vco_measure.gain_segments(vtunes, [table[nearest][v] for v in vtunes])
    centre_gain = vco_measure.gain_at(vtunes, [table[nearest][v] for v in vtunes], CENTRE)
    below, above = vco_measure.reach_min(table, LOW, CENTRE, HIGH)
    at_centre = [result for result in results if result["band"] == nearest and result["vtune"] == CENTRE][0]

    figure("fmin_ghz", min(table[band][LOW] for band in BANDS) / 1e9)
    figure("fmax_ghz", max(table[band][HIGH] for band in BANDS) / 1e9)
    figure("overlap_min_mhz", vco_measure.band_overlap_min(table, LOW, HIGH) / 1e6)
    for band in BANDS:
        figure(f"f_b{band}_ghz", table[band][CENTRE] / 1e9)
    figure("reach_low_mhz", below / 1e6)
    figure("reach_high_mhz", above / 1e6)
    figure("gain_band", nearest)
    figure("kvco_min_mhz_v", np.min(slopes) / 1e6)
    figure("kvco_max_mhz_v", np.max(slopes) / 1e6)
    figure("kvco_1v2_mhz_v", centre_gain / 1e6)
    figure("cin_min_pf", min(cin.values()) * 1e12)
    figure("cin_max_pf", max(cin.values()) * 1e12)
    figure("tank_dc_v", tank_dc)
    figure("swing_vppd", min(result["swing"] for result in results))
    figure("swing_max_vppd", max(result["swing"] for result in results))
    figure("out_vppd", min(result["out"] for result in results))
    figure("power_mw", at_centre["power"] * 1e3)
    figure("vce_dc_max_v", max(result["vce_dc"] for result in results))
    figure("vce_peak_v", max(result["vce_peak"] for result in results))
    figure("vbc_peak_v", max(result["vbc_peak"] for result in results))
    figure("varactor_peak_v", max(result["gate_peak"] for result in results))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice cpu seconds {usage.ru_utime + usage.ru_stime:.0f}, {len(results)} transients",
          file=sys.stderr)


if __name__ == "__main__":
    bench_main("vco", main, vco_measure.MeasurementError)
