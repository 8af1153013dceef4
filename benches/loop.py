#!/usr/bin/env python3
"""Closed-loop bench: the whole PLL on transistors with the MASH in d_cosim."""

import concurrent.futures
import pathlib
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from gerspan import measure  # noqa: E402
from gerspan import behavioural  # noqa: E402
from gerspan.behavioural import mash_block  # noqa: E402
from gerspan.spice import (ROOT, SimulationError, bench_env, bench_main, figure, preamble, read_raw,  # noqa: E402
                           read_wrdata, run, usage, write_phase_error)

F_REF = 150e6
T_REF = 1 / F_REF
N_INT = 25
N_FRAC = round(0.6 * 2**24)
F_TARGET = (N_INT + N_FRAC / 2**24) * F_REF
ICP_CODE = 6
TAPS = [0.63 + 0.19 * k for k in range(7)]
CENTRE_TAP = 3

STEP = 5e-12
# The power-up run ramps both supplies from zero, as the chip does, because Newton finds no operating
# point of the whole loop at ss_hot and ff_cold. Its bias outputs settle slowly into the large mirror
# gates they drive (ib_vco is the slowest, about 100 ns at tt), so it runs to 700 ns and checks
# that each output has stopped moving before its state seeds the later runs.
RAMP = 10e-9
POWER_UP_END = 700e-9
POWER_UP_STEP = 50e-12
BIAS_OUTPUTS = ("v(xpll.ib_cp)", "v(xpll.ib_vco)", "v(xpll.ib_pre)", "v(xpll.ib_buf)")
BIAS_ON = 0.5           # a mirror gate above this carries current
BIAS_DRIFT = 3e-3       # at most this much movement over the last 100 ns
# Bench parts of the power-up run alone. As the tails come up, a balanced prescaler clock lets the CML
# ring self-oscillate and a balanced tank lets the oscillator start, and at the power-up run's 50 ps
# steps both blow up Newton ("timestep too small" at 170 to 350 ns). An offset on the prescaler's
# input followers holds its clock still, and a resistor across the tank holds the oscillator off.
# Neither node is in the snapshot, and no later run has these parts.
POWER_UP_HOLDS = (
    "Iclock_hold_p 0 xpll.xdivider.xprescaler.basep DC 30u",
    "Iclock_hold_n xpll.xdivider.xprescaler.basen 0 DC 30u",
    "Rtank_hold xpll.tankp xpll.tankn 20",
)
# Nodes inside kit devices: the HBT's thermal and substrate nodes, the resistor's thermal node and the
# MIM's series node. Clamped at the snapshot they stop the first time step.
DEVICE_NODES = ("t", "s1", "dt", "1")
FREE = ("xpll.xvco.", "xpll.xout.", "xpll.xdivider.xprescaler.base", "xpll.xdivider.xprescaler.ck")
CENTRE_BAND = 4
EDGE = 100e-12
FIRST_EDGE = 2e-9
RELEASE = 20e-9
PHASE_STEP = 0.5e-9
TRIAL_END = 12e-9
TRIAL_FROM = 6e-9
ALIGN_END = 30e-9
SETTLING_CYCLES = 450
SETTLING_STEP = 40e-12
LOCKED_CYCLES = 10
VARACTOR = 1.0e-12
# The loop is the longest chain of a sign-off run, so its ngspice runs go ahead of the other benches'.
PRIORITY = -10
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


def register_levels():
    """Static register bits reach the analog blocks through kit buffers, one for each level.

    Every static bit of one level shares a buffer, because each buffer costs four PSP transistors
    at every time step and the bits never move during a run.
    """
    return "\n".join(["Vreg_high reg_high_in 0 {vdd}", "xbuf_high reg_high reg_high_in vdd 0 sg13g2_buf_1",
                      "Vreg_low reg_low_in 0 0", "xbuf_low reg_low reg_low_in vdd 0 sg13g2_buf_1"])


def level(bit):
    return "reg_high" if bit else "reg_low"


def build_vvp(folder):
    vvp = folder / "mash11.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "mash11", "-o", str(vvp), str(ROOT / "rtl/mash11.sv")], check=True)
    return vvp


