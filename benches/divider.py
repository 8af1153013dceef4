"""Divider bench: prescaler and counters at 4.4 GHz on the tank's smallest swing, s changing between periods."""

import argparse
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from gerspan import spice  # noqa: E402
from gerspan.divider_measure import (MeasureError, divider_periods, half_swing, modulus_margins,  # noqa: E402
                                     rising_edges, settled_swing)

FREQUENCY = 4.4e9
SOURCE_OHMS = 120       # half the tank's parallel resistance
STEPS_PER_CYCLE = 50
PERIODS = 16            # the s sequence repeats after 15 periods
SHORT_PERIODS = 6
LONGEST = 27            # input cycles in the longest divider period

# tank run: band 0 at the top of vtune gives the smallest swing
BAND = 0
VTUNE = 1.9
COIL_Q = 10
TANK_STEP = 2.5e-12
TANK_STOP = 7.5e-9
TANK_CYCLES = 6         # swing measured over the last 6 cycles, checked against the 6 before
TANK_TOLERANCE = 0.02

# power-up run
# The bias block is up 150 ns after the supplies at tt and 275 ns at ss, -40 C and low supply,
# and ib_pre then charges the prescaler's mirror gates with a time constant of about 60 ns,
# so the run lasts 650 ns, just inside the sequencer's 667 ns bias wait. Nothing switches,
# so it takes 200 ps steps.
RAMP = 10e-9
POWER_UP_END = 650e-9
POWER_UP_STEP = 200e-12
KICK_AT = 550e-9
BIAS_ON = 0.5           # a mirror gate above this carries current
BIAS_DRIFT = 3e-3       # at most this much movement over the last 50 ns
BIAS_OUTPUTS = ("ib_cp", "ib_vco", "ib_pre", "ib_buf", "ib_ota")
# The snapshot leaves these nodes free. Nodes inside kit devices (HBT thermal and substrate nodes,
# the resistor's thermal node, the MIM's series node) stop the first time step when clamped, the
# clock path is released from its hold, and the output stage starts at its own threshold rather
# than from the held offset, which would take its 4 ns time constant to leave.
DEVICE_NODES = ("t", "s1", "dt", "1")
FREE = ("xdivider.xprescaler.base", "xdivider.xprescaler.ck", "xdivider.xprescaler.out", "pout",
        "clkp", "clkn", "tankp", "tankn")

COLUMNS = ["clock", "clkp", "div", "s0", "s1", "pout", "mcgate", "q4", "gate", "i33", "i12"]
VECTORS = ("v(clkp)-v(clkn) v(clkp) v(div) v(s0) v(s1) v(pout) "
           "v(xdivider.xprescaler.mcy)-v(xdivider.xprescaler.mcyb) "
           "v(xdivider.xprescaler.q4)-v(xdivider.xprescaler.q4b) "
           "v(xdivider.xprescaler.m)-v(xdivider.xprescaler.mb) i(vdivider33) i(vdivider)")


def log(*text):
    print(*text, file=sys.stderr, flush=True)


def subcircuit_text(netlist, name):
    """The text of one subcircuit from the netlist signoff hands over, following its includes."""
    pattern = re.compile(rf"^\.subckt {name}\b.*?^\.ends\b[^\n]*$", re.S | re.M | re.I)
    pending, seen = [pathlib.Path(netlist)], set()
    while pending:
        path = pending.pop(0)
        if path in seen or not path.exists():
            continue
        seen.add(path)
        text = path.read_text(errors="replace")
        found = pattern.search(text)
        if found:
            return found.group(0)
        pending += [pathlib.Path(line.split(None, 1)[1].strip().strip("\"'"))
                    for line in text.splitlines() if line.lower().startswith(".include ")]
    raise spice.SimulationError(f"no subcircuit {name} in {netlist} or its includes")


def poorer_coil_vco(env):
    """The oscillator as netlisted, renamed, with its coil instance given q."""
    text = subcircuit_text(env["netlist"], "vco")
    coil = re.compile(r"^(x\S+(?:\s+\S+){4}\s+coil)[ \t]*(;.*)?$", re.M | re.I)
    if len(coil.findall(text)) != 1:
        raise spice.SimulationError("the vco subcircuit no longer holds exactly one coil instance")
    text = coil.sub(lambda found: f"{found.group(1)} q={COIL_Q}", text)
    return re.sub(r"^\.subckt vco\b", ".subckt vco_poor_coil", text, count=1, flags=re.M | re.I)


