"""Bias bench: output currents, Icp*R1, start-up and supply current at one corner."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from gerspan.bias_measure import MeasurementError, final_value, latest_settling, window_mean  # noqa: E402
from gerspan.spice import bench_env, bench_main, figure, preamble, read_wrdata, run  # noqa: E402

OUTPUTS = ("cp", "vco", "pre", "buf", "ota")

# R1 is four rppd segments in series (w=2u l=20u each)
R1_SEGMENTS = 4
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


def user_loads():
    """Diode-connected thick-oxide NMOS on every output, like the blocks that use them."""
    lines = ["* output loads"]
    for name in OUTPUTS:
        lines.append(f"vm_{name} ib_{name} d_{name} 0")
        lines.append(f"xload_{name} d_{name} d_{name} 0 0 sg13_hv_nmos w=16u l=1u "
                     "ad=9.6p as=9.6p pd=33.2u ps=33.2u")
    return "\n".join(lines) + "\n"


def transient_deck(env, pd_input, name):
    """Supply ramp from zero with the pd buffer's input given as a PWL list."""
    vdd33 = env["vdd33"]
    vdd = env["vdd"]
    currents = " ".join(f"i(vm_{name_})" for name_ in OUTPUTS)
    return f"""* bias start-up, {name}
{preamble(env)}
vsup vdd33 0 pwl(0 0 {RAMP:g} {vdd33:g})
vlogic vdd 0 pwl(0 0 {RAMP:g} {vdd:g})
vpdin pd_in 0 pwl({pd_input})
xpdbuf pd pd_in vdd 0 sg13g2_buf_1
xbias vdd33 0 pd ib_cp ib_vco ib_pre ib_buf ib_ota bias
{user_loads()}
.option method=trap
.control
tran {STEP:g} {STOP:g} 0 {STEP:g}
wrdata {name}.dat {currents} i(vsup) v(pd) v(ib_cp)
.endc
.end
"""


def resistor_deck(env):
    chain = []
    for index in range(R1_SEGMENTS):
        top = "r0" if index == 0 else f"r{index}"
        bottom = "0" if index == R1_SEGMENTS - 1 else f"r{index + 1}"
        chain.append(f"xseg{index} {top} {bottom} 0 rppd w=2u l=20u")
    return f"""* R1 replica
{preamble(env)}
itest 0 r0 0
{chr(10).join(chain)}
.control
dc itest 0 {R1_TEST_CURRENT:g} {R1_TEST_CURRENT / 5:g}
wrdata r1.dat v(r0)
.endc
.end
"""


def read_currents(path):
    names = [f"i_{name}" for name in OUTPUTS] + ["i_supply", "v_pd", "v_cp"]
    data = read_wrdata(path, names)
    data["i_supply"] = -data["i_supply"]
    return data


def startup(data, start):
    """Time from `start` until every output current stays within 2% of its final value."""
    currents = {name: data[f"i_{name}"] for name in OUTPUTS}
    return latest_settling(data["time"], currents, start, SETTLE_BAND, FINAL_WINDOW)


def main():
    env = bench_env()
    folder = env["dir"]
    vdd = env["vdd"]

    # R1 replica
    run(resistor_deck(env), folder, "r1")
    voltage = read_wrdata(folder / "r1.dat", ["v"])["v"][-1]
    r1 = voltage / R1_TEST_CURRENT

    # pd held high through the ramp, then released by the kit buffer
    release_input = f"0 0 {RAMP:g} {vdd:g} {RELEASE:g} {vdd:g} {RELEASE + PD_EDGE:g} 0"
    run(transient_deck(env, release_input, "release"), folder, "release")
    release = read_currents(folder / "release.dat")
    pd_leak = window_mean(release["time"], release["i_supply"], RELEASE - 0.2e-6, RELEASE - 0.05e-6)
    pd_out = max(abs(window_mean(release["time"], release[f"i_{name}"], RELEASE - 0.2e-6, RELEASE - 0.05e-6))
                 for name in OUTPUTS)
    falling = (release["time"] > RELEASE) & (release["v_pd"] < vdd / 2)
    if not falling.any():
        raise MeasurementError("pd never fell after its release")
    pd_fall = release["time"][falling][0]
    release_time = startup(release, pd_fall)

    # pd held low through the ramp
    ramp_input = f"0 0 {STOP:g} 0"
    run(transient_deck(env, ramp_input, "ramp"), folder, "ramp")
    ramp = read_currents(folder / "ramp.dat")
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

    for name in OUTPUTS:
        figure(f"ib_{name}_ua", currents[name] * 1e6)
    figure("r1_kohm", r1 * 1e-3)
    figure("icp_r1_v", PUMP_GAIN * currents["cp"] * r1)
    figure("startup_us", release_time * 1e6)
    figure("ramp_startup_us", ramp_time * 1e6)
    figure("supply_ua", supply * 1e6)
    figure("pd_leak_ua", pd_leak * 1e6)
    figure("pd_output_na", pd_out * 1e9)


if __name__ == "__main__":
    bench_main("bias", main, MeasurementError)