def snapshot_lines(path, vtap):
    """The start-up run's node voltages as .ic lines, less the oscillator, its loads and the preset filter nodes.

    The oscillator and everything its swing reaches are left free, because an .ic across the coil or the
    coupling capacitors has no consistent operating point; the tank restarts from the kick.
    Nets the bench drives are left to their sources.
    """
    lines = []
    for line in pathlib.Path(path).read_text().splitlines():
        if not line.startswith(".ic v(xpll."):
            continue
        node = line[len(".ic v("):line.index(")")]
        if node.startswith(FREE) or node in ("xpll.tankp", "xpll.tankn", "xpll.cpout", "xpll.xfilter.c1"):
            continue
        if node.rsplit(".", 1)[-1] in DEVICE_NODES:
            continue
        lines.append(line)
    if len(lines) < 50:
        raise SimulationError(f"start-up snapshot {path} holds only {len(lines)} nodes")
    lines.append(f".ic v(xpll.xfilter.c1)={vtap:.4f} v(xpll.cpout)={vtap:.4f} v(vtune)={vtap:.4f}")
    return lines


def start_up_top():
    """The analog top with the counters left out, whose operating point Newton can solve.

    With the counters in, pout sits at mid-rail at DC and half opens every TSPC stage, so the
    whole loop has no operating point. The start-up run holds mc low instead; the counters then
    start in later runs from a snapshot in which pout sits at a rail.
    """
    text = (ROOT / "circuits/pll.sp").read_text()
    instance = "xdivider vdd33 vdd vss tankp tankn s0 s1 ib_pre pout mc div divider"
    if instance not in text:
        raise SimulationError("circuits/pll.sp no longer has the divider instance the start-up run replaces")
    return "\n".join([
        ".subckt divider_start vdd33 vdd vss clkp clkn s0 s1 ib pout mc div",
        "xprescaler vdd33 vdd vss clkp clkn vss ib pout prescaler",
        ".ends divider_start",
        text.replace(instance, instance + "_start"),
    ])


def deck(env, band, tap, end, edges, release, vvp, save, cosim=True):
    """One loop run: the start-up top without counters when env has no snapshot yet, else the whole top from the snapshot."""
    icp = " ".join(level((ICP_CODE >> i) & 1) for i in range(4))
    pre = " ".join(level((tap >> i) & 1) for i in range(3))
    bands = " ".join(level((band >> i) & 1) for i in range(3))
    if release is None:
        pre_en, pre_net = "", "reg_high"
    else:
        pre_en, pre_net = (f"Vpre_en pre_en_reg 0 PWL(0 {{vdd}} {release:.6e} {{vdd}} {release + EDGE:.6e} 0)\n"
                           "xbuf_pre_en pre_en pre_en_reg vdd 0 sg13g2_buf_1"), "pre_en"
    if cosim:
        logic, s_nets = mash_block(vvp, N_INT, N_FRAC, FIRST_EDGE / 2), "s0 s1"
    else:
        logic, s_nets = "* no modulator: the divider holds N = 25", "reg_high reg_low"
    vtap = TAPS[min(tap, 6)]
    snapshot = env.get("snapshot")
    supplies = ["Vvdd33 vdd33 0 {vdd33}", "Vvdd vdd 0 {vdd}"]
    top = [f".include {ROOT / 'circuits/divider.sp'}", f".include {ROOT / 'circuits/pll.sp'}"]
    max_step = STEP
    if snapshot is None:
        top = [start_up_top()]
        supplies = [f"Vvdd33 vdd33 0 PWL(0 0 {RAMP:.3e} {{vdd33}})", f"Vvdd vdd 0 PWL(0 0 {RAMP:.3e} {{vdd}})"]
        initial = [f".ic v(xpll.xfilter.c1)={vtap:.4f} v(xpll.cpout)={vtap:.4f} v(vtune)={vtap:.4f}"]
        snap = "wrnodev startup.ic"
        max_step = POWER_UP_STEP
        tank = ["* the prescaler clock and the oscillator held still while the supplies ramp", *POWER_UP_HOLDS]
    else:
        initial = snapshot_lines(snapshot, vtap)
        snap = ""
        tank = ["* one current pulse that starts the tank", "Ikick xpll.tankp xpll.tankn PULSE(0 4m 0 20p 20p 60p 1)"]
    return "\n".join([
        f"* gerspan loop at {env['corner']}, band {band}, tap {tap}",
        preamble(env),
        *top,
        *supplies,
        "",
        "* reference through 50 ohm and a kit buffer",
        ref_source(edges),
        "Rref refsrc refin 50",
        "xbuf_ref ref refin vdd 0 sg13g2_buf_2",
        "",
        "* register bits",
        register_levels(),
        pre_en,
        "",
        logic,
        "",
        f"xpll vdd33 vdd 0 ref {s_nets} {icp} {pre_net} {pre} {bands} reg_low",
        "+ clk_outp clk_outn div late vtune pll",
        "Cload_p clk_outp 0 100f",
        "Cload_n clk_outn 0 100f",
        "",
        "* preset voltages",
        *initial,
        *tank,
        ".save " + " ".join(save),
        ".option method=trap rshunt=1e12",
        f".tran {STEP:.3e} {end:.6e} 0 {max_step:.3e}",
        ".control",
        "set filetype=binary",
        "run",
        f"write loop.raw {' '.join(save)}",
        snap,
        "rusage all",
        ".endc",
        ".end",
        "",
    ])


