"""Prescaler bench: the 8/9 alone at 4.4 GHz on the tank's smallest swing, mc changing every cycle."""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from gerspan import spice  # noqa: E402
from gerspan.divider_measure import MeasureError, half_swing, modulus_margins  # noqa: E402
from gerspan.prescaler_measure import modulus_changes, prescaler_periods  # noqa: E402

FREQUENCY = 4.4e9
SOURCE_OHMS = 120       # half the tank's parallel resistance
STEPS_PER_CYCLE = 50
START_EDGES = 3         # pout edges left to start-up
PERIODS = 45
START_UP = 5e-9         # the first pout edge came 7.3 ns in at 5.9 GHz, ss_hot, extracted

# Smallest tank swing that the divider bench's tank run printed in the clean-clone CI run of
# commit d3b4bcd (band 0, vtune 1.9 V, coil Q 10): 161 mV a side at ss_hot, 212 at tt and 261 at
# ff_cold. It is rounded down and used at every corner. The tank sits about 0.4 V under vdd33 there,
# and the prescaler's input is AC coupled, so that level only sets the coupling MIMs' bias.
SWING = 0.160
TANK_BELOW_VDD33 = 0.4

BIAS_CURRENT = 20e-6

# power-up run
# The operating point with the supplies and ib on does not converge, so the supplies and ib ramp
# from zero in a run of their own, as in the divider bench. 20 uA charges the mirror gates slowly,
# so the run lasts 400 ns. Nothing switches, so it takes 200 ps steps.
RAMP = 10e-9
POWER_UP_END = 400e-9
POWER_UP_STEP = 200e-12
KICK_AT = 300e-9
BIAS_ON = 0.5           # a mirror gate above this carries current
BIAS_DRIFT = 3e-3       # at most this much movement over the last 50 ns
# The snapshot leaves these nodes free: the nodes inside kit devices, the clock path released
# from its hold, and the output stage, which starts at its own threshold.
DEVICE_NODES = ("t", "s1", "dt", "1")
FREE = ("xpre.base", "xpre.ck", "xpre.out", "pout", "clkp", "clkn", "tankp", "tankn")

# The speed sweep drives mc from a strong kit buffer stepped right after each pout edge. mc then
# arrives before the counters' flip-flop would bring it, so neither that flip-flop nor its delay
# sets the limit. A buf_1 there was too slow into the thick-oxide mc pair: on the extracted layout
# at ss_hot its mc reached the gating pair 60 ps after Q4 opened the gate, where the flip-flop's
# came 77 ps before.
LAUNCH_DELAY = 10e-12
LATE_SAMPLE = 0.9

COLUMNS = ["clock", "clkp", "pout", "sequence", "mcgate", "q4"]
VECTORS = "v(clkp)-v(clkn) v(clkp) v(pout) v({sequence}) v(xpre.mcy)-v(xpre.mcyb) v(xpre.q4)-v(xpre.q4b)"


def log(*text):
    print(*text, file=sys.stderr, flush=True)


def stop_time(frequency):
    return START_UP + (START_EDGES + PERIODS + 1.5) * 9 / frequency


