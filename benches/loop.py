#!/usr/bin/env python3
"""Closed-loop bench: the whole PLL on transistors with the MASH in d_cosim."""

import csv
import pathlib
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from gerspan import measure  # noqa: E402
from gerspan.behavioural import mash_block  # noqa: E402
from gerspan.spice import ROOT, SimulationError, bench_env, figure, preamble, read_raw, run  # noqa: E402

F_REF = 150e6
T_REF = 1 / F_REF
N_INT = 25
N_FRAC = round(0.6 * 2**24)
F_TARGET = (N_INT + N_FRAC / 2**24) * F_REF
ICP_CODE = 6
TAPS = [0.63 + 0.19 * k for k in range(7)]
CENTRE_TAP = 3
BLEED = 0.08

STEP = 5e-12
EDGE = 100e-12
FIRST_EDGE = 2e-9
RELEASE = 20e-9
PHASE_STEP = 0.5e-9
TRIAL_END = 16e-9
TRIAL_FROM = 8e-9
ALIGN_END = 32e-9
RUN_CYCLES = 600
WINDOW = 64
TOLERANCE = 25e-12

TANK = ("v(xpll.tankp)", "v(xpll.tankn)")
FILTER = {"v(xpll.cpout)": 4.5e-12, "v(xpll.xfilter.c1)": 150e-12, "v(vtune)": 0.5e-12}
SHORT_SAVE = ["v(ref)", "v(div)", *TANK]
FULL_SAVE = SHORT_SAVE + ["v(s0)", "v(s1)", "v(late)", *FILTER, "i(vvdd33)", "i(vvdd)"]


def log(*text):
    print(*text, file=sys.stderr, flush=True)


def ref_edges(first, end):
    count = int((end - first) / T_REF) + 1
    return first + T_REF * np.arange(count)


def ref_source(edges):
    """PWL of the reference clock with a rising edge at each time given and 50% duty."""
    points = ["0 0"]
    for rise in edges:
        fall = rise + T_REF / 2
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {{vdd}}", f"{fall:.6e} {{vdd}}", f"{fall + EDGE:.6e} 0"]
    lines = ["Vrefsrc refsrc 0 PWL("]
    lines += ["+ " + " ".join(points[start:start + 8]) for start in range(0, len(points), 8)]
    return "\n".join(lines + ["+ )"])


def register_bit(name, high):
    """A static register bit, reaching the analog top through a kit buffer."""
    level = "{vdd}" if high else "0"
    return f"V{name} {name}_reg 0 {level}\nxbuf_{name} {name} {name}_reg vdd 0 sg13g2_buf_1"


def build_vvp(folder):
    vvp = folder / "mash11.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "mash11", "-o", str(vvp), str(ROOT / "rtl/mash11.sv")], check=True)
    return vvp


def deck(env, band, tap, end, edges, release, vvp, save):
    bits = {f"icp{i}": (ICP_CODE >> i) & 1 for i in range(4)}
    bits.update({f"pre{i}": (tap >> i) & 1 for i in range(3)})
    bits.update({f"band{i}": (band >> i) & 1 for i in range(3)})
    bits["pd"] = 0
    if release is None:
        bits["pre_en"] = 1
        pre_en = ""
    else:
        pre_en = (f"Vpre_en pre_en_reg 0 PWL(0 {{vdd}} {release:.6e} {{vdd}} {release + EDGE:.6e} 0)\n"
                  "xbuf_pre_en pre_en pre_en_reg vdd 0 sg13g2_buf_1")
    vtap = TAPS[min(tap, 6)]
    return "\n".join([
        f"* gerspan loop at {env['corner']}, band {band}, tap {tap}",
        preamble(env),
        f".include {ROOT / 'circuits/divider.sp'}",
        f".include {ROOT / 'circuits/pll.sp'}",
        "Vvdd33 vdd33 0 {vdd33}",
        "Vvdd vdd 0 {vdd}",
        "",
        "* reference through 50 ohm and a kit buffer",
        ref_source(edges),
        "Rref refsrc refin 50",
        "xbuf_ref ref refin vdd 0 sg13g2_buf_2",
        "",
        "* register bits",
        *[register_bit(name, value) for name, value in bits.items()],
        pre_en,
        "",
        mash_block(vvp, N_INT, N_FRAC, FIRST_EDGE / 2),
        "",
        "xpll vdd33 vdd 0 ref s0 s1 icp0 icp1 icp2 icp3 pre_en pre0 pre1 pre2 band0 band1 band2 pd",
        "+ clk_outp clk_outn div late vtune pll",
        "Cload_p clk_outp 0 100f",
        "Cload_n clk_outn 0 100f",
        "",
        "* preset voltages, and a kick that starts the tank",
        f".ic v(xpll.xfilter.c1)={vtap:.4f} v(xpll.cpout)={vtap:.4f} v(vtune)={vtap:.4f}",
        ".save " + " ".join(save),
        ".option method=trap",
        f".tran {STEP:.3e} {end:.6e} 0 {STEP:.3e}",
        ".control",
        "set filetype=binary",
        "run",
        f"write loop.raw {' '.join(save)}",
        "rusage all",
        ".endc",
        ".end",
        "",
    ])


