"""Decks and parsing for the noise runs behind the jitter estimate."""

import pathlib
import re

import numpy as np

from gerspan.spice import ROOT, SimulationError, preamble, read_wrdata, run, usage

# oscillator runs
STEPS_PER_CYCLE = 200
PHASES = 12
KICKS = 20
KICK_SPACING = 5
KICK_SETTLE = 24
KICK_WIDTH = 2e-12
KICK_CHARGE = 20e-15
PUSH_CURRENT = 0.4e-6

# noise sweeps, few points a decade
LOW_BAND = (1e4, 1e8)
POINTS_PER_DECADE = 3


class MeasurementError(SimulationError):
    pass


def prescaler_input_stage(path=ROOT / "circuits/prescaler.sp"):
    """The prescaler's bias and input followers alone, cut from its schematic, as the tank's load.

    The cut runs from the first comment inside the prescaler to its 4/5 core, so it follows the
    schematic as that changes.
    """
    text = pathlib.Path(path).read_text()
    match = re.search(r"^\.subckt prescaler vdd33 vdd vss clkp clkn mc ib pout\n(.*?)^\* synchronous 4/5",
                      text, re.S | re.M)
    if not match:
        raise SimulationError("prescaler schematic: no input stage found before its 4/5 core")
    body = match.group(1)
    if "xqfp" not in body or "xccp" not in body:
        raise SimulationError("prescaler schematic: the input stage lacks its followers")
    return ".subckt prescaler_input vdd33 vss clkp clkn ib\n" + body + ".ends prescaler_input\n"


def band_levels(env, band):
    return {bit: env["vdd"] * ((band >> bit) & 1) for bit in range(3)}


def oscillator_netlist(env, band, vtune, extra=""):
    """Oscillator with its bias, loaded by the prescaler's input stage alone, vtune held at the lock point.

    The core supply feeds the oscillator alone, so its current is the tail and ladder current.
    """
    levels = band_levels(env, band)
    return preamble(env) + prescaler_input_stage() + f"""
* supplies
vcore vdd33c 0 dc {env['vdd33']}
vaux vdd33a 0 dc {env['vdd33']}
vlogic vdd 0 dc {env['vdd']}

* bias, unused outputs on diodes
vpd_in pd_in 0 dc 0
xpdbuf pd pd_in vdd 0 sg13g2_buf_1
xbias vdd33a 0 pd ib_cp ib_vco ib_pre ib_buf ib_ota bias
xdcp ib_cp ib_cp 0 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdbuf ib_buf ib_buf 0 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdota ib_ota ib_ota 0 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* band code and vtune
vband0 band0_in 0 dc {levels[0]:g}
vband1 band1_in 0 dc {levels[1]:g}
vband2 band2_in 0 dc {levels[2]:g}
xband0 band0 band0_in vdd 0 sg13g2_buf_1
xband1 band1 band1_in vdd 0 sg13g2_buf_1
xband2 band2 band2_in vdd 0 sg13g2_buf_1
* vtune is held by a source here because its noise is counted with the filter and the pump
vvt vtune 0 dc {vtune:.6g}

* oscillator and its load
xvco vdd33c vdd 0 vtune band0 band1 band2 ib_vco outp outn vco
xpre vdd33a 0 outp outn ib_pre prescaler_input

{extra}
.option method=trap
.option rshunt=1e12
"""


SHAPE_VECTORS = "v(outp) v(outn) v(xvco.bq1) v(xvco.bq2)"
SHAPE_COLUMNS = ["outp", "outn", "bq1", "bq2"]


def start_pulse():
    # An .ic on the tank leaves the prescaler's operating point unsolvable, so a 60 ps pulse starts it.
    return "istart outp outn pulse(0 4m 0 20p 20p 60p 1)\n"


def push_deck(env, band, vtune, period, current):
    """Free-running oscillator with a DC current added into ib_vco, up to where the kicks would begin."""
    step = period / STEPS_PER_CYCLE
    stop = KICK_SETTLE * period
    extra = start_pulse() + f"ipush 0 ib_vco dc {current:.6g}\n"
    return (f"* oscillator pushed by its bias current\n{oscillator_netlist(env, band, vtune, extra)}.control\n"
            f"tran {step:.4e} {stop:.4e} 0 {step:.4e}\nwrdata push.txt {SHAPE_VECTORS}\nrusage all\n"
            ".endc\n.end\n")


