#!/usr/bin/env python3
"""Command bench model: block measurements at the corner, then the loop model on them."""

import concurrent.futures
import os
import pathlib
import resource
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gerspan import measure, noise_measure  # noqa: E402
from gerspan import divider_history  # noqa: E402
from gerspan.model_measure import MeasurementError, oscillator_blocks, pump_blocks  # noqa: E402
from gerspan.spice import bench_env, bench_main, figure  # noqa: E402
from model import linear, noise  # noqa: E402
from model.mash import MODULUS  # noqa: E402
from model.parameters import ParameterError  # noqa: E402
from model.pll import Loop  # noqa: E402
from model.spread import HALF_PERIOD, STEP  # noqa: E402

N_INT, N_FRAC = 25, round(0.6 * MODULUS)
N_NOMINAL = N_INT + N_FRAC / MODULUS
SPREAD_SETTLE = 1500
SPREAD_CYCLES = 2 * HALF_PERIOD + 200
SPREAD_WINDOW = 64


def log(*text):
    print(*text, file=sys.stderr, flush=True)


SPREAD_BENCH = """`timescale 1ns / 1ps
module model_spread_tb;
    logic clk = 1'b0, rst_n = 1'b1, run = 1'b0;
    logic [4:0] mash_int;
    logic [23:0] mash_frac;
    logic [1:0] s;
    integer file, cycle;
    spread profile (.clk(clk), .rst_n(rst_n), .run(run), .search(1'b0), .spread_en(1'b1), .n_int(5'd{n_int}),
        .n_frac(24'd{n_frac}), .step(12'd{step}), .half_period(12'd{half}), .peak_programmed(24'd{peak}),
        .mash_int(mash_int), .mash_frac(mash_frac), .running(), .peak_active(), .deviation());
    mash11 modulator (.clk(clk), .rst_n(rst_n), .enable(1'b1), .n_int(mash_int), .n_frac(mash_frac), .s(s));
    always #3.333 clk = ~clk;
    initial begin
        file = $fopen("{path}", "w");
        #0.5 rst_n = 1'b0;
        #0.5 rst_n = 1'b1;
        for (cycle = 0; cycle < {cycles}; cycle = cycle + 1) begin
            @(negedge clk);
            #0.1 $fwrite(file, "%0d\\n", s);
            if (cycle == {settle}) run = 1'b1;
        end
        $fclose(file);
        $finish;
    end
endmodule
"""


def rtl_spread_codes(folder, cycles):
    """s at every falling edge from the RTL's spread profile and modulator, spread started after SPREAD_SETTLE cycles."""
    folder.mkdir(parents=True, exist_ok=True)
    codes = folder / "codes.txt"
    bench = folder / "model_spread_tb.sv"
    bench.write_text(SPREAD_BENCH.format(n_int=N_INT, n_frac=N_FRAC, step=STEP, half=HALF_PERIOD,
                                         peak=STEP * HALF_PERIOD, path=codes,
                                         cycles=cycles, settle=SPREAD_SETTLE))
    image = folder / "spread.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "model_spread_tb", "-o", str(image), str(bench),
                    str(ROOT / "rtl/spread.sv"), str(ROOT / "rtl/mash11.sv")], check=True)
    subprocess.run(["vvp", "-n", str(image)], check=True, stdout=subprocess.DEVNULL)
    values = codes.read_text().split()
    if len(values) != cycles or any(value not in ("0", "1", "2", "3") for value in values):
        raise MeasurementError(f"the RTL spread run gave {len(values)} codes, {cycles} asked, or an unknown one")
    return [int(value) for value in values]


def deviation(parameters, band, vtune, codes):
    """Peak down-spread from the model driven by the given s codes, from a start at the lock point.

    The frequency is the oscillator's cycle count over SPREAD_WINDOW reference cycles, which averages
    out the modulator's dither, and the deviation is read against the first window after the settling.
    """
    loop = Loop(parameters)
    loop.band, loop.tap = band, int(np.argmin([abs(v - vtune) for v in parameters.taps]))
    loop.icp = parameters.icp_table[loop.tap]
    loop.state[:] = vtune
    counts, times = [], []
    for cycle, code in enumerate(codes):
        loop.advance((cycle + 1.5) * loop.period, 24 + code)
        counts.append(loop.cycles)
        times.append(loop.time)
    counts, times = np.array(counts[SPREAD_SETTLE - SPREAD_WINDOW:]), np.array(times[SPREAD_SETTLE - SPREAD_WINDOW:])
    frequency = (counts[SPREAD_WINDOW:] - counts[:-SPREAD_WINDOW]) / (times[SPREAD_WINDOW:] - times[:-SPREAD_WINDOW])
    nominal = frequency[0]
    return (nominal - frequency.min()) / nominal * 100, nominal, frequency.min()


