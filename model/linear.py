"""The linear loop: open and closed loop, bandwidth and phase margin from the same Parameters."""

import numpy as np
from scipy import optimize, signal

N_NOMINAL = 25.6


def _filter_parts(f, parameters):
    """The impedance seen by the pump at out, and the R3 pole from out to vtune."""
    p = parameters
    s = 2j * np.pi * np.asarray(f, dtype=float)
    c_vtune = p.c3 + p.c_vtune
    admittance = s * p.c2 + 1 / (p.r1 + 1 / (s * p.c1)) + 1 / (p.r3 + 1 / (s * c_vtune))
    return 1 / admittance, 1 / (1 + s * p.r3 * c_vtune)


def filter_impedance(f, parameters):
    """vtune per unit pump current into out (ohm), with the varactor input counted in the third pole."""
    impedance, pole = _filter_parts(f, parameters)
    return impedance * pole


def open_loop(f, parameters, kvco, icp, n=N_NOMINAL):
    """Loop gain at f (Hz) for an oscillator gain kvco (Hz/V) and a pump gain icp (A).

    The PFD samples once a reference period, which we count as a delay of half a period. icp is the
    charge a cycle per unit phase error near lock (Parameters.charge_slope). With the bleed the locked
    PFD works on one side of zero, so it scales with the UP current alone.
    """
    s = 2j * np.pi * np.asarray(f, dtype=float)
    sampling = np.exp(-s / (2 * parameters.f_ref))
    return icp * filter_impedance(f, parameters) * kvco / (n * s) * sampling


def closed_loop(f, parameters, kvco, icp, n=N_NOMINAL):
    """Jitter transfer from reference phase to output phase, normalised to 1 at low frequency."""
    gain = open_loop(f, parameters, kvco, icp, n)
    return gain / (1 + gain)


def bandwidth(parameters, kvco, icp, n=N_NOMINAL):
    """Highest frequency at which the jitter transfer is 3 dB below its low-frequency value (Hz)."""
    frequencies = np.logspace(3, 9, 2401)
    level = np.abs(closed_loop(frequencies, parameters, kvco, icp, n))
    above = np.flatnonzero(level >= 1 / np.sqrt(2))
    if not above.size or above[-1] == frequencies.size - 1:
        raise ValueError("the jitter transfer never falls 3 dB below its low-frequency value")
    index = above[-1]

    def excess(log_f):
        return abs(closed_loop(10**log_f, parameters, kvco, icp, n)) - 1 / np.sqrt(2)

    return float(10**optimize.brentq(excess, np.log10(frequencies[index]), np.log10(frequencies[index + 1])))


def crossover(parameters, kvco, icp, n=N_NOMINAL):
    """Frequency at which the loop gain falls through 1 (Hz)."""
    frequencies = np.logspace(3, 9, 2401)
    level = np.abs(open_loop(frequencies, parameters, kvco, icp, n))
    below = np.flatnonzero(level < 1)
    if not below.size or below[0] == 0:
        raise ValueError("the loop gain does not cross 1 between 1 kHz and 1 GHz")
    index = below[0]

    def excess(log_f):
        return np.log(abs(open_loop(10**log_f, parameters, kvco, icp, n)))

    return float(10**optimize.brentq(excess, np.log10(frequencies[index - 1]), np.log10(frequencies[index])))


def loop_phase(f, parameters):
    """Phase of the loop gain in degrees, unwrapped.

    It is summed from its parts, each inside its own half plane, because the whole lies near -180 degrees
    and np.angle would fold it there.
    """
    impedance, pole = _filter_parts(f, parameters)
    delay = 360 * np.asarray(f, dtype=float) / (2 * parameters.f_ref)
    return -90 + np.degrees(np.angle(impedance)) + np.degrees(np.angle(pole)) - delay


def phase_margin(parameters, kvco, icp, n=N_NOMINAL):
    """180 degrees plus the loop gain's phase at crossover."""
    return float(180 + loop_phase(crossover(parameters, kvco, icp, n), parameters))


def vco_step_response(t, parameters, kvco, icp, delta_f, n=N_NOMINAL):
    """Phase error (s, divider minus reference edge) after the oscillator jumps by delta_f at t = 0.

    The loop is taken as rational, with the sampling delay as a first-order Pade term, so that scipy can
    give the time response. With Z = (1 + s R1 C1) / (s P(s)), the error E = delta_f N P (1 + s T/4) / den
    has no pole at zero, and the divider edge moves by -E / f_vco.
    """
    p = parameters
    c_vtune = p.c3 + p.c_vtune
    tau1, tau3 = p.r1 * p.c1, p.r3 * c_vtune
    quarter = 1 / (4 * p.f_ref)
    # P(s) = C2 (1 + s tau1)(1 + s tau3) + C1 (1 + s tau3) + Cv (1 + s tau1)
    shape = np.polyadd(np.polyadd(np.polymul([tau1, 1], [tau3, 1]) * p.c2, np.array([p.c1 * tau3, p.c1])),
                       np.array([c_vtune * tau1, c_vtune]))
    gain = icp * kvco
    numerator = delta_f * n * np.polymul(shape, [quarter, 1])
    denominator = np.polyadd(n * np.polymul(np.polymul([1, 0, 0], shape), [quarter, 1]),
                             gain * np.polymul([tau1, 1], [-quarter, 1]))
    _, response = signal.impulse((numerator, denominator), T=np.asarray(t, dtype=float))
    f_vco = n * p.f_ref
    return -response / f_vco
