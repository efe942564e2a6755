#!/usr/bin/env python3
"""Write path characterisation for the link model"""

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from lane_decks import (EDGE, FIRST_STEP, SOURCE_OHMS, UI, Corner, LaneError, bus, cold_start, driven,  # noqa: E402
                        ideal_rails, pin, settings_ties, steps)
from model.spice import SpiceError, read_raw  # noqa: E402

# Bits of the record: a rising edge after a settled run of zeros, a run of ones long
# enough for the channel's tail and the de-emphasis to settle, the falling edge, and
# an isolated one that checks the superposition.
RUN = 16
LEAD_BITS = 4
PATTERN = [0] * LEAD_BITS + [1] * RUN + [0] * RUN + [1] + [0] * (RUN - 1)
RISE_BIT = LEAD_BITS
FALL_BIT = LEAD_BITS + RUN
PULSE_BIT = LEAD_BITS + 2 * RUN
FIRST_LAUNCH = 1e-9

# Step responses are kept from PRE before the din edge to RUN bits after it
PRE = 300e-12
STEP = 5e-12
SETTLED = 1e-9                # end of each run that gives its steady level

MAX_STEP = 5e-12
AC_POINTS = 4000
AC_START = 5e6
AC_STOP = 20e9
AC_KEPT = 400                 # channel points stored in the section
LOW_FREQUENCY = 10e6          # decoupling capacitance is read here
HIGH_FREQUENCY = 5e9          # and the damping resistance and undamped MIM here

RECORD_VECTORS = ["v(dram_dq)", "v(pad_dq)", "i(vpin_dq)", "i(vmeter_q)", "i(vmeter_tx)", "i(vbench_vss)"]
CHANNEL_VECTORS = ["v(ac_far)"]
DECOUPLING_VECTORS = ["i(vac_q)", "i(vac_d)"]

# Package leads of the lane, each from bench to die
LEAD = {"inductance_h": 0.5e-9, "resistance_ohm": 0.1, "skin_inductance_h": 0.05e-9, "skin_resistance_ohm": 0.5}
# The lane's three driven pads (the slice and the strobe pair) tie the die to bench
# ground through their 250 fF of metal and through a driver leg into the channel,
# about 50 ohm each way.
DRIVEN_PADS = 3
DIE_TO_GROUND_F = DRIVEN_PADS * 250e-15
DIE_TO_GROUND_OHM = 100.0 / DRIVEN_PADS


def log(message):
    print(f"train_write: {message}", flush=True)


def launch_times(count):
    return FIRST_LAUNCH + UI * np.arange(count)


def data_source(name, bits, delay, vdd):
    """A bench data source behind the real source impedance, `delay` after the pattern's launches."""
    times = [0.0] + list(launch_times(len(bits)) + delay)
    levels = [0.0] + [vdd * bit for bit in bits]
    return driven(name, name, steps(levels, times, EDGE))


