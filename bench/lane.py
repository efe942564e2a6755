#!/usr/bin/env python3
"""HEISS transistor lane"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402
from model.spice import SpiceError, figures, read_raw, run  # noqa: E402

UI = 500e-12
WORD = 8 * UI
CODES = 48
STAGGER_TARGET = 225e-12
PRBS_PERIOD = 127
NEIGHBOURS = 7
NEIGHBOUR_SHIFT = 16

# Timeline
SETTLE = 2e-9
WRITE_WORDS = 19
DATA_LAUNCH = 1.0e-9          # d0..d7 change this long after a ph250 rising edge
TURNAROUND = 5e-9             # wr_en falls this long after the last word is launched
ODT_DELAY = 0.5e-9
PREAMBLE_GAP = 4e-9           # odt_en high to the DRAM's read preamble
PREAMBLE = 4e-9
TOGGLE_CYCLES = 2
READ_BITS = 136
POSTAMBLE_CYCLES = 8
TAIL = 3e-9
EDGE = 40e-12
DRAM_EDGE = 80e-12
SOURCE_OHMS = 100
NEIGHBOUR_STEP = 10e-12
COARSE_CODES = [0, 8, 16, 24, 32, 40, 48, 56, 63]


class LaneError(RuntimeError):
    """A lane step that failed, so no figure is printed for it."""


def log(message):
    print(f"lane: {message}", flush=True)


def bus(prefix, count):
    return " ".join(f"{prefix}{k}" for k in range(count))


class Corner:
    """The corner that signoff hands over in the environment."""

    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vddq = float(os.environ["SIGNOFF_VDDQ"])
        except KeyError as exc:
            raise LaneError(f"signoff variable {exc} is not set") from exc
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise LaneError(f"{path} is missing")
        self.folder.mkdir(parents=True, exist_ok=True)
        # multi-finger devices take the kit's bins only under the hsa behaviour
        (self.folder / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")

    def preamble(self, title):
        return "\n".join([
            f"* {title}",
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {ROOT / 'ip' / 'heiss_dq.sp'}",
            f".include {ROOT / 'ip' / 'heiss_dqs.sp'}",
            f".include {ROOT / 'bench' / 'heiss_channel.sp'}",
            f".include {ROOT / 'bench' / 'heiss_dram.sp'}",
            "",
        ])

    def simulate(self, name, body, measures_may_fail=False):
        deck = self.folder / f"{name}.sp"
        deck.write_text(body)
        log(f"running {name}")
        output = run(deck, self.folder, measures_may_fail=measures_may_fail)
        log(f"finished {name}")
        return output


# Sources
def pwl(points):
    """PWL text of (time, value) pairs, dropping repeats."""
    text = []
    last = None
    for time, value in points:
        if last is not None and time <= last:
            time = last + 1e-15
        text.append(f"{time:.6e} {value:.6g}")
        last = time
    return "PWL(" + " ".join(text) + ")"


def steps(levels, times, edge):
    """PWL points of a signal that moves to levels[k] at times[k] with a ramp."""
    points = [(0.0, levels[0])]
    current = levels[0]
    for time, level in zip(times[1:], levels[1:]):
        if level != current:
            points += [(time, current), (time + edge, level)]
            current = level
    return points


def driven(name, node, points):
    """A bench signal behind the real source impedance."""
    return (f"V{name} {node}_source 0 {pwl(points)}\n"
            f"R{name} {node}_source {node} {SOURCE_OHMS}\n")


def clock(name, node, period, vdd):
    half = period / 2
    return (f"V{name} {node}_source 0 PULSE(0 {vdd} 0 {EDGE} {EDGE} {half - EDGE} {period})\n"
            f"R{name} {node}_source {node} {SOURCE_OHMS}\n")


def code_ties(count, value):
    """Static code bits tied to the die rails through the tie resistors."""
    return " ".join("tie1" if k < value else "tie0" for k in range(count))


def binary_ties(value, bits=6):
    return " ".join("tie1" if (value >> k) & 1 else "tie0" for k in range(bits))


# Stimulus
class Timeline:
    """Times of the write burst, turnaround and read burst."""

    def __init__(self):
        self.write_bits = measure.prbs7(WRITE_WORDS * 8)
        self.read_bits = measure.prbs7(READ_BITS, seed=0x35)
        self.launch = [SETTLE + w * WORD + DATA_LAUNCH for w in range(WRITE_WORDS)]
        self.write_end = self.launch[-1] + WORD
        self.wr_en_fall = self.launch[-1] + TURNAROUND
        self.odt_rise = self.wr_en_fall + ODT_DELAY
        self.preamble = self.odt_rise + PREAMBLE_GAP
        self.rst_release = self.preamble + PREAMBLE / 2
        self.toggle = self.preamble + PREAMBLE
        self.read_start = self.toggle + 2 * TOGGLE_CYCLES * UI
        self.read_end = self.read_start + READ_BITS * UI
        self.stop = self.read_end + 2 * POSTAMBLE_CYCLES * UI + TAIL

    def data_sources(self, vdd):
        text = ""
        words = self.write_bits.reshape(WRITE_WORDS, 8)
        for k in range(8):
            levels = [0.0] + [vdd * b for b in words[:, k]]
            times = [0.0] + self.launch
            text += driven(f"d{k}", f"d{k}", steps(levels, times, EDGE))
        return text

    def control_sources(self, vdd):
        text = driven("wr_en", "wr_en", [(0, 0), (0.5e-9, 0), (0.5e-9 + EDGE, vdd),
                                          (self.wr_en_fall, vdd), (self.wr_en_fall + EDGE, 0)])
        text += driven("odt_en", "odt_en", [(0, 0), (self.odt_rise, 0), (self.odt_rise + EDGE, vdd)])
        text += driven("rst", "rst", [(0, vdd), (self.rst_release, vdd), (self.rst_release + EDGE, 0)])
        return text

    def dram_sources(self, vddq, strobe=True):
        """DQ and strobe sources of the DRAM model, idle at 0 V outside the read."""
        bit_times = [self.read_start + n * UI for n in range(READ_BITS)]
        dq_levels = [0.0] + [vddq * b for b in self.read_bits] + [0.0]
        dq_times = [0.0] + bit_times + [self.read_end]
        text = f"Vdram_dq dram_dq_source 0 {pwl(steps(dq_levels, dq_times, DRAM_EDGE))}\n"
        if not strobe:
            return text
        edges = 2 * TOGGLE_CYCLES + READ_BITS + 2 * POSTAMBLE_CYCLES
        times = [0.0, self.preamble] + [self.toggle + n * UI for n in range(edges)]
        times.append(times[-1] + UI)
        true_levels = [0.0, 0.0] + [vddq * ((n + 1) % 2) for n in range(edges)] + [0.0]
        complement = [0.0, vddq] + [vddq * (n % 2) for n in range(edges)] + [0.0]
        text += f"Vdram_t dram_t_source 0 {pwl(steps(true_levels, times, DRAM_EDGE))}\n"
        text += f"Vdram_c dram_c_source 0 {pwl(steps(complement, times, DRAM_EDGE))}\n"
        return text


def package(corner, neighbours=""):
    """Bench supplies, 0.5 nH leads and the on-die decoupling."""
    return f"""