def rising_crossings(time, signal):
    """Interpolated times where signal rises through zero."""
    index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def period_from(time, tank, skip):
    crossings = rising_crossings(time, tank)
    if crossings.size < skip + 4:
        raise MeasurementError(f"oscillator gave {crossings.size} rising crossings, {skip + 4} needed")
    used = crossings[skip:]
    slope = np.polyfit(np.arange(used.size), used, 1)[0]
    return slope, crossings


def cycle_points(data, skip, phases=PHASES):
    """Node voltages at evenly spaced phases of the last whole cycle, from its rising tank crossing."""
    tank = data["outp"] - data["outn"]
    period, crossings = period_from(data["time"], tank, skip)
    start = crossings[-2]
    moments = start + period * np.arange(phases) / phases
    return period, [{name: float(np.interp(moment, data["time"], data[name])) for name in SHAPE_COLUMNS}
                    for moment in moments]


def kick_times(period, kicks=KICKS, spacing=KICK_SPACING, settle=KICK_SETTLE):
    """Kick times, one every `spacing` cycles, their phases in the cycle stepped by a stride.

    The stride keeps kicks of neighbouring phases apart in time, so a slow drift of the amplitude
    does not follow the phase.
    """
    stride = next(value for value in (7, 5, 11, 13) if np.gcd(value, kicks) == 1)
    return [(settle + index * spacing + (index * stride % kicks) / kicks) * period for index in range(kicks)]


def kick_deck(env, band, vtune, period, sign):
    """One transient with every kick of one sign. Runs of both signs share their time steps to the first kick."""
    step = period / STEPS_PER_CYCLE
    times = kick_times(period)
    height = sign * KICK_CHARGE / KICK_WIDTH
    edge = KICK_WIDTH / 4
    points = ["0 0"]
    for moment in times:
        points += [f"{moment:.6e} 0", f"{moment + edge:.6e} {height:.6g}",
                   f"{moment + KICK_WIDTH - edge:.6e} {height:.6g}", f"{moment + KICK_WIDTH:.6e} 0"]
    # Positive kick current enters outp and leaves outn.
    extra = start_pulse() + "ikick outn outp pwl(" + " ".join(points) + ")\n"
    stop = times[-1] + (KICK_SPACING + 1) * period
    name = "plus" if sign > 0 else "minus"
    deck = (f"* oscillator impulse sensitivity, {KICKS} kicks\n{oscillator_netlist(env, band, vtune, extra)}"
            f".control\ntran {step:.4e} {stop:.4e} 0 {step:.4e}\nwrdata kicks_{name}.txt {SHAPE_VECTORS}\n"
            "rusage all\n.endc\n.end\n")
    return deck, times


def sensitivity(plus, minus, times, recovery=2):
    """Phase step per unit charge (rad/C) for each kick, against the kick's phase in the cycle.

    plus and minus are (time, tank) of the runs kicked with either sign. Half the difference of their
    crossing times is the kicks' delay alone, since the amplitude's slow settling is common to both.
    Crossings within `recovery` cycles after a kick are left out while the amplitude recovers.
    """
    first = rising_crossings(*plus)
    second = rising_crossings(*minus)
    count = min(first.size, second.size)
    first, second = first[:count], second[:count]
    times = np.asarray(times)
    if count < 8 or first[-1] < times[-1] or first[0] > times[0]:
        raise MeasurementError(f"{count} crossings do not span the {times.size} kicks")
    if np.max(np.abs(first - second)) > 0.25 * np.median(np.diff(first)):
        raise MeasurementError("the two kicked runs lost their crossings' pairing")
    middle = (first + second) / 2
    period = np.median(np.diff(middle[middle < times[0]][-6:]))
    delay = (first - second) / 2
    previous = np.searchsorted(middle, times) - 1
    if np.any(previous < 0) or np.any(np.diff(previous) <= recovery + 1):
        raise MeasurementError("kicks are closer than the recovery window")
    settled = [delay[:previous[0] + 1]]
    for index, start in enumerate(previous):
        end = previous[index + 1] if index + 1 < len(previous) else count - 1
        settled.append(delay[start + 1 + recovery:end + 1])
        if settled[-1].size == 0:
            raise MeasurementError(f"no settled crossing after kick {index}")
    levels = [np.mean(window) for window in settled]
    steps = np.diff(levels)
    phases = 2 * np.pi * (((times - middle[previous]) / period) % 1.0)
    values = -2 * np.pi * steps / period / KICK_CHARGE
    sort = np.argsort(phases)
    return period, phases[sort], values[sort]


