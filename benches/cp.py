"""Charge-pump bench: pump currents, matching, bleed, preset taps, kick and power at one corner."""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from gerspan.cp_measure import (MeasurementError, largest_deviation, mismatch_percent,  # noqa: E402
                                pump_currents, step_across)
from gerspan.spice import bench_env, bench_main, figure, preamble, read_wrdata, run  # noqa: E402

DEFAULT_CODE = 6
OUT_POINTS = (0.5, 1.2, 1.9)
OUT_NOMINAL = 1.2
FORCE_RESISTANCE = 10
TAPS = 7
TAP_STEP = 0.19
TAP_BASE = 0.63

# preset, release, then locked-like PFD pulses
KICK_TAP = 3
THIN_OXIDE_LIMIT = 1.32
# a short run at the nominal widths finds the UP width that balances the bleed, as the loop would
BALANCE_START = 5e-9
BALANCE_CYCLES = 2
RELEASE = 40e-9
REFERENCE_PERIOD = 1 / 150e6
FIRST_PULSE = 43e-9
CYCLES = 8
UP_WIDTH = 0.73e-9
DN_WIDTH = 0.2e-9
EDGE = 30e-12
# the bleed drift is fitted over this window after release and carried back to the edge
KICK_FIT = (1.2e-9, 2.8e-9)
STEP = 2e-12
MAX_STEP = 5e-12


def bias_block():
    """Bias block with its unused outputs on diode loads, pd held low through a kit buffer."""
    lines = ["vpd_in pd_in 0 0", "xpd_buffer pd pd_in vdd_logic 0 sg13g2_buf_1",
             "xbias vdd33_bias 0 pd ib_cp ib_vco ib_pre ib_buf ib_ota bias"]
    for name in ("vco", "pre", "buf"):
        lines.append(f"xload_{name} ib_{name} ib_{name} 0 0 sg13_hv_nmos w=16u l=1u "
                     "ad=9.6p as=9.6p pd=33.2u ps=33.2u")
    return "\n".join(lines) + "\n"


def logic_inputs(env, values):
    """Kit buffers on vdd driving every logic input of the pump from sources.

    `values` maps an input name to its source text (a DC level or a PULSE).
    """
    lines = []
    for name, source in values.items():
        lines.append(f"v{name}_in {name}_in 0 {source}")
        lines.append(f"x{name}_buffer {name} {name}_in vdd_logic 0 sg13g2_buf_1")
    return "\n".join(lines) + "\n"


def supplies(env):
    vdd33 = env["vdd33"]
    vdd = env["vdd"]
    return f"""vbias33 vdd33_bias 0 {vdd33:g}
vcp33 vdd33_cp 0 {vdd33:g}
vcp vdd_cp 0 {vdd:g}
vlogic vdd_logic 0 {vdd:g}
"""


PUMP = ("xcp vdd33_cp vdd_cp 0 up upb dn dnb icp0 icp1 icp2 icp3 pre_en pre0 pre1 pre2 "
        "ib_cp ib_ota out cp\n")


def code_levels(env, code):
    return {f"icp{bit}": f"{env['vdd'] if code >> bit & 1 else 0:g}" for bit in range(4)}


def static_deck(env):
    """Out forced through a small resistor; each sweep steps out over the three points."""
    vdd = env["vdd"]
    inputs = {"up": "0", "upb": f"{vdd:g}", "dn": "0", "dnb": f"{vdd:g}",
              **code_levels(env, DEFAULT_CODE), "pre_en": "0", "pre0": "0", "pre1": "0", "pre2": "0"}
    sweep = f"dc vforce {OUT_POINTS[0]:g} {OUT_POINTS[-1]:g} {OUT_POINTS[1] - OUT_POINTS[0]:g}"
    states = {"idle": [], "up": ["alter vup_in dc=vdd", "alter vupb_in dc=0"],
              "dn": ["alter vdn_in dc=vdd", "alter vdnb_in dc=0"]}
    control = []
    for code in (DEFAULT_CODE, 0, 15):
        for bit in range(4):
            control.append(f"alter vicp{bit}_in dc={vdd if code >> bit & 1 else 0:g}")
        for state, changes in states.items():
            control += changes
            control.append(sweep)
            control.append(f"wrdata static_{code}_{state}.dat i(vforce)")
            control += ["alter vup_in dc=0", f"alter vupb_in dc={vdd:g}",
                        "alter vdn_in dc=0", f"alter vdnb_in dc={vdd:g}"]
    body = "\n".join(control).replace("dc=vdd", f"dc={vdd:g}")
    load = f"vforce force 0 {OUT_NOMINAL:g}\nrforce force out {FORCE_RESISTANCE}"
    return pump_deck(env, "cp static currents", inputs, load, body)