* package leads, each with a loss resistor that damps the die's ring on the leads
* near 30 GHz and changes the lead's impedance by 0.2% at 1 GHz
Vbench_vdd vdd_bench 0 {corner.vdd}
Vbench_vddq vddq_bench 0 {corner.vddq}
Vbench_vss vss_bench 0 0
Lvdd vdd_bench vdd_lead 0.5n
Rloss_vdd vdd_bench vdd_lead 50
Rvdd vdd_lead vdd_die 0.1
Lvddq vddq_bench vddq_lead 0.5n
Rloss_vddq vddq_bench vddq_lead 50
Rvddq vddq_lead vddq_die 0.1
Lvss vss_bench vss_lead 0.5n
Rloss_vss vss_bench vss_lead 50
Rvss vss_lead vss 0.1
Xdecap vddq_die vdd_die vss heiss_decap

* write and read supplies, metered
Vmeter_tx vdd_die vddtx 0
Vmeter_rx vdd_die vddrx 0
Vmeter_q vddq_die vddq_drivers 0

* code ties
Rtie1 vdd_die tie1 100
Rtie0 tie0 vss 100
{neighbours}"""


# Block sweeps
def sweep_impedance(corner):
    """Pull-up and pull-down ohms of every trim code, pad held at VDDQ/2."""
    lines = [corner.preamble("HEISS driver impedance sweep"),
             "Vdd vdd_die 0 {vdd}", "Vq vddq_die 0 {vddq}", "Vpad pad 0 {vddq/2}"]
    for tap in ("put", "pdt"):
        lines += [f"V{tap}{k} {tap}{k} 0 0" for k in range(6)]
    for code in ("puc", "pdc"):
        lines += [f"V{code}{k} {code}{k} 0 0" for k in range(CODES)]
    lines.append(f"Xdrv {bus('put', 6)} {bus('pdt', 6)} {bus('puc', CODES)} {bus('pdc', CODES)}"
                 " pad vddq_die vdd_die 0 heiss_drv")
    lines += [".control", "set num_threads=1"]
    for side in ("pu", "pd"):
        lines += [f"alter V{side}t{k} dc = {corner.vdd}" for k in range(6)]
        for code in range(CODES + 1):
            if code:
                lines.append(f"alter V{side}c{code - 1} dc = {corner.vdd}")
            lines += ["op", "let ipad = i(vpad)", f"echo \"{side}_amps_{code} = $&ipad\""]
        lines += [f"alter V{side}t{k} dc = 0" for k in range(6)]
        lines += [f"alter V{side}c{code} dc = 0" for code in range(CODES)]
    lines += [".endc", ".end", ""]
    found = figures(corner.simulate("sweep_impedance", "\n".join(lines)))
    half = corner.vddq / 2
    pull_up, pull_down = [], []
    for code in range(CODES + 1):
        try:
            up = found[f"pu_amps_{code}"]
            down = found[f"pd_amps_{code}"]
        except KeyError as exc:
            raise LaneError(f"impedance sweep lost code {code}") from exc
        # the pull-up drives current into Vpad, the pull-down draws it out
        if up <= 0 or down >= 0:
            raise LaneError(f"impedance sweep has the wrong current sign at code {code}")
        pull_up.append(half / up)
        pull_down.append(half / -down)
    return np.array(pull_up), np.array(pull_down)


def nearest_code(ohms, target=50.0):
    return int(np.argmin(np.abs(np.asarray(ohms) - target)))


def sweep_stagger(corner, codes):
    """Tap 0 to tap 5 sequence of the predriver at each stagger code, driving a real driver."""
    trim_up, trim_down = codes
    lines = [corner.preamble("HEISS predriver stagger sweep"),
             "Vdd vdd_die 0 {vdd}", "Vq vddq_die 0 {vddq}",
             "Rtie1 vdd_die tie1 100", "Rtie0 tie0 0 100",
             f"Vdin din_source 0 PULSE(0 {{vdd}} 1n {EDGE} {EDGE} {2e-9 - EDGE} 4n)",
             f"Rdin din_source din {SOURCE_OHMS}",
             f"Vdind dind_source 0 PULSE(0 {{vdd}} {1e-9 + UI} {EDGE} {EDGE} {2e-9 - EDGE} 4n)",
             f"Rdind dind_source dind {SOURCE_OHMS}",
             "Vstg0 stg0 0 0", "Vstg1 stg1 0 0",
             f"Xpredrv din dind tie1 tie0 tie0 stg0 stg1 {bus('put', 6)} {bus('pdt', 6)} vdd_die 0 heiss_predrv",
             f"Xdrv {bus('put', 6)} {bus('pdt', 6)} {code_ties(CODES, trim_up)} "
             f"{code_ties(CODES, trim_down)} pad vddq_die vdd_die 0 heiss_drv",
             "Xpad pad vddq_die 0 heiss_pad",
             "Rload pad 0 50",
             ".control", "set num_threads=1"]
    half = corner.vdd / 2
    for code in range(4):
        lines += [f"alter Vstg0 dc = {corner.vdd * (code & 1)}",
                  f"alter Vstg1 dc = {corner.vdd * (code >> 1)}",
                  "tran 2p 4.5n"]
        for tap in ("put", "pdt"):
            for edge in ("rise", "fall"):
                for k in (0, 5):
                    lines.append(f"meas tran {tap}{k}{edge} when v({tap}{k})={half} {edge}=1")
                lines.append(f"let seq = {tap}5{edge} - {tap}0{edge}")
                lines.append(f"echo \"seq_{code}_{tap}_{edge} = $&seq\"")
        lines += [f"let {tap}{k}{edge} = 0" for tap in ("put", "pdt") for edge in ("rise", "fall")
                  for k in (0, 5)]
    lines += [".endc", ".end", ""]
    found = figures(corner.simulate("sweep_stagger", "\n".join(lines), measures_may_fail=True))
    sequences = []
    for code in range(4):
        values = [found.get(f"seq_{code}_{tap}_{edge}") for tap in ("put", "pdt") for edge in ("rise", "fall")]
        if any(value is None or value <= 0 for value in values):
            # a code too slow for this corner never completes its sequence and is never picked
            log(f"stagger code {code} has no whole tap sequence: {values}")
            sequences.append(np.inf)
        else:
            sequences.append(max(values))
    if not np.isfinite(sequences).any():
        raise LaneError("no stagger code completes its tap sequence")
    return np.array(sequences)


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


def sweep_strobe(corner, codes):
    """Strobe path delay at the given delay codes, from the pads' crossing to the sampler clock.

    The pads are terminated by 50 ohm bench resistors, which stand for the trained
    pull-down, because the delay is taken from the pads' own crossing.
    """
    period = 2 * UI
    lines = [corner.preamble("HEISS strobe path sweep"),
             "Vdd vdd_die 0 {vdd}", "Vq vddq_die 0 {vddq}",
             f"Vt dram_t_source 0 PULSE(0 {{vddq}} 0.5n {DRAM_EDGE} {DRAM_EDGE} {UI - DRAM_EDGE} {period})",
             f"Vc dram_c_source 0 PULSE({{vddq}} 0 0.5n {DRAM_EDGE} {DRAM_EDGE} {UI - DRAM_EDGE} {period})"]
    for side in ("t", "c"):
        lines += [f"Rdram_{side} dram_{side}_source pad_{side} 50",
                  f"Rterm_{side} pad_{side} 0 50",
                  f"Xpad_{side} pad_{side} vddq_die 0 heiss_pad"]
    lines += [f"Vdc{k} dc{k} 0 0" for k in range(6)]
    lines += ["Xreceiver pad_t pad_c strobe strobeb vdd_die 0 heiss_dqsrx",
              f"Xdelay strobe {bus('dc', 6)} strobe_delayed vdd_die 0 heiss_dly",
              "Xclock_read 0 0 strobe_delayed rck250 rck250b rck500 rck500b rck rckb vdd_die 0 heiss_clkbuf",
              "Xrise pad_t vref rck dr drb vdd_die 0 heiss_sampler",
              "Xfall pad_t vref rckb df dfb vdd_die 0 heiss_sampler",
              "Vref vref 0 {vddq/4}",
              ".control", "set num_threads=1", "option klu"]
    half = corner.vdd / 2
    for code in codes:
        lines += [f"alter Vdc{k} dc = {corner.vdd * ((code >> k) & 1)}" for k in range(6)]
        lines += ["tran 2p 5.5n",
                  "meas tran pads when v(pad_t)=v(pad_c) rise=2",
                  "meas tran padsf when v(pad_t)=v(pad_c) fall=2",
                  f"meas tran clock when v(rck)={half} rise=1 from=$&pads",
                  f"meas tran clockf when v(rck)={half} fall=1 from=$&padsf",
                  "let delay = clock - pads",
                  "let delayf = clockf - padsf",
                  f"echo \"strobe_{code} = $&delay\"",
                  f"echo \"strobef_{code} = $&delayf\"",
                  "let clock = 0", "let clockf = 0"]
    lines += [".endc", ".end", ""]
    found = figures(corner.simulate("sweep_strobe", "\n".join(lines)))
    try:
        rise = np.array([found[f"strobe_{code}"] for code in codes])
        fall = np.array([found[f"strobef_{code}"] for code in codes])
    except KeyError as exc:
        raise LaneError(f"strobe sweep lost {exc}") from exc
    if np.any(rise <= 0) or np.any(fall <= 0):
        raise LaneError("strobe sweep found a clock edge before the pads' crossing")
    return rise, fall


# Lane decks
def stimulus(corner, timeline, strobe=True):
    text = "\n* bench clocks and data\n"
    text += clock("ph250", "ph250", WORD, corner.vdd)
    text += clock("ph500", "ph500", WORD / 2, corner.vdd)
    text += clock("ph1g", "ph1g", WORD / 4, corner.vdd)
    text += timeline.data_sources(corner.vdd)
    text += timeline.control_sources(corner.vdd)
    text += "\n* DRAM model\n" + timeline.dram_sources(corner.vddq, strobe)
    return text


def pin(side):
    return (f"Vpin_{side} pad_{side} chan_{side} 0\n"
            f"Xchannel_{side} chan_{side} dram_{side} heiss_channel\n"
            f"Xdram_{side} dram_{side} dram_{side}_source heiss_dram\n")


def transient(timeline, name, vectors, stop=None, max_step=10e-12, cold=None):
    """Transient control block; a cold start skips the operating point.

    The whole lane's operating point fails to converge, so it starts from the rails
    alone: die rails, metered supplies and leads at their values and every other
    node at 0 V, which the circuits leave within a nanosecond.
    """
    stop = timeline.stop if stop is None else stop
    lines = [".control", "set num_threads=1", "option klu reltol=2e-3",
             f"tran 1p {stop:.6e} 0 {max_step:.3e}" + (" uic" if cold else ""),
             f"write {name}.raw {' '.join(vectors)}", ".endc", ".end", ""]
    # keep only the written vectors: a whole lane saving every node fills the memory
    lines.insert(0, ".save " + " ".join(vectors))
    if cold:
        vdd, vddq = cold
        rails = {vdd: ["vdd_die", "vddtx", "vddrx", "vdd_lead", "tie1"],
                 vddq: ["vddq_die", "vddq_drivers", "vddq_lead"]}
        lines.insert(0, ".ic " + " ".join(f"v({node})={value}" for value, nodes in rails.items() for node in nodes))
    return "\n".join(lines)


def slice_deck(corner, timeline, settings):
    """The DQ write path alone through the write burst, recorded for the neighbours."""
    emph = "tie1" if settings["emph"] else "tie0"
    stg = binary_ties(settings["stagger"], 2).split()
    ups = code_ties(CODES, settings["pu_code"])
    downs = code_ties(CODES, settings["pd_code"])
    return (corner.preamble("HEISS lane slice record") + package(corner) + stimulus(corner, timeline, False)
            + "\n* DQ write path\n"
            + "Xclock ph250 ph500 ph1g ck250 ck250b ck500 ck500b ck1g ck1gb vddtx vss heiss_clkbuf\n"
            + f"Xser {bus('d', 8)} ck250 ck250b ck500 ck500b ck1g ck1gb q qd vddtx vss heiss_ser8\n"
            + f"Xpredrv q qd wr_en odt_en {emph} {stg[0]} {stg[1]} {bus('put', 6)} {bus('pdt', 6)} vddtx vss heiss_predrv\n"
            + f"Xdrv {bus('put', 6)} {bus('pdt', 6)} {ups} {downs} pad_dq vddq_drivers vddtx vss heiss_drv\n"
            + "Xpad pad_dq vddq_die vss heiss_pad\n"
            + pin("dq")
            + transient(timeline, "slice", ["v(dram_dq)", "v(pad_dq)", "i(vpin_dq)", "i(vmeter_tx)",
                                            "i(vmeter_q)", "v(vdd_die)", "v(vddq_die)", "v(vss)"],
                        timeline.wr_en_fall + WORD))


def termination_deck(corner, timeline, settings):
    """The DQ pad terminated by the trimmed pull-down, taking the DRAM's read burst."""
    downs = code_ties(CODES, settings["pd_code"])
    return (corner.preamble("HEISS lane read termination record")
            + "Vdd vdd_die 0 {vdd}\nVq vddq_die 0 {vddq}\n"
            + "Rtie1 vdd_die tie1 100\nRtie0 tie0 0 100\n"
            + "\n* DRAM model\n" + timeline.dram_sources(corner.vddq, strobe=False)
            + f"Xdrv {' '.join(['tie0'] * 6)} {' '.join(['tie1'] * 6)} {code_ties(CODES, 0)} {downs}"
            + " pad_dq vddq_die vdd_die 0 heiss_drv\n"
            + "Xpad pad_dq vddq_die 0 heiss_pad\n"
            + pin("dq")
            + transient(timeline, "termination", ["v(pad_dq)", "i(vpin_dq)"], max_step=50e-12))


