"""Behavioural closed loop with the MASH in d_cosim."""

import math
import pathlib

FRACTION_BITS = 24

DEFAULTS = {
    # reference and divider word
    "fref": 150e6,
    "n_int": 25,
    "n_frac": round(0.6 * 2**FRACTION_BITS),
    # pump and PFD
    "icp": 250e-6,
    "bleed": 0.08,
    "reset_delay": 200e-12,
    # loop filter
    "r1": 10e3,
    "c1": 150e-12,
    "c2": 4.5e-12,
    "r3": 400.0,
    "c3": 0.5e-12,
    "cvar": 1e-12,
    # oscillator
    "f0": 3.84e9,
    "kvco": 80e6,
    "vtune0": 1.2,
    "vstart": 1.2,
    # run
    "first_edge": 1e-9,
    "hold": 20e-9,
    "phase_step": 0.5e-9,
    "cycles": 450,
    "step": 10e-12,
    "edge": 50e-12,
}

TRACES = ("ref", "div", "up", "dn", "vtune", "c1")


def reference_edges(params):
    """Rising edges of the reference; from the end of the hold on they come phase_step earlier, so div lags more."""
    period = 1 / params["fref"]
    stop = params["hold"] + params["cycles"] * period
    edges = []
    index = 0
    while True:
        edge = params["first_edge"] + index * period
        if edge >= params["hold"]:
            edge -= params["phase_step"]
        if edge > stop:
            return edges, stop
        edges.append(edge)
        index += 1


def reference_source(params, edges):
    period = 1 / params["fref"]
    edge = params["edge"]
    points = ["0 0"]
    for rise in edges:
        fall = rise + period / 2
        points += [f"{rise:.6e} 0", f"{rise + edge:.6e} {{vdd}}", f"{fall:.6e} {{vdd}}", f"{fall + edge:.6e} 0"]
    lines = ["Vref_source ref_source 0 PWL("]
    for start in range(0, len(points), 8):
        lines.append("+ " + " ".join(points[start:start + 8]))
    lines.append("+ )")
    return "\n".join(lines)


def word_bits(value, width):
    return ["one" if (value >> bit) & 1 else "zero" for bit in range(width - 1, -1, -1)]


def mash_block(vvp, n_int, n_frac, release):
    """The MASH 1-1 in Icarus through d_cosim, clocked by net ref, with s0 and s1 through kit buffers."""
    inputs = " ".join(["ref_d", "rst_n", "one"] + word_bits(int(n_int), 5) + word_bits(int(n_frac), FRACTION_BITS))
    return f"""* logic bridges
* One threshold, because a band between in_low and in_high gives X, and Verilog takes 0 to X and X to 1
* as two rising edges.
.model logic_in adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high={{vdd}} t_rise=50p t_fall=50p)
.model counter_out dac_bridge(out_low=0 out_high={{vdd}} t_rise=1p t_fall=1p)
Aone one high
.model high d_pullup
Azero zero low
.model low d_pulldown
Aref [ref] [ref_d] logic_in

* power-on reset of the logic, released before the first reference edge
Vrst rst_source 0 PWL(0 {{vdd}} 0.1n {{vdd}} 0.15n 0 {release:.4e} 0 {release + 10e-12:.4e} {{vdd}})
Arst [rst_source] [rst_n] logic_in

* MASH 1-1 in Icarus, s through kit buffers
* The output delay is the clock-to-output time of the falling-edge register.
Amash [{inputs}] [s1_d s0_d] mash
.model mash d_cosim(simulation="ivlng" sim_args=["{vvp}"] delay=150p)
As_out [s1_d s0_d] [s1_logic s0_logic] logic_out
xbuf_s1 s1 s1_logic vdd 0 sg13g2_buf_1
xbuf_s0 s0 s0_logic vdd 0 sg13g2_buf_1
* estimated wire loads
Cw_s1 s1 0 5f
Cw_s0 s0 0 5f
"""


def trace_vector(name):
    """A net name as its voltage vector; a name already written as a vector, such as i(vsense), stays."""
    return name if name.endswith(")") and "(" in name else f"v({name})"


