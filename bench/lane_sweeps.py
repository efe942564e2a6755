"""Block sweeps of the training characterisation"""

import numpy as np

from lane_decks import CODES, DRAM_EDGE, EDGE, SOURCE_OHMS, UI, LaneError, bus, code_ties, log
from model.spice import figures

STAGGER_TARGET = 225e-12
# trained pull-up codes of the slow and fast corners, and the sequence each aims at
STAGGER_SLOW = (33, 225e-12)
STAGGER_FAST = (5, 300e-12)
STAGGER_CODES = 8
DELAY_CODES = 64
COARSE_CODES = [0, 8, 16, 24, 32, 40, 48, 56, 63]
STROBE_PERIOD = 2 * UI


# Impedance
def nearest_code(ohms, target=50.0):
    return int(np.argmin(np.abs(np.asarray(ohms) - target)))


# Stagger
def sweep_stagger(corner, trim, codes=range(STAGGER_CODES)):
    """Tap 0 to tap 5 sequences of the predriver at the given stagger codes, driving a real driver."""
    trim_up, trim_down = trim
    lines = [corner.preamble("HEISS predriver stagger sweep"),
             "Vdd vdd_die 0 {vdd}", "Vq vddq_die 0 {vddq}",
             "Rtie1 vdd_die tie1 100", "Rtie0 tie0 0 100",
             f"Vdin din_source 0 PULSE(0 {{vdd}} 1n {EDGE} {EDGE} {2e-9 - EDGE} 4n)",
             f"Rdin din_source din {SOURCE_OHMS}",
             f"Vdind dind_source 0 PULSE(0 {{vdd}} {1e-9 + UI} {EDGE} {EDGE} {2e-9 - EDGE} 4n)",
             f"Rdind dind_source dind {SOURCE_OHMS}",
             "Vstg0 stg0 0 0", "Vstg1 stg1 0 0", "Vstg2 stg2 0 0",
             f"Xpredrv din dind tie1 tie0 tie0 stg0 stg1 stg2 {bus('put', 6)} {bus('pdt', 6)} vdd_die 0 heiss_predrv",
             f"Xdrv {bus('put', 6)} {bus('pdt', 6)} {code_ties(CODES, trim_up)} "
             f"{code_ties(CODES, trim_down)} pad vddq_die vdd_die 0 heiss_drv",
             "Xpad pad vddq_die 0 heiss_pad",
             "Rload pad 0 50",
             ".control", "set num_threads=1", "option klu"]
    half = corner.vdd / 2
    marks = [f"{tap}{k}{edge}" for tap in ("put", "pdt") for edge in ("rise", "fall") for k in (0, 5)]
    codes = list(codes)
    for code in codes:
        lines += [f"alter Vstg{bit} dc = {corner.vdd * ((code >> bit) & 1)}" for bit in range(3)]
        # a failed meas keeps the old value, so every mark restarts at -1
        lines += [f"let {mark} = -1" for mark in marks]
        # a 5 ps step places a 40 ps tap edge's crossing within a picosecond
        lines.append("tran 2p 5.5n 0 5p")
        for tap in ("put", "pdt"):
            for edge in ("rise", "fall"):
                for k in (0, 5):
                    lines.append(f"meas tran {tap}{k}{edge} when v({tap}{k})={half} {edge}=1")
                    lines.append(f"echo \"stagger_{code}_{tap}{k}{edge} = $&{tap}{k}{edge}\"")
    lines += [".endc", ".end", ""]
    found = figures(corner.simulate("sweep_stagger", "\n".join(lines), measures_may_fail=True))
    return stagger_sequences(found, stagger_target(trim_up), codes)


def stagger_target(pull_up_code):
    """Tap sequence that the stagger pick aims at for a trained pull-up code.

    The slow corner's write eye needs a sequence near 225 ps. The fast corner has
    eye to spare and the sharpest edges, so its sequence is stretched to about
    300 ps to quiet the rails. Codes between take a straight line in the code.
    """
    codes, targets = zip(STAGGER_FAST, STAGGER_SLOW)
    return float(np.interp(pull_up_code, codes, targets))


def stagger_sequences(found, target=STAGGER_TARGET, codes=range(STAGGER_CODES)):
    """Each code's sequence furthest from the target, of rising and falling, pull-up and pull-down.

    A code whose sequence does not complete is infinite, so it is never picked.
    """
    worst = []
    for code in codes:
        sequences = []
        for tap in ("put", "pdt"):
            for edge in ("rise", "fall"):
                first = found.get(f"stagger_{code}_{tap}0{edge}", -1.0)
                last = found.get(f"stagger_{code}_{tap}5{edge}", -1.0)
                sequences.append(last - first if first > 0 and last > first else np.inf)
        if not np.all(np.isfinite(sequences)):
            log(f"stagger code {code} has no whole tap sequence")
            worst.append(np.inf)
        else:
            sequences = np.array(sequences)
            worst.append(sequences[np.argmax(np.abs(sequences - target))])
    worst = np.array(worst)
    if not np.isfinite(worst).any():
        raise LaneError("no stagger code completes its tap sequence")
    return worst


def pick_stagger(sequences, target=STAGGER_TARGET):
    return int(np.argmin(np.abs(np.asarray(sequences) - target)))