def logic_lock(folder, parameters_path):
    """Lock from reset through the logic's harness: the RTL in Icarus around the model.

    Returns the harness's figures, or None when its run ended without lock (exit 1 and no lock_us).
    """
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run([sys.executable, str(ROOT / "benches/logic.py"), "lock", str(parameters_path)],
                            cwd=ROOT, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "lock.log").write_text(result.stdout)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name in ("locked_us", "settled_us", "lock_us", "band", "tap"):
            try:
                figures[name] = float(value)
            except ValueError:
                raise MeasurementError(f"unreadable line from the logic harness: {line}") from None
    if result.returncode == 0 and len(figures) == 5:
        return figures
    if result.returncode == 1 and "lock_us" not in figures:
        log("lock: " + " | ".join(line for line in result.stdout.splitlines() if line.startswith("lock run")))
        return None
    raise MeasurementError(f"the logic harness's lock run failed (exit {result.returncode}): "
                           + " | ".join(result.stdout.splitlines()[-5:]))


def main():
    env = bench_env()
    env["dir"].mkdir(parents=True, exist_ok=True)
    started = time.process_time()

    lock = oscillator_blocks(env)
    band, vtune, code = lock["band"], lock["vtune"], lock["code"]
    folder = env["dir"] / "noise"
    log(f"noise runs at {env['corner']}: band {band}, vtune {vtune:.3f} V, pump code {code}, the tank loaded by "
        "the prescaler and the output buffer")
    # The pump's and the PFD's runs, the divider's runs at the lock point and the noise runs need only the
    # lock point, so they run side by side; the Icarus runs and the model run while the noise runs go on.
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        blocks = pool.submit(pump_blocks, env, lock)
        divider = pool.submit(divider_history.measure, env, folder / "divider_history", band, vtune)
        noisy = pool.submit(noise_measure.measure, env, band, vtune, code, lock["frequency"], folder)
        parameters, point, totals = blocks.result()
        model_figures(env, parameters, point)
        measured, cost = noisy.result()
        history = divider.result()
    jitter_figures(env, parameters, point, folder, measured, cost, history)

    steps = sum(entry[1] for entry in totals)
    cpu = sum(entry[2] for entry in totals)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("steps", steps)
    figure("spice_cpu_s", children.ru_utime + children.ru_stime)
    figure("model_cpu_s", time.process_time() - started)
    log(f"transient steps {steps}, their analysis CPU {cpu:.0f} s")


