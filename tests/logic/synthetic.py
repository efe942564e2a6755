"""Synthetic link models"""

import numpy as np

TARGET_OHM = 50.0


def prbs7(count, start=0):
    """PRBS7 (x^7 + x^6 + 1) from the all-ones seed, bits start .. start + count - 1."""
    state = 0x7F
    bits = np.empty(start + count, dtype=np.uint8)
    for index in range(start + count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        bits[index] = bit
        state = ((state << 1) | bit) & 0x7F
    return bits[start:]


PERIOD = prbs7(127)


def prbs7_bits(count, start):
    return np.resize(np.roll(PERIOD, -(start % 127)), count)


def noise(count, *key):
    return np.random.default_rng(key).integers(0, 2, count, dtype=np.uint8)


class Wrapped:
    """A link model with some of its answers replaced."""

    def __init__(self, base):
        self.base = base

    def __getattr__(self, name):
        return getattr(self.base, name)


class PlacedEye(Wrapped):
    """A read eye whose failing gap is centred at a chosen phase of the UI.

    The phase of a delay code is taken from the register values that the logic holds, so the
    centre that the logic should find is known exactly.
    """

    def __init__(self, base, gap_centre, gap_width=0.4, vref_span=16):
        super().__init__(base)
        self.gap_centre = gap_centre % 1.0
        self.open_half = (1.0 - gap_width) / 2
        self.vref_span = vref_span
        self.ui_register = round(base.ui_codes * 16) / 16
        self.base_register = round(base.base_codes * 16) / 16

    @property
    def open_centre(self):
        return (self.gap_centre + 0.5) % 1.0

    def phase(self, delay_code):
        return ((self.base_register + delay_code) / self.ui_register) % 1.0

    def passes(self, delay_code, vref_code):
        distance = abs((self.phase(delay_code) - self.open_centre + 0.5) % 1.0 - 0.5)
        height = 1.0 - abs(vref_code - self.base.vref_start) / self.vref_span
        return distance < self.open_half * height

    def read_bits(self, delay_code, vref_code, count, pin=0, start=0):
        bits = prbs7_bits(count, start + 16 * pin)
        if not self.passes(delay_code, vref_code):
            bits = bits ^ noise(count, delay_code, vref_code, pin, start)
        return bits


class ClosedEye(Wrapped):
    """A read eye that fails at every delay and Vref code."""

    def read_bits(self, delay_code, vref_code, count, pin=0, start=0):
        return prbs7_bits(count, start + 16 * pin) ^ noise(count, delay_code, vref_code, pin, start)


class StuckCompare(Wrapped):
    """A ZQ sampler that never changes its decision."""

    def __init__(self, base, value=0):
        super().__init__(base)
        self.value = value

    def zq_cmp(self, sel, swap, pu_code, pd_code):
        return self.value


class WeakPullUp(Wrapped):
    """A pull-up whose strongest code stays above the target."""

    def __init__(self, base, scale):
        super().__init__(base)
        self.scale = scale

    def pu_ohm(self, code):
        return self.base.pu_ohm(code) * self.scale

    def zq_cmp(self, sel, swap, pu_code, pd_code):
        if sel:
            return self.base.zq_cmp(sel, swap, pu_code, pd_code)
        node = TARGET_OHM / (TARGET_OHM + self.pu_ohm(pu_code)) - 0.5
        return int((-node if swap else node) > 0)