def record_deck(corner, settings):
    """Predriver, driver and pad on ideal die rails into the channel, with an .ac of the channel.

    `dind` is `din` one UI later, as the serialiser's `qd`. The bench data sources
    return to bench ground, so the VSS meter carries the slice's own current. The
    transient starts cold, as the lane's slice does: from its operating point the
    first step failed at the fast corner and in some mismatch samples. The first
    data edge comes 2 ns after the start, when the circuits have settled.
    """
    ties = settings_ties(settings)
    stop = launch_times(len(PATTERN))[-1] + UI
    return (corner.preamble("HEISS write path record")
            + ideal_rails(corner, meters=("tx", "q"))
            + "\n* bench data, dind one UI behind din\n"
            + data_source("din", PATTERN, 0.0, corner.vdd)
            + data_source("dind", PATTERN, UI, corner.vdd)
            + "\n* DQ write path\n"
            + f"Xpredrv din dind tie1 tie0 {ties['emph']} {ties['stagger']} {bus('put', 6)} {bus('pdt', 6)}"
            + " vddtx_dq vss heiss_predrv\n"
            + f"Xdrv {bus('put', 6)} {bus('pdt', 6)} {ties['trim']} pad_dq vddq_dq vddtx_dq vss heiss_drv\n"
            + "Xpad pad_dq vddq_dq vss heiss_pad\n"
            + pin("dq")
            + "Vdram_dq dram_dq_source 0 0\n"
            + "\n* write channel alone for the .ac, held at 0 V in the transient\n"
            + "Vac_near ac_near 0 DC 0 AC 1\n"
            + "Xchannel_ac ac_near ac_far heiss_channel\n"
            + "Xdram_ac ac_far ac_source heiss_dram\n"
            + "Vac_source ac_source 0 0\n"
            + cold_start(corner.vdd, corner.vddq, meters=("tx", "q"), leads=False) + "\n"
            + f".save {' '.join(RECORD_VECTORS + CHANNEL_VECTORS)}\n"
            + ".option method=gear\n"
            + ".control\nset num_threads=1\noption klu\n"
            + f"tran {FIRST_STEP} {stop:.6e} 0 {MAX_STEP:.3e} uic\n"
            + f"write write_record.raw {' '.join(RECORD_VECTORS)}\n"
            + f"ac lin {AC_POINTS} {AC_START:.4e} {AC_STOP:.4e}\n"
            + f"write write_ac.raw {' '.join(CHANNEL_VECTORS)}\n"
            + ".endc\n.end\n")


def decoupling_deck(corner):
    """Two copies of the die decoupling, one rail swept in each.

    The copies sit in a deck of their own because sources straight across them
    stopped the record's first time step under mismatch.
    """
    return (corner.preamble("HEISS decoupling impedance")
            + "Vac_q acq_vddq 0 DC {vddq} AC 1\n"
            + "Vac_qd acq_vdd 0 {vdd}\n"
            + "Xdecap_q acq_vddq acq_vdd 0 heiss_decap\n"
            + "Vac_dq acd_vddq 0 {vddq}\n"
            + "Vac_d acd_vdd 0 DC {vdd} AC 1\n"
            + "Xdecap_d acd_vddq acd_vdd 0 heiss_decap\n"
            + f".save {' '.join(DECOUPLING_VECTORS)}\n"
            + ".control\nset num_threads=1\n"
            + f"ac lin {AC_POINTS} {AC_START:.4e} {AC_STOP:.4e}\n"
            + f"write decoupling_ac.raw {' '.join(DECOUPLING_VECTORS)}\n"
            + ".endc\n.end\n")


def window(record, name, edge_time):
    """`name` on the step grid from PRE before `edge_time` to RUN bits after it."""
    grid = edge_time + np.arange(-PRE, RUN * UI + STEP / 2, STEP)
    return np.interp(grid, record["time"], record[name])


def steady(record, name, end_time):
    """Mean of `name` over the last SETTLED seconds before `end_time`."""
    time = record["time"]
    inside = (time >= end_time - SETTLED) & (time <= end_time)
    if np.count_nonzero(inside) < 2:
        raise LaneError(f"record holds no samples before {end_time:.3e}")
    return float(np.trapezoid(record[name][inside], time[inside]) / (time[inside][-1] - time[inside][0]))


SIGNALS = {"dram_v": "v(dram_dq)", "pad_v": "v(pad_dq)", "pin_a": "i(vpin_dq)",
           "vddq_a": "i(vmeter_q)", "vdd_a": "i(vmeter_tx)", "vss_a": "i(vbench_vss)"}


def edges_of(record):
    """Rising and falling step responses and the steady levels of every signal."""
    launches = launch_times(len(PATTERN))
    rise_time, fall_time = launches[RISE_BIT], launches[FALL_BIT]
    responses = {"rise": {}, "fall": {}}
    levels = {"low": {}, "high": {}}
    for key, name in SIGNALS.items():
        responses["rise"][key] = window(record, name, rise_time).tolist()
        responses["fall"][key] = window(record, name, fall_time).tolist()
        levels["low"][key] = steady(record, name, rise_time)
        levels["high"][key] = steady(record, name, fall_time)
    return responses, levels


