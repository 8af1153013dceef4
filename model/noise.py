"""Random jitter estimate: the phase noise of each source, shaped by the loop and integrated."""

import bisect
import csv
import sys

import numpy as np
from scipy import signal

from model import linear
from model.mash import MODULUS, Mash11
from model.pll import Filter
from model.spread import HALF_PERIOD, Spread

BOLTZMANN = 1.380649e-23
BAND = (1e4, 1e8)
F_TARGET = 3.84e9
N_INT, N_FRAC = 25, round(0.6 * MODULUS)
GRID_POINTS = 4001
MASH_CYCLES = 2 ** 18
MASH_SEGMENT = 2 ** 14
CURVE_WARMUP = 2 ** 14
SPREAD_PERIOD = 2 * HALF_PERIOD
SOURCES = ("vco", "pump", "filter", "divider_pfd", "mash")

# An assumed 150 MHz crystal oscillator: L(f) in dBc/Hz at offsets in Hz, straight between points on a
# logarithmic frequency axis and flat beyond the last.
REFERENCE_PROFILE = ((1e2, -90.0), (1e3, -120.0), (1e4, -140.0), (1e5, -150.0), (1e6, -155.0))


class NoiseError(ValueError):
    pass


def frequency_grid(band=BAND, points=GRID_POINTS):
    return np.logspace(np.log10(band[0]), np.log10(band[1]), points)


def interpolate(f_new, f, density):
    """Spectral density at f_new, straight between points on log-log axes where it is positive."""
    f, density, f_new = (np.asarray(value, dtype=float) for value in (f, density, f_new))
    if np.min(f_new) < f[0] * (1 - 1e-9) or np.max(f_new) > f[-1] * (1 + 1e-9):
        raise NoiseError(f"spectrum known over {f[0]:.3g} to {f[-1]:.3g} Hz only")
    if np.all(density > 0):
        return 10 ** np.interp(np.log10(f_new), np.log10(f), np.log10(density))
    return np.interp(np.log10(f_new), np.log10(f), density)