# Vref
def sweep_vref(corner):
    """Vref DAC output of every code."""
    lines = [corner.preamble("HEISS Vref sweep"),
             "Vdd vdd_die 0 {vdd}", "Vq vddq_die 0 {vddq}"]
    lines += [f"Vc{k} c{k} 0 0" for k in range(6)]
    lines += [f"Xvref {bus('c', 6)} vref vddq_die vdd_die 0 heiss_vref", ".control", "set num_threads=1"]
    for code in range(64):
        lines += [f"alter Vc{k} dc = {corner.vdd * ((code >> k) & 1)}" for k in range(6)]
        lines += ["op", f"echo \"vref_{code} = $&v(vref)\""]
    lines += [".endc", ".end", ""]
    found = figures(corner.simulate("sweep_vref", "\n".join(lines)))
    try:
        return np.array([found[f"vref_{code}"] for code in range(64)])
    except KeyError as exc:
        raise LaneError(f"Vref sweep lost {exc}") from exc


# Strobe path
def sweep_strobe(corner, codes, name):
    """Strobe path delay at the given codes, from the pads' first crossing to the sampler clock.

    The pads are terminated by 50 ohm bench resistors, which stand for the trained
    pull-down. The strobe sits in its static preamble until 2 ns, so the first
    clock edge belongs to the first crossing whatever the delay.
    """
    first = 2e-9
    lines = [corner.preamble("HEISS strobe path sweep"),
             "Vdd vdd_die 0 {vdd}", "Vq vddq_die 0 {vddq}",
             f"Vt dram_t_source 0 PULSE(0 {{vddq}} {first} {DRAM_EDGE} {DRAM_EDGE} {UI - DRAM_EDGE} {STROBE_PERIOD})",
             f"Vc dram_c_source 0 PULSE({{vddq}} 0 {first} {DRAM_EDGE} {DRAM_EDGE} {UI - DRAM_EDGE} {STROBE_PERIOD})",
             f"Vrd_en rd_en_source 0 PWL(0 0 0.5n 0 {0.5e-9 + EDGE} {{vdd}})",
             f"Rrd_en rd_en_source rd_en {SOURCE_OHMS}"]
    for side in ("t", "c"):
        lines += [f"Rdram_{side} dram_{side}_source pad_{side} 50",
                  f"Rterm_{side} pad_{side} 0 50",
                  f"Xpad_{side} pad_{side} vddq_die 0 heiss_pad"]
    lines += [f"Vdc{k} dc{k} 0 0" for k in range(6)]
    lines += ["Xreceiver pad_t pad_c rd_en strobe strobeb vdd_die 0 heiss_dqsrx",
              f"Xdelay strobe {bus('dc', 6)} strobe_delayed vdd_die 0 heiss_dly",
              "Xclock_read 0 0 strobe_delayed rck250 rck250b rck500 rck500b rck rckb vdd_die 0 heiss_clkbuf",
              "Xrise pad_t vref rck dr drb vdd_die 0 heiss_sampler",
              "Xfall pad_t vref rckb df dfb vdd_die 0 heiss_sampler",
              "Vref vref 0 {vddq/4}",
              ".control", "set num_threads=1", "option klu"]
    half = corner.vdd / 2
    marks = ("pads", "padsf", "clock", "clockf")
    for code in codes:
        lines += [f"alter Vdc{k} dc = {corner.vdd * ((code >> k) & 1)}" for k in range(6)]
        lines += [f"let {mark} = -1" for mark in marks]
        lines += ["tran 2p 6n 0 5p",
                  "meas tran pads when v(pad_t)=v(pad_c) rise=1",
                  "meas tran padsf when v(pad_t)=v(pad_c) fall=1",
                  f"meas tran clock when v(rck)={half} rise=1",
                  f"meas tran clockf when v(rck)={half} fall=1"]
        lines += [f"echo \"strobe_{code}_{mark} = $&{mark}\"" for mark in marks]
    lines += [".endc", ".end", ""]
    found = figures(corner.simulate(name, "\n".join(lines), measures_may_fail=True))
    return strobe_delays(found, codes)


def strobe_delays(found, codes):
    """Rising and falling delays of each code, from each edge's first pad crossing."""
    rise, fall = [], []
    for code in codes:
        marks = [found.get(f"strobe_{code}_{mark}", -1.0) for mark in ("pads", "padsf", "clock", "clockf")]
        pads, pads_fall, clock, clock_fall = marks
        if min(marks) <= 0 or clock <= pads or clock_fall <= pads_fall:
            raise LaneError(f"strobe sweep lost code {code}: {marks}")
        rise.append(clock - pads)
        fall.append(clock_fall - pads_fall)
    return np.array(rise), np.array(fall)


def unwrap_delays(codes, delays):
    """Delays in code order with any whole strobe period that a measure skipped put back.

    Neighbouring codes differ by far less than half a period, so a jump of a period
    is a lost or extra clock edge, never the delay line.
    """
    order = np.argsort(codes)
    unwrapped = np.empty(len(codes))
    unwrapped[order] = np.unwrap(np.asarray(delays, dtype=float)[order], period=STROBE_PERIOD)
    return unwrapped


def strobe_plan(coarse, fine):
    """All swept codes with their unwrapped rising and falling delays, in code order.

    `coarse` and `fine` map each code to its (rise, fall) delay.
    """
    merged = dict(coarse)
    merged.update(fine)
    codes = sorted(merged)
    rise = unwrap_delays(codes, [merged[code][0] for code in codes])
    fall = unwrap_delays(codes, [merged[code][1] for code in codes])
    return np.array(codes), rise, fall