def simulate(env, name, band, tap, end, edges, release, vvp, save, cosim=True):
    folder = env["dir"] / name
    steps, cpu = usage(run(deck(env, band, tap, end, edges, release, vvp, save, cosim), folder, name, nice=PRIORITY), name)
    data = read_raw(folder / "loop.raw")
    if data["time"][-1] < 0.999 * end:
        raise SimulationError(f"{name}: stopped at {data['time'][-1]:.4e} s of {end:.4e} s")
    return data, steps, cpu


def start_up(env, vvp):
    """Power the loop up without its counters at the centre band and tap, and keep its final state.

    The tank is not kicked here: it starts in every later run, whose .ic leaves it free.
    """
    edges = ref_edges(FIRST_EDGE, POWER_UP_END)
    data, steps, cpu = simulate(env, "startup", CENTRE_BAND, CENTRE_TAP, POWER_UP_END, edges, None, vvp,
                                list(BIAS_OUTPUTS), cosim=False)
    time = data["time"]
    for name in BIAS_OUTPUTS:
        last = data[name][-1]
        drift = last - np.interp(POWER_UP_END - 100e-9, time, data[name])
        if last < BIAS_ON or abs(drift) > BIAS_DRIFT:
            raise SimulationError(f"the bias has not settled by the end of the power-up run: {name} is "
                                  f"{last:.4f} V and moved {drift * 1e3:+.2f} mV in its last 100 ns")
    env["snapshot"] = env["dir"] / "startup" / "startup.ic"
    return steps, cpu


def tank_edges(data):
    difference = data[TANK[0]] - data[TANK[1]]
    return measure.crossings(data["time"], difference, 0.0, +1)


def vco_frequency(data, start, stop):
    edges = tank_edges(data)
    edges = edges[(edges >= start) & (edges <= stop)]
    return measure.frequency(edges)


def rising(time, wave, half):
    return measure.crossings(time, wave, half, +1)


def phase_error(ref, div, start, stop):
    """Phase error of each reference edge from start to stop against the divider edge nearest it."""
    return measure.phase_errors(ref[(ref >= start) & (ref <= stop)], div)


def signs(time, traces, caps, t_ref, from_settled):
    """Wrong-sign cycles: the filter's charge in each cycle against the phase error from its settled value."""
    t_charge, charge = measure.cycle_charge(time, traces, caps, t_ref, T_REF)
    index = np.searchsorted(t_ref, t_charge)
    return measure.wrong_sign(from_settled[index], charge), len(index)


def requested_moduli(data, div_edges, half):
    """The modulus that the counters load at each divider edge, 24 + s, for the periods between the edges."""
    time = data["time"]
    s = (np.interp(div_edges, time, data["v(s0)"]) > half).astype(int)
    s += 2 * (np.interp(div_edges, time, data["v(s1)"]) > half).astype(int)
    return 24 + s[:-1]


def supply_power(env, data, start):
    """Mean power from both supplies from start to the end of the run."""
    window = data["time"] >= start
    return measure.average_power(data["time"][window], [(env["vdd33"], -data["i(vvdd33)"][window]),
                                                        (env["vdd"], -data["i(vvdd)"][window])])


