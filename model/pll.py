"""Edge-by-edge model of the Gerspan loop."""

import copy
import math

import numpy as np


class Filter:
    """The passive third-order filter with the varactor on vtune, solved exactly between edges.

    The nodes are out (C2), c1 (C1 behind R1) and vtune (C3 and the varactor behind R3), so
    C dx/dt = G x + e_out i for a pump current i that is constant over the interval. G is symmetric,
    so S = C^-1/2 G C^-1/2 has real eigenvalues and orthonormal eigenvectors, and in the modal
    coordinates y = Q^T C^1/2 x every mode is y' = lambda y + beta i, which integrates in closed form.
    """

    OUT, C1, VTUNE = 0, 1, 2

    def __init__(self, parameters):
        p = parameters
        g1, g3 = 1 / p.r1, 1 / p.r3
        self.conductance = np.array([[-(g1 + g3), g1, g3],
                                     [g1, -g1, 0.0],
                                     [g3, 0.0, -g3]])
        self.capacitance = np.array([p.c2, p.c1, p.c3 + p.c_vtune])
        root = np.sqrt(self.capacitance)
        symmetric = self.conductance / np.outer(root, root)
        rates, modes = np.linalg.eigh(symmetric)
        self.rates = [float(rate) for rate in rates]
        self.to_nodes = modes / root[:, None]
        self.to_modes = modes.T * root[None, :]
        self.beta = modes.T @ (np.array([1.0, 0.0, 0.0]) / root)

        # the preset holds out at the tap, and c1 and vtune relax towards it
        self.preset_tau = np.array([p.r1 * p.c1, p.r3 * (p.c3 + p.c_vtune)])

    @staticmethod
    def _phi(rate, h):
        """(exp(rate h) - 1) / rate and (exp(rate h) - 1 - rate h) / rate^2, without cancellation."""
        z = rate * h
        if abs(z) < 1e-4:
            return h * (1 + z / 2 + z * z / 6), h * h * (0.5 + z / 6 + z * z / 24)
        grown = math.expm1(z)
        return grown / rate, (grown - z) / (rate * rate)

    def step(self, x, current, h):
        """Node voltages after h seconds of a constant pump current, and the integral of vtune over them."""
        y = self.to_modes @ x
        y_end = np.empty(3)
        integral = np.empty(3)
        for mode, rate in enumerate(self.rates):
            phi1, phi2 = self._phi(rate, h)
            forced = self.beta[mode] * current
            y_end[mode] = math.exp(rate * h) * y[mode] + phi1 * forced
            integral[mode] = phi1 * y[mode] + phi2 * forced
        return self.to_nodes @ y_end, float(self.to_nodes[self.VTUNE] @ integral)

    def preset_step(self, x, tap, h):
        decay = np.exp(-h / self.preset_tau)
        start = x[1:] - tap
        x_end = np.array([tap, *(tap + start * decay)])
        integral = tap * h + start[1] * self.preset_tau[1] * (1 - decay[1])
        return x_end, float(integral)

    def hold_step(self, x, tap, h, preset):
        return self.preset_step(x, tap, h) if preset else self.step(x, 0.0, h)