def lane_deck(corner, timeline, settings, neighbours, name, read=True):
    emph = "tie1" if settings["emph"] else "tie0"
    stg = " ".join(binary_ties(settings["stagger"], 2).split())
    codes = f"{code_ties(CODES, settings['pu_code'])} {code_ties(CODES, settings['pd_code'])}"
    vectors = ["v(dram_dq)", "v(pad_dq)", "v(vdd_die)", "v(vddq_die)", "v(vss)",
               "i(vmeter_tx)", "i(vmeter_q)", "i(vmeter_rx)",
               "i(vbench_vdd)", "i(vbench_vddq)", "i(vbench_vss)",
               "i(vpin_dq)", "i(vpin_t)", "i(vpin_c)"]
    if read:
        vectors += ["v(rclk)", "v(rck)"] + [f"v(rq{k})" for k in range(8)]
    stop = timeline.stop if read else timeline.wr_en_fall + 2e-9
    return (corner.preamble(f"HEISS lane {name}") + package(corner, neighbours)
            + stimulus(corner, timeline, read)
            + "\n* DQ slice, strobe pair and Vref\n"
            + f"Xdq ph250 ph500 ph1g {bus('d', 8)} wr_en odt_en {emph} {stg} {codes}\n"
            + f"+ vref rck rckb rst pad_dq {bus('rq', 8)} rclk vddq_drivers vddtx vddrx vss heiss_dq\n"
            + f"Xdqs ph250 ph500 ph1g wr_en odt_en {emph} {stg} {codes}\n"
            + f"+ {binary_ties(settings['delay_code'])} pad_t pad_c rck rckb vddq_drivers vddtx vddrx vss heiss_dqs\n"
            + f"Xvref {binary_ties(settings['vref_code'])} vref vddq_die vddrx vss heiss_vref\n"
            + pin("dq") + pin("t") + pin("c")
            + transient(timeline, name, vectors, stop, cold=(corner.vdd, corner.vddq)))