def tank_deck(env):
    """The loaded oscillator at band 0 and vtune 1.9 V, as in the chip, started by one current pulse."""
    vdd, vdd33 = env["vdd"], env["vdd33"]
    return spice.preamble(env) + f"""* divider bench, tank swing at band {BAND}, vtune {VTUNE} V, coil Q = {COIL_Q}
{poorer_coil_vco(env)}

* supplies, the core supply feeds only the oscillator and its buffer
vcore vdd33c 0 dc {vdd33}
vaux vdd33a 0 dc {vdd33}
vlogic vdd 0 dc {vdd}

* bias, with diode loads on the outputs not used here
vpd pd_in 0 dc 0
xpdbuf pd pd_in vdd 0 sg13g2_buf_1
xbias vdd33a 0 pd ib_cp ib_vco ib_pre ib_buf ib_ota bias
xdcp ib_cp ib_cp 0 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdota ib_ota ib_ota 0 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* band code and tuning voltage
vband0 band0_in 0 dc {vdd * (BAND & 1)}
vband1 band1_in 0 dc {vdd * ((BAND >> 1) & 1)}
vband2 band2_in 0 dc {vdd * ((BAND >> 2) & 1)}
xband0 band0 band0_in vdd 0 sg13g2_buf_1
xband1 band1 band1_in vdd 0 sg13g2_buf_1
xband2 band2 band2_in vdd 0 sg13g2_buf_1
vvt vtune_in 0 dc {VTUNE}
rvt vtune_in vtune 1k

* oscillator with its output buffer into 100 fF a side
xvco vdd33c vdd 0 vtune band0 band1 band2 ib_vco outp outn vco_poor_coil
xbuf vdd33c 0 outp outn ib_buf bufp bufn out_buffer
cbufp bufp 0 100f
cbufn bufn 0 100f

* prescaler at divide by 8, its output into a kit inverter
* The operating point of the oscillator with the prescaler on it does not always converge, so
* the prescaler gets its own supply, ramped up over the first nanosecond.
vprescaler vdd33p 0 pwl(0 0 1n {vdd33})
vmc mc_in 0 dc 0
xmcbuf mc mc_in vdd 0 sg13g2_buf_1
xpre vdd33p vdd 0 outp outn mc ib_pre pout prescaler
xpload pout_load pout vdd 0 sg13g2_inv_1

* one 60 ps current pulse starts the tank
ikick outp outn pulse(0 4m 0 20p 20p 60p 1)
.option method=trap
* Some band codes leave the operating point unsolved unless every node has a path to ground.
.option rshunt=1e12
.tran {TANK_STEP:.4g} {TANK_STOP:.4g} 0 {TANK_STEP:.4g}
.control
run
wrdata tank.dat v(outp) v(outn)
rusage all
.endc
.end
"""


