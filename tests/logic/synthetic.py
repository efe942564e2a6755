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

    The phase and word phase of a delay code come from the model's straight-line fit of the
    strobe path, so the centre and framing that the logic should find are known exactly.
    """

    def __init__(self, base, gap_centre, gap_width=0.4, vref_span=16):
        super().__init__(base)
        self.gap_centre = gap_centre % 1.0
        self.open_half = (1.0 - gap_width) / 2
        self.vref_span = vref_span
        self.ui_fit = base.ui_codes
        self.base_fit = base.base_codes

    @property
    def open_centre(self):
        return (self.gap_centre + 0.5) % 1.0

    def delay_ui(self, delay_code):
        return (self.base_fit + delay_code) / self.ui_fit

    def word_phase(self, delay_code):
        return int(np.floor(self.delay_ui(delay_code)))

    def phase(self, delay_code):
        return self.delay_ui(delay_code) % 1.0

    def passes(self, delay_code, vref_code):
        distance = abs((self.phase(delay_code) - self.open_centre + 0.5) % 1.0 - 0.5)
        height = 1.0 - abs(vref_code - self.base.vref_start) / self.vref_span
        return distance < self.open_half * height

    def read_bits(self, delay_code, vref_code, count, pin=0, start=0):
        bits = prbs7_bits(count, start + 16 * pin)
        if not self.passes(delay_code, vref_code):
            bits = bits ^ noise(count, delay_code, vref_code, pin, start)
        return bits


class LongerStrobe(Wrapped):
    """A strobe path whole UIs longer than the model's, which frames every code later."""

    def __init__(self, base, extra_ui):
        super().__init__(base)
        self.extra_ui = extra_ui

    def delay_ui(self, delay_code):
        return self.base.delay_ui(delay_code) + self.extra_ui

    def word_phase(self, delay_code):
        return self.base.word_phase(delay_code) + self.extra_ui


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
