"""Divider bench: prescaler and counters at 4.4 GHz with the modulus changing every period."""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from gerspan import spice  # noqa: E402
from gerspan.divider_measure import MeasureError, divider_periods, modulus_margins, rising_edges  # noqa: E402

FREQUENCY = 4.4e9
AMPLITUDE = 0.3         # single-ended peak, the smallest the tank gives
TANK_DC = 2.9
SOURCE_OHMS = 120       # half the tank's parallel resistance
STEPS_PER_CYCLE = 50
PERIODS = 43
START_UP = 240e-9       # bias block start from zero current (about 170 ns), then settling
COLUMNS = ["clock", "div", "s0", "s1", "pout", "mcgate", "q4", "i33", "i12", "mc"]


def deck(env, frequency):
    step = 1 / frequency / STEPS_PER_CYCLE
    stop = START_UP + PERIODS * 25.5 / frequency
    return spice.preamble(env) + f"""\
* divider at {frequency / 1e9:.2f} GHz
.include {spice.ROOT / 'circuits/divider.sp'}

* supplies ramped from zero, the divider on its own sources for power
* The operating point of the closed divider does not converge at every corner, so the
* run starts unpowered and the bias block starts the way it does on the chip.
vsupply33 vdd33 0 pwl(0 0 10n {env['vdd33']})
vsupply vdd 0 pwl(0 0 10n {env['vdd']})
vdivider33 vdd33 vdd33div 0
vdivider vdd vdddiv 0

* bias block, powered up, every output into a diode like its user's
xpd pd vss_low vdd 0 sg13g2_buf_1
vlow vss_low 0 0
xbias vdd33 0 pd ib_cp ib_vco ib_pre ib_buf ib_ota bias
xdcp ib_cp ib_cp 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdvco ib_vco ib_vco 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdbuf ib_buf ib_buf 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdota ib_ota ib_ota 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* tank-like drive: {AMPLITUDE} V peak a side around {TANK_DC} V through {SOURCE_OHMS} ohm a side
vtankp tankp 0 sin({TANK_DC} {AMPLITUDE} {frequency})
vtankn tankn 0 sin({TANK_DC} {-AMPLITUDE} {frequency})
rtankp tankp clkp {SOURCE_OHMS}
rtankn tankn clkn {SOURCE_OHMS}

xdivider vdd33div vdddiv 0 clkp clkn s0 s1 ib_pre pout mc div divider

* PFD input load
xdivload divload div vdd 0 sg13g2_buf_1
cwdiv div 0 3f

* s sequence: a 4-bit LFSR stepped 0.8 ns after each div falling edge, which puts the
* change about half a divider period after the div rising edge
adiv [div] [ddiv] divsense
.model divsense adc_bridge(in_low={0.3 * env['vdd']} in_high={0.7 * env['vdd']} rise_delay=10p fall_delay=10p)
alfsr1 feedback ~ddiv NULL NULL lfsr1 NULL stepfirst
alfsr2 lfsr1 ~ddiv NULL NULL lfsr2 NULL step
alfsr3 lfsr2 ~ddiv NULL NULL lfsr3 NULL step
alfsr4 lfsr3 ~ddiv NULL NULL lfsr4 NULL step
axor [lfsr3 lfsr4] feedback xor
.model stepfirst d_dff(clk_delay=0.8n set_delay=30p reset_delay=30p ic=1 rise_delay=30p fall_delay=30p)
.model step d_dff(clk_delay=0.8n set_delay=30p reset_delay=30p ic=0 rise_delay=30p fall_delay=30p)
.model xor d_xor(rise_delay=30p fall_delay=30p)
adrive [lfsr1 lfsr3] [s0drive s1drive] drive
.model drive dac_bridge(out_low=0 out_high={env['vdd']} out_undef={env['vdd'] / 2} t_rise=60p t_fall=60p)
xs0 s0 s0drive vdd 0 sg13g2_buf_1
xs1 s1 s1drive vdd 0 sg13g2_buf_1

.option method=trap
.tran {step:.4g} {stop:.4g} 0 {step:.4g}
.control
run
wrdata divider.dat v(clkp)-v(clkn) v(div) v(s0) v(s1) v(pout) v(xdivider.xprescaler.mcb) v(xdivider.xprescaler.q4)-v(xdivider.xprescaler.q4b) i(vdivider33) i(vdivider) v(mc)
.endc
.end
"""


def main():
    env = spice.bench_env()
    spice.run(deck(env, FREQUENCY), env["dir"], "divider")
    data = spice.read_wrdata(env["dir"] / "divider.dat", COLUMNS)
    time = data["time"]

    result = divider_periods(time, data["clock"], data["div"], data["s0"], data["s1"], env["vdd"], START_UP)
    for count, modulus, edge in zip(result["counts"], result["moduli"], result["div_edges"]):
        mark = "" if count == modulus else "  wrong"
        print(f"{edge * 1e9:9.3f} ns  counted {count}  commanded {modulus}{mark}", file=sys.stderr)
    if result["periods"] < 40:
        raise MeasureError(f"only {result['periods']} divider periods checked, 40 needed")
    changes = np.sum(np.diff(result["moduli"]) != 0)
    print(f"modulus changed in {changes} of {result['periods'] - 1} period boundaries", file=sys.stderr)

    # mc margin: mcb settling at the thick-oxide gating pair to Q4 rising, which opens the
    # modulus gate. The prescaler still divides right up to about one input cycle past it.
    pout_edges = rising_edges(time, data["pout"], env["vdd"] / 2)
    pout_edges = pout_edges[pout_edges > result["div_edges"][0]]
    margins = modulus_margins(time, data["mcgate"], data["q4"], pout_edges, env["vdd"] / 2)

    judged = (time >= result["div_edges"][0]) & (time <= result["div_edges"][-1])
    supply = data["i33"] * env["vdd33"] + data["i12"] * env["vdd"]
    power = np.trapezoid(supply[judged], time[judged]) / np.ptp(time[judged])

    spice.figure("errors", result["errors"])
    spice.figure("periods", result["periods"])
    spice.figure("mc_margin_ps", np.min(margins) * 1e12)
    spice.figure("power_mw", power * 1e3)
    return 0


if __name__ == "__main__":
    spice.bench_main("divider", main, MeasureError)
