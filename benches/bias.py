"""Bias bench: output currents, Icp*R1, start-up and supply current at one corner."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from gerspan.bias_measure import (MeasurementError, final_value, latest_settling, noise_density,  # noqa: E402
                                  noise_shares, window_mean)
from gerspan import deck  # noqa: E402
from gerspan.spice import bench_env, bench_main, figure, read_raw, read_wrdata, run  # noqa: E402

# in the order of the start-up deck's wrdata
OUTPUTS = ("cp", "vco", "pre", "buf", "ota")

R1_TEST_CURRENT = 25e-6

# Pump code 6 gives 250 uA from the 20 uA ib_cp
PUMP_GAIN = 12.5

RAMP = 1e-6
RELEASE = 1.6e-6
STOP = 3.6e-6
STEP = 0.5e-9
SETTLE_BAND = 0.02
FINAL_WINDOW = 0.2e-6
PD_EDGE = 100e-12

# output noise, printed at these offsets with the largest sources at the middle one
NOISE_OUTPUTS = ("vco", "cp")
NOISE_AT = {"100k": 1e5, "": 1e6, "10m": 1e7}
NOISE_SOURCES = 6


def startup_deck(env, pd_level, release):
    """Supply ramp from zero, pd_in held at pd_level until release."""
    return deck.fill("bias_startup", env, ramp=RAMP, release=release, pd_edge=PD_EDGE, pd_level=pd_level,
                     step=STEP, stop=STOP)


def read_currents(path):
    names = [f"i_{name}" for name in OUTPUTS] + ["i_supply", "v_pd", "v_cp"]
    data = read_wrdata(path, names)
    data["i_supply"] = -data["i_supply"]
    return data


def startup(data, start):
    """Time from `start` until every output current stays within 2% of its final value."""
    currents = {name: data[f"i_{name}"] for name in OUTPUTS}
    return latest_settling(data["time"], currents, start, SETTLE_BAND, FINAL_WINDOW)


def noise_deck(env):
    return deck.fill("bias_noise", env)


def output_noise(env, folder):
    """Noise density of ib_vco and ib_cp into diode loads, in A/sqrt(Hz) at each of NOISE_AT."""
    run(noise_deck(env), folder, "noise")
    densities = {}
    for name in NOISE_OUTPUTS:
        raw = read_raw(folder / f"bias_noise_{name}.raw")
        densities[name] = {label: noise_density(raw, at) for label, at in NOISE_AT.items()}
        devices, kinds = noise_shares(raw, NOISE_AT[""])
        largest = ", ".join(f"{path.rsplit('.', 1)[0]} {share:.1%}" for path, share in list(devices.items())[:NOISE_SOURCES])
        by_kind = ", ".join(f"{kind} {share:.1%}" for kind, share in list(kinds.items())[:NOISE_SOURCES])
        print(f"ib_{name} noise at 1 MHz by device: {largest}", file=sys.stderr)
        print(f"ib_{name} noise at 1 MHz by source: {by_kind}", file=sys.stderr)
    return densities


def main():
    env = bench_env()
    folder = env["dir"]
    vdd = env["vdd"]

    # R1 replica
    run(deck.fill("bias_r1", env, itest=R1_TEST_CURRENT), folder, "r1")
    voltage = read_wrdata(folder / "r1.dat", ["v"])["v"][-1]
    r1 = voltage / R1_TEST_CURRENT

    # pd held high through the ramp, then released by the kit buffer
    run(startup_deck(env, vdd, RELEASE), folder / "release", "release")
    release = read_currents(folder / "release" / "startup.dat")
    pd_leak = window_mean(release["time"], release["i_supply"], RELEASE - 0.2e-6, RELEASE - 0.05e-6)
    pd_out = max(abs(window_mean(release["time"], release[f"i_{name}"], RELEASE - 0.2e-6, RELEASE - 0.05e-6))
                 for name in OUTPUTS)
    falling = (release["time"] > RELEASE) & (release["v_pd"] < vdd / 2)
    if not falling.any():
        raise MeasurementError("pd never fell after its release")
    pd_fall = release["time"][falling][0]
    release_time = startup(release, pd_fall)

    # pd held low through the ramp, its release put at the end of the run
    run(startup_deck(env, 0, STOP), folder / "ramp", "ramp")
    ramp = read_currents(folder / "ramp" / "startup.dat")
    ramp_time = startup(ramp, 0.9 * RAMP)

    # the two starts must end in the same state
    currents = {name: final_value(release["time"], release[f"i_{name}"], FINAL_WINDOW) for name in OUTPUTS}
    for name in OUTPUTS:
        other = final_value(ramp["time"], ramp[f"i_{name}"], FINAL_WINDOW)
        if abs(other - currents[name]) > 0.005 * abs(currents[name]):
            raise MeasurementError(f"ib_{name} ends at {currents[name]:.4g} A after pd release "
                                   f"and {other:.4g} A after the ramp")
    supply = final_value(release["time"], release["i_supply"], FINAL_WINDOW)
    load = final_value(release["time"], release["v_cp"], FINAL_WINDOW)
    print(f"ib_cp load diode at {load:.3f} V", file=sys.stderr)

    noise = output_noise(env, folder / "noise")

    for name in OUTPUTS:
        figure(f"ib_{name}_ua", currents[name] * 1e6)
    figure("r1_kohm", r1 * 1e-3)
    figure("icp_r1_v", PUMP_GAIN * currents["cp"] * r1)
    figure("startup_us", release_time * 1e6)
    figure("ramp_startup_us", ramp_time * 1e6)
    figure("supply_ua", supply * 1e6)
    figure("pd_leak_ua", pd_leak * 1e6)
    figure("pd_output_na", pd_out * 1e9)
    for name in NOISE_OUTPUTS:
        for label, density in noise[name].items():
            figure(f"ib_{name}_noise{'_' + label if label else ''}_pa", density * 1e12)


if __name__ == "__main__":
    bench_main("bias", main, MeasurementError)