def deck(env, frequency, stop, snapshot=None, buffered=False):
    """The prescaler on its own, driven like the tank and loaded like the counters' input.

    Without a snapshot this is the power-up run, with the clock held still. With one, the clocked
    run starts from it. Both runs have the same instances in the same order. buffered drives mc from
    the kit buffer, and the flip-flops are then load alone.
    """
    sequence, launched, driver = ("mc", "launched", "sg13g2_buf_4") if buffered else ("sequence", "mc", "sg13g2_buf_1")
    power_up = snapshot is None
    vdd, vdd33 = env["vdd"], env["vdd33"]
    level = vdd33 - TANK_BELOW_VDD33
    if power_up:
        supply33, supply = f"pwl(0 0 {RAMP:.3g} {vdd33})", f"pwl(0 0 {RAMP:.3g} {vdd})"
        bias = f"pwl(0 0 {RAMP:.3g} {BIAS_CURRENT:.4g})"
        drive, hold, kick, hold_out = 0.0, 30e-6, 50e-6, 5e-6
        analysis = f".tran {POWER_UP_STEP:.4g} {POWER_UP_END:.4g} 0 {POWER_UP_STEP:.4g}"
        output = ["wrdata power_up.dat v(ib)", "wrnodev startup.ic"]
        initial = []
    else:
        supply33, supply, bias = f"dc {vdd33}", f"dc {vdd}", f"dc {BIAS_CURRENT:.4g}"
        drive, hold, kick, hold_out = SWING, 0.0, 0.0, 0.0
        step = 1 / frequency / STEPS_PER_CYCLE
        analysis = f".tran {step:.4g} {stop:.4g} 0 {step:.4g}"
        output = ["wrdata prescaler.dat " + VECTORS.format(sequence=sequence)]
        initial = spice.snapshot_lines(snapshot, FREE, DEVICE_NODES, 50)
    title = "power-up" if power_up else "clocked run"
    # The sequence moves at 30% of a divide-by-8 period after each pout edge, well clear of the
    # flip-flop that samples it on the next one.
    sequence_delay = LAUNCH_DELAY if buffered else 0.3 * 8 / frequency
    return spice.preamble(env) + f"""* prescaler bench, {title} at {frequency / 1e9:.4f} GHz
.include {spice.ROOT / 'circuits/counters.sp'}

* supplies
vsupply33 vdd33 0 {supply33}
vsupply vdd 0 {supply}

* The current source stands for the bias block's ib_pre output.
iib vdd33 ib {bias}

* tank-like drive: {drive:.4f} V peak a side around {level:.4f} V through {SOURCE_OHMS} ohm a side
vtankp tankp 0 sin({level:.4f} {drive:.4f} {frequency:.6g})
vtankn tankn 0 sin({level:.4f} {-drive:.4f} {frequency:.6g})
rtankp tankp clkp {SOURCE_OHMS}
rtankn tankn clkn {SOURCE_OHMS}

xpre vdd33 vdd 0 clkp clkn mc ib pout prescaler

* power-up only
* An offset on the input followers holds the clock still while the tails come up, and one small
* pulse on each divide-by-2 latch breaks the exact balance that a noiseless start leaves in that
* symmetric loop. 5 uA into the output stage's input holds pout low, so that the TSPC stages
* below are not left half open at mid-rail.
iholdp 0 xpre.basep dc {hold:.3g}
iholdn xpre.basen 0 dc {hold:.3g}
iholdout 0 xpre.outa dc {hold_out:.3g}
ikickq xpre.q4 xpre.q4b pulse(0 {kick:.3g} {KICK_AT:.4g} 20p 20p 60p 1)
ikickm xpre.tm xpre.tmb pulse(0 {kick:.3g} {KICK_AT:.4g} 20p 20p 60p 1)

* counters' input: the five TSPC flip-flops that take pin, with its wire
* The first launches mc as the counters' mc flip-flop does, with the counters' mc wire, and the
* other four shift the sequence along, so that every one of them switches. In the speed sweep the
* kit buffer drives mc and the first flip-flop's output goes nowhere.
xlaunch vdd 0 {sequence} pout {launched} counters_tspc
xshift1 vdd 0 {launched} pout shift1 counters_tspc
xshift2 vdd 0 shift1 pout shift2 counters_tspc
xshift3 vdd 0 shift2 pout shift3 counters_tspc
xshift4 vdd 0 shift3 pout shift4 counters_tspc
cwpin pout 0 10f
cwmc mc 0 15f

* modulus sequence: a 4-bit LFSR stepped after each pout rising edge, through a kit buffer
apout [pout] [dpout] poutsense
.model poutsense adc_bridge(in_low={0.3 * vdd} in_high={0.7 * vdd} rise_delay=10p fall_delay=10p)
alfsr1 feedback dpout NULL NULL lfsr1 NULL stepfirst
alfsr2 lfsr1 dpout NULL NULL lfsr2 NULL step
alfsr3 lfsr2 dpout NULL NULL lfsr3 NULL step
alfsr4 lfsr3 dpout NULL NULL lfsr4 NULL step
axor [lfsr3 lfsr4] feedback xor
.model stepfirst d_dff(clk_delay={sequence_delay:.4g} set_delay=30p reset_delay=30p ic=1 rise_delay=30p fall_delay=30p)
.model step d_dff(clk_delay={sequence_delay:.4g} set_delay=30p reset_delay=30p ic=0 rise_delay=30p fall_delay=30p)
.model xor d_xor(rise_delay=30p fall_delay=30p)
adrive [lfsr1] [sequencedrive] drive
.model drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=60p t_fall=60p)
xsequence {sequence} sequencedrive vdd 0 {driver}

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


def power_up(env, folder, buffered=False):
    """Supplies and ib from zero with the clock held; returns the snapshot and the run's cost."""
    cost = spice.simulate(deck(env, FREQUENCY, POWER_UP_END, buffered=buffered), folder, "power_up")
    data = spice.read_wrdata(pathlib.Path(folder) / "power_up.dat", ["ib"])
    time, gate = data["time"], data["ib"]
    if time[-1] < 0.999 * POWER_UP_END:
        raise spice.SimulationError(f"power-up run stopped at {time[-1]:.4e} s")
    drift = gate[-1] - np.interp(POWER_UP_END - 50e-9, time, gate)
    if gate[-1] < BIAS_ON or abs(drift) > BIAS_DRIFT:
        raise spice.SimulationError(f"the mirrors have not settled by the end of the power-up run: ib is "
                                    f"{gate[-1]:.4f} V and moved {drift * 1e3:+.2f} mV in its last 50 ns")
    log(f"power-up: ib mirror gate at {gate[-1]:.4f} V")
    return pathlib.Path(folder) / "startup.ic", cost