# Neighbours
def periodic_map(time, start, period, shift):
    return start + np.mod(time - start + shift, period)


def neighbour_currents(write_record, read_record, timeline):
    """Summed supply currents of seven neighbours replaying the slice with shifted PRBS.

    Each neighbour draws its pin current from die VDDQ to bench ground, the rest of
    its VDDQ current from die VDDQ to die VSS, and its core current from die VDD to
    die VSS, so the rails carry exactly what a real neighbour would put on them. The
    write record ends one word after the write, and from there on the core current
    repeats that last word, whose clocks run with the driver idle. Reads take the
    pin current of the terminated pad.
    """
    grid = np.arange(0.0, timeline.stop, NEIGHBOUR_STEP)
    write_time = write_record["time"]
    record_end = write_time[-1]
    read_time = read_record["time"]
    period = PRBS_PERIOD * UI
    writing = grid < record_end
    write_region = (grid >= timeline.launch[0]) & (grid < timeline.wr_en_fall)
    read_region = (grid >= timeline.read_start) & (grid < timeline.read_end + 2e-9)
    idle = np.where(writing, grid, record_end - WORD + np.mod(grid - record_end, WORD))
    totals = {"pin": np.zeros(grid.size), "q": np.zeros(grid.size), "d": np.zeros(grid.size)}
    for neighbour in range(1, NEIGHBOURS + 1):
        shift = NEIGHBOUR_SHIFT * neighbour * UI
        instants = grid.copy()
        instants[write_region] = periodic_map(grid[write_region], timeline.launch[2], period, shift)
        instants[read_region] = periodic_map(grid[read_region], timeline.read_start + 4 * UI, period, shift)
        pin_now = np.where(writing, np.interp(instants, write_time, write_record["i(vpin_dq)"]),
                           np.interp(instants, read_time, read_record["i(vpin_dq)"]))
        vddq_now = np.where(writing, np.interp(instants, write_time, write_record["i(vmeter_q)"]), 0.0)
        core = np.where(writing, instants, idle)
        totals["pin"] += pin_now
        totals["q"] += vddq_now - pin_now
        totals["d"] += np.interp(core, write_time, write_record["i(vmeter_tx)"])
    return grid, totals