def loop_deck(params, preamble, vvp, data_path, core=None, traces=TRACES, initial=None):
    """The deck text of one behavioural loop run; params is DEFAULTS updated by the caller.

    core, when given, replaces the behavioural PFD, pump and filter with other lines that take nets ref
    and div and drive vtune; initial then gives its .ic lines and traces the nets or vectors to write.
    """
    unknown = set(params) - set(DEFAULTS)
    if unknown:
        raise ValueError("unknown loop parameters: " + ", ".join(sorted(unknown)))
    p = dict(DEFAULTS, **params)
    if not 0 <= p["n_frac"] < 2**FRACTION_BITS or p["n_int"] not in (25, 26):
        raise ValueError(f"divider word {p['n_int']} + {p['n_frac']} / 2^24 is outside the modulator's range")
    period = 1 / p["fref"]
    edges, stop = reference_edges(p)
    sharpness = 2.2 / (p["edge"] * 2 * math.pi * p["fref"])

    # We start the divider at its locked phase, where the bleed makes ref lead div by bleed * period. Its first
    # period uses the reset code (N = 25) ahead of the modulator's sequence, so that edge is placed later by
    # the difference from the mean modulus.
    mean_modulus = p["n_int"] + p["n_frac"] / 2**FRACTION_BITS
    first_div = p["first_edge"] + p["bleed"] * period + (mean_modulus - 25) / p["f0"]
    div_phase0 = -(p["fref"] * first_div) % 1.0

    pump_release = p["hold"]
    release = p["first_edge"] / 2
    traces = " ".join(trace_vector(name) for name in traces)

    if core is None:
        core = f"""* PFD, reset through the AND gate and the flop reset
Aup_flop one ref_d NULL pfd_reset up_d NULL pfd_flop
Adn_flop one div_d NULL pfd_reset dn_d NULL pfd_flop
Apfd_reset [up_d dn_d] pfd_reset pfd_and
.model pfd_flop d_dff(clk_delay=50p set_delay=50p reset_delay=50p rise_delay=1p fall_delay=1p)
.model pfd_and d_and(rise_delay={p['reset_delay'] - 50e-12:.4e} fall_delay=50p)
Apfd_out [up_d dn_d] [up dn] logic_out

* charge pump, held off for the preset
Vpump pump_on 0 PWL(0 0 {pump_release:.6e} 0 {pump_release + 10e-12:.6e} 1)
Bpump 0 cpout I = {{icp}}*v(pump_on)*(v(up)/{{vdd}} - v(dn)/{{vdd}} - {{bleed}})

* loop filter and varactor load
R1 cpout c1 {p['r1']:.6g}
C1 c1 0 {p['c1']:.6g}
C2 cpout 0 {p['c2']:.6g}
R3 cpout vtune {p['r3']:.6g}
C3 vtune 0 {p['c3']:.6g}
Cvar vtune 0 {p['cvar']:.6g}"""
        initial = f".ic v(cpout)={p['vstart']:.6g} v(c1)={p['vstart']:.6g} v(vtune)={p['vstart']:.6g}"
    initial += " v(vco_phase)=0 v(div_phase)=0"

    return f"""* gerspan behavioural loop, MASH 1-1 in d_cosim
{preamble}
.param icp={p['icp']:.6g} bleed={p['bleed']:.6g} fref={p['fref']:.9g}
.param f0={p['f0']:.9g} kvco={p['kvco']:.6g} vtune0={p['vtune0']:.6g}
.param sharpness={sharpness:.6g} div_phase0={div_phase0:.9f}
.param twopi=6.283185307179586

Vvdd vdd 0 {{vdd}}

{mash_block(vvp, p['n_int'], p['n_frac'], release)}

* reference, 50 ohm source
{reference_source(p, edges)}
Rref ref_source ref 50
* estimated wire load
Cw_ref ref 0 10f

{core}

* oscillator: frequency in GHz, excess phase in cycles on 1 nF
Bfrequency frequency 0 V = ({{f0}} + {{kvco}}*(v(vtune) - {{vtune0}}))*1e-9
Bvco_phase 0 vco_phase I = (v(frequency)*1e9 - {{f0}})*1e-9
Cvco_phase vco_phase 0 1n
Bvco vco 0 V = {{vdd}}/2*(1 + sin({{twopi}}*({{f0}}*time + v(vco_phase))))

* divider by 24 + s, s taken at each div rising edge
Adiv [div] [div_d] logic_in
* The divider integrates the oscillator frequency over the modulus, so div needs no step per VCO cycle.
Adiv_in [s1 s0] [s1_in s0_in] logic_in
Alatch1 s1_in div_d NULL NULL n1_d NULL latch_low
Alatch0 s0_in div_d NULL NULL n0_d NULL latch_high
.model latch_low d_dff(clk_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model latch_high d_dff(clk_delay=1p rise_delay=1p fall_delay=1p ic=1)
An_out [n1_d n0_d] [n1 n0] counter_out
Bdiv_phase 0 div_phase I = (v(frequency)*1e9/(24 + 2*v(n1)/{{vdd}} + v(n0)/{{vdd}}) - {{fref}})*1e-9
Cdiv_phase div_phase 0 1n
Bdiv div_source 0 V = {{vdd}}/2*(1 + tanh({{sharpness}}*sin({{twopi}}*({{fref}}*time + v(div_phase) + {{div_phase0}}))))
Rdiv div_source div 100
* estimated wire load
Cw_div div 0 5f

{initial}
.option method=trap
.tran {p['step']:.4e} {stop:.6e} 0 {p['step']:.4e}

.control
run
wrdata {data_path} {traces}
rusage all
.endc
.end
"""


def run_length(params):
    p = dict(DEFAULTS, **params)
    return reference_edges(p)[1]


def default_vvp(root):
    return pathlib.Path(root) / "build" / "rtl" / "mash11.vvp"
