"""Loop parameters in SI units, as planned or as measured at one corner."""

import bisect
import dataclasses
import json
import math
import pathlib

import numpy as np

F_REF = 150e6
CODES = 16
TAP_COUNT = 7
BAND_COUNT = 8
# The ICP table's reset value in the register block (regs), one pump code for each preset tap. Every bench
# and corner programs this table.
ICP_RESET = [6] * TAP_COUNT
# Half-width of the phase error range around the locked offset over which the pump's charge slope holds.
SLOPE_SPAN = 0.2e-9


class ParameterError(ValueError):
    pass


@dataclasses.dataclass
class Parameters:
    """Everything the loop model needs.

    Pump currents and the bleed are given for every one of the 16 codes, because the bleed mirror copies
    the pump reference and so scales with the code. The late thresholds are counted from the locked
    phase offset: late rises when the phase error lies more than late_threshold beyond it on the UP side
    (the reference leads further) or more than late_threshold_dn on the DN side. band_table holds, for
    each band, (vtune, frequency) points that the model interpolates linearly and extends beyond the ends
    along the end segments. A band with no points was not measured: a bench that compares the loop in one
    band measures that band alone, and the model refuses to run in any other.

    pump_slope is the charge a cycle sends out per unit phase error near the locked offset, measured at
    code slope_code by the PFD running into the pump. It is not the DC UP current, because the pump's
    switching moves the charge of a pulse away from Iup times its width. We take the ratio of slope to DC
    current as the same at every code. Without a slope the DC UP current stands in for it.
    """

    f_ref: float
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float
    c_vtune: float
    icp_up: list
    icp_dn: list
    bleed: list
    reset_delay: float
    up_widening: float
    late_threshold: float
    taps: list
    band_table: list
    icp_table: list
    late_threshold_dn: float = None
    pump_slope: float = None
    slope_code: int = None
    slope_span: float = SLOPE_SPAN

    def __post_init__(self):
        self.icp_up = [float(value) for value in self.icp_up]
        self.icp_dn = [float(value) for value in self.icp_dn]
        self.bleed = [float(value) for value in self.bleed]
        self.taps = [float(value) for value in self.taps]
        self.icp_table = [int(value) for value in self.icp_table]
        self.band_table = [[(float(v), float(f)) for v, f in band] for band in self.band_table]
        if self.late_threshold_dn is None:
            self.late_threshold_dn = self.late_threshold
        if (self.pump_slope is None) != (self.slope_code is None):
            raise ParameterError("pump_slope and slope_code go together")
        if self.pump_slope is not None:
            self.pump_slope, self.slope_code = float(self.pump_slope), int(self.slope_code)
        self.slope_span = float(self.slope_span)
        self.check()

    @property
    def icp(self):
        return [(up + dn) / 2 for up, dn in zip(self.icp_up, self.icp_dn)]

    def check(self):
        for name in ("f_ref", "r1", "c1", "c2", "r3", "c3", "c_vtune", "reset_delay", "late_threshold",
                     "late_threshold_dn"):
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise ParameterError(f"{name} = {value} is not a positive number")
        if not np.isfinite(self.up_widening):
            raise ParameterError("up_widening is not finite")
        if not np.isfinite(self.slope_span) or self.slope_span <= 0:
            raise ParameterError(f"slope_span = {self.slope_span} is not a positive number")
        if self.pump_slope is not None:
            if not np.isfinite(self.pump_slope) or self.pump_slope <= 0:
                raise ParameterError(f"pump_slope = {self.pump_slope} is not a positive current")
            if not 0 <= self.slope_code < CODES:
                raise ParameterError(f"slope_code {self.slope_code} is outside 0..{CODES - 1}")
        for name in ("icp_up", "icp_dn", "bleed"):
            values = getattr(self, name)
            if len(values) != CODES or not all(np.isfinite(values)) or min(values) < 0:
                raise ParameterError(f"{name} needs {CODES} finite currents of at least zero")
        if min(self.icp_up) <= 0 or min(self.icp_dn) <= 0:
            raise ParameterError("a pump code gives no current")
        if len(self.taps) != TAP_COUNT or any(np.diff(self.taps) <= 0):
            raise ParameterError(f"taps needs {TAP_COUNT} rising voltages")
        if len(self.icp_table) != TAP_COUNT or not all(0 <= code < CODES for code in self.icp_table):
            raise ParameterError(f"icp_table needs {TAP_COUNT} codes in 0..{CODES - 1}")
        if len(self.band_table) != BAND_COUNT:
            raise ParameterError(f"band_table needs {BAND_COUNT} bands")
        if not any(self.band_table):
            raise ParameterError("band_table has no measured band")
        for band, points in enumerate(self.band_table):
            if not points:
                continue
            vtune = [v for v, _ in points]
            if len(points) < 2 or any(np.diff(vtune) <= 0) or min(f for _, f in points) <= 0:
                raise ParameterError(f"band {band} needs two or more points at rising vtune")

    def measured(self, band):
        """Whether the band table holds points for the band."""
        return bool(self.band_table[band])

    def frequency(self, band, vtune):
        """Oscillator frequency from the band table, extended linearly beyond its end points."""
        points = self.band_table[band]
        if not points:
            raise ParameterError(f"band {band} was not measured")
        index = bisect.bisect_left(points, (vtune, -math.inf))
        index = min(max(index, 1), len(points) - 1)
        (v0, f0), (v1, f1) = points[index - 1], points[index]
        return f0 + (f1 - f0) * (vtune - v0) / (v1 - v0)

    def kvco(self, band, vtune, step=1e-3):
        return (self.frequency(band, vtune + step) - self.frequency(band, vtune - step)) / (2 * step)

    @property
    def slope_ratio(self):
        """The pump's charge slope near lock over its DC UP current, 1 without a measured slope."""
        if self.pump_slope is None:
            return 1.0
        return self.pump_slope / self.icp_up[self.slope_code]

    def charge_slope(self, code):
        """Charge per cycle per unit phase error near the locked offset (A), the pump's gain in the loop."""
        return self.slope_ratio * self.icp_up[code]

    def up_stretch(self, code, error):
        """Time added to the UP current's pulse at a phase error, so that a cycle's charge has the slope
        charge_slope near the locked offset and the DC current's beyond slope_span on either side.

        The stretch is zero at the locked offset, which therefore stays where the DC currents put it.
        """
        distance = min(max(error - self.locked_offset(code), -self.slope_span), self.slope_span)
        return (self.slope_ratio - 1) * distance

    def locked_offset(self, code):
        """Phase error (divider minus reference edge) at which one cycle's net pump charge is zero.

        The reference leads, so UP is the longer pulse: Iup (e + reset + widening) = Idn reset + Ibleed T.
        """
        up, dn, bleed = self.icp_up[code], self.icp_dn[code], self.bleed[code]
        return (bleed / self.f_ref + dn * self.reset_delay) / up - self.reset_delay - self.up_widening

    def lock_point(self, f_target):
        """The band and vtune nearest the table's middle that give f_target, or None outside every band."""
        best = None
        for band in range(BAND_COUNT):
            if not self.measured(band):
                continue
            low, high = self.taps[0] - 0.13, self.taps[-1] + 0.13
            f_low, f_high = self.frequency(band, low), self.frequency(band, high)
            if not f_low <= f_target <= f_high:
                continue
            for _ in range(60):
                middle = (low + high) / 2
                if self.frequency(band, middle) < f_target:
                    low = middle
                else:
                    high = middle
            vtune = (low + high) / 2
            centre = (self.taps[0] + self.taps[-1]) / 2
            if best is None or abs(vtune - centre) < abs(best[1] - centre):
                best = (band, vtune)
        return best

    def to_json(self):
        return json.dumps(dataclasses.asdict(self), indent=1)

    def save(self, path):
        pathlib.Path(path).write_text(self.to_json() + "\n")

    @classmethod
    def from_json(cls, text):
        try:
            fields = json.loads(text)
        except json.JSONDecodeError as error:
            raise ParameterError(f"parameters are not JSON: {error}") from None
        names = {field.name for field in dataclasses.fields(cls)}
        unknown = set(fields) - names
        missing = {field.name for field in dataclasses.fields(cls)
                   if field.default is dataclasses.MISSING} - set(fields)
        if unknown or missing:
            raise ParameterError(f"parameters: unknown {sorted(unknown)}, missing {sorted(missing)}")
        return cls(**fields)

    @classmethod
    def load(cls, path):
        return cls.from_json(pathlib.Path(path).read_text())


def plan():
    """The values of Gerspan architecture (Blocks, Budgets), for the logic bench and the model's own tests."""
    icp = [100e-6 + 25e-6 * code for code in range(CODES)]
    taps = [0.63 + 0.19 * index for index in range(TAP_COUNT)]
    # band 4 gives 3.84 GHz at 1.2 V, 82 MHz a band and 80 MHz/V
    band_table = [[(v, 3.84e9 + 82e6 * (band - 4) + 80e6 * (v - 1.2)) for v in taps] for band in range(BAND_COUNT)]
    return Parameters(
        f_ref=F_REF,
        r1=10e3, c1=150e-12, c2=4.5e-12, r3=400.0, c3=0.5e-12, c_vtune=1e-12,
        icp_up=icp, icp_dn=list(icp), bleed=[0.08 * value for value in icp],
        reset_delay=0.2e-9, up_widening=0.0, late_threshold=0.6e-9,
        taps=taps, band_table=band_table, icp_table=ICP_RESET,
    )