def find_preset(env, vvp, trials=None):
    """Band search at the centre tap as the logic does it, then the tap nearest 3.84 GHz.

    trials may hold frequencies already measured, keyed by (band, tap), so that the caller can run
    the centre-tap trials side by side.
    """
    trials = {} if trials is None else trials

    def trial(band, tap):
        if (band, tap) not in trials:
            trials[(band, tap)] = trial_frequency(env, band, tap, vvp)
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

    # Kvco from the centre tap and the next tap towards 3.84 GHz, then the nearest tap
    step = 1 if trial(band, CENTRE_TAP) < F_TARGET else -1
    other = CENTRE_TAP + step
    kvco = (trial(band, other) - trial(band, CENTRE_TAP)) / (TAPS[other] - TAPS[CENTRE_TAP])
    if kvco <= 0:
        raise SimulationError(f"oscillator gain {kvco:.3e} Hz/V is not positive")
    vtune = TAPS[CENTRE_TAP] + (F_TARGET - trial(band, CENTRE_TAP)) / kvco
    tap = int(np.argmin([abs(v - vtune) for v in TAPS]))
    return band, tap, vtune, kvco, trial(band, tap)


def trial_frequency(env, band, tap, vvp):
    """Oscillator frequency at one band and tap with the pump held at its preset."""
    edges = ref_edges(FIRST_EDGE, TRIAL_END)
    data, _, _ = simulate(env, f"trial_b{band}_t{tap}", band, tap, TRIAL_END, edges, None, vvp, TANK, cosim=False)
    return vco_frequency(data, TRIAL_FROM, TRIAL_END)


def divider_edge(env, band, tap, vvp):
    """The first divider edge after the preset window, with the reference on its nominal grid.

    The reference is then moved by less than half a period, so that edge keeps its place.
    """
    edges = ref_edges(FIRST_EDGE, ALIGN_END)
    data, _, _ = simulate(env, "align", band, tap, ALIGN_END, edges, None, vvp, SHORT_SAVE)
    div = measure.crossings(data["time"], data["v(div)"], env["vdd"] / 2, +1)
    after = div[div > RELEASE + 2e-9]
    if not len(after):
        raise SimulationError("the divider gave no edge after the preset window")
    return after[0]


def aligned_edges(first_div, lag, end):
    """Reference edges on the grid that leads the align run's divider edge by lag, up to end."""
    shift = (first_div - lag - FIRST_EDGE) % T_REF
    if shift > T_REF / 2:
        shift -= T_REF
    first = FIRST_EDGE + shift
    if first < EDGE:
        first += T_REF  # the reference source starts low at time zero
    return ref_edges(first, end)


def settling_run(env, vvp, vtap, kvco, f_tap):
    """Transistor PFD, pump, filter and bias around an oscillator and divider fitted at this corner."""
    folder = env["dir"] / "settling"
    folder.mkdir(parents=True, exist_ok=True)
    params = {"f0": f_tap, "kvco": kvco, "vtune0": vtap, "vstart": vtap, "cvar": VARACTOR,
              "cycles": SETTLING_CYCLES, "step": SETTLING_STEP, "first_edge": FIRST_EDGE, "hold": RELEASE, "phase_step": PHASE_STEP}
    icp = " ".join(level((ICP_CODE >> i) & 1) for i in range(4))
    pre = " ".join(level((TAPS.index(vtap) >> i) & 1) for i in range(3))
    core = "\n".join([
        "* transistor PFD, pump with its buffer, filter and bias",
        "Vvdd33 vdd33 0 {vdd33}",
        "xbias vdd33 0 reg_low ib_cp ib_vco ib_pre ib_buf ib_ota bias",
        *[f"xload_{name} {name} {name} 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u"
          for name in ("ib_vco", "ib_pre", "ib_buf")],
        "xpfd vdd 0 ref div up upb dn dnb late pfd",
        f"xcp vdd33 vdd 0 up upb dn dnb {icp} pre_en {pre} ib_cp ib_ota cpout cp",
        "xfilter cpout vtune 0 loop_filter",
        "* the oscillator's varactor input",
        f"Cvar vtune 0 {VARACTOR:.3e}",
        register_levels(),
        f"Vpre_en pre_en_reg 0 PWL(0 {{vdd}} {RELEASE:.6e} {{vdd}} {RELEASE + EDGE:.6e} 0)",
        "xbuf_pre_en pre_en pre_en_reg vdd 0 sg13g2_buf_1",
    ])
    initial = f".ic v(xfilter.c1)={vtap:.4f} v(cpout)={vtap:.4f} v(vtune)={vtap:.4f}"
    traces = ["ref", "div", "vtune", "cpout", "xfilter.c1", "late"]
    data_path = folder / "settling.txt"
    text = behavioural.loop_deck(params, preamble(env), vvp, data_path, core=core, traces=traces, initial=initial)
    steps, cpu = usage(run(text, folder, "settling", nice=PRIORITY), "settling")
    data = read_wrdata(data_path, traces)

    time, half = data["time"], env["vdd"] / 2
    t_ref, error = phase_error(rising(time, data["ref"], half), rising(time, data["div"], half), RELEASE, time[-1])
    settled = measure.settled_value(error, WINDOW)
    caps = {"cpout": 4.5e-12, "xfilter.c1": 150e-12, "vtune": 0.5e-12 + VARACTOR}
    wrong, _ = signs(time, {k: data[k] for k in caps}, caps, t_ref, error - settled)
    write_phase_error(env["dir"] / "phase_error.csv", t_ref, error, time, data["vtune"])
    return {
        "lock_error": measure.lock_error(error, WINDOW, 32),
        "settled": settled,
        "step": error[0] - settled,
        "settle": measure.settling_time(t_ref, error, TOLERANCE, 32, WINDOW) - RELEASE,
        "wrong_sign": wrong,
        "late": int(np.sum(np.interp(t_ref[-WINDOW:] + T_REF / 2, time, data["late"]) > half)),
        "vtune": float(np.mean(data["vtune"][time >= time[-1] - WINDOW * T_REF])),
        "steps": steps,
        "cpu": cpu,
    }