def simulate(env, name, band, tap, end, edges, release, vvp, save):
    folder = env["dir"] / name
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = run(deck(env, band, tap, end, edges, release, vvp, save), folder, name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    steps = None
    for line in text.splitlines():
        if line.strip().startswith("Transient timepoints"):
            steps = int(line.split("=")[1])
    if steps is None:
        raise SimulationError(f"{name}: no step count in the log")
    data = read_raw(folder / "loop.raw")
    if data["time"][-1] < 0.999 * end:
        raise SimulationError(f"{name}: stopped at {data['time'][-1]:.4e} s of {end:.4e} s")
    return data, steps, cpu


def tank_edges(data):
    difference = data[TANK[0]] - data[TANK[1]]
    return measure.crossings(data["time"], difference, 0.0, +1)


def vco_frequency(data, start, stop):
    edges = tank_edges(data)
    edges = edges[(edges >= start) & (edges <= stop)]
    return measure.frequency(edges)


def find_preset(env, vvp):
    """Band search at the centre tap as the logic does it, then the tap nearest 3.84 GHz."""
    edges = ref_edges(FIRST_EDGE, TRIAL_END)
    trials = {}

    def trial(band, tap):
        if (band, tap) not in trials:
            data, _, _ = simulate(env, f"trial_b{band}_t{tap}", band, tap, TRIAL_END, edges, None, vvp, TANK)
            trials[(band, tap)] = vco_frequency(data, TRIAL_FROM, TRIAL_END)
            log(f"trial band {band} tap {tap}: {trials[(band, tap)] / 1e9:.5f} GHz")
        return trials[(band, tap)]

    code = 0
    for bit in (2, 1, 0):
        candidate = code | (1 << bit)
        if trial(candidate, CENTRE_TAP) <= F_TARGET:
            code = candidate
    bracket = [code, code + 1] if code < 7 else [6, 7]
    if trial(code, CENTRE_TAP) > F_TARGET:
        bracket = [0, 1]
    band = min(bracket, key=lambda b: abs(trial(b, CENTRE_TAP) - F_TARGET))

    # Kvco at the band from the taps either side of the centre
    low, high = trial(band, CENTRE_TAP - 1), trial(band, CENTRE_TAP + 1)
    kvco = (high - low) / (TAPS[CENTRE_TAP + 1] - TAPS[CENTRE_TAP - 1])
    if kvco <= 0:
        raise SimulationError(f"oscillator gain {kvco:.3e} Hz/V is not positive")
    vtune = TAPS[CENTRE_TAP] + (F_TARGET - trial(band, CENTRE_TAP)) / kvco
    tap = int(np.argmin([abs(v - vtune) for v in TAPS]))
    return band, tap, vtune, kvco


def aligned_edges(env, band, tap, vvp):
    """Place the reference so that the first pumped cycle starts 0.5 ns past the expected lock point."""
    edges = ref_edges(FIRST_EDGE, ALIGN_END)
    data, _, _ = simulate(env, "align", band, tap, ALIGN_END, edges, None, vvp, SHORT_SAVE)
    div = measure.crossings(data["time"], data["v(div)"], env["vdd"] / 2, +1)
    after = div[div > RELEASE + 2e-9]
    if not len(after):
        raise SimulationError("the divider gave no edge after the preset window")
    target = after[0] - (BLEED * T_REF + PHASE_STEP)
    shift = (target - FIRST_EDGE) % T_REF
    if shift > T_REF / 2:
        shift -= T_REF
    return shift


def main():
    env = bench_env()
    vvp = build_vvp(env["dir"])

    band, tap, vtune, kvco = find_preset(env, vvp)
    shift = aligned_edges(env, band, tap, vvp)
    end = RELEASE + RUN_CYCLES * T_REF
    edges = ref_edges(FIRST_EDGE + shift, end)
    pumped = edges[edges >= RELEASE + 2e-9][0]
    release = pumped - 1.5e-9
    data, steps, cpu = simulate(env, "run", band, tap, end, edges, release, vvp, FULL_SAVE)
    time = data["time"]
    half = env["vdd"] / 2

    # start frequency in the preset window
    start_frequency = vco_frequency(data, TRIAL_FROM, release)

    # phase error per reference cycle, from the pumped cycle on
    ref = measure.crossings(time, data["v(ref)"], half, +1)
    div = measure.crossings(time, data["v(div)"], half, +1)
    t_ref, error = measure.phase_errors(ref[ref >= pumped - 1e-12], div)
    settled = measure.settled_value(error, WINDOW)
    from_settled = error - settled
    t_charge, charge = measure.cycle_charge(time, {k: data[k] for k in FILTER}, FILTER, t_ref, T_REF)
    index = np.searchsorted(t_ref, t_charge)

    # divider counts against the modulator's request at each div edge
    vco = tank_edges(data)
    div_run = div[div >= pumped - T_REF]
    s = np.interp(div_run, time, data["v(s0)"]) > half
    s = s.astype(int) + 2 * (np.interp(div_run, time, data["v(s1)"]) > half).astype(int)
    moduli = 24 + s[:-1]

    window = time >= time[-1] - WINDOW * T_REF
    power = measure.average_power(time[window], [(env["vdd33"], -data["i(vvdd33)"][window]),
                                                 (env["vdd"], -data["i(vvdd)"][window])])

    with open(env["dir"] / "phase_error.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["t_ref_s", "error_s", "vtune_v"])
        for t, e in zip(t_ref, error):
            writer.writerow([f"{t:.6e}", f"{e:.6e}", f"{np.interp(t, time, data['v(vtune)']):.5f}"])

    figure("lock_error_ps", measure.lock_error(error, WINDOW, 32) * 1e12)
    figure("count_errors", measure.count_errors(vco, div_run, moduli))
    figure("wrong_sign", measure.wrong_sign(from_settled[index], charge))
    figure("power_mw", power * 1e3)
    figure("start_error_mhz", (start_frequency - F_TARGET) / 1e6)
    figure("phase_step_ps", from_settled[0] * 1e12)
    figure("settled_offset_ps", settled * 1e12)
    figure("settle_us", (measure.settling_time(t_ref, error, TOLERANCE, 32, WINDOW) - release) * 1e6)
    figure("late_cycles", int(np.sum(np.interp(t_ref[-WINDOW:] + T_REF / 2, time, data["v(late)"]) > half)))
    figure("band", band)
    figure("tap", tap)
    figure("preset_vtune_v", vtune)
    figure("final_vtune_v", float(np.mean(data["v(vtune)"][window])))
    figure("kvco_mhz_v", kvco / 1e6)
    figure("run_us", (end - release) * 1e6)
    figure("steps", steps)
    figure("cpu_s", cpu)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasurementError, subprocess.CalledProcessError) as error:
        log(f"loop bench failed: {error}")
        sys.exit(1)