def integrated_jitter(f, s_phi, f_out, band=BAND):
    """rms jitter (s) of a single-sided phase spectrum s_phi (rad^2/Hz at f_out) over band.

    The spectrum is taken straight between its points, so f must reach both ends of the band.
    """
    f = np.asarray(f, dtype=float)
    s_phi = np.asarray(s_phi, dtype=float)
    if f.shape != s_phi.shape or f.ndim != 1 or f.size < 2:
        raise NoiseError("frequency and spectrum must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(s_phi)) and np.all(s_phi >= 0)):
        raise NoiseError("a phase noise density is negative or not finite")
    if np.any(np.diff(f) <= 0) or f[0] > band[0] * (1 + 1e-9) or f[-1] < band[1] * (1 - 1e-9):
        raise NoiseError(f"spectrum over {f[0]:.3g} to {f[-1]:.3g} Hz does not span {band[0]:g} to {band[1]:g} Hz")
    inside = (f > band[0]) & (f < band[1])
    grid = np.concatenate([[band[0]], f[inside], [band[1]]])
    density = np.concatenate([np.interp([band[0]], f, s_phi), s_phi[inside], np.interp([band[1]], f, s_phi)])
    return float(np.sqrt(np.trapezoid(density, grid)) / (2 * np.pi * f_out))


def transfers(f, parameters, kvco, icp, n, open_loop=linear.open_loop):
    """Output phase per unit of a phase at the PFD input counted in output radians, and per unit of
    free-running oscillator phase."""
    gain = open_loop(f, parameters, kvco, icp, n)
    return gain / (1 + gain), 1 / (1 + gain)


# sources

def cycle_mean(first, second, points=720):
    """Mean over one cycle of the product of two periodic functions, each given as (phases, values)."""
    grid = 2 * np.pi * np.arange(points) / points
    values = [np.interp(grid, phases, samples, period=2 * np.pi) for phases, samples in (first, second)]
    return float(np.mean(values[0] * values[1]))


def vco_phase_noise(f, isf, frozen, paths):
    """Free-running oscillator phase noise (rad^2/Hz, single-sided).

    White noise enters through the impulse sensitivity h (rad/C) weighted by the tank current's noise
    at each point of the cycle, S_phi = <h^2 S> / (2 pi f)^2. Slow bias noise moves the frequency on each
    path by that path's pushing, S_phi = (push / f)^2 S, where paths maps a path's name to its pushing
    (Hz per unit) and its noise (frequencies, density in that unit squared per Hz).
    """
    phases, sensitivity = isf
    white = cycle_mean((phases, sensitivity ** 2), frozen)
    total = white / (2 * np.pi * np.asarray(f, dtype=float)) ** 2
    for push, spectrum in paths.values():
        total = total + push ** 2 * interpolate(f, *spectrum) / np.asarray(f, dtype=float) ** 2
    return total


def pump_duties(parameters, code):
    """Share of a reference period for each PFD state in lock. The bleed keeps UP the longer pulse."""
    offset = parameters.locked_offset(code) + parameters.up_widening
    both = parameters.reset_delay
    up, down = max(offset, 0.0), max(-offset, 0.0)
    shares = {state: time * parameters.f_ref for state, time in (("both", both), ("up", up), ("dn", down))}
    shares["idle"] = 1 - sum(shares.values())
    if shares["idle"] < 0:
        raise NoiseError(f"PFD pulses outlast the reference period: {shares}")
    return shares


def pump_noise(f, spectra, duties):
    """Pump output current noise (A^2/Hz) in lock from its private sources, given as the density of each
    static PFD state.

    The idle state's noise (bleed and off switches) flows all the time. The extra noise of a state that
    lasts a share d of each period is sampled by it: at low frequency it reaches the output as d^2 S(f),
    and its white floor, taken at the highest point of the sweep, folds down from the reference harmonics
    as (d - d^2) S. We add the states' low-frequency parts as if fully correlated, since the UP branch is
    on in both the UP and the both state.
    """
    idle = interpolate(f, *spectra["idle"])
    low = np.zeros(np.shape(f))
    folded = 0.0
    for state, share in duties.items():
        if state == "idle" or share == 0:
            continue
        frequency, density = spectra[state]
        extra = np.clip(interpolate(f, frequency, density) - idle, 0, None)
        floor = max(density[-1] - spectra["idle"][1][-1], 0.0)
        low = low + share * np.sqrt(extra)
        folded += (share - share ** 2) * floor
    return idle + low ** 2 + folded


def complex_interpolate(f_new, f, values):
    """A complex transfer at f_new, straight between points on a logarithmic frequency axis."""
    f, values, f_new = np.asarray(f, dtype=float), np.asarray(values), np.asarray(f_new, dtype=float)
    if np.min(f_new) < f[0] * (1 - 1e-9) or np.max(f_new) > f[-1] * (1 + 1e-9):
        raise NoiseError(f"transfer known over {f[0]:.3g} to {f[-1]:.3g} Hz only")
    axis = np.log10(f)
    return np.interp(np.log10(f_new), axis, values.real) + 1j * np.interp(np.log10(f_new), axis, values.imag)


def signed_transfer(transfers, duties):
    """Mean transfer over a reference period, each PFD state's transfer weighted by its duty.

    transfers maps each state to (frequencies, complex transfer). A state with a duty must have a transfer.
    """
    missing = [state for state, share in duties.items() if share and state not in transfers]
    if missing:
        raise NoiseError("no transfer for PFD state " + ", ".join(missing))
    frequency = next(iter(transfers.values()))[0]
    mean = np.zeros(np.shape(frequency), dtype=complex)
    for state, share in duties.items():
        if share:
            check, values = transfers[state]
            if np.shape(check) != np.shape(frequency) or not np.allclose(check, frequency):
                raise NoiseError(f"transfer of state {state} is on other frequencies")
            mean = mean + share * np.asarray(values)
    return frequency, mean


def pump_common_noise(f, common, transfers, duties):
    """Pump output current noise (A^2/Hz) in lock from the sources that every pump current shares.

    A common source moves the currents of all PFD states together, so its share at low frequency is
    its current into the shared node times the duty-weighted sum of the states' transfers, signs kept.
    In lock the bleed's charge balances UP's, so that sum is near zero. The rest of the periodic transfer
    folds the source's floor, taken at the highest point of the sweep, down from the reference harmonics
    as (<H^2> - <H>^2) S.
    """
    total = np.zeros(np.shape(f))
    for node, (frequency, density) in common.items():
        if node not in transfers:
            raise NoiseError(f"no transfers from the shared node {node}")
        transfer_frequency, mean = signed_transfer(transfers[node], duties)
        total = total + np.abs(complex_interpolate(f, transfer_frequency, mean)) ** 2 * interpolate(f, frequency, density)
        top = sum(share * abs(transfers[node][state][1][-1]) ** 2 for state, share in duties.items() if share)
        total = total + max(top - abs(mean[-1]) ** 2, 0.0) * density[-1]
    return total


def filter_vtune_noise(f, parameters, temperature):
    """vtune noise (V^2/Hz) from the thermal noise of R1 and R3, with the pump's output open."""
    p = parameters
    s = 2j * np.pi * np.asarray(f, dtype=float)
    zero = np.zeros_like(s)
    # nodes: out, vtune, between R1 and C1
    admittance = np.array([
        [s * p.c2 + 1 / p.r1 + 1 / p.r3, zero - 1 / p.r3, zero - 1 / p.r1],
        [zero - 1 / p.r3, s * (p.c3 + p.c_vtune) + 1 / p.r3, zero],
        [zero - 1 / p.r1, zero, s * p.c1 + 1 / p.r1],
    ]).transpose(2, 0, 1)
    impedance = np.linalg.inv(admittance)
    total = np.zeros(s.shape)
    for resistance, (node_a, node_b) in ((p.r1, (0, 2)), (p.r3, (0, 1))):
        transfer = impedance[:, 1, node_a] - impedance[:, 1, node_b]
        total += np.abs(transfer) ** 2 * 4 * BOLTZMANN * temperature / resistance
    return total


def reference_phase_noise(f, profile=REFERENCE_PROFILE):
    """Single-sided phase noise (rad^2/Hz at the reference) of a profile of L(f) in dBc/Hz."""
    offsets, levels = (np.array(column, dtype=float) for column in zip(*profile))
    if offsets.size < 2 or np.any(np.diff(offsets) <= 0) or not np.all(np.isfinite(levels)):
        raise NoiseError("reference profile must rise in offset with finite levels")
    f = np.asarray(f, dtype=float)
    if np.min(f) < offsets[0]:
        raise NoiseError(f"reference profile starts at {offsets[0]:g} Hz")
    level = np.interp(np.log10(f), np.log10(offsets), levels)
    return 2 * 10 ** (level / 10)


def edge_phase_noise(f, sigma_edge, f_ref, f_out):
    """White phase noise (output rad^2/Hz) of an edge jitter sigma_edge (s rms) at each PFD comparison."""
    sigma = 2 * np.pi * f_out * sigma_edge
    return np.full(np.shape(f), 2 * sigma ** 2 / f_ref)


def mash_codes(cycles=MASH_CYCLES, n_int=N_INT, n_frac=N_FRAC, spread=True):
    """s of every period from the model's MASH 1-1 and spread, and each period's modulus less the deviated
    N that the code stands for.

    The pipelined modulator codes each cycle's word one cycle later, so a code is held against the word of
    the cycle before, and the first code, the reset's, against N = 25.
    """
    mash = Mash11()
    profile = Spread(n_int, n_frac)
    codes = np.empty(cycles, dtype=int)
    error = np.empty(cycles)
    coded = 25.0
    for cycle in range(cycles):
        word_int, word_frac = profile.next() if spread else (n_int, n_frac)
        mash.rising(word_int, word_frac)
        codes[cycle] = mash.falling()
        error[cycle] = 24 + codes[cycle] - coded
        coded = word_int + word_frac / MODULUS
    return codes, error


def history_delays(codes, delays):
    """The divider's delay (s) in each period from a table of delay by (previous s, s)."""
    pairs = set(zip(codes[:-1].tolist(), codes[1:].tolist()))
    for key, value in delays.items():
        if (not isinstance(key, tuple) or len(key) != 2 or any(code not in (0, 1, 2, 3) for code in key)
                or not np.isfinite(value)):
            raise NoiseError(f"divider delay table: bad entry {key!r}: {value!r}")
    missing = sorted(pairs - set(delays))
    if missing:
        raise NoiseError(f"divider delay table lacks the histories {missing}")
    table = np.full((4, 4), np.nan)
    for (previous, code), value in delays.items():
        table[previous, code] = value
    # the first period has no previous s and takes the second's delay
    out = np.empty(codes.size)
    out[1:] = table[codes[:-1], codes[1:]]
    out[0] = out[1]
    return out


def mash_sequence(cycles=MASH_CYCLES, n_int=N_INT, n_frac=N_FRAC, spread=True, delays=None, f_out=F_TARGET):
    """The divider's instantaneous phase error from the MASH (output rad), from the model's MASH 1-1 and
    spread cycle for cycle, with the spread profile removed: the sum of each period's modulus less the
    deviated N of that cycle.

    With a table of the divider's delay by (previous s, s), each period's edge also moves by its delay,
    2 pi f_out times the delay in output radians, so a delay tied to s or to its changes folds the MASH
    noise into the loop's band, while a constant delay drops out.
    """
    codes, error = mash_codes(cycles, n_int, n_frac, spread)
    phase = 2 * np.pi * np.cumsum(error)
    if delays is not None:
        phase = phase + 2 * np.pi * f_out * history_delays(codes, delays)
    return phase - np.mean(phase)


def mash_phase_noise(f, sequence, f_ref, segment=MASH_SEGMENT):
    """Single-sided density (rad^2/Hz) of the sampled divider phase error, zero above half f_ref."""
    frequencies, density = signal.welch(sequence, fs=f_ref, window="hann", nperseg=segment, detrend="constant")
    f = np.asarray(f, dtype=float)
    if f.min() < frequencies[1]:
        raise NoiseError(f"MASH spectrum resolves {frequencies[1]:.3g} Hz, {f.min():.3g} Hz asked")
    out = np.zeros(f.shape)
    below = f < frequencies[-1]
    out[below] = interpolate(f[below], frequencies[1:], density[1:])
    return out


# the MASH through the pump's measured charge curve

def charge_curve(curve):
    """The measured charge curve as rising phase errors (s) and each cycle's net charge (C), checked.

    The charge must rise from below zero to above it over the curve, as a pump of the right sign gives it.
    """
    try:
        errors, charges = (np.asarray(values, dtype=float) for values in curve)
    except (TypeError, ValueError):
        raise NoiseError("the pump's charge curve is not two lists of numbers") from None
    if errors.ndim != 1 or errors.shape != charges.shape or errors.size < 3:
        raise NoiseError("the pump's charge curve needs three or more pairs of error and charge")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))) or np.any(np.diff(errors) <= 0):
        raise NoiseError("the pump's charge curve is not finite at rising errors")
    if not charges[0] < 0 < charges[-1]:
        raise NoiseError(f"the pump's charge runs from {charges[0] * 1e15:.1f} to {charges[-1] * 1e15:.1f} fC over "
                         "the curve, not from below zero to above it")
    return errors, charges