def decoupling_of(ac):
    """Undamped and damped MIM, damping resistance and MOS capacitance from the decoupling's admittance."""
    frequency = np.real(ac["frequency"])
    # the swept source's current flows into it, so the admittance is its negative
    vddq = -ac["i(vac_q)"]
    vdd = -ac["i(vac_d)"]
    low = int(np.argmin(np.abs(frequency - LOW_FREQUENCY)))
    high = int(np.argmin(np.abs(frequency - HIGH_FREQUENCY)))
    total = np.imag(vddq[low]) / (2 * np.pi * frequency[low])
    undamped = np.imag(vddq[high]) / (2 * np.pi * frequency[high])
    damping = 1.0 / np.real(vddq[high])
    mos = np.imag(vdd[low]) / (2 * np.pi * frequency[low])
    if not (0 < undamped < total and damping > 0 and mos > 0):
        raise LaneError(f"decoupling admittance is not a damped capacitor: {total}, {undamped}, {damping}, {mos}")
    return {"vddq_undamped_f": float(undamped), "vddq_damped_f": float(total - undamped),
            "vddq_damping_ohm": float(damping), "vdd_f": float(mos)}


def channel_of(ac):
    """Pad-to-DRAM-pin transfer of the write channel, thinned to AC_KEPT points."""
    frequency = np.real(ac["frequency"])
    gain = ac["v(ac_far)"]
    kept = np.unique(np.linspace(0, frequency.size - 1, AC_KEPT).round().astype(int))
    return {"frequency_hz": frequency[kept].tolist(), "real": np.real(gain[kept]).tolist(),
            "imag": np.imag(gain[kept]).tolist()}, frequency, gain


def carried_step(pad, frequency, gain):
    """DRAM-pin step that the channel's .ac makes of a pad step on the STEP grid."""
    spacing = frequency[1] - frequency[0]
    count = int(round(1 / (spacing * STEP)))
    bins = np.fft.rfftfreq(count, STEP)
    inside = bins <= frequency[-1]
    transfer = np.zeros(bins.size, dtype=complex)
    transfer[inside] = np.interp(bins[inside], frequency, np.real(gain)) + 1j * np.interp(
        bins[inside], frequency, np.imag(gain))
    transfer[0] = np.real(gain[0])
    slope = np.zeros(count)
    slope[:pad.size - 1] = np.diff(pad)
    return pad[0] * np.real(gain[0]) + np.cumsum(np.fft.irfft(np.fft.rfft(slope) * transfer, count))[:pad.size]


def superposition_error(record, responses, levels):
    """Largest difference at the DRAM pin between the isolated one and its two steps superposed."""
    launches = launch_times(len(PATTERN))
    start = launches[PULSE_BIT]
    grid = start + np.arange(-PRE, (RUN - 1) * UI, STEP)
    measured = np.interp(grid, record["time"], record["v(dram_dq)"])
    rise = np.array(responses["rise"]["dram_v"]) - levels["low"]["dram_v"]
    fall = levels["high"]["dram_v"] - np.array(responses["fall"]["dram_v"])
    shift = int(round(UI / STEP))
    built = levels["low"]["dram_v"] + rise[:grid.size].copy()
    built[shift:] -= fall[:grid.size - shift]
    return float(np.max(np.abs(built - measured)))