def main():
    env = bench_env()
    vvp = build_vvp(env["dir"])

    # transistor start-up, preset search and the oscillator fit
    startup_steps, startup_cpu = start_up(env, vvp)
    band, tap, vtune, kvco, f_tap = find_preset(env, vvp)

    # settling run, from the preset with a 0.5 ns phase step, beside the run that finds the divider's phase
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        align = pool.submit(divider_edge, env, band, tap, vvp)
        settling = settling_run(env, vvp, TAPS[tap], kvco, f_tap)
        first_div = align.result()

    # ten reference cycles on transistors alone, from the preset at the settled phase
    end = RELEASE + (LOCKED_CYCLES + 2) * T_REF
    edges = aligned_edges(first_div, settling["settled"], end)
    pumped = edges[edges >= RELEASE + 2e-9][0]
    release = pumped - 1.5e-9
    data, steps, cpu = simulate(env, "locked", band, tap, end, edges, release, vvp, FULL_SAVE)
    time = data["time"]
    half = env["vdd"] / 2
    start_frequency = vco_frequency(data, TRIAL_FROM, release)

    div = rising(time, data["v(div)"], half)
    t_ref, error = phase_error(rising(time, data["v(ref)"], half), div, pumped - 1e-12, end - T_REF)
    wrong, locked_cycles = signs(time, {k: data[k] for k in FILTER}, FILTER, t_ref, error - settling["settled"])

    vco = tank_edges(data)
    div_run = div[(div >= pumped - T_REF) & (div <= vco[-1])]
    moduli = requested_moduli(data, div_run, half)
    power = supply_power(env, data, release + 2e-9)

    # settling run: transistor PFD, pump, filter and bias; fitted oscillator and divider
    figure("lock_error_ps", settling["lock_error"] * 1e12)
    figure("settle_us", settling["settle"] * 1e6)
    figure("phase_step_ps", settling["step"] * 1e12)
    figure("settled_offset_ps", settling["settled"] * 1e12)
    figure("settling_wrong_sign", settling["wrong_sign"])
    figure("settling_late_cycles", settling["late"])
    figure("settling_final_vtune_v", settling["vtune"])
    figure("settling_steps", settling["steps"])
    figure("settling_cpu_s", settling["cpu"])

    # transistor runs
    figure("count_errors", measure.count_errors(vco, div_run, moduli))
    figure("count_periods", len(moduli))
    figure("wrong_sign", wrong)
    figure("locked_cycles", locked_cycles)
    figure("power_mw", power * 1e3)
    figure("start_error_mhz", (start_frequency - F_TARGET) / 1e6)
    figure("band", band)
    figure("tap", tap)
    figure("preset_vtune_v", vtune)
    figure("kvco_mhz_v", kvco / 1e6)
    figure("steps", steps)
    figure("cpu_s", cpu)
    figure("startup_steps", startup_steps)
    figure("startup_cpu_s", startup_cpu)
    figure("full_run_estimate_h", cpu / steps * (3e-6 / STEP) / 3600)


if __name__ == "__main__":
    bench_main("loop", main, measure.MeasurementError)