def curve_span(curve):
    errors = charge_curve(curve)[0]
    return f"{errors[0] * 1e12:.0f} to {errors[-1] * 1e12:.0f} ps"


def curve_zero(errors, charges):
    """The phase error at which the curve first crosses zero charge."""
    index = int(np.flatnonzero(charges >= 0)[0])
    low, high = charges[index - 1], charges[index]
    return errors[index - 1] + (errors[index] - errors[index - 1]) * -low / (high - low)


def curve_loop(parameters, kvco, curve, codes, error, lead_delays, f_out=F_TARGET):
    """Output phase (cycles) at each reference edge of the loop whose pump gives each cycle the charge of
    the measured curve at that cycle's phase error, and the share of cycles that fell outside the curve.

    The oscillator runs at f_out plus kvco times vtune's move from its start, and divider period k ends once
    it has counted 24 + codes[k] of its cycles. The PFD sees that edge lead_delays[k] later, and the cycle's
    charge reaches out as one impulse at the reference edge. The filter is solved exactly over each period.
    The phase is the output's own less the deviated N that each code stands for (error is each period's
    modulus less that N), so a spread leaves only the loop's offset in following its profile. Beyond the
    curve the charge goes on along its end segments.
    """
    errors, charges = charge_curve(curve)
    codes, error, lead_delays = (np.asarray(values) for values in (codes, error, lead_delays))
    if not codes.shape == error.shape == lead_delays.shape:
        raise NoiseError("codes, errors and delays differ in length")
    period = 1 / parameters.f_ref
    loop_filter = Filter(parameters)
    decay = np.diag([np.exp(rate * period) for rate in loop_filter.rates])
    grown = np.diag([Filter._phi(rate, period)[0] for rate in loop_filter.rates])
    transition = (loop_filter.to_nodes @ decay @ loop_filter.to_modes).tolist()
    integral = (loop_filter.to_nodes[Filter.VTUNE] @ grown @ loop_filter.to_modes).tolist()
    kick = 1 / parameters.c2

    # node voltages out, c1 and vtune from the start, and the output's cycles less the divider's count
    x0 = x1 = x2 = 0.0
    leads = (lead_delays - np.mean(lead_delays)).tolist()
    moduli = (24 + codes).tolist()
    lowest, highest = float(errors[0]), float(errors[-1])
    points, values = errors.tolist(), charges.tolist()
    last = len(points) - 1
    psi = -f_out * curve_zero(errors, charges)
    advance = f_out * period
    phase = np.empty(codes.size)
    outside = 0
    (a00, a01, a02), (a10, a11, a12), (a20, a21, a22) = transition
    g0, g1, g2 = integral
    for cycle in range(codes.size):
        phase[cycle] = psi
        lead = -psi / (f_out + kvco * x2) + leads[cycle]
        if not lowest - 2 * period < lead < highest + 2 * period:
            raise NoiseError(f"the loop lost lock at cycle {cycle}: phase error {lead * 1e12:.0f} ps")
        if lead < lowest or lead > highest:
            outside += 1
        index = min(max(bisect.bisect_left(points, lead), 1), last)
        low, high = points[index - 1], points[index]
        charge = values[index - 1] + (values[index] - values[index - 1]) * (lead - low) / (high - low)
        x0 += charge * kick
        moved = g0 * x0 + g1 * x1 + g2 * x2
        x0, x1, x2 = (a00 * x0 + a01 * x1 + a02 * x2, a10 * x0 + a11 * x1 + a12 * x2,
                      a20 * x0 + a21 * x1 + a22 * x2)
        if cycle + 1 < codes.size:
            psi += advance + kvco * moved - moduli[cycle + 1]
    return phase + np.cumsum(error), outside / codes.size


