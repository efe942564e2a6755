#!/usr/bin/env python3
"""Strobe receiver through the channel"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from lane_decks import DRAM_EDGE, EDGE, SOURCE_OHMS, UI, Corner, LaneError, bus  # noqa: E402
from model import measure  # noqa: E402
from model.spice import SpiceError, read_raw  # noqa: E402

PERIOD = 2 * UI
ENABLE = 1e-9
FIRST_EDGE = 2e-9
CYCLES = 8
SETTLED_CYCLES = 2            # toggling cycles left out while the channel's tail settles
STOP = FIRST_EDGE + (CYCLES + 0.5) * PERIOD
OFFSET = 15e-3                # differential input offset of the second transient, at the pads


def report(message):
    print(f"dqsrx_channel: {message}", flush=True)


def deck(corner, offset, name):
    """The DRAM strobe pair through both channels into the pads, the receiver and the delay line.

    The pads' 50 ohm resistors stand for the trained pull-down. An offset moves the
    true source up and the complement down by the offset, so the pads carry it
    differentially at an unchanged common mode.
    """
    high, low = f"{{vddq + {offset}}}", f"{{{offset}}}"
    high_c, low_c = f"{{vddq - {offset}}}", f"{{{-offset}}}"
    pulse = f"{FIRST_EDGE} {DRAM_EDGE} {DRAM_EDGE} {UI - DRAM_EDGE} {PERIOD}"
    lines = [corner.preamble("HEISS strobe receiver through the channel"),
             "* supplies, the receiver on its own meter",
             "Vdd vdd_die 0 {vdd}", "Vrx vddrx 0 {vdd}", "Vq vddq_die 0 {vddq}", "",
             "* DRAM strobe sources, static preamble until the first edge",
             f"Vt dram_t_source 0 PULSE({low} {high} {pulse})",
             f"Vc dram_c_source 0 PULSE({high_c} {low_c} {pulse})", ""]
    for side in ("t", "c"):
        lines += [f"Xdram_{side} dram_{side} dram_{side}_source heiss_dram",
                  f"Xchannel_{side} pad_{side} dram_{side} heiss_channel",
                  f"Xpad_{side} pad_{side} vddq_die 0 heiss_pad",
                  f"Rterm_{side} pad_{side} 0 50"]
    lines += ["", "* read enable, raised in the static preamble",
              f"Ven en_source 0 PWL(0 0 {ENABLE} 0 {ENABLE + EDGE} {{vdd}})",
              f"Ren en_source en {SOURCE_OHMS}", "",
              "Xreceiver pad_t pad_c en strobe strobeb vddrx 0 heiss_dqsrx", "",
              "* delay line at code 0 as the receiver's load",
              *[f"Vdc{k} dc{k} 0 0" for k in range(6)],
              f"Xdelay strobe {bus('dc', 6)} strobe_delayed vdd_die 0 heiss_dly", "",
              ".control", "set num_threads=1", "option klu",
              f"tran 1p {STOP} 0 2p",
              f"write {name}.raw v(pad_t) v(pad_c) v(strobe) i(vrx)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def edge_pairs(time, source, target, level, rising):
    """Each input crossing after the settled cycles with the first output crossing that follows it."""
    inputs = measure.crossing_times(time, source, 0.0, rising)
    outputs = measure.crossing_times(time, target, level, rising)
    inputs = inputs[SETTLED_CYCLES:]
    inputs = inputs[inputs < time[-1] - UI]
    if inputs.size < CYCLES - SETTLED_CYCLES:
        raise LaneError(f"only {inputs.size} {'rising' if rising else 'falling'} pad crossings")
    delays = []
    for instant in inputs:
        later = outputs[outputs > instant]
        if later.size == 0 or later[0] - instant > UI:
            raise LaneError(f"no output edge within a UI of the pad crossing at {instant * 1e9:.3f} ns")
        delays.append(later[0] - instant)
    return np.array(delays)


def strobe_figures(corner, offset, name):
    """Rising and falling delays of every settled cycle, with the pads' swing and slope."""
    corner.simulate(name, deck(corner, offset, name))
    waves = read_raw(corner.folder / f"{name}.raw")
    time = waves["time"]
    # reference the crossings to the signal's own zero, so an offset shows as duty error
    signal = waves["v(pad_t)"] - waves["v(pad_c)"] - offset
    strobe = waves["v(strobe)"]

    # pair every settled pad crossing with its output edge
    rise = edge_pairs(time, signal, strobe, corner.vdd / 2, True)
    fall = edge_pairs(time, signal, strobe, corner.vdd / 2, False)
    count = min(rise.size, fall.size)
    duty = (rise[:count] - fall[:count]) / 2

    # measure the pads and the supply over the settled cycles
    settled = time > FIRST_EDGE + SETTLED_CYCLES * PERIOD
    slope = np.gradient(signal, time)
    crossings = measure.crossing_times(time[settled], signal[settled], 0.0, True)
    current = -waves["i(vrx)"][settled]
    return {"rise": rise, "fall": fall, "duty": duty,
            "swing": signal[settled].max() - signal[settled].min(),
            "slope": float(np.interp(crossings, time, slope).mean()),
            "current": float(np.trapezoid(current, time[settled]) / (time[settled][-1] - time[settled][0]))}


def worst(values):
    return float(values[np.argmax(np.abs(values))])


def main():
    # run the strobe alone and with the offset
    try:
        corner = Corner()
        report(f"corner {corner.name}, strobe through the channel")
        plain = strobe_figures(corner, 0.0, "strobe")
        report(f"corner {corner.name}, strobe with {OFFSET * 1e3:.0f} mV of input offset")
        offset = strobe_figures(corner, OFFSET, "strobe_offset")
    except (LaneError, SpiceError, measure.MeasureError, KeyError) as exc:
        report(f"failed: {exc}")
        return 1

    # print the figures
    print(f"delay_ps = {(plain['rise'].mean() + plain['fall'].mean()) / 2 * 1e12:.2f}")
    print(f"rise_delay_ps = {plain['rise'].mean() * 1e12:.2f}")
    print(f"fall_delay_ps = {plain['fall'].mean() * 1e12:.2f}")
    print(f"duty_error_ps = {worst(plain['duty']) * 1e12:.2f}")
    print(f"duty_error_mean_ps = {plain['duty'].mean() * 1e12:.2f}")
    print(f"duty_error_offset_ps = {worst(offset['duty']) * 1e12:.2f}")
    print(f"pad_swing_mv = {plain['swing'] * 1e3:.1f}")
    print(f"pad_slope_mv_per_ps = {plain['slope'] * 1e3 / 1e12:.2f}")
    print(f"ivdd_ma = {plain['current'] * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