def push_gain(pushed, nominal, current, skip=16):
    """Frequency change per unit DC current into ib_vco (Hz/A), from the same cycles of two runs."""
    count = min(pushed.size, nominal.size)
    if count < skip + 4:
        raise MeasurementError(f"{count} crossings, too few for the pushed frequency")
    cycles = np.arange(skip, count)
    periods = [np.polyfit(cycles, crossings[skip:count], 1)[0] for crossings in (pushed, nominal)]
    return (1 / periods[0] - 1 / periods[1]) / current


# oscillator device noise at the cycle's bias points

def frozen_deck(env, band, vtune, points, frequency, nodeset=""):
    """Tank and core bases held at each phase's voltages, with the differential tank current as output.

    The bases are held at DC only, through large inductors, so their own networks stay live in the
    noise analysis. The output is half the difference of the currents into outp and outn, which is the
    differential current a kick injects.
    """
    first = points[0]
    extra = f"""* frozen bias point
vfp outp 0 dc {first['outp']:.6g} ac 1
vfn outn 0 dc {first['outn']:.6g}
vfb1 fb1 0 dc {first['bq1']:.6g}
lfb1 fb1 xvco.bq1 1e6
vfb2 fb2 0 dc {first['bq2']:.6g}
lfb2 fb2 xvco.bq2 1e6
hsense sense 0 poly(2) vfp vfn 0 0.5 -0.5
{nodeset}"""
    # Each noise analysis of two or more points leaves its integrated plot current, with the spectrum one
    # plot back. Every plot is destroyed once written, so a failed analysis cannot leave an old spectrum there.
    control = []
    for index, point in enumerate(points):
        control += [f"alter vfp dc={point['outp']:.6g}", f"alter vfn dc={point['outn']:.6g}",
                    f"alter vfb1 dc={point['bq1']:.6g}", f"alter vfb2 dc={point['bq2']:.6g}",
                    f"noise v(sense) vfp lin 2 {frequency:.6e} {2 * frequency:.6e}",
                    "setplot previous", f"wrdata frozen_{index}.txt onoise_spectrum", "destroy all"]
    # At ss_hot stepping from zero lost the bias core at one held point, so every node starts from
    # the free operating point, the thermal nodes of the HBTs among them.
    return (f"* oscillator noise at {len(points)} bias points of the cycle\n"
            f"{oscillator_netlist(env, band, vtune, extra)}.control\n"
            + "\n".join(control) + "\nrusage all\n.endc\n.end\n")


def low_frequency_deck(env, band, vtune, band_edges=LOW_BAND):
    """Noise of the oscillator's supply current at its DC point, and that current's gain from ib_vco.

    It also prints the operating point, from which the held points take their starting node voltages.
    """
    extra = "hsupply supply 0 vcore 1\niprobe 0 ib_vco dc 0 ac 1\n"
    sweep = sweep_text(band_edges)
    return (f"* oscillator bias noise\n{oscillator_netlist(env, band, vtune, extra)}.control\nop\nprint all\n"
            f"noise v(supply) iprobe {sweep}\nsetplot previous\nwrdata low_output.txt onoise_spectrum\n"
            "wrdata low_input.txt inoise_spectrum\nrusage all\n.endc\n.end\n")


HELD = ("xvco.bq1", "xvco.bq2")


