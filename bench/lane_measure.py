"""Lane figures from the transients' records"""

import numpy as np

from lane_decks import UI, LaneError, log
from model import measure

EYE_ROW = 0.110               # height at which the write eye's width is also printed
RCLK_LEAD = 100e-12           # words are stable from at least 530 ps before rclk rises at every corner
READ_SLIP = 40


def write_eye(data, timeline):
    """Eye, width at the row's height and errors over every bit of the write burst at the DRAM pin.

    The eye must fold every compared bit, so a transient that ends before the last
    bit has passed the pin fails here rather than print an eye of fewer bits.
    """
    time, value = data["time"], data["v(dram_dq)"]
    bits = timeline.bits[-timeline.burst_bits:]
    zero, _ = measure.locate_stream(time, value, bits, timeline.burst_start, time[-1], UI)
    eye = measure.burst_eye(time, value, bits, zero, UI, EYE_ROW)
    eye["last_bit_ns"] = (zero + (bits.size - 1.5) * UI) * 1e9
    log(f"write eye folds {eye['folded']} of {eye['bits']} compared bits, the last reaching the DRAM pin"
        f" at {eye['last_bit_ns']:.2f} ns of {time[-1] * 1e9:.2f} ns")
    check_folded(eye)
    return eye


def check_folded(eye):
    if eye["folded"] != eye["bits"]:
        raise LaneError(f"the write eye folds {eye['folded']} of the {eye['bits']} compared bits,"
                        " so the transient ends too early")


def read_back(data, timeline, vdd):
    """Bits of the deserialiser words taken on rclk rising edges, against every bit of the read.

    A bit that never leaves the deserialiser counts as an error.
    """
    time = data["time"]
    words = [data[f"v(q{k})"] for k in range(8)]
    try:
        received = measure.deserialised_bits(time, data["v(rclk)"], words, vdd / 2, timeline.rst_release, RCLK_LEAD)
    except measure.MeasureError as exc:
        raise LaneError(f"no read words: {exc}") from exc
    slip, errors, count = measure.compare_burst(received, timeline.read_bits, READ_SLIP)
    return errors, count, slip


def write_energy(data, vdd, vddq, start, stop, bits):
    """Write energy per bit of the byte and of one pin, in joules.

    The byte is eight DQ write paths, the strobe pair and the clock buffer over
    eight times `bits`. One pin carries the whole pair and clock buffer.
    """
    time = data["time"]

    def drawn(meter, volts):
        return measure.energy(time, data[meter], np.full(time.size, volts), start, stop)

    path = drawn("i(vmeter_tx)", vdd) + drawn("i(vmeter_q)", vddq)
    pair = drawn("i(vmeter_txs)", vdd) + drawn("i(vmeter_qs)", vddq)
    clock = drawn("i(vmeter_ck)", vdd)
    return (8 * path + pair + clock) / (8 * bits), (path + pair + clock) / bits


def rail_noise(data, start, stop):
    """Peak-to-peak of die VDDQ and die VSS against bench ground, in volts."""
    time = data["time"]
    return (measure.peak_to_peak(time, data["v(vddq_die)"], start, stop),
            measure.peak_to_peak(time, data["v(vss)"], start, stop))


def worse(first, second):
    return max(first, second)


SOURCE_SETTLE = 1e-9          # both copies start from an operating point at the window's first value


def source_difference(pwl, table, settle=SOURCE_SETTLE):
    """Largest difference between the PWL and grid-table copies on either rail after `settle`, in volts."""
    after = pwl["time"] >= settle
    if not after.any() or table["time"][-1] < pwl["time"][-1]:
        raise LaneError("source check ended before its copies settled")
    return max(float(np.max(np.abs(pwl[f"v({rail}_pwl)"][after]
                                   - np.interp(pwl["time"][after], table["time"], table[f"v({rail}_table)"]))))
               for rail in ("vddq_die", "vss"))