def without_profile(sequence, period=SPREAD_PERIOD):
    """The sequence over its whole periods of the spread, less their mean waveform, and the factor that
    gives back the random part's power which that mean took away."""
    count = sequence.size // period
    if count < 2:
        raise NoiseError(f"{sequence.size} cycles hold fewer than two spread periods of {period}")
    periods = np.reshape(sequence[:count * period], (count, period))
    return (periods - periods.mean(axis=0)).ravel(), count / (count - 1)


def mash_curve_noise(f, parameters, kvco, curve, delays, cycles=MASH_CYCLES, warmup=CURVE_WARMUP, spread=True,
                     f_out=F_TARGET):
    """Output phase noise (rad^2/Hz) of the MASH 1-1 through the loop with the pump's measured charge curve,
    spread on with the part locked to its profile removed, and the share of cycles outside the curve.

    The loop runs warmup cycles before the cycles analysed. With a table of the divider's delay by
    (previous s, s), each period's edge reaches the PFD that much later.
    """
    codes, error = mash_codes(warmup + cycles, spread=spread)
    delayed = np.zeros(codes.size) if delays is None else history_delays(codes, delays)
    phase, outside = curve_loop(parameters, kvco, curve, codes, error, delayed, f_out)
    phase = 2 * np.pi * phase[warmup:]
    gain = 1.0
    if spread:
        phase, gain = without_profile(phase)
    return gain * mash_phase_noise(f, phase, parameters.f_ref), outside