def operating_nodeset(log):
    """.nodeset lines for every subcircuit node and bias output of a printed operating point, bar the held ones."""
    lines = []
    for line in log.splitlines():
        match = re.match(r"^((?:x[a-z0-9_]*\.[a-z0-9_.]+)|(?:ib_[a-z]+)) = (\S+)$", line.strip())
        if match and match.group(1) not in HELD:
            value = float(match.group(2))
            if not np.isfinite(value):
                raise MeasurementError(f"operating point of {match.group(1)} is {value}")
            lines.append(f".nodeset v({match.group(1)})={value:.6g}")
    if not any(".nodeset v(xbias." in line for line in lines) or not any("v(ib_vco)" in line for line in lines):
        raise MeasurementError("the operating point lacks the bias block's nodes")
    return "\n".join(lines) + "\n"


def bias_referred(output, referred):
    """Supply-current noise over the DC gain from ib_vco (A^2/Hz), as a current into ib_vco.

    The pushing is measured at DC, and the gate filter of the tail mirror rolls off the noise from ib_vco
    and the pushing alike, so the supply noise is divided by the gain at the lowest frequency, not at each.
    """
    (frequency, supply), (check, input_referred) = output, referred
    if frequency.shape != check.shape or not np.allclose(frequency, check) or input_referred[0] <= 0:
        raise MeasurementError("supply and input noise spectra do not match")
    return frequency, supply * input_referred[0] / supply[0]


def sweep_text(band_edges=LOW_BAND, points=POINTS_PER_DECADE):
    return f"dec {points} {band_edges[0]:g} {band_edges[1]:g}"


def read_spectrum(path, points=None):
    """Frequency and spectral density (unit squared per Hz) from a wrdata file of one noise vector.

    ngspice writes root spectral densities, so they are squared here. A missing file, a garbled line, a
    negative or non-finite value or a wrong point count fails.
    """
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasurementError(f"missing noise output {path.name}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path.name}: unreadable noise output ({error})") from None
    if data.shape[0] < 1 or data.shape[1] != 2:
        raise MeasurementError(f"{path.name}: expected frequency and one density, got shape {data.shape}")
    frequency, density = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(data)) and np.all(frequency > 0) and np.all(density >= 0)):
        raise MeasurementError(f"{path.name}: a frequency or density is not a finite positive number")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path.name}: frequencies do not rise")
    if points is not None and frequency.size != points:
        raise MeasurementError(f"{path.name}: {frequency.size} points where {points} were asked")
    return frequency, density ** 2


def sweep_points(band_edges=LOW_BAND, points=POINTS_PER_DECADE):
    return int(round(np.log10(band_edges[1] / band_edges[0]) * points)) + 1


# pump and bias at the lock point

PUMP_STATES = {"idle": (0, 0), "up": (1, 0), "both": (1, 1), "dn": (0, 1)}


def pump_deck(env, code, out_voltage, band_edges=LOW_BAND):
    """The pump and its bias with out held at the lock voltage; output is the current into the filter.

    Every state of the PFD outputs is a static point of its own. ngspice's KLU solver breaks .noise, so
    this deck keeps the default solver.
    """
    vdd, vdd33 = env["vdd"], env["vdd33"]
    inputs = {"up": 0, "upb": vdd, "dn": 0, "dnb": vdd, "pre_en": 0, "pre0": 0, "pre1": 0, "pre2": 0}
    inputs.update({f"icp{bit}": vdd if code >> bit & 1 else 0 for bit in range(4)})
    drivers = "\n".join(f"v{name}_in {name}_in 0 dc {level:g}\nx{name}_buffer {name} {name}_in vdd_logic 0 sg13g2_buf_1"
                        for name, level in inputs.items())
    loads = "\n".join(f"xload_{name} ib_{name} ib_{name} 0 0 sg13_hv_nmos w=16u l=1u ad=9.6p as=9.6p pd=33.2u ps=33.2u"
                      for name in ("vco", "pre", "buf"))
    control = []
    for state, (up, dn) in PUMP_STATES.items():
        control += [f"alter vup_in dc={vdd * up:g}", f"alter vupb_in dc={vdd * (1 - up):g}",
                    f"alter vdn_in dc={vdd * dn:g}", f"alter vdnb_in dc={vdd * (1 - dn):g}",
                    f"noise v(sense) vforce {sweep_text(band_edges)}", "setplot previous",
                    f"wrdata pump_{state}.txt onoise_spectrum", "destroy all"]
    return f"""* pump and bias noise at the lock point
{preamble(env)}
vbias33 vdd33_bias 0 {vdd33:g}
vcp33 vdd33_cp 0 {vdd33:g}
vcp vdd_cp 0 {vdd:g}
vlogic vdd_logic 0 {vdd:g}
vpd_in pd_in 0 0
xpd_buffer pd pd_in vdd_logic 0 sg13g2_buf_1
xbias vdd33_bias 0 pd ib_cp ib_vco ib_pre ib_buf ib_ota bias
{loads}
{drivers}
xcp vdd33_cp vdd_cp 0 up upb dn dnb icp0 icp1 icp2 icp3 pre_en pre0 pre1 pre2 ib_cp ib_ota out cp
vforce out 0 dc {out_voltage:.6g} ac 1
hsense sense 0 vforce 1
.control
{chr(10).join(control)}
rusage all
.endc
.end
"""


