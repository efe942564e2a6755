"""Lane figures from the transients' records"""

import numpy as np

from lane_decks import UI, LaneError, log
from model import measure

EYE_ROW = 0.110               # height at which the write eye's width is also printed
RCLK_LEAD = 100e-12           # words are stable from at least 530 ps before rclk rises at every corner
READ_FRAME = 8                # the first rclk word after the reset release holds preamble samples
READ_SLIP = 40                # slips searched for the log's diagnostic only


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


def read_back(data, timeline, vdd, name="read"):
    """Read errors framed against the burst's first bit, the bits compared, and the best slip.

    Burst bit 0 must be received bit READ_FRAME, and every bit of the burst is
    compared there. A bit that never leaves the deserialiser counts as an error.
    The slip with the fewest errors is returned for the log only, as its offset
    from the frame (bits late) and its errors.
    """
    time = data["time"]
    try:
        words = [data[f"v(q{k})"] for k in range(8)]
        clock = data["v(rclk)"]
    except KeyError as exc:
        raise LaneError(f"the read record holds no {exc.args[0]}") from None
    try:
        received = measure.deserialised_bits(time, clock, words, vdd / 2, timeline.rst_release, RCLK_LEAD)
    except measure.MeasureError as exc:
        raise LaneError(f"no read words: {exc}") from exc
    errors, count = framed_errors(received, timeline.read_bits)
    slip, slip_errors, _ = measure.compare_burst(received, timeline.read_bits, READ_SLIP)
    best = (slip - READ_FRAME, slip_errors)
    log(f"{name}: {errors} of {count} bits wrong framed at received bit {READ_FRAME}, {received.size} received;"
        f" fewest errors {slip_errors} at {best[0]:+d} bits from the frame")
    return errors, count, best


def framed_errors(received, sent, frame=READ_FRAME):
    """Bits of `sent` that `received` does not hold from bit `frame` on, a missing bit counting as wrong."""
    received = np.asarray(received)
    sent = np.asarray(sent)
    if sent.size == 0:
        raise LaneError("the read burst holds no bits")
    for name, bits in (("received", received), ("sent", sent)):
        if bits.ndim != 1 or not np.isin(bits, (0, 1)).all():
            raise LaneError(f"the {name} read bits are not a stream of 0 and 1")
    present = min(max(received.size - frame, 0), sent.size)
    errors = np.count_nonzero(received[frame:frame + present] != sent[:present]) + sent.size - present
    return int(errors), int(sent.size)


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