def tap_deck(env):
    """Preset on, out on the loop filter; each sweep steps pre0 over 0 and 1."""
    vdd = env["vdd"]
    inputs = {"up": "0", "upb": f"{vdd:g}", "dn": "0", "dnb": f"{vdd:g}",
              **code_levels(env, DEFAULT_CODE), "pre_en": f"{vdd:g}", "pre0": "0", "pre1": "0", "pre2": "0"}
    control = []
    for upper in range(4):
        control.append(f"alter vpre1_in dc={vdd if upper & 1 else 0:g}")
        control.append(f"alter vpre2_in dc={vdd if upper & 2 else 0:g}")
        control.append(f"dc vpre0_in 0 {vdd:g} {vdd:g}")
        control.append(f"wrdata tap_{upper}.dat v(out)")
    return pump_deck(env, "cp preset taps", inputs, "xfilter out vtune 0 loop_filter", "\n".join(control))


def pulse(env, width, inverted, start=None):
    low, high = (env["vdd"], 0) if inverted else (0, env["vdd"])
    start = FIRST_PULSE if start is None else start
    return (f"PULSE({low:g} {high:g} {start:g} {EDGE:g} {EDGE:g} {width - EDGE:g} "
            f"{REFERENCE_PERIOD:g})")


def pump_deck(env, title, inputs, load, control):
    """The pump with its bias block and its logic inputs driven, around the given load."""
    return f"""* {title}
{preamble(env)}
{supplies(env)}
{bias_block()}
{logic_inputs(env, inputs)}
{PUMP}
{load}
.option method=trap
.control
{control}
.endc
.end
"""


def transient(stop, traces, data_name):
    return f"tran {STEP:g} {stop:g} 0 {MAX_STEP:g}\nwrdata {data_name} {traces}"


def balance_deck(env, out_voltage):
    """Out forced at the kick tap while the pump sees the nominal locked pulses."""
    inputs = {"up": pulse(env, UP_WIDTH, False, BALANCE_START), "upb": pulse(env, UP_WIDTH, True, BALANCE_START),
              "dn": pulse(env, DN_WIDTH, False, BALANCE_START), "dnb": pulse(env, DN_WIDTH, True, BALANCE_START),
              **code_levels(env, DEFAULT_CODE), "pre_en": "0", "pre0": "0", "pre1": "0", "pre2": "0"}
    stop = BALANCE_START + (BALANCE_CYCLES + 0.5) * REFERENCE_PERIOD
    load = f"vforce force 0 {out_voltage:.6g}\nrforce force out {FORCE_RESISTANCE}"
    control = transient(stop, "i(vforce)", "balance.dat")
    return pump_deck(env, "cp net charge of one locked cycle", inputs, load, control)


def kick_deck(env, up_width):
    vdd = env["vdd"]
    fall = f"PWL(0 {vdd:g} {RELEASE:g} {vdd:g} {RELEASE + EDGE:g} 0)"
    pre = {f"pre{bit}": f"{vdd if KICK_TAP >> bit & 1 else 0:g}" for bit in range(3)}
    inputs = {"up": pulse(env, up_width, False), "upb": pulse(env, up_width, True),
              "dn": pulse(env, DN_WIDTH, False), "dnb": pulse(env, DN_WIDTH, True),
              **code_levels(env, DEFAULT_CODE), "pre_en": fall, **pre}
    stop = FIRST_PULSE + CYCLES * REFERENCE_PERIOD
    # the filter starts at the nominal tap voltage, as in the loop testbench
    start = TAP_BASE + KICK_TAP * TAP_STEP
    load = (f"xfilter out vtune 0 loop_filter\n"
            f".ic v(out)={start:.6g} v(xfilter.c1)={start:.6g} v(vtune)={start:.6g}")
    traces = "v(out) v(xcp.dummy) i(vcp33) i(vcp) v(xcp.shift_a_low) v(xcp.shift_b_low)"
    return pump_deck(env, "cp preset release and pumping", inputs, load, transient(stop, traces, "kick.dat"))


def static_figures(env, folder):
    run(static_deck(env), folder, "static")
    results = {}
    for code in (DEFAULT_CODE, 0, 15):
        data = {state: read_wrdata(folder / f"static_{code}_{state}.dat", ["i"])
                for state in ("idle", "up", "dn")}
        for state, record in data.items():
            if record["time"].size != len(OUT_POINTS):
                raise MeasurementError(f"static sweep {code} {state} has {record['time'].size} points")
        # vforce takes the current the pump sends out; a bias that failed to start leaves no pump current
        idle, up, down = (data[state]["i"] for state in ("idle", "up", "dn"))
        source, sink = pump_currents(idle, up, down)
        results[code] = (idle, source, sink)
    return results