class Loop:
    """The loop from edge to edge: reference and divider edges, the tri-state PFD with its reset delay
    and UP widening, the pump and bleed, the filter's exact state and the oscillator's phase.

    The pump gives its DC currents. Its UP pulse is stretched or shortened by Parameters.up_stretch, in
    proportion to the phase error's distance from the locked offset and up to slope_span, so that a cycle's
    charge rises with the measured charge slope near lock and with the DC UP current further out.

    Controls (band, tap, pre_en, icp, pd) are plain attributes that the caller may change between calls
    of advance(). vco_frequency, when given, is a callable (band, vtune) -> Hz that replaces the band table.
    """

    def __init__(self, parameters, vco_frequency=None):
        self.parameters = parameters
        self.vco_frequency = vco_frequency or parameters.frequency
        self.filter = Filter(parameters)
        self.period = 1 / parameters.f_ref

        self.band = 4
        self.tap = 3
        self.pre_en = False
        self.icp = parameters.icp_table[self.tap]
        self.pd = False

        self.time = 0.0
        self.state = np.full(3, parameters.taps[self.tap])
        self.next_ref = 1
        self.remaining = None       # oscillator cycles left in the present divider period
        self.modulus = None
        self.divider_time = None    # a placed divider edge, which ends the present period whatever its count
        self.cycles = 0.0           # oscillator cycles since time zero

        # PFD
        self.up_set = self.dn_set = False
        self.up_time = self.dn_time = None
        self.reset_time = None
        self.up_current_end = None
        self.dn_current = False
        self.up_current = False
        self.phase_error = 0.0
        self.pending = []           # [ref edge, deadline, late or None]

    # readable state

    @property
    def vtune(self):
        return float(self.state[Filter.VTUNE])

    @property
    def frequency(self):
        return 0.0 if self.pd else self.vco_frequency(self.band, self.vtune)

    def _pump_current(self):
        if self.pd or self.pre_en:
            return 0.0
        p = self.parameters
        return p.icp_up[self.icp] * self.up_current - p.icp_dn[self.icp] * self.dn_current - p.bleed[self.icp]

    def start(self, state, lead, divider_edge):
        """Free the pump with the filter nodes at state (out, c1, vtune), lead before the next reference
        edge, and place the next divider edge divider_edge after that reference edge (negative when the
        divider comes first). The divider counts its modulus from that edge on."""
        state = np.array(state, dtype=float)
        if state.shape != (3,) or not np.all(np.isfinite(state)):
            raise ValueError(f"filter state {state} is not three voltages")
        if not 0 < lead <= self.period or not abs(divider_edge) < self.period / 2:
            raise ValueError(f"start {lead} s before the reference with the divider {divider_edge} s from it "
                             "lies outside one period")
        reference = self.next_ref * self.period
        if reference + divider_edge < reference - lead:
            raise ValueError("the placed divider edge comes before the start")
        self.state = state
        self.pre_en = False
        self.time = reference - lead
        self.divider_time = reference + divider_edge
        self.remaining = 0.0

    # filter and oscillator over one interval

    def _evolve(self, h):
        """State after h, and the oscillator cycles counted over it, for the present pump current."""
        tap = self.parameters.taps[self.tap]
        if self.pre_en or self.pd:
            x, integral = self.filter.hold_step(self.state, tap, h, self.pre_en)
        else:
            x, integral = self.filter.step(self.state, self._pump_current(), h)
        if self.pd:
            return x, 0.0
        v0 = self.vtune
        f0 = self.vco_frequency(self.band, v0)
        gain = (self.vco_frequency(self.band, v0 + 1e-3) - self.vco_frequency(self.band, v0 - 1e-3)) / 2e-3
        return x, f0 * h + gain * (integral - v0 * h)

    def _divider_edge(self, horizon):
        """Time from now to the next divider edge if it comes within horizon, else None."""
        if self.pd or self.remaining is None:
            return None
        if self.divider_time is not None:
            h = max(self.divider_time - self.time, 0.0)
            return h if h <= horizon else None
        if self.remaining <= 0:
            return 0.0
        _, cycles = self._evolve(horizon)
        if cycles < self.remaining:
            return None
        h = horizon * self.remaining / cycles
        for _ in range(8):
            x, cycles = self._evolve(h)
            rate = self.vco_frequency(self.band, float(x[Filter.VTUNE]))
            correction = (cycles - self.remaining) / rate
            h = min(max(h - correction, 0.0), horizon)
            if abs(correction) < 1e-16:
                break
        return h

    def _move(self, h, exact=None):
        self.state, cycles = self._evolve(h)
        self.time = self.time + h if exact is None else exact
        self.cycles += cycles
        if self.remaining is not None:
            self.remaining -= cycles

    # PFD events

    def _both_set(self):
        self.phase_error = self.dn_time - self.up_time
        self.reset_time = self.time + self.parameters.reset_delay
        stretch = self.parameters.up_stretch(self.icp, self.phase_error)
        self.up_current_end = max(self.time, self.reset_time + self.parameters.up_widening + stretch)

    def _reference_edge(self):
        p = self.parameters
        offset = p.locked_offset(self.icp)
        if self.reset_time is None and not self.up_set:
            self.up_set, self.up_time = True, self.time
            self.up_current = True
        if self.dn_set:
            # the divider came first: late when it led by more than the DN threshold
            late = self.dn_time - self.time < offset - p.late_threshold_dn
            self.pending.append([self.time, self.time, late])
        else:
            self.pending.append([self.time, self.time + offset + p.late_threshold, None])
        if self.up_set and self.dn_set and self.reset_time is None:
            self._both_set()

    def _divider_edge_event(self, modulus):
        if self.divider_time is not None:
            self.divider_time = None
            self.remaining = 0.0
        self.remaining += modulus
        self.modulus = modulus
        if self.reset_time is None and not self.dn_set:
            self.dn_set, self.dn_time = True, self.time
            self.dn_current = True
            for entry in self.pending:
                if entry[2] is None:
                    entry[2] = False
        if self.up_set and self.dn_set and self.reset_time is None:
            self._both_set()

    def _reset(self):
        self.up_set = self.dn_set = False
        self.dn_current = False
        self.reset_time = None

    # main entry

    def advance(self, t_end, modulus):
        """Run to t_end. Returns the divider edge times in (now, t_end] and a (time, late) pair for every
        reference edge in (now, t_end]; each divider period that starts in the interval counts modulus
        oscillator cycles."""
        if not 24 <= modulus <= 27:
            raise ValueError(f"modulus {modulus} is outside 24..27")
        if t_end < self.time:
            raise ValueError(f"t_end {t_end} lies before the present time {self.time}")
        if self.pd:
            self.remaining = None
        elif self.remaining is None:
            self.remaining = float(modulus)
            self.modulus = modulus
        first_ref = self.next_ref
        divider_edges = self._run(t_end, modulus)

        # A late flag still open at t_end is decided by running a copy on to its deadline with the
        # present controls, so a control changed inside that deadline does not reach it.
        refs = [(self.period * k) for k in range(first_ref, self.next_ref)]
        undecided = [entry for entry in self.pending if entry[2] is None and entry[0] in refs]
        if undecided:
            ahead = copy.deepcopy(self)
            ahead._run(max(entry[1] for entry in undecided), modulus)
            decided = {entry[0]: entry[2] for entry in ahead.pending}
            for entry in undecided:
                entry[2] = decided[entry[0]]
        late = [(entry[0], bool(entry[2])) for entry in self.pending if entry[0] in refs]
        self.pending = [entry for entry in self.pending if entry[2] is None]
        return divider_edges, late

    def _run(self, t_end, modulus):
        divider_edges = []
        while self.time < t_end:
            t_ref = self.next_ref * self.period
            candidates = [t_end, t_ref]
            if self.reset_time is not None:
                candidates.append(self.reset_time)
            if self.up_current_end is not None:
                candidates.append(self.up_current_end)
            candidates += [entry[1] for entry in self.pending if entry[2] is None]
            t_next = max(min(candidates), self.time)
            h = self._divider_edge(t_next - self.time)
            if h is not None:
                self._move(h, exact=self.divider_time)
                divider_edges.append(self.time)
                self._divider_edge_event(modulus)
                continue
            self._move(t_next - self.time, exact=t_next)

            if self.up_current_end is not None and self.time >= self.up_current_end:
                self.up_current = False
                self.up_current_end = None
            if self.reset_time is not None and self.time >= self.reset_time:
                self._reset()
            for entry in self.pending:
                if entry[2] is None and self.time >= entry[1]:
                    entry[2] = True
            if self.time >= t_ref:
                self._reference_edge()
                self.next_ref += 1
        return divider_edges