def neighbour_sources(grid, totals):
    """Behavioural current sources for the neighbours.

    A table in a B-source sets no breakpoints, where a PWL source with thousands of
    corners would force the time step down at every one of them.
    """
    text = "\n* seven neighbours replaying the slice\n"
    for name, nodes in (("pin", "vddq_die 0"), ("q", "vddq_die vss"), ("d", "vdd_die vss")):
        pairs = [f"{time:.5e},{value:.5e}" for time, value in zip(grid, totals[name])]
        rows = [", ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
        text += f"Bneighbour_{name} {nodes} I = pwl(time,\n+ " + ",\n+ ".join(rows) + ")\n"
    return text


# Measurements
RCLK_SAMPLE = -20e-12         # q0..q7 are read just before the rclk rising edge


def read_back(data, timeline, vdd):
    """Bits of the deserialiser words captured on rclk rising edges, aligned to the DRAM's."""
    time = data["time"]
    edges = measure.crossing_times(time, data["v(rclk)"], vdd / 2, rising=True)
    edges = edges[(edges > timeline.rst_release) & (edges + RCLK_SAMPLE < time[-1])]
    if edges.size < 4:
        raise LaneError(f"rclk rose only {edges.size} times after the reset release")
    words = np.stack([measure.sample_at(time, data[f"v(rq{k})"], edges + RCLK_SAMPLE) for k in range(8)], axis=1)
    received = measure.decide(words.reshape(-1), vdd / 2)
    shift, errors, count = measure.align_bits(received, timeline.read_bits, 32)
    return errors, count, shift


def write_energy(data, corner, start, stop, bits):
    """Write path energy per DQ bit from VDD and VDDQ, in joules."""
    time = data["time"]
    vdd = np.full(time.size, corner.vdd)
    vddq = np.full(time.size, corner.vddq)
    total = (measure.energy(time, data["i(vmeter_tx)"], vdd, start, stop)
             + measure.energy(time, data["i(vmeter_q)"], vddq, start, stop))
    return total / bits


def current_balance(data, grid, totals, start, stop):
    """Mean current into the die through the leads, and the mean of all pin currents."""
    time = data["time"]
    inside = (time >= start) & (time <= stop)
    leads = -data["i(vbench_vdd)"] - data["i(vbench_vddq)"] - data["i(vbench_vss)"]
    pins = data["i(vpin_dq)"] + data["i(vpin_t)"] + data["i(vpin_c)"] + np.interp(time, grid, totals["pin"])
    span = time[inside][-1] - time[inside][0]
    mean_leads = np.trapezoid(leads[inside], time[inside]) / span
    mean_pins = np.trapezoid(pins[inside], time[inside]) / span
    return mean_leads, mean_pins


# Flow
def choose_delay(rise, fall, target):
    """Delay code whose strobe edges land nearest the read eye's centre, modulo one UI."""
    def error(delay):
        return np.abs(np.mod(delay - target + UI / 2, UI) - UI / 2)
    return int(np.argmin(np.maximum(error(rise), error(fall))))


def main():
    parser = argparse.ArgumentParser(description="HEISS transistor lane at the signoff corner")
    parser.parse_args()
    corner = Corner()
    timeline = Timeline()
    log(f"corner {corner.name}, VDD {corner.vdd} V, VDDQ {corner.vddq} V, work in {corner.folder}")

    # pick trim codes and Vref levels
    with ThreadPoolExecutor(max_workers=2) as pool:
        impedance = pool.submit(sweep_impedance, corner)
        vref_levels = pool.submit(sweep_vref, corner)
        pull_up, pull_down = impedance.result()
        vref = vref_levels.result()
    pu_code, pd_code = nearest_code(pull_up), nearest_code(pull_down)
    log(f"trim codes {pu_code} ({pull_up[pu_code]:.1f} ohm) and {pd_code} ({pull_down[pd_code]:.1f} ohm)")

    settings = {"pu_code": pu_code, "pd_code": pd_code, "emph": 1}

    # pick the stagger code, sweep the strobe path coarsely and record the read termination
    with ThreadPoolExecutor(max_workers=3) as pool:
        stagger_sweep = pool.submit(sweep_stagger, corner, (pu_code, pd_code))
        strobe_sweep = pool.submit(sweep_strobe, corner, COARSE_CODES)
        termination = pool.submit(corner.simulate, "termination", termination_deck(corner, timeline, settings))
        sequences = stagger_sweep.result()
        coarse_rise, coarse_fall = strobe_sweep.result()
        termination.result()
    settings["stagger"] = int(np.argmin(np.abs(sequences - STAGGER_TARGET)))
    log(f"stagger code {settings['stagger']}, sequences {np.round(sequences * 1e12).astype(int).tolist()} ps")
    log(f"strobe path {coarse_rise[0] * 1e12:.0f} to {coarse_rise[-1] * 1e12:.0f} ps over the delay codes")

    # pick Vref and the strobe delay from the read eye at the pad
    read_record = read_raw(corner.folder / "termination.raw")
    read_window = (timeline.read_start, timeline.read_end + 1e-9)
    pad = (read_record["time"], read_record["v(pad_dq)"])
    read_zero, available = measure.locate_stream(*pad, timeline.read_bits, *read_window, UI)
    read_eye = measure.stream_eye(*pad, timeline.read_bits, read_zero, available, UI)
    settings["vref_code"] = int(np.argmin(np.abs(vref - (read_eye["high"] + read_eye["low"]) / 2)))
    pad_phase = measure.crossing_phase(*pad, read_eye["threshold"], *read_window, UI)
    target = np.mod(read_eye["centre"] - pad_phase, UI)
    every = np.arange(64)
    guess = choose_delay(np.interp(every, COARSE_CODES, coarse_rise), np.interp(every, COARSE_CODES, coarse_fall), target)
    fine_codes = [code for code in range(guess - 2, guess + 3) if 0 <= code < 64]

    # record the slice's write for its neighbours while the codes around the pick are measured
    with ThreadPoolExecutor(max_workers=2) as pool:
        slice_run = pool.submit(corner.simulate, "slice", slice_deck(corner, timeline, settings))
        fine_sweep = pool.submit(sweep_strobe, corner, fine_codes)
        fine_rise, fine_fall = fine_sweep.result()
        slice_run.result()
    settings["delay_code"] = fine_codes[choose_delay(fine_rise, fine_fall, target)]
    log(f"read levels {read_eye['low'] * 1e3:.0f} to {read_eye['high'] * 1e3:.0f} mV, Vref code {settings['vref_code']}"
        f" ({vref[settings['vref_code']] * 1e3:.1f} mV), eye centre {target * 1e12:.0f} ps after the crossing,"
        f" delay code {settings['delay_code']}")

    record = read_raw(corner.folder / "slice.raw")
    grid, totals = neighbour_currents(record, read_record, timeline)
    sources = neighbour_sources(grid, totals)

    # run the lane, and at the slow corner the write again with de-emphasis off
    runs = {"lane": (dict(settings), True)}
    if corner.name == "slow":
        runs["lane_emph_off"] = (dict(settings, emph=0), False)
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        jobs = {name: pool.submit(corner.simulate, name, lane_deck(corner, timeline, run_settings, sources, name, read))
                for name, (run_settings, read) in runs.items()}
        for job in jobs.values():
            job.result()

    data = read_raw(corner.folder / "lane.raw")
    time = data["time"]
    write_window = (timeline.launch[0], timeline.wr_en_fall)
    write_zero, available = measure.locate_stream(time, data["v(dram_dq)"], timeline.write_bits, *write_window, UI)
    write = measure.stream_eye(time, data["v(dram_dq)"], timeline.write_bits, write_zero, available, UI)
    steady = (timeline.launch[2], timeline.launch[2] + PRBS_PERIOD * UI)

    mean_leads, mean_pins = current_balance(data, grid, totals, *steady)
    log(f"current balance: leads {mean_leads * 1e3:.3f} mA, pins {mean_pins * 1e3:.3f} mA")
    if abs(mean_leads - mean_pins) > 0.02 * abs(mean_pins) + 50e-6:
        raise LaneError("net current through the leads differs from the pin currents")

    try:
        read_errors, read_count, slip = read_back(data, timeline, corner.vdd)
    except (LaneError, measure.MeasureError) as exc:
        # a read that never lines up counts every bit of the burst wrong
        log(f"read burst not recovered: {exc}")
        read_errors, read_count, slip = READ_BITS, 0, -1
    energy = write_energy(data, corner, *steady, PRBS_PERIOD)
    np.savez_compressed(corner.folder / "eyes.npz", time=time, dram_dq=data["v(dram_dq)"], pad_dq=data["v(pad_dq)"],
                        write_zero=write_zero, write_centre=write["centre"], read_zero=read_zero,
                        read_centre=read_eye["centre"], slice_time=read_record["time"], slice_pad=read_record["v(pad_dq)"],
                        write_bits=timeline.write_bits, read_bits=timeline.read_bits, ui=UI)

    results = {
        "write_errors": write["errors"],
        "write_bits": write["bits"],
        "read_errors": read_errors,
        "read_bits": read_count,
        "write_eye_height_mv": write["height"] * 1e3,
        "write_eye_width_ui": write["width"],
        "vddq_noise_mv": measure.peak_to_peak(time, data["v(vddq_die)"], *steady) * 1e3,
        "vss_noise_mv": measure.peak_to_peak(time, data["v(vss)"], *steady) * 1e3,
        "write_energy_pj": energy * 1e12,
        "pu_code": pu_code, "pd_code": pd_code,
        "pu_code_ohm": pull_up[pu_code], "pd_code_ohm": pull_down[pd_code],
        "stagger_code": settings["stagger"], "stagger_seq_ps": sequences[settings["stagger"]] * 1e12,
        "vref_code": settings["vref_code"], "delay_code": settings["delay_code"],
        "read_slip": slip, "emph": settings["emph"],
    }
    if "lane_emph_off" in runs:
        results.update({"write_eye_height_emph_on_mv": write["height"] * 1e3,
                        "write_eye_width_emph_on_ui": write["width"]})
        other = read_raw(corner.folder / "lane_emph_off.raw")
        try:
            zero, fit = measure.locate_stream(other["time"], other["v(dram_dq)"], timeline.write_bits, *write_window, UI)
            off = measure.stream_eye(other["time"], other["v(dram_dq)"], timeline.write_bits, zero, fit, UI)
            results.update({"write_eye_height_emph_off_mv": off["height"] * 1e3,
                            "write_eye_width_emph_off_ui": off["width"]})
        except measure.MeasureError as exc:
            log(f"write with de-emphasis off not measured: {exc}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneError, SpiceError, measure.MeasureError) as exc:
        print(f"lane: failed: {exc}", file=sys.stderr)
        sys.exit(1)