# divider and PFD edges

# Inverting stages on the path of each edge that reaches the PFD's comparison, counted in the
# schematics: the prescaler's divide-by-2 slave and its three output inverters, the TSPC flip-flop's
# three stages and the two div drivers; on either PFD input two buffers, the flip-flop's clock inverter,
# its transmission gate and its output NOR.
EDGE_STAGES = {"divider": 9, "pfd_reference_side": 5, "pfd_divider_side": 5}
STAGE_FANOUT = 3


def stage_noise_deck(env):
    """One PFD inverter at its switching threshold, loaded by three more, for its output noise."""
    vdd = env["vdd"]
    loads = "\n".join(f"xload{index} out load{index} vdd 0 pfd_inv" for index in range(STAGE_FANOUT))
    return f"""* inverter noise at its threshold
{preamble(env)}
vsupply vdd 0 {vdd:g}
vin in 0 dc {vdd / 2:g} ac 1
xstage in out vdd 0 pfd_inv
{loads}
.control
dc vin 0 {vdd:g} {vdd / 600:g}
meas dc threshold find v(in) when v(out)={vdd / 2:g}
alter vin dc=$&threshold
echo "stage_threshold $&threshold"
noise v(out) vin dec 10 1e5 1e12
setplot noise2
echo "stage_output_noise $&onoise_total"
rusage all
.endc
.end
"""


def stage_edge_deck(env, edge=30e-12):
    """The same inverter driven by another through a real edge, for its output slew."""
    vdd = env["vdd"]
    loads = "\n".join(f"xload{index} out load{index} vdd 0 pfd_inv" for index in range(STAGE_FANOUT))
    return f"""* inverter output edge
{preamble(env)}
vsupply vdd 0 {vdd:g}
vsource source 0 pwl(0 0 100p 0 {100e-12 + edge:.4e} {vdd:g} 400p {vdd:g} {400e-12 + edge:.4e} 0)
xdriver source in vdd 0 pfd_inv
xstage in out vdd 0 pfd_inv
{loads}
.option method=trap
.control
tran 0.2p 700p 0 0.2p
wrdata edge.txt v(out)
rusage all
.endc
.end
"""


def echo_value(log, key):
    """The number echoed after `key`; a missing, repeated or unreadable line fails."""
    values = [line.split()[1:] for line in log.splitlines() if line.split()[:1] == [key]]
    if len(values) != 1 or len(values[0]) != 1:
        raise MeasurementError(f"expected one '{key}' line in the log, found {len(values)}")
    try:
        value = float(values[0][0])
    except ValueError:
        raise MeasurementError(f"unreadable '{key}' line: {values[0][0]}") from None
    if not np.isfinite(value):
        raise MeasurementError(f"'{key}' is not finite")
    return value


def slew_at_middle(time, voltage, vdd):
    """Largest |dV/dt| at the crossings of vdd/2 (V/s), the smaller of the rising and the falling edge."""
    slopes = {}
    derivative = np.gradient(voltage, time)
    for name, mask in (("rise", (voltage[:-1] < vdd / 2) & (voltage[1:] >= vdd / 2)),
                       ("fall", (voltage[:-1] > vdd / 2) & (voltage[1:] <= vdd / 2))):
        index = np.nonzero(mask)[0]
        if index.size != 1:
            raise MeasurementError(f"the stage output has {index.size} {name} crossings of vdd/2, not one")
        slopes[name] = abs(derivative[index[0]])
    return min(slopes.values())


