"""Triangular down-spread on the whole divider word, as Gerspan architecture (Frequency plan) gives it."""

from model.mash import FRACTION_BITS, MODULUS

STEP = 916
HALF_PERIOD = 2344


class Spread:
    """The deviation rises by `step` LSB of the fraction a reference cycle for `half_period` cycles, then
    falls back to zero, and is subtracted from the whole N before it is split into integer and fraction.
    """

    def __init__(self, n_int=25, n_frac=round(0.6 * MODULUS), step=STEP, half_period=HALF_PERIOD):
        self.word = n_int * MODULUS + n_frac
        self.step = step
        self.half_period = half_period
        self.cycle = 0

    def deviation(self, cycle):
        position = cycle % (2 * self.half_period)
        rising = position if position <= self.half_period else 2 * self.half_period - position
        return rising * self.step

    def next(self):
        """The (n_int, n_frac) of the present cycle, then one cycle on."""
        word = self.word - self.deviation(self.cycle)
        self.cycle += 1
        return word >> FRACTION_BITS, word & (MODULUS - 1)