def divider_deck(env, amplitude, tank_dc, stop, snapshot=None):
    """The divider with the bias block, driven like the tank.

    Without a snapshot this is the power-up run: supplies ramp from zero with the clock held still,
    so the bias block starts as it does on the chip. With one, the clocked run starts from it. Both
    runs have the same instances in the same order, so a mismatch sample is the same in both.
    """
    power_up = snapshot is None
    vdd, vdd33 = env["vdd"], env["vdd33"]
    step = 1 / FREQUENCY / STEPS_PER_CYCLE
    if power_up:
        supply33, supply = f"pwl(0 0 {RAMP:.3g} {vdd33})", f"pwl(0 0 {RAMP:.3g} {vdd})"
        drive, hold, kick, hold_out = 0.0, 30e-6, 50e-6, 5e-6
        analysis = f".tran {POWER_UP_STEP:.4g} {POWER_UP_END:.4g} 0 {POWER_UP_STEP:.4g}"
        output = ["wrdata power_up.dat " + " ".join(f"v({name})" for name in BIAS_OUTPUTS), "wrnodev startup.ic"]
        initial = []
    else:
        supply33, supply = f"dc {vdd33}", f"dc {vdd}"
        drive, hold, kick, hold_out = amplitude, 0.0, 0.0, 0.0
        analysis = f".tran {step:.4g} {stop:.4g} 0 {step:.4g}"
        output = [f"wrdata divider.dat {VECTORS}"]
        initial = spice.snapshot_lines(snapshot, FREE, DEVICE_NODES, 100)
    title = "power-up" if power_up else "clocked run"
    return spice.preamble(env) + f"""* divider bench, {title} at {FREQUENCY / 1e9:.2f} GHz
.include {spice.ROOT / 'circuits/divider.sp'}

* supplies, the divider on its own sources for power
vsupply33 vdd33 0 {supply33}
vsupply vdd 0 {supply}
vdivider33 vdd33 vdd33div 0
vdivider vdd vdddiv 0

* bias block, powered up, every output into a diode like its user's
vpd pd_in 0 dc 0
xpd pd pd_in vdd 0 sg13g2_buf_1
xbias vdd33 0 pd ib_cp ib_vco ib_pre ib_buf ib_ota bias
xdcp ib_cp ib_cp 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdvco ib_vco ib_vco 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdbuf ib_buf ib_buf 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdota ib_ota ib_ota 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* tank-like drive: {drive:.4f} V peak a side around {tank_dc:.4f} V through {SOURCE_OHMS} ohm a side
vtankp tankp 0 sin({tank_dc:.4f} {drive:.4f} {FREQUENCY})
vtankn tankn 0 sin({tank_dc:.4f} {-drive:.4f} {FREQUENCY})
rtankp tankp clkp {SOURCE_OHMS}
rtankn tankn clkn {SOURCE_OHMS}

xdivider vdd33div vdddiv 0 clkp clkn s0 s1 ib_pre pout mc div divider

* power-up only
* An offset on the input followers holds the prescaler clock still while the tails come up,
* and one small pulse on each divide-by-2 latch breaks the exact balance that a noiseless
* start leaves there. With Q4 still, the AC-coupled output stage sits at its threshold and
* leaves pout near mid-rail, where it half opens every TSPC stage of the counters (a
* mismatch sample then stopped with "timestep too small"), so 5 uA into its input holds
* pout low.
iholdp 0 xdivider.xprescaler.basep dc {hold:.3g}
iholdn xdivider.xprescaler.basen 0 dc {hold:.3g}
iholdout 0 xdivider.xprescaler.outa dc {hold_out:.3g}
ikickq xdivider.xprescaler.q4 xdivider.xprescaler.q4b pulse(0 {kick:.3g} {KICK_AT:.4g} 20p 20p 60p 1)
ikickm xdivider.xprescaler.tm xdivider.xprescaler.tmb pulse(0 {kick:.3g} {KICK_AT:.4g} 20p 20p 60p 1)

* PFD input load
xdivload divload div vdd 0 sg13g2_buf_1
cwdiv div 0 3f

* s sequence: a 4-bit LFSR stepped 0.8 ns after each div falling edge, which puts the
* change about half a divider period after the div rising edge
adiv [div] [ddiv] divsense
.model divsense adc_bridge(in_low={0.3 * vdd} in_high={0.7 * vdd} rise_delay=10p fall_delay=10p)
alfsr1 feedback ~ddiv NULL NULL lfsr1 NULL stepfirst
alfsr2 lfsr1 ~ddiv NULL NULL lfsr2 NULL step
alfsr3 lfsr2 ~ddiv NULL NULL lfsr3 NULL step
alfsr4 lfsr3 ~ddiv NULL NULL lfsr4 NULL step
axor [lfsr3 lfsr4] feedback xor
.model stepfirst d_dff(clk_delay=0.8n set_delay=30p reset_delay=30p ic=1 rise_delay=30p fall_delay=30p)
.model step d_dff(clk_delay=0.8n set_delay=30p reset_delay=30p ic=0 rise_delay=30p fall_delay=30p)
.model xor d_xor(rise_delay=30p fall_delay=30p)
adrive [lfsr1 lfsr3] [s0drive s1drive] drive
.model drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=60p t_fall=60p)
xs0 s0 s0drive vdd 0 sg13g2_buf_1
xs1 s1 s1drive vdd 0 sg13g2_buf_1

{chr(10).join(initial)}
.option method=trap
{analysis}
.control
run
{chr(10).join(output)}
rusage all
.endc
.end
"""


def tank_swing(env):
    folder = env["dir"] / "tank"
    cost = spice.simulate(tank_deck(env), folder, "tank")
    data = spice.read_wrdata(folder / "tank.dat", ["outp", "outn"])
    if data["time"][-1] < 0.999 * TANK_STOP:
        raise spice.SimulationError(f"tank run stopped at {data['time'][-1]:.4e} s")
    amplitude, level, frequency = settled_swing(data["time"], data["outp"], data["outn"], TANK_CYCLES, TANK_TOLERANCE)
    log(f"tank at band {BAND}, vtune {VTUNE} V, Q {COIL_Q}: {amplitude:.4f} V peak a side around {level:.4f} V "
        f"at {frequency / 1e9:.4f} GHz")
    return amplitude, level, cost


def power_up(env, amplitude, level):
    folder = env["dir"] / "power_up"
    cost = spice.simulate(divider_deck(env, amplitude, level, POWER_UP_END), folder, "power_up")
    data = spice.read_wrdata(folder / "power_up.dat", list(BIAS_OUTPUTS))
    time = data["time"]
    if time[-1] < 0.999 * POWER_UP_END:
        raise spice.SimulationError(f"power-up run stopped at {time[-1]:.4e} s")
    for name in BIAS_OUTPUTS:
        last = data[name][-1]
        drift = last - np.interp(POWER_UP_END - 50e-9, time, data[name])
        if last < BIAS_ON or abs(drift) > BIAS_DRIFT:
            raise spice.SimulationError(f"the bias has not settled by the end of the power-up run: {name} is "
                                        f"{last:.4f} V and moved {drift * 1e3:+.2f} mV in its last 50 ns")
    return folder / "startup.ic", cost