def run_at(env, frequency, folder, snapshot, buffered=False):
    """One clocked run at one input frequency from the power-up snapshot; returns its figures."""
    stop = stop_time(frequency)
    steps, cpu = spice.simulate(deck(env, frequency, stop, snapshot, buffered), folder, "prescaler")
    data = spice.read_wrdata(pathlib.Path(folder) / "prescaler.dat", COLUMNS)
    time = data["time"]
    if time[-1] < 0.999 * stop:
        raise spice.SimulationError(f"run stopped at {time[-1]:.4e} s of {stop:.4e} s")

    result = prescaler_periods(time, data["clock"], data["pout"], data["sequence"], env["vdd"], skip=START_EDGES,
                               sample=LATE_SAMPLE if buffered else 0.0)
    for count, modulus, edge, wrong in zip(result["counts"], result["moduli"], result["pout_edges"], result["wrong"]):
        mark = "  wrong" if wrong else ""
        log(f"{edge * 1e9:9.3f} ns  counted {count}  commanded {modulus}{mark}")
    if result["periods"] < PERIODS:
        raise MeasureError(f"only {result['periods']} prescaler periods checked, {PERIODS} needed")
    changes, boundaries, runs = modulus_changes(result["moduli"])
    log(f"modulus changed at {changes} of {boundaries} cycle boundaries, with runs of up to {runs} cycles")

    edges = result["pout_edges"]
    margins = modulus_margins(time, data["mcgate"], data["q4"], edges, 0.0)
    return {
        "errors": result["errors"],
        "periods": result["periods"],
        "clock_mv": half_swing(time, data["clkp"], edges[0], edges[-1]) * 1e3,
        "period_ps": float(np.mean(np.diff(edges))) * 1e12,
        "edge_offset_ps": result["offset"] / frequency * 1e12,
        "mc_margin_ps": float(np.min(margins)) * 1e12,
        "steps": steps,
        "cpu_s": cpu,
    }


def main():
    env = spice.bench_env()
    env["dir"].mkdir(parents=True, exist_ok=True)
    snapshot, (power_up_steps, power_up_cpu) = power_up(env, env["dir"] / "power_up")
    figures = run_at(env, FREQUENCY, env["dir"] / "clocked", snapshot)
    figures["steps"] += power_up_steps
    figures["cpu_s"] += power_up_cpu
    for name, value in figures.items():
        spice.figure(name, value)
    return 0


if __name__ == "__main__":
    spice.bench_main("prescaler", main, MeasureError)