# the estimate

def shaped_sources(f, parameters, measured, kvco, icp, code, n, temperature, f_out,
                   open_loop=linear.open_loop):
    """Output phase noise of each source (rad^2/Hz), shaped by the loop, the free-running oscillator, and
    the parts of some sources, also shaped, for the log."""
    reference, oscillator = transfers(f, parameters, kvco, icp, n, open_loop)
    free_running = vco_phase_noise(f, measured["isf"], measured["frozen"], measured["paths"])
    duties = pump_duties(parameters, code)
    pump_gain = np.abs(reference * 2 * np.pi * n / icp) ** 2
    parts = {"pump_private": pump_gain * pump_noise(f, measured["pump"], duties)}
    parts["pump_common"] = pump_gain * pump_common_noise(f, measured["pump_common"], measured["pump_transfers"], duties)
    for name, path in measured["paths"].items():
        parts[f"vco_{name}"] = np.abs(oscillator) ** 2 * vco_phase_noise(f, measured["isf"], measured["frozen"],
                                                                         {name: path})
    parts["vco_tank"] = np.abs(oscillator) ** 2 * vco_phase_noise(f, measured["isf"], measured["frozen"], {})
    shaped = {
        "vco": np.abs(oscillator) ** 2 * free_running,
        "pump": parts["pump_private"] + parts["pump_common"],
        "filter": np.abs(oscillator * kvco / f) ** 2 * filter_vtune_noise(f, parameters, temperature),
        "divider_pfd": np.abs(reference) ** 2 * edge_phase_noise(f, measured["edge_jitter"], parameters.f_ref, f_out),
        "mash": np.abs(reference) ** 2 * mash_phase_noise(f, measured["mash"], parameters.f_ref),
    }
    parts["reference"] = np.abs(reference * n) ** 2 * reference_phase_noise(f)
    return shaped, free_running, parts