def model_figures(env, parameters, point):
    """The linear loop, the deviation and the lock from reset on the measured blocks, and the blocks' figures."""
    parameters.save(env["dir"] / "parameters.json")
    band, vtune, code = point["band"], point["vtune"], point["code"]
    kvco = parameters.kvco(band, vtune)
    icp = parameters.icp_up[code]
    slope = parameters.charge_slope(code)
    log(f"linear loop at the lock point: Kvco {kvco / 1e6:.1f} MHz/V, charge slope {slope * 1e6:.1f} uA, "
        f"DC UP current {icp * 1e6:.1f} uA, R1 {parameters.r1:.0f} ohm, C1 {parameters.c1 * 1e12:.1f} pF, "
        f"vtune load {parameters.c_vtune * 1e12:.2f} pF")

    # linear loop with the pump's charge slope as its gain
    figure("bandwidth_mhz", linear.bandwidth(parameters, kvco, slope, N_NOMINAL) / 1e6)
    figure("phase_margin_deg", linear.phase_margin(parameters, kvco, slope, N_NOMINAL))
    figure("crossover_mhz", linear.crossover(parameters, kvco, slope, N_NOMINAL) / 1e6)
    # the same loop on the DC UP current, for comparison
    figure("bandwidth_dc_mhz", linear.bandwidth(parameters, kvco, icp, N_NOMINAL) / 1e6)
    figure("phase_margin_dc_deg", linear.phase_margin(parameters, kvco, icp, N_NOMINAL))

    # spread on, from reset of the profile
    cycles = SPREAD_SETTLE + SPREAD_CYCLES
    log("deviation: s from the RTL's spread profile and modulator in Icarus")
    codes = rtl_spread_codes(env["dir"] / "spread", cycles)
    peak, nominal, lowest = deviation(parameters, band, vtune, codes)
    log(f"deviation: {nominal / 1e9:.5f} GHz down to {lowest / 1e9:.5f} GHz over {SPREAD_WINDOW}-cycle means")
    figure("deviation_pct", peak)

    # lock from reset, spread off
    log("lock: the RTL in Icarus around the model, through the logic bench's harness, spread off")
    lock = logic_lock(env["dir"] / "lock", env["dir"] / "parameters.json")
    if lock is None:
        # no figure: the lock_time row then stands unmeasured, which fails it
        log("lock: the loop did not lock from reset in the run, so lock_us is not printed")
    else:
        log(f"lock: band {lock['band']:.0f}, tap {lock['tap']:.0f}, locked at {lock['locked_us']:.2f} us, "
            f"phase within 100 ps from {lock['settled_us']:.2f} us")
        figure("lock_us", lock["lock_us"])
        figure("locked_flag_us", lock["locked_us"])
        figure("settled_us", lock["settled_us"])
        figure("lock_band", lock["band"])
        figure("lock_tap", lock["tap"])

    # measured blocks
    figure("kvco_mhz_v", kvco / 1e6)
    figure("icp_up_ua", icp * 1e6)
    figure("icp_dn_ua", parameters.icp_dn[code] * 1e6)
    figure("bleed_ua", parameters.bleed[code] * 1e6)
    figure("reset_delay_ps", parameters.reset_delay * 1e12)
    figure("up_widening_ps", parameters.up_widening * 1e12)
    figure("locked_offset_ps", parameters.locked_offset(code) * 1e12)
    figure("pump_slope_ua", slope * 1e6)
    figure("pump_slope_ratio", parameters.slope_ratio)
    figure("pump_history_fc", point["history"] * 1e15)
    figure("pump_line_residual_fc", point["residual"] * 1e15)
    figure("pump_curve_residual_fc", point["curve_residual"] * 1e15)
    figure("late_threshold_ps", parameters.late_threshold * 1e12)
    figure("late_threshold_dn_ps", parameters.late_threshold_dn * 1e12)
    figure("r1_kohm", parameters.r1 / 1e3)
    figure("c1_pf", parameters.c1 * 1e12)
    figure("c2_pf", parameters.c2 * 1e12)
    figure("r3_ohm", parameters.r3)
    figure("c3_pf", parameters.c3 * 1e12)
    figure("c_vtune_pf", parameters.c_vtune * 1e12)
    figure("lock_point_band", band)
    figure("lock_point_vtune_v", vtune)


def jitter_figures(env, parameters, point, folder, measured, cost, history):
    """The jitter estimate at the lock point from the noise runs and the divider's delay by modulus history."""
    band, vtune, code = point["band"], point["vtune"], point["code"]
    measured["divider_delays"] = history["delays"]
    measured["pump_curve"] = point["curve"]

    # the noise decks' oscillator against its description at the lock point
    described = parameters.frequency(band, vtune)
    loaded = measured["loaded_frequency"]
    log(f"noise decks: oscillator at {loaded / 1e9:.5f} GHz at vtune {vtune:.4f} V, the description's "
        f"{described / 1e9:.5f} GHz ({(loaded / described - 1) * 100:+.3f}%), prescaler output periods of "
        + ", ".join(f"{value:.2f}" for value in measured["division"]) + " tank cycles over the kicks")
    figure("noise_oscillator_ghz", loaded / 1e9)
    figure("description_lock_ghz", described / 1e9)
    if abs(loaded / described - 1) > noise_measure.LOAD_TOLERANCE:
        raise MeasurementError(f"the noise decks' oscillator runs {(loaded / described - 1) * 100:+.2f}% off its "
                               "description at the lock point")
    cost.append(("divider_history", history["steps"], history["cpu"]))
    log(f"divider: delay spread over modulus histories {history['spread'] * 1e12:.1f} ps")
    figure("delay_spread_lock_ps", history["spread"] * 1e12)
    for name, steps, cpu in cost:
        log(f"noise run {name}: {steps} steps, {cpu:.1f} CPU s")
    for name, value in noise.jitter_estimate(parameters, measured, band, vtune, code, env["temp"] + 273.15,
                                             spectra=folder / "phase_noise.csv").items():
        figure(name, value)
    figure("noise_steps", float(sum(entry[1] for entry in cost)))
    figure("noise_cpu_s", float(sum(entry[2] for entry in cost)))


if __name__ == "__main__":
    bench_main("model", main, MeasurementError, ParameterError, measure.MeasurementError)