def prescaler_moduli(moduli):
    """The modulus of each prescaler cycle: 9 in the first s cycles of a period, else 8."""
    return np.array([9 if cycle < modulus - 24 else 8 for modulus in moduli for cycle in range(3)])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--short", action="store_true", help="few periods, counts only")
    short = parser.parse_args().short
    periods = SHORT_PERIODS if short else PERIODS

    env = spice.bench_env()
    env["dir"].mkdir(parents=True, exist_ok=True)
    amplitude, level, tank_cost = tank_swing(env)
    snapshot, power_up_cost = power_up(env, amplitude, level)

    # clocked run, long enough for the periods judged after two start-up periods of any length and
    # one longest period to spare for a slow start
    stop = (periods + 3.2) * LONGEST / FREQUENCY
    folder = env["dir"] / "clocked"
    clocked_cost = spice.simulate(divider_deck(env, amplitude, level, stop, snapshot), folder, "divider")
    data = spice.read_wrdata(folder / "divider.dat", COLUMNS)
    time = data["time"]
    if time[-1] < 0.999 * stop:
        raise spice.SimulationError(f"clocked run stopped at {time[-1]:.4e} s of {stop:.4e} s")

    # every period from the third div edge on
    # The first two periods are start-up. At ss, -40 C and low supplies the first prescaler cycles
    # came out 7.3 and 7.8 input cycles long while the output stage's delay settled.
    div_edges = rising_edges(time, data["div"], env["vdd"] / 2)
    if div_edges.size < 3:
        raise MeasureError("fewer than three divider edges in the clocked run")
    result = divider_periods(time, data["clock"], data["div"], data["s0"], data["s1"], env["vdd"], div_edges[2])
    for count, modulus, edge in zip(result["counts"], result["moduli"], result["div_edges"]):
        mark = "" if count == modulus else "  wrong"
        log(f"{edge * 1e9:9.3f} ns  counted {count}  commanded {modulus}{mark}")
    if result["periods"] < periods:
        raise MeasureError(f"only {result['periods']} divider periods checked, {periods} needed")
    cycles = prescaler_moduli(result["moduli"])
    log(f"modulus changed in {np.sum(np.diff(result['moduli']) != 0)} of {result['periods'] - 1} period boundaries "
        f"and {np.sum(np.diff(cycles) != 0)} of {cycles.size - 1} prescaler cycle boundaries")
    judged = (time >= result["div_edges"][0]) & (time <= result["div_edges"][-1])
    clock_amplitude = half_swing(time, data["clkp"], result["div_edges"][0], result["div_edges"][-1])
    log(f"clock at the prescaler input: {clock_amplitude:.4f} V peak a side")

    steps = tank_cost[0] + power_up_cost[0] + clocked_cost[0]
    cpu = tank_cost[1] + power_up_cost[1] + clocked_cost[1]
    spice.figure("errors", result["errors"])
    spice.figure("periods", result["periods"])
    spice.figure("tank_swing_mv", amplitude * 1e3)
    spice.figure("steps", steps)
    spice.figure("cpu_s", cpu)
    if short:
        return 0

    # mc margin: mc settling at the gating pair to Q4 rising, which opens the modulus gate
    pout_edges = rising_edges(time, data["pout"], env["vdd"] / 2)
    pout_edges = pout_edges[pout_edges > result["div_edges"][0]]
    margins = modulus_margins(time, data["mcgate"], data["q4"], pout_edges, 0.0)

    # gate output against the divide-by-2 latch, both as half their differential peak-to-peak
    start, end = result["div_edges"][0], result["div_edges"][-1]
    gate = half_swing(time, data["gate"], start, end)
    latch = half_swing(time, data["q4"], start, end)

    supply = data["i33"] * env["vdd33"] + data["i12"] * env["vdd"]
    power = np.trapezoid(supply[judged], time[judged]) / np.ptp(time[judged])
    if power <= 0:
        raise MeasureError(f"supply power {power * 1e3:.3f} mW is not positive")

    spice.figure("mc_margin_ps", np.min(margins) * 1e12)
    spice.figure("gate_swing_mv", gate * 1e3)
    spice.figure("latch_swing_mv", latch * 1e3)
    spice.figure("gate_swing_pct", 100 * gate / latch)
    spice.figure("power_mw", power * 1e3)
    return 0


if __name__ == "__main__":
    spice.bench_main("divider", main, MeasureError)