def jitter_by_source(f, shaped, f_out, band=BAND):
    """rms jitter of each source and their root-sum-square (ps)."""
    figures = {f"rj_{name}_ps": integrated_jitter(f, shaped[name], f_out, band) * 1e12 for name in SOURCES}
    figures["rj_ps"] = float(np.sqrt(sum(value ** 2 for value in figures.values())))
    return figures


def write_spectra(path, f, shaped, free_running, reference):
    """Output phase noise of each source as L(f) in dBc/Hz, half the single-sided phase density, with the
    total, the free-running oscillator and the reference's share, which the total leaves out.

    A density of zero (the MASH term above half the reference frequency) is written as nan.
    """
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", *[f"{name}_dbc_hz" for name in SOURCES], "total_dbc_hz",
                         "vco_free_running_dbc_hz", "reference_dbc_hz"])
        total = sum(shaped.values())
        for index, frequency in enumerate(f):
            columns = [shaped[name][index] for name in SOURCES] + [total[index], free_running[index], reference[index]]
            writer.writerow([f"{frequency:.6g}"] + [f"{10 * np.log10(value / 2):.3f}" if value > 0 else "nan"
                                                    for value in columns])


def log(text):
    print(text, file=sys.stderr, flush=True)


def jitter_estimate(parameters, measured, band, vtune, code, temperature, f_target=F_TARGET, n=None, spectra=None):
    """Estimated random jitter, in total and for each source (ps), from the measured sensitivities and spectra.

    measured holds the oscillator's impulse sensitivity ("isf"), its tank noise at held points of the
    cycle ("frozen"), the pushing and noise of its bias paths ("paths"), the pump's private spectrum in
    each PFD state ("pump"), the noise current into each node that every pump current shares with that
    node's transfer to out in each state ("pump_common", "pump_transfers"), the edge jitter of the
    divider and PFD path ("edge_jitter"), the divider's delay by (previous s, s) ("divider_delays") and the
    charge curve of the PFD into the pump, phase errors and each cycle's net charge ("pump_curve").
    The output phase noise of each source goes to the file spectra when given.

    The reference's share is given apart as rj_reference_ps and is not in rj_ps. It assumes a 150 MHz
    crystal oscillator of -90 dBc/Hz at 100 Hz, -120 at 1 kHz, -140 at 10 kHz, -150 at 100 kHz and a
    floor of -155 from 1 MHz (REFERENCE_PROFILE), through N times the closed loop.
    """
    n = f_target / parameters.f_ref if n is None else n
    kvco = parameters.kvco(band, vtune)
    icp = parameters.charge_slope(code)
    log(f"jitter estimate: band {band}, vtune {vtune:.3f} V, pump code {code}, Kvco {kvco / 1e6:.1f} MHz/V, "
        f"N {n:.3f}")

    measured = dict(measured)
    if "divider_delays" not in measured:
        raise NoiseError("no table of the divider's delay by modulus history")
    if "pump_curve" not in measured:
        raise NoiseError("no charge curve of the PFD into the pump")
    measured["mash"] = mash_sequence(delays=measured["divider_delays"], f_out=f_target)
    f = frequency_grid()
    shaped, free_running, parts = shaped_sources(f, parameters, measured, kvco, icp, code, n, temperature, f_target)
    # The MASH term of the row comes from the loop run cycle by cycle on the pump's measured curve; the
    # linear loop's term with the pump's slope near lock stays in the log.
    parts["mash_line"] = shaped["mash"]
    shaped["mash"], outside = mash_curve_noise(f, parameters, kvco, measured["pump_curve"],
                                               measured["divider_delays"], f_out=f_target)
    if spectra is not None:
        write_spectra(spectra, f, shaped, free_running, parts["reference"])
    figures = jitter_by_source(f, shaped, f_target)

    at_1mhz = 10 * np.log10(np.interp(1e6, f, free_running) / 2)
    one_mhz = np.array([1e6])
    tank_only = vco_phase_noise(one_mhz, measured["isf"], measured["frozen"], {})[0]
    pushed = {name: vco_phase_noise(one_mhz, measured["isf"], measured["frozen"], {name: path})[0] - tank_only
              for name, path in measured["paths"].items()}
    log(f"oscillator at 1 MHz: {10 * np.log10(tank_only / 2):.1f} dBc/Hz from the tank's own noise, "
        + ", ".join(f"{10 * np.log10(value / 2):.1f} dBc/Hz from the {name} path" for name, value in pushed.items())
        + " (estimate)")
    log(f"oscillator: {measured['frequency'] / 1e9:.4f} GHz, tank loaded by the prescaler and the output buffer, "
        "free-running phase noise "
        f"{at_1mhz:.1f} dBc/Hz at 1 MHz (estimate)")
    if "push" in measured:
        log("pushing: " + ", ".join(f"{gain / 1e12:.4g} MHz/uA of the {name}'s own current" for name, gain in
                                     measured["push"].items())
            + f", the ladder's transresistance {measured['ladder_transresistance'] / 1e3:.2f} kohm")
    if "stage_jitter" in measured:
        log(f"divider and PFD: {measured['stage_jitter'] * 1e15:.0f} fs a stage over {measured['edge_stages']} "
            f"stages, {measured['edge_jitter'] * 1e15:.0f} fs an edge (upper estimate, white only)")
    delays = np.array(list(measured["divider_delays"].values()))
    log(f"divider: delay over {delays.size} modulus histories spans {np.ptp(delays) * 1e12:.1f} ps, added to the "
        "MASH phase period by period")
    log(f"MASH: each cycle's pump charge from the measured curve over {curve_span(measured['pump_curve'])}, "
        f"{outside * 100:.3f}% of the cycles beyond it")
    log("random jitter 10 kHz to 100 MHz, spread on with the profile removed, estimated from simulated "
        "sensitivities and device noise, the reference counted apart:")
    for name in SOURCES:
        log(f"  {name:12s} {figures[f'rj_{name}_ps']:.3f} ps (estimate)")
    log(f"  {'total':12s} {figures['rj_ps']:.3f} ps (estimate, root-sum-square)")
    for name, shaped_part in parts.items():
        figures[f"rj_{name}_ps"] = integrated_jitter(f, shaped_part, f_target) * 1e12
    figures["mash_outside_pct"] = outside * 100
    log(f"MASH through the linear loop with the pump's slope near lock: {figures['rj_mash_line_ps']:.3f} ps "
        "(estimate, not in the total)")
    profile = ", ".join(f"{level:g} dBc/Hz at {offset:g} Hz" for offset, level in REFERENCE_PROFILE)
    log(f"reference: {figures['rj_reference_ps']:.3f} ps (estimate, not in the total) for an assumed 150 MHz "
        f"crystal oscillator of {profile} and flat beyond, through N times the closed loop")
    log("oscillator: " + ", ".join(f"{figures[f'rj_{name}_ps']:.3f} ps from the {name[4:]}" for name in parts
                                  if name.startswith("vco_")) + " (estimate)")
    log(f"pump: {figures['rj_pump_common_ps']:.3f} ps from the sources that every pump current shares, summed "
        f"with their signs over the PFD states, and {figures['rj_pump_private_ps']:.3f} ps from the rest (estimate)")
    return figures
