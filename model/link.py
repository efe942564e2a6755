"""HEISS link model"""

import copy
import json
from pathlib import Path

import numpy as np
from scipy.special import erfcinv

from model import channel, measure

CODES = 48
DELAY_CODES = 64
VREF_CODES = 64
STAGGER_LIMITS = 7
FIXED_POINT = 16              # 12.4 registers
FIXED_MAX = (1 << 16) - 1
PIN_SHIFT = 16
PRBS_PERIOD = 127
PULSE_STEP = 1e-12
CURSORS_BEFORE = 2e-9         # pulse response kept around its peak
CURSORS_AFTER = 20e-9
APERTURE_POINTS = 9
VDDQ_MATCH = 1e-4

# deserialiser framing
PREAMBLE_EDGES = 4            # two toggling cycles before bit 0
POSTAMBLE_EDGES = 2
WORD_BITS = 8
FIRST_RCLK = {0: 5, 1: 5, 2: 3, 3: 3, 4: 1}

# read timing budget terms that the model does not measure
RAIL_JITTER = 20e-12
RANDOM_JITTER_RMS = 2e-12


class ModelError(ValueError):
    """Parameters that the model can't use."""


def _path_get(data, path):
    value = data
    for key in path.split("."):
        if not isinstance(value, dict) or key not in value:
            raise ModelError(f"parameters lack {path}")
        value = value[key]
    return value


def _numbers(data, path, shape=None):
    value = _path_get(data, path)
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{path} is not numeric") from None
    if shape is not None and array.shape != shape:
        raise ModelError(f"{path} has shape {array.shape}, not {shape}")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{path} holds a value that is not finite")
    return array


def _code(value, top, name):
    if int(value) != value or not 0 <= value <= top:
        raise ModelError(f"{name} {value} lies outside 0..{top}")
    return int(value)


def _fixed(value):
    return min(max(round(value * FIXED_POINT), 0), FIXED_MAX) / FIXED_POINT


class Trim:
    """ZQ replica and driver data at one VDDQ."""

    def __init__(self, data, path="trim"):
        codes = (CODES + 1,)
        self.pu_ohm = _numbers(data, f"{path}.pu_ohm", codes)
        self.pd_ohm = _numbers(data, f"{path}.pd_ohm", codes)
        self.zq_pin_v = _numbers(data, f"{path}.zq_pin_v", codes)
        self.node_v = _numbers(data, f"{path}.node_v", (CODES + 1, CODES + 1))
        self.divider_v = float(_numbers(data, f"{path}.divider_v", ()))
        self.trip_straight = float(_numbers(data, f"{path}.trip_v_straight", ()))
        self.trip_swapped = float(_numbers(data, f"{path}.trip_v_swapped", ()))
        self.vddq = float(_numbers(data, f"{path}.vddq", ()))
        if np.any(self.pu_ohm <= 0) or np.any(self.pd_ohm <= 0):
            raise ModelError(f"{path} holds an impedance that is not positive")
        if not 0 < self.divider_v < self.vddq:
            raise ModelError(f"{path}.divider_v lies outside 0..VDDQ")