def characterise_write(corner, pu_code, pd_code, stagger, emph):
    """The `write` section of a corner's parameters, from one record of the write path."""
    settings = {"pu_code": int(pu_code), "pd_code": int(pd_code), "stagger": int(stagger), "emph": int(emph)}
    log(f"corner {corner.name}: trim {pu_code}/{pd_code}, stagger {stagger}, de-emphasis {emph}")
    corner.simulate("write_record", record_deck(corner, settings))
    corner.simulate("decoupling_ac", decoupling_deck(corner))
    record = read_raw(corner.folder / "write_record.raw")
    ac = read_raw(corner.folder / "write_ac.raw")
    decoupling_ac = read_raw(corner.folder / "decoupling_ac.raw")
    if not np.allclose(decoupling_ac["frequency"], ac["frequency"]):
        raise LaneError("the decoupling and channel sweeps do not share their frequencies")
    ac = dict(ac, **{name: decoupling_ac[name] for name in DECOUPLING_VECTORS})

    # measure the edges, the decoupling and the channel
    responses, levels = edges_of(record)
    swing = levels["high"]["dram_v"] - levels["low"]["dram_v"]
    log(f"DRAM pin settles at {levels['low']['dram_v'] * 1e3:.1f} and {levels['high']['dram_v'] * 1e3:.1f} mV")
    if swing <= 0.05 * corner.vddq:
        raise LaneError(f"DRAM pin swing of {swing * 1e3:.1f} mV is no write")
    decoupling = decoupling_of(ac)
    log("decoupling " + ", ".join(f"{key} {value:.4g}" for key, value in decoupling.items()))
    channel, frequency, gain = channel_of(ac)

    # check the superposition and the channel against the record
    pulse_error = superposition_error(record, responses, levels)
    carried = carried_step(np.array(responses["rise"]["pad_v"]), frequency, gain)
    channel_error = float(np.max(np.abs(carried - np.array(responses["rise"]["dram_v"]))))
    log(f"isolated one against its superposed steps: {pulse_error * 1e3:.2f} mV at most")
    log(f"rising DRAM-pin step against the pad's through the .ac: {channel_error * 1e3:.2f} mV at most")

    return {
        "source": (f"bench/train_write.py record of heiss_predrv, heiss_drv and heiss_pad on ideal die rails"
                   f" into heiss_channel and heiss_dram at the {corner.name} corner"
                   f" (VDD {corner.vdd} V, VDDQ {corner.vddq} V, {os.environ.get('SIGNOFF_TEMP', '?')} C,"
                   f" seed {os.environ.get('SIGNOFF_SEED', '?')}), {SOURCE_OHMS} ohm data sources with"
                   f" {EDGE * 1e12:.0f} ps edges, gear, {MAX_STEP * 1e12:.0f} ps maximum step"),
        "corner": corner.name,
        "vdd_v": corner.vdd,
        "vddq_v": corner.vddq,
        "pu_code": settings["pu_code"],
        "pd_code": settings["pd_code"],
        "stagger": settings["stagger"],
        "emph": settings["emph"],
        "ui_s": UI,
        "step_s": STEP,
        "pre_s": PRE,
        "edges": responses,
        "levels": levels,
        "lead": dict(LEAD),
        "decoupling": decoupling,
        "die_to_ground_f": DIE_TO_GROUND_F,
        "die_to_ground_ohm": DIE_TO_GROUND_OHM,
        "channel": channel,
        "checks": {"pulse_superposition_v": pulse_error, "channel_ac_v": channel_error},
    }


def main():
    parser = argparse.ArgumentParser(description="Record the write path at the signoff corner for the link model")
    parser.add_argument("--pu", type=int, required=True, help="pull-up trim code")
    parser.add_argument("--pd", type=int, required=True, help="pull-down trim code")
    parser.add_argument("--stagger", type=int, required=True, help="stagger code")
    parser.add_argument("--emph", type=int, choices=(0, 1), default=1, help="de-emphasis")
    parser.add_argument("--output", type=Path, required=True, help="JSON file of the write section")
    arguments = parser.parse_args()
    try:
        section = characterise_write(Corner(), arguments.pu, arguments.pd, arguments.stagger, arguments.emph)
    except (LaneError, SpiceError) as exc:
        print(f"train_write: failed: {exc}", file=sys.stderr, flush=True)
        return 1
    arguments.output.write_text(json.dumps(section))
    log(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
