"""Charge-pump bench: pump currents, matching, bleed, preset taps, kick and power at one corner."""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from gerspan.cp_measure import (MeasurementError, largest_deviation, mismatch_percent,  # noqa: E402
                                pump_currents, step_across)
from gerspan import deck  # noqa: E402
from gerspan.spice import bench_env, bench_main, figure, read_wrdata, run  # noqa: E402
from model.parameters import ICP_RESET  # noqa: E402

OUT_POINTS = (0.5, 1.2, 1.9)
OUT_NOMINAL = 1.2
TAPS = 7
TAP_STEP = 0.19
TAP_BASE = 0.63

# preset at tap 3, which the kick deck's pre levels hold, release, then locked-like PFD pulses
KICK_TAP = 3
# The decks' icp levels and the static deck's file names hold the ICP table's code for tap 3, 6 at reset.
DEFAULT_CODE = ICP_RESET[KICK_TAP]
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


def static_deck(env):
    return deck.fill("cp_static", env, out_start=OUT_POINTS[0], out_stop=OUT_POINTS[-1],
                     out_step=OUT_POINTS[1] - OUT_POINTS[0])


def tap_deck(env):
    return deck.fill("cp_taps", env)


def six_digits(value):
    """Times and levels go into the transient decks to six significant digits."""
    return float(f"{value:.6g}")


def balance_deck(env, out_voltage):
    """Out forced at the kick tap while the pump sees the nominal locked pulses."""
    stop = BALANCE_START + (BALANCE_CYCLES + 0.5) * REFERENCE_PERIOD
    return deck.fill("cp_balance", env, first_pulse=BALANCE_START, period=six_digits(REFERENCE_PERIOD), edge=EDGE,
                     up_width=UP_WIDTH, dn_width=DN_WIDTH, step=STEP, max_step=MAX_STEP, stop=six_digits(stop),
                     out_voltage=six_digits(out_voltage))


def kick_deck(env, up_width):
    stop = FIRST_PULSE + CYCLES * REFERENCE_PERIOD
    # the filter starts at the nominal tap voltage, as in the loop testbench
    start = TAP_BASE + KICK_TAP * TAP_STEP
    # the deck takes the UP pulse's flat top to six digits, like the times
    up_width = six_digits(up_width - EDGE) + EDGE
    return deck.fill("cp_kick", env, release=RELEASE, first_pulse=FIRST_PULSE, period=six_digits(REFERENCE_PERIOD),
                     edge=EDGE, up_width=up_width, dn_width=DN_WIDTH, step=STEP, max_step=MAX_STEP,
                     stop=six_digits(stop), tap_voltage=six_digits(start))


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