class LinkModel:
    """A corner's read link, ZQ compare and strobe path, from its block characterisation."""

    def __init__(self, params, origin="parameters"):
        self.params = params
        self.origin = origin
        self.corner = str(_path_get(params, "corner"))
        self.vdd = float(_numbers(params, "vdd", ()))
        self.vddq = float(_numbers(params, "vddq", ()))
        self.ui = float(_numbers(params, "ui_s", ()))
        self.trim = Trim(params)
        self.vref_v = _numbers(params, "vref_v", (VREF_CODES,))
        self._load_strobe()
        self._load_sampler()
        self._load_read()

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            params = json.loads(path.read_text())
        except json.JSONDecodeError as exc:
            raise ModelError(f"{path} is not JSON: {exc}") from None
        if not isinstance(params, dict):
            raise ModelError(f"{path} does not hold an object")
        return cls(params, origin=str(path))

    def with_vddq(self, volts):
        """The same corner at another VDDQ, from the replica data characterised there.

        The Vref ladder and the read swing are ratiometric, so they scale with
        VDDQ. The strobe path and the sampler keep their data. The write section
        is dropped because it holds only the corner's own VDDQ.
        """
        volts = float(volts)
        if abs(volts - self.vddq) < VDDQ_MATCH:
            return self
        sections = self.params.get("trim_at_vddq", [])
        matches = [trim for trim in sections if abs(float(trim.get("vddq", -1)) - volts) < VDDQ_MATCH]
        if not matches:
            held = ", ".join(f"{float(trim.get('vddq', -1)):.3f}" for trim in sections) or "none"
            raise ModelError(f"{self.origin} holds no replica data at VDDQ {volts:.3f} V (it holds {held})")
        params = copy.deepcopy(self.params)
        params["trim"] = copy.deepcopy(matches[0])
        params["vref_v"] = (np.asarray(self.vref_v) * volts / self.vddq).tolist()
        params["vddq"] = volts
        params.pop("write", None)
        return LinkModel(params, origin=f"{self.origin} at VDDQ {volts:.3f} V")

    # ZQ
    def zq_cmp(self, sel, swap, pu_code, pd_code):
        """The ZQ sampler's decision on the selected node, with its offset."""
        sel = _code(sel, 1, "sel")
        swap = _code(swap, 1, "swap")
        pu_code = _code(pu_code, CODES, "pull-up code")
        pd_code = _code(pd_code, CODES, "pull-down code")
        node = self.trim.zq_pin_v[pu_code] if sel == 0 else self.trim.node_v[pu_code, pd_code]
        if swap:
            return int(node < self.trim.trip_swapped)
        return int(node > self.trim.trip_straight)

    def zq_offsets(self):
        """Sampler offset referred to the node, straight and swapped."""
        return self.trim.trip_straight - self.trim.divider_v, self.trim.trip_swapped - self.trim.divider_v

    def pu_ohm(self, code):
        return float(self.trim.pu_ohm[_code(code, CODES, "pull-up code")])

    def pd_ohm(self, code):
        return float(self.trim.pd_ohm[_code(code, CODES, "pull-down code")])

    # Strobe path
    def _load_strobe(self):
        codes = _numbers(self.params, "strobe.codes")
        rise = _numbers(self.params, "strobe.rise_s", codes.shape)
        fall = _numbers(self.params, "strobe.fall_s", codes.shape)
        if codes.ndim != 1 or codes.size < 2 or codes[0] != 0 or codes[-1] != DELAY_CODES - 1:
            raise ModelError("strobe.codes must run from 0 to 63")
        if np.any(np.diff(codes) <= 0) or np.any(np.diff(rise) <= 0) or np.any(np.diff(fall) <= 0):
            raise ModelError("strobe path delays must rise with the code")
        every = np.arange(DELAY_CODES)
        self.rise_s = np.interp(every, codes, rise)
        self.fall_s = np.interp(every, codes, fall)

        # fit a straight line in UI against the code, for the synthetic eyes and the logs
        slope, intercept = np.polyfit(every, self.rise_s / self.ui, 1)
        self.ui_codes = _fixed(1 / slope)
        self.base_codes = _fixed(intercept / slope)
        self.fit_error_ui = float(np.max(np.abs((self.base_codes + every) / self.ui_codes
                                                - self.rise_s / self.ui)))
        self.step_s = float(np.max(np.diff(rise) / np.diff(codes)))

    def delay_ui(self, code):
        """Strobe path delay of a code, from the pads' crossing to the sampler clock, in UI."""
        return float(self.rise_s[_code(code, DELAY_CODES - 1, "delay code")] / self.ui)

    def word_phase(self, code):
        """Whole UIs of the strobe path at a code, k of the deserialiser."""
        return int(np.floor(self.delay_ui(code)))

    # Vref and stagger
    @property
    def vref_start(self):
        return int(np.argmin(np.abs(self.vref_v - self.vddq / 4)))

    @property
    def stagger_limits(self):
        limits = _numbers(self.params, "stagger.limits", (STAGGER_LIMITS,))
        if np.any(np.diff(limits) < 0) or np.any(limits != np.round(limits)) or np.any(limits < 0):
            raise ModelError("stagger.limits must be non-decreasing whole codes")
        return [int(limit) for limit in limits]

    def stagger_code(self, pu_code):
        """Stagger code that the register table gives for a pull-up code."""
        return sum(1 for limit in self.stagger_limits if pu_code < limit)

    # Read eye
    def _load_sampler(self):
        self.offset_v = float(_numbers(self.params, "sampler.offset_v", ()))
        self.aperture_s = float(_numbers(self.params, "sampler.aperture_s", ()))
        self.aperture_centre_s = float(_numbers(self.params, "sampler.aperture_centre_s", ()))
        self.resolution_v = float(_numbers(self.params, "sampler.resolution_v", ()))
        if self.aperture_s < 0 or self.resolution_v < 0:
            raise ModelError("sampler aperture and resolution must not be negative")

    def _load_read(self):
        freq = _numbers(self.params, "read.freq_hz")
        transfer = _numbers(self.params, "read.re", freq.shape) + 1j * _numbers(self.params, "read.im", freq.shape)
        self.edge_s = float(_numbers(self.params, "read.edge_s", ()))
        try:
            self.pulse_time, self.pulse = channel.pulse_response(freq, transfer, width=self.ui, edge=self.edge_s,
                                                                 step=PULSE_STEP)
        except ValueError as exc:
            raise ModelError(f"read transfer gives no pulse response: {exc}") from None
        self.dc_gain = float(np.real(transfer[0]))

        # keep the cursors around the peak
        peak = self.pulse_time[np.argmax(self.pulse)]
        first = int(np.ceil((peak - CURSORS_BEFORE) / self.ui))
        last = int(np.floor((peak + CURSORS_AFTER) / self.ui))
        self.cursors = np.arange(first, last + 1)
        if self.cursors.size >= PRBS_PERIOD:
            raise ModelError("read pulse response spans more than one PRBS7 period")
        self.strobe_delay_s = self._strobe_crossing()
        self._eye = None
        self._decisions = {}

    def _pulse_at(self, time):
        return np.interp(time, self.pulse_time, self.pulse, left=0.0, right=0.0)

    def _strobe_crossing(self):
        """Time from a DRAM strobe edge's start to the pads' crossing, under the toggling strobe.

        DQS_t and DQS_c are complements through the same channel, so they cross
        where DQS_t passes half its low-frequency swing. The crossing nearest the
        step response's own is taken, which belongs to the same edge.
        """
        times = np.arange(self.pulse_time[0], self.pulse_time[-1], PULSE_STEP)
        step = np.zeros_like(times)
        for bit in range(int((times[-1] - times[0]) / self.ui) + 1):
            step += self._pulse_at(times - bit * self.ui - self.ui / 2 - self.edge_s / 2)
        first = times[np.argmax(step > self.dc_gain / 2)]
        window = first + np.arange(-self.ui / 2, self.ui / 2, PULSE_STEP / 4)
        toggling = np.zeros_like(window)
        for bit in range(-80, 80, 2):
            toggling += self._pulse_at(window - bit * self.ui - self.ui / 2 - self.edge_s / 2)
        above = toggling > self.dc_gain / 2
        rising = np.flatnonzero(~above[:-1] & above[1:])
        if rising.size == 0:
            raise ModelError("the read channel gives the strobe no crossing")
        index = rising[np.argmin(np.abs(window[rising] - first))]
        fraction = (self.dc_gain / 2 - toggling[index]) / (toggling[index + 1] - toggling[index])
        return float(window[index] + fraction * (window[index + 1] - window[index]))

    def pad_levels(self, bits, phases):
        """Pad voltage of a periodic read stream at phases after each bit's strobe crossing.

        Row j, column m is the pad voltage at phases[m] after the pads' crossing of
        the strobe edge that is edge-aligned with bit j.
        """
        bits = np.asarray(bits, dtype=float)
        phases = np.atleast_1d(np.asarray(phases, dtype=float))
        offsets = (self.cursors[None, :] * self.ui + self.strobe_delay_s + phases[:, None]
                   - self.ui / 2 - self.edge_s / 2)
        cursor_levels = self._pulse_at(offsets)
        index = (np.arange(bits.size)[:, None] - self.cursors[None, :]) % bits.size
        return self.vddq * bits[index] @ cursor_levels.T

    def _correct(self, bits, levels, threshold):
        """Each bit is correct where every level of its window clears the threshold by the resolution."""
        margin = levels - threshold
        ones = np.all(margin > self.resolution_v, axis=1)
        zeros = np.all(margin < -self.resolution_v, axis=1)
        return np.where(np.asarray(bits) == 1, ones, zeros)

    def stream(self, pin=0):
        """One period of the DRAM's PRBS7 read stream on a pin."""
        return np.roll(measure.prbs7(PRBS_PERIOD), -PIN_SHIFT * pin).astype(np.uint8)

    def read_bits(self, delay_code, vref_code, count, pin=0, start=0):
        """Read sampler decisions in stream order, element i for bit start + i of a pin.

        Strobe edge n (from the first toggling edge) fills the deserialiser's slot
        for bit n - 4 + k. The rising and falling edges keep their own delays, and
        an edge whose aperture centre lies past its slot's UI decides the next bit
        instead, as the transistor samplers do.
        """
        delay_code = _code(delay_code, DELAY_CODES - 1, "delay code")
        vref_code = _code(vref_code, VREF_CODES - 1, "Vref code")
        pin = _code(pin, 7, "pin")
        if count < 0 or start < 0:
            raise ModelError("count and start must not be negative")
        k = self.word_phase(delay_code)
        decided = self._period_decisions(delay_code, vref_code, pin)
        slots = np.arange(start, start + count)
        rising = (slots + PREAMBLE_EDGES - k) % 2 == 0
        return np.where(rising, decided[0][slots % PRBS_PERIOD], decided[1][slots % PRBS_PERIOD]).astype(np.uint8)

    def _period_decisions(self, delay_code, vref_code, pin):
        """The decision in each slot of a pin's period, taken by a rising and by a falling edge."""
        key = (delay_code, vref_code, pin)
        if key not in self._decisions:
            bits = self.stream(pin)
            k = self.word_phase(delay_code)
            threshold = self.vref_v[vref_code] + self.offset_v
            window = np.linspace(-self.aperture_s / 2, self.aperture_s / 2, APERTURE_POINTS)
            decided = []
            for delay in (self.rise_s[delay_code], self.fall_s[delay_code]):
                phase = delay - k * self.ui + self.aperture_centre_s
                taken = int(np.floor(phase / self.ui))

                # judge the bit under the aperture centre, right only when clear of the resolution
                levels = self.pad_levels(bits, phase - taken * self.ui + window)
                right = self._correct(bits, levels, threshold)
                sampled = np.where(right, bits, 1 - bits)
                decided.append(np.roll(sampled, -taken))
            self._decisions[key] = decided
        return self._decisions[key]

    # Deserialiser
    @staticmethod
    def deser_words(burst_bits, k, wp):
        """Words that rclk delivers for one isolated burst, preamble word first.

        Strobe edge n samples bit n - 4 + k, and DQ is low outside the burst. The
        word phase sets the rclk edges (5, 13, 21 for wp 0 and 1; 3, 11, 19 for 2
        and 3; 1, 9, 17 for 4) and wp0 the pair order, so the word on rclk edge r
        holds the samples of edges r - 9 - wp0 to r - 2 - wp0. An rclk edge past
        the postamble never comes.
        """
        burst = [int(bit) for bit in burst_bits]
        if any(bit not in (0, 1) for bit in burst):
            raise ModelError("burst bits must be 0 or 1")
        k = _code(k, 7, "k")
        wp = _code(wp, 7, "word phase")
        if wp not in FIRST_RCLK:
            raise ModelError(f"word phase {wp} is not used")
        last_edge = PREAMBLE_EDGES + len(burst) + POSTAMBLE_EDGES - 1

        def sample(edge):
            bit = edge - PREAMBLE_EDGES + k
            return burst[bit] if 0 <= edge and 0 <= bit < len(burst) else 0

        words = []
        for rclk in range(FIRST_RCLK[wp], last_edge + 1, WORD_BITS):
            first = rclk - 9 - (wp & 1)
            words.append([sample(first + bit) for bit in range(WORD_BITS)])
        return words

    # Write side
    def _write_section(self):
        if "write" not in self.params:
            raise ModelError(f"{self.origin} has no write section, so the write eye and rails are not modelled")
        return self.params["write"]

    def write_eye(self):
        from model import write
        return write.write_eye(self._write_section())

    def rails(self, shifts=None):
        from model import write
        return write.rails(self._write_section(), shifts=shifts)

    # Read timing margin
    def read_eye_width(self, vref_code, step=1e-12):
        """Open span in seconds of the read eye at a Vref code, for a point sampler."""
        bits = self.stream()
        if self._eye is None or self._eye[0] != step:
            self._eye = (step, self.pad_levels(bits, np.arange(-self.ui / 2, 3 * self.ui / 2, step)))
        levels = self._eye[1]
        margin = levels - (self.vref_v[_code(vref_code, VREF_CODES - 1, "Vref code")] + self.offset_v)
        ones = np.all(margin[bits == 1] > self.resolution_v, axis=0)
        zeros = np.all(margin[bits == 0] < -self.resolution_v, axis=0)
        return _longest_run(ones & zeros) * step

    def read_margin_ui(self, ber=1e-12):
        """Read timing margin at a bit error rate by a dual-Dirac bathtub, with its assumptions.

        The deterministic width is the read eye's at its best Vref for a point
        sampler. The aperture, each edge's duty error, the delay quantisation and
        the rail jitter are taken from it in full, and the random jitter at
        2 Q sigma.
        """
        if not 0 < ber < 0.5:
            raise ModelError("bit error rate must lie between 0 and 0.5")
        widths = [self.read_eye_width(code, step=2e-12) for code in range(VREF_CODES)]
        best = int(np.argmax(widths))
        q = float(np.sqrt(2) * erfcinv(2 * ber))
        duty = float(np.max(np.abs(self.rise_s - self.fall_s)) / 2)
        quantisation = self.step_s / 2
        spent = (self.aperture_s + 2 * duty + 2 * quantisation + RAIL_JITTER + 2 * q * RANDOM_JITTER_RMS)
        margin = (widths[best] - spent) / self.ui
        assumptions = {
            "ber": ber, "q": q, "vref_code": best, "eye_width_ui": widths[best] / self.ui,
            "aperture_s": self.aperture_s, "duty_error_per_edge_s": duty,
            "quantisation_s": quantisation, "rail_jitter_s": RAIL_JITTER,
            "random_jitter_rms_s": RANDOM_JITTER_RMS,
        }
        return float(margin), assumptions


def _longest_run(mask):
    best = run = 0
    for value in mask:
        run = run + 1 if value else 0
        best = max(best, run)
    return best
