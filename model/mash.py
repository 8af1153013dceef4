"""Python twin of rtl/mash11.sv, cycle for cycle."""

FRACTION_BITS = 24
MODULUS = 1 << FRACTION_BITS


class Mash11:
    """Two 24-bit accumulators updated at the rising edge of ref_clk, s registered at the falling edge.

    The caller gives the inputs at each edge, as the RTL sees them there: n_frac and enable at the rising
    edge, n_int at the falling edge.
    """

    def __init__(self):
        self.reset()

    def reset(self):
        self.acc1 = self.acc2 = 0
        self.carry1 = self.carry2 = self.carry2_last = 0
        self.s = 1

    def rising(self, n_frac, enable=True):
        if not 0 <= n_frac < MODULUS:
            raise ValueError(f"n_frac {n_frac} is not a 24-bit word")
        if not enable:
            self.acc1 = self.acc2 = 0
            self.carry1 = self.carry2 = self.carry2_last = 0
            return
        sum1 = self.acc1 + n_frac
        sum2 = self.acc2 + (sum1 % MODULUS)
        self.carry2_last = self.carry2
        self.carry1, self.acc1 = divmod(sum1, MODULUS)
        self.carry2, self.acc2 = divmod(sum2, MODULUS)

    def falling(self, n_int):
        if not 0 <= n_int < 32:
            raise ValueError(f"n_int {n_int} is not a 5-bit word")
        code = n_int - 24 + self.carry1 + self.carry2 - self.carry2_last
        # saturated as in the RTL, where a wrapped code would move the divider by four
        self.s = min(max(code, 0), 3)
        return self.s


def codes(n_int, n_frac, cycles):
    """s after each falling edge of `cycles` reference cycles from reset, with a fixed word."""
    mash = Mash11()
    out = []
    for _ in range(cycles):
        mash.rising(n_frac)
        out.append(mash.falling(n_int))
    return out