def main():
    env = bench_env()
    folder = env["dir"]
    results = static_figures(env, folder)
    middle = OUT_POINTS.index(OUT_NOMINAL)

    idle, source, sink = results[DEFAULT_CODE]
    icp = (source[middle] + sink[middle]) / 2
    print(f"code {DEFAULT_CODE}: up {source * 1e6} uA, dn {sink * 1e6} uA, idle {idle * 1e6} uA",
          file=sys.stderr)
    figure("icp_ua", icp * 1e6)
    figure("mismatch_pct", mismatch_percent(source, sink))
    figure("bleed_pct", -idle[middle] / icp * 100)
    for code, name in ((0, "icp_min_ua"), (15, "icp_max_ua")):
        _, low_source, low_sink = results[code]
        figure(name, (low_source[middle] + low_sink[middle]) / 2 * 1e6)

    # preset taps
    run(tap_deck(env), folder, "taps")
    taps = []
    for upper in range(4):
        record = read_wrdata(folder / f"tap_{upper}.dat", ["out"])
        if record["time"].size != 2:
            raise MeasurementError(f"tap sweep {upper} has {record['time'].size} points")
        taps += list(record["out"])
    print("taps " + " ".join(f"{value:.4f}" for value in taps) + " V", file=sys.stderr)
    if abs(taps[7] - taps[6]) > 0.002:
        raise MeasurementError(f"tap 7 gives {taps[7]:.4f} V, tap 6 {taps[6]:.4f} V")
    for index in range(TAPS):
        figure(f"tap{index}_v", taps[index])

    # UP width that balances the bleed
    run(balance_deck(env, taps[KICK_TAP]), folder, "balance")
    balance = read_wrdata(folder / "balance.dat", ["i"])
    begin = BALANCE_START + 0.5 * REFERENCE_PERIOD
    end = begin + BALANCE_CYCLES * REFERENCE_PERIOD
    inside = (balance["time"] >= begin) & (balance["time"] <= end)
    if np.count_nonzero(inside) < 100:
        raise MeasurementError("balance run is too short")
    charge = np.trapezoid(balance["i"][inside], balance["time"][inside]) / BALANCE_CYCLES
    up_width = UP_WIDTH - charge / icp
    print(f"net charge {charge * 1e15:.1f} fC a cycle at nominal widths, UP width set to {up_width * 1e12:.0f} ps",
          file=sys.stderr)
    if not DN_WIDTH < up_width < 2 * UP_WIDTH:
        raise MeasurementError(f"balancing UP width {up_width * 1e12:.0f} ps is out of reach")

    # release from preset into locked pumping
    run(kick_deck(env, up_width), folder, "kick")
    wave = read_wrdata(folder / "kick.dat", ["out", "dummy", "i33", "i12", "thin_a", "thin_b"])
    time = wave["time"]
    thin = max(wave["thin_a"].max(), wave["thin_b"].max())
    print(f"largest thin-oxide drain in the UP shifter {thin:.3f} V", file=sys.stderr)
    if thin > THIN_OXIDE_LIMIT:
        raise MeasurementError(f"thin-oxide pull-down sees {thin:.3f} V")
    hold = largest_deviation(time, wave["out"], wave["out"] * 0 + taps[KICK_TAP], RELEASE - 20e-9, RELEASE)
    print(f"preset hold error {hold * 1e3:.2f} mV over the 20 ns before release", file=sys.stderr)
    kick = step_across(time, wave["out"], RELEASE, RELEASE + KICK_FIT[0], RELEASE + KICK_FIT[1])
    figure("preset_kick_mv", kick * 1e3)
    pumping = FIRST_PULSE + REFERENCE_PERIOD
    stop = FIRST_PULSE + CYCLES * REFERENCE_PERIOD
    figure("dummy_error_mv", largest_deviation(time, wave["dummy"], wave["out"], pumping, stop) * 1e3)
    inside = (time >= pumping) & (time <= stop)
    power = -(np.trapezoid(wave["i33"][inside], time[inside]) * env["vdd33"]
              + np.trapezoid(wave["i12"][inside], time[inside]) * env["vdd"]) / (stop - pumping)
    figure("power_mw", power * 1e3)


if __name__ == "__main__":
    bench_main("cp", main, MeasurementError)