# the runs behind one estimate

def analysis_cpu(log, name):
    """CPU seconds of a run from ngspice's report; a run with no transient counts no steps."""
    if "Transient timepoints" in log:
        return usage(log, name)
    cpu = [line.split("=")[1] for line in log.splitlines() if line.strip().startswith("Total analysis time")]
    if len(cpu) != 1:
        raise MeasurementError(f"{name}: no analysis time in the log")
    return 0, float(cpu[0])


def crossings_before(data, moment):
    tank = data["outp"] - data["outn"]
    crossings = rising_crossings(data["time"], tank)
    return crossings[crossings < moment]


def measure_oscillator(env, band, vtune, frequency_guess, folder, cost):
    """Impulse sensitivity, noise at the cycle's bias points, bias noise and pushing of the oscillator."""
    period_guess = 1 / frequency_guess
    runs = {}
    for sign, name in ((1, "plus"), (-1, "minus")):
        deck, times = kick_deck(env, band, vtune, period_guess, sign)
        log = run(deck, folder / f"kicks_{name}", f"kicks_{name}")
        cost.append((f"kicks_{name}", *analysis_cpu(log, f"kicks_{name}")))
        runs[name] = read_wrdata(folder / f"kicks_{name}" / f"kicks_{name}.txt", SHAPE_COLUMNS)
    tanks = {name: (data["time"], data["outp"] - data["outn"]) for name, data in runs.items()}
    period, phases, values = sensitivity(tanks["plus"], tanks["minus"], times)

    log = run(low_frequency_deck(env, band, vtune), folder / "low", "low")
    cost.append(("low", *analysis_cpu(log, "low")))
    nodeset = operating_nodeset(log)
    low = bias_referred(read_spectrum(folder / "low" / "low_output.txt", sweep_points()),
                        read_spectrum(folder / "low" / "low_input.txt", sweep_points()))

    # bias points from the last whole cycle before the first kick
    early = {name: column[runs["plus"]["time"] < times[0]] for name, column in runs["plus"].items()}
    _, points = cycle_points(early, skip=16)
    log = run(frozen_deck(env, band, vtune, points, 1 / period, nodeset), folder / "frozen", "frozen")
    cost.append(("frozen", *analysis_cpu(log, "frozen")))
    frozen = []
    for index in range(len(points)):
        frequency, density = read_spectrum(folder / "frozen" / f"frozen_{index}.txt", 2)
        if abs(frequency[0] * period - 1) > 1e-6:
            raise MeasurementError(f"frozen point {index}: density at {frequency[0]:.6g} Hz, not the oscillator's")
        frozen.append(density[0])

    log = run(push_deck(env, band, vtune, period_guess, PUSH_CURRENT), folder / "push", "push")
    cost.append(("push", *analysis_cpu(log, "push")))
    pushed = read_wrdata(folder / "push" / "push.txt", SHAPE_COLUMNS)
    gain = push_gain(crossings_before(pushed, times[0]), crossings_before(runs["plus"], times[0]), PUSH_CURRENT)

    return {"frequency": 1 / period, "isf": (phases, values),
            "frozen": (2 * np.pi * np.arange(len(points)) / len(points), np.asarray(frozen)),
            "low": low, "push": gain}


def measure_pump(env, code, out_voltage, folder, cost):
    log = run(pump_deck(env, code, out_voltage), folder / "pump", "pump")
    cost.append(("pump", *analysis_cpu(log, "pump")))
    return {state: read_spectrum(folder / "pump" / f"pump_{state}.txt", sweep_points()) for state in PUMP_STATES}


def measure_stage(env, folder, cost):
    """Edge jitter of one inverting stage (s rms): its output noise at threshold over its output slew."""
    log = run(stage_noise_deck(env), folder / "stage", "stage")
    cost.append(("stage", *analysis_cpu(log, "stage")))
    noise = echo_value(log, "stage_output_noise")
    log = run(stage_edge_deck(env), folder / "edge", "edge")
    cost.append(("edge", *analysis_cpu(log, "edge")))
    data = read_wrdata(folder / "edge" / "edge.txt", ["out"])
    return noise / slew_at_middle(data["time"], data["out"], env["vdd"])
