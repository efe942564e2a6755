"""Lane timeline and deck writers"""

import fcntl
import os
import re
import sys
import tempfile
import threading
import time
from contextlib import contextmanager, nullcontext
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import devices  # noqa: E402
from model import measure  # noqa: E402
from model.spice import SpiceError, run  # noqa: E402

UI = 500e-12
WORD = 8 * UI
CODES = 48
PRBS_PERIOD = 127
EDGE = 40e-12
DRAM_EDGE = 80e-12
SOURCE_OHMS = 100

# Timeline
SETTLE = 2e-9
START_WORDS = 2               # PRBS7 words ahead of the compared burst
BURST_WORDS = 17              # 136 bits written and 136 read
LEAD_WORDS = 2                # last write words that the read transient repeats
DATA_LAUNCH = 1.0e-9          # d0..d7 change this long after a ph250 rising edge
TURNAROUND = 10e-9            # wr_en falls this long after the last word is launched
ODT_DELAY = 0.5e-9
ODT_SETTLE = 3e-9             # odt_en high to the idle word that the neighbours replay
PREAMBLE_GAP = 4e-9           # odt_en high to the DRAM's read preamble
PREAMBLE = 4e-9
RD_EN_DELAY = 2e-9            # into the static preamble
RST_DELAY = 3e-9              # into the static preamble, with the receiver output settled low
TOGGLE_CYCLES = 2
POSTAMBLE_CYCLES = 1
POSTAMBLE_HOLD = 2e-9         # DQS_t low and DQS_c high after the last edge
RD_EN_HOLD = 1.5e-9           # rd_en falls this long after the last postamble edge
TAIL = 3e-9
READ_SEED = 0x35
# The last write bit reaches the DRAM pin 5.5 ns after the last word's data window
# ends at typical. The write runs one UI and a margin past 5.85 ns, so the eye folds
# that bit, which takes 1.5 UI past its end, at a slower corner too.
PIN_ARRIVAL = 5.85e-9
ARRIVAL_MARGIN = 2e-9
# The blocks' power-up at the start rings the die against the leads for about 5 ns,
# so no rail window opens before this.
RING_SETTLE = 15e-9
SEAM = 1e-9                   # cross-fade of the neighbours' replay at each change of stretch


class LaneError(RuntimeError):
    """A lane step that failed, so no figure is printed for it."""


def log(message):
    print(f"lane: {message}", flush=True)


def bus(prefix, count):
    return " ".join(f"{prefix}{k}" for k in range(count))


def environment_number(name, default, kind=float):
    text = os.environ.get(name)
    if text is None or text == "":
        return default
    try:
        return kind(text)
    except ValueError as exc:
        raise LaneError(f"{name}={text} is not a number") from exc


class Options:
    """Simulation settings that a reference run and a relaxed run compare.

    The defaults are the reference's. Bypass at the same reltol read the VDDQ row
    2.3 mV low against it at typical, outside the 2 mV that a relaxed setting may
    move a rail or eye figure, so the lane runs without it. The transients use KLU,
    which costs about a third of Sparse's time an iteration on the lane, from the
    ramped start (see `transient`); HEISS_LANE_SOLVER=sparse runs them under Sparse.
    """

    def __init__(self):
        self.max_step = environment_number("HEISS_LANE_MAX_STEP", 10e-12)
        self.bypass = environment_number("HEISS_LANE_BYPASS", 0, int)
        self.reltol = environment_number("HEISS_LANE_RELTOL", 1e-3)
        self.burst_words = environment_number("HEISS_LANE_WORDS", BURST_WORDS, int)
        self.method = os.environ.get("HEISS_LANE_METHOD", "gear")
        self.solver = os.environ.get("HEISS_LANE_SOLVER", "klu")
        if self.solver not in ("sparse", "klu"):
            raise LaneError(f"HEISS_LANE_SOLVER must be sparse or klu, not {self.solver}")
        self.emph_off = environment_number("HEISS_LANE_EMPH_OFF", 0, int)
        if self.emph_off not in (0, 1):
            raise LaneError(f"HEISS_LANE_EMPH_OFF must be 0 or 1, not {self.emph_off}")
        if self.method not in ("gear", "trap"):
            raise LaneError(f"HEISS_LANE_METHOD must be gear or trap, not {self.method}")
        if not 4 <= self.burst_words <= BURST_WORDS:
            raise LaneError(f"HEISS_LANE_WORDS must lie between 4 and {BURST_WORDS}")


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
        self.usage = {}
        self.lock = threading.Lock()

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

    def simulate(self, name, body, measures_may_fail=False, whole_lane=False, ladder=(None,)):
        """Run one deck; a deck with a start mark reruns at the next rung of `ladder`
        when it loses its time step or finds no operating point, and its CPU time
        counts every attempt."""
        deck = self.folder / f"{name}.sp"
        deck.write_text(body if ladder[0] is None else with_start(body, ladder[0]))
        usage = {}
        claim = nullcontext()
        if whole_lane:
            try:
                counts = devices.deck_counts(deck, skip=(self.header,))
            except devices.DeviceError as exc:
                raise LaneError(f"devices of {name} cannot be counted: {exc}") from exc
            for line in devices.count_lines(name, counts):
                log(line)
            with self.lock:
                need = transient_peak_mb(self.usage, devices.total(counts, "mos"))
            claim = memory_claim(name, need, deck.resolve())
        with claim:
            for step, rung in enumerate(ladder):
                if step:
                    deck.write_text(with_start(body, rung))
                log(f"running {name}" + ("" if rung is None else f" ({start_label(rung)})"))
                attempt = {}
                try:
                    output = run(deck, self.folder, measures_may_fail=measures_may_fail, usage=attempt)
                except SpiceError:
                    add_usage(usage, attempt)
                    text = "".join(path.read_text(errors="replace")
                                   for path in (deck.with_suffix(".log"), deck.with_suffix(".err")) if path.is_file())
                    if rung is None or step + 1 == len(ladder) or not step_lost(text):
                        raise
                    # keep the failed run's log beside the rerun's
                    (self.folder / f"{name}.start{step}.log").write_text(text)
                    log(f"{name}: the time step was lost under {start_label(rung)}, so it reruns under "
                        f"{start_label(ladder[step + 1])} (log in {name}.start{step}.log)")
                    continue
                add_usage(usage, attempt)
                usage["start"] = None if rung is None else start_label(rung)
                break
        usage["whole_lane"] = whole_lane
        with self.lock:
            self.usage[name] = usage
        log(f"finished {name} in {usage['cpu_s']:.0f} CPU-s, peak {usage['peak_mb']:.0f} MB")
        return output


def add_usage(total, attempt):
    """Sum the CPU time of a deck's attempts and keep the largest peak."""
    total["cpu_s"] = total.get("cpu_s", 0.0) + attempt.get("cpu_s", 0.0)
    total["peak_mb"] = max(total.get("peak_mb", 0.0), attempt.get("peak_mb", 0.0))


# Memory for the lane transients
# Every corner runs at once under signoff, beside the ZQ, sampler and training decks of
# the other benches, and a whole-lane transient holds about 3.6 GB. A transient starts
# only where the memory that is free holds its peak, the part of their peaks that lane
# transients already started have not taken yet, and a reserve for those other decks.
MB_PER_MOS = 0.75
BASE_MB = 300                 # ngspice with the kit's models and the bench's sources and tables
RESERVE_MB = 4000             # a few ZQ, sampler and training decks of up to 1.5 GB each
MEMORY_POLL = 5.0
MEMORY_FOLDER = Path(tempfile.gettempdir()) / "heiss-lane-memory"
PAIR = 2                      # transients that one corner runs at once


def meminfo_mb(field, meminfo="/proc/meminfo"):
    """One field of the kernel's memory report, in MB."""
    try:
        text = Path(meminfo).read_text()
    except OSError as exc:
        raise LaneError(f"cannot read {meminfo}: {exc}") from exc
    for line in text.splitlines():
        name, _, value = line.partition(":")
        if name.strip() != field:
            continue
        parts = value.split()
        if len(parts) != 2 or parts[1] != "kB" or not parts[0].isdigit():
            raise LaneError(f"{meminfo} gives '{line.strip()}' for {field}")
        return int(parts[0]) / 1024
    raise LaneError(f"{meminfo} gives no {field}")


def estimated_peak_mb(mos_count):
    return BASE_MB + MB_PER_MOS * mos_count


def transient_peak_mb(usage, mos_count):
    """Expected peak of a whole-lane transient: the largest that this run's own reached, else the estimate."""
    measured = [entry["peak_mb"] for entry in usage.values() if entry.get("whole_lane")]
    return max(measured) if measured else estimated_peak_mb(mos_count)


def process_rss_mb(deck, proc="/proc"):
    """Resident memory of the ngspice process that runs `deck`, or None while there is none."""
    deck = str(deck)
    for folder in Path(proc).iterdir():
        if not folder.name.isdigit():
            continue
        try:
            command = (folder / "cmdline").read_bytes().split(b"\0")
            status = (folder / "status").read_text()
        except OSError:
            continue
        if not command or not command[0].endswith(b"ngspice") or deck.encode() not in command:
            continue
        for line in status.splitlines():
            if line.startswith("VmRSS:"):
                return int(line.split()[1]) / 1024
    return None


def lock_free(handle):
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        return False
    return True


def held(path):
    """Whether another process holds the lock on `path`."""
    # open for reading only, so that a claim released meanwhile is not made again
    try:
        handle = open(path)
    except FileNotFoundError:
        return False
    with handle:
        if lock_free(handle):
            fcntl.flock(handle, fcntl.LOCK_UN)
            return False
    return True


@contextmanager
def lane_registration(folder=None, owner=None):
    """Announce a corner's lane to the others from its start until its transients are done.

    A corner that already runs a transient leaves room for a pair to every other
    announced corner that runs none yet, so that a corner which reaches its
    transients late does not wait behind another corner's pair.
    """
    folder = Path(folder or MEMORY_FOLDER)
    folder.mkdir(parents=True, exist_ok=True)
    handle = open(folder / f"lane-{owner or os.getpid()}", "a+")
    fcntl.flock(handle, fcntl.LOCK_EX)
    try:
        yield
    finally:
        os.unlink(handle.name)
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()


def claims(folder, proc="/proc"):
    """Owner and outstanding MB of every running claim: its peak less what its process holds already."""
    found = []
    for path in sorted(folder.glob("claim-*")):
        if not held(path):
            continue
        try:
            owner, peak, deck = path.read_text().split(maxsplit=2)
            peak = float(peak)
        except (OSError, ValueError):
            # a claim being written counts as a whole transient
            found.append((path.name.split("-")[1], float("inf")))
            continue
        resident = process_rss_mb(deck.strip(), proc)
        found.append((owner, max(peak - (resident or 0.0), 0.0)))
    return found


def waiting_corners(folder, owner, owners):
    """Announced corners other than `owner` that hold no claim yet."""
    count = 0
    for path in folder.glob("lane-*"):
        other = path.name[len("lane-"):]
        if other != owner and other not in owners and held(path):
            count += 1
    return count


def room_for(need_mb, available_mb, outstanding_mb, waiting, reserve_mb=RESERVE_MB):
    """Whether a transient of `need_mb` fits, with room kept for `waiting` pairs of the same size."""
    return available_mb - outstanding_mb - need_mb * (1 + PAIR * waiting) >= reserve_mb


@contextmanager
def memory_claim(name, need_mb, deck, folder=None, owner=None, meminfo="/proc/meminfo", proc="/proc",
                 reserve_mb=RESERVE_MB, poll=MEMORY_POLL):
    """Hold a claim on `need_mb` of memory while a whole-lane transient runs; wait until it fits."""
    folder = Path(folder or MEMORY_FOLDER)
    folder.mkdir(parents=True, exist_ok=True)
    owner = str(owner or os.getpid())
    total = meminfo_mb("MemTotal", meminfo)
    if need_mb + reserve_mb > total:
        raise LaneError(f"{name} needs {need_mb:.0f} MB beside a {reserve_mb:.0f} MB reserve, more than this"
                        f" machine's {total:.0f} MB")
    waited = False
    while True:
        with open(folder / "admission.lock", "a+") as gate:
            fcntl.flock(gate, fcntl.LOCK_EX)
            available = meminfo_mb("MemAvailable", meminfo)
            running = claims(folder, proc)
            owners = [holder for holder, _ in running]
            outstanding = sum(amount for _, amount in running)
            waiting = waiting_corners(folder, owner, owners) if owner in owners else 0
            if room_for(need_mb, available, outstanding, waiting, reserve_mb):
                handle = open(folder / f"claim-{owner}-{name}", "w")
                fcntl.flock(handle, fcntl.LOCK_EX)
                handle.write(f"{owner} {need_mb:.0f} {deck}")
                handle.flush()
                log(f"{name} starts with {need_mb:.0f} MB claimed, {available:.0f} MB available and"
                    f" {outstanding:.0f} MB still to come for {len(running)} running transients")
                break
        if not waited:
            log(f"{name} waits for memory: {need_mb:.0f} MB with {reserve_mb:.0f} MB kept free, {available:.0f} MB"
                f" available, {outstanding:.0f} MB to come for {len(running)} running transients,"
                f" pairs kept for {waiting} corners")
            waited = True
        time.sleep(poll)
    try:
        yield
    finally:
        os.unlink(handle.name)
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()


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


def driven(name, node, points, ref="0"):
    """A bench signal behind the real source impedance, its source returned to `ref`."""
    return (f"V{name} {node}_source {ref} {pwl(points)}\n"
            f"R{name} {node}_source {node} {SOURCE_OHMS}\n")


def clock(name, node, period, vdd, ref="0"):
    half = period / 2
    return (f"V{name} {node}_source {ref} PULSE(0 {vdd} 0 {EDGE} {EDGE} {half - EDGE} {period})\n"
            f"R{name} {node}_source {node} {SOURCE_OHMS}\n")


def code_ties(count, value):
    """Thermometer code bits tied to the die rails through the tie resistors."""
    return " ".join("tie1" if k < value else "tie0" for k in range(count))


def binary_ties(value, bits=6):
    """Binary code bits, least significant first."""
    return " ".join("tie1" if (value >> k) & 1 else "tie0" for k in range(bits))


# Timeline
def write_stream(burst_words=BURST_WORDS):
    """The PRBS7 words of the write, start-up words first."""
    return measure.prbs7(8 * (START_WORDS + burst_words))


class Timeline:
    """Times of one transient: write words, turnaround and, with read bits, the read burst."""

    def __init__(self, bits, read_bits=None, first_word=0):
        self.bits = bits
        self.first_word = first_word
        words = bits.size // 8
        self.launch = [SETTLE + w * WORD + DATA_LAUNCH for w in range(words)]
        self.burst_start = self.launch[max(START_WORDS - first_word, 0)]
        self.burst_bits = bits.size - 8 * max(START_WORDS - first_word, 0)
        self.data_end = self.launch[-1] + WORD
        self.wr_en_fall = self.launch[-1] + TURNAROUND
        self.odt_rise = self.wr_en_fall + ODT_DELAY
        self.idle_start = self.odt_rise + ODT_SETTLE
        self.preamble = self.odt_rise + PREAMBLE_GAP
        self.read_bits = read_bits
        if read_bits is None:
            self.last_arrival = self.data_end + PIN_ARRIVAL
            self.stop = max(self.odt_rise, self.last_arrival + UI + ARRIVAL_MARGIN)
            return
        self.rd_en_rise = self.preamble + RD_EN_DELAY
        self.rst_release = self.preamble + RST_DELAY
        self.toggle = self.preamble + PREAMBLE
        self.read_start = self.toggle + 2 * TOGGLE_CYCLES * UI
        self.read_end = self.read_start + read_bits.size * UI
        self.postamble_end = self.read_end + 2 * POSTAMBLE_CYCLES * UI
        self.rd_en_fall = self.postamble_end + RD_EN_HOLD
        self.stop = self.postamble_end + TAIL

    def rail_window(self):
        """Span of the rail figures, from after the start's ring through the end of the burst.

        The write's span ends where ODT starts, past `wr_en` falling and the
        neighbours' fade out of the burst. The read's holds the turnaround, the read
        burst and the postamble.
        """
        if self.read_bits is None:
            start, stop = max(self.burst_start, RING_SETTLE), self.odt_rise
        else:
            start, stop = max(self.launch[-1], RING_SETTLE), self.postamble_end
            if start > self.wr_en_fall - SEAM:
                raise LaneError(f"the read's rail window opens at {start * 1e9:.1f} ns, after the"
                                " turnaround has begun")
        if stop <= start:
            raise LaneError(f"the rail window from {start * 1e9:.1f} to {stop * 1e9:.1f} ns is empty")
        return start, stop

    def data_sources(self, vdd, ref="0"):
        """Words on d0..d7, zeros after the last."""
        text = ""
        words = self.bits.reshape(-1, 8)
        times = [0.0] + self.launch + [self.data_end]
        for k in range(8):
            levels = [0.0] + [vdd * b for b in words[:, k]] + [0.0]
            text += driven(f"d{k}", f"d{k}", steps(levels, times, EDGE), ref)
        return text

    def control_sources(self, vdd, ref="0"):
        text = driven("wr_en", "wr_en", [(0, 0), (0.5e-9, 0), (0.5e-9 + EDGE, vdd),
                                          (self.wr_en_fall, vdd), (self.wr_en_fall + EDGE, 0)], ref)
        text += driven("odt_en", "odt_en", [(0, 0), (self.odt_rise, 0), (self.odt_rise + EDGE, vdd)], ref)
        if self.read_bits is None:
            return text + driven("rd_en", "rd_en", [(0, 0)], ref) + driven("rst", "rst", [(0, vdd)], ref)
        text += driven("rd_en", "rd_en", [(0, 0), (self.rd_en_rise, 0), (self.rd_en_rise + EDGE, vdd),
                                          (self.rd_en_fall, vdd), (self.rd_en_fall + EDGE, 0)], ref)
        text += driven("rst", "rst", [(0, vdd), (self.rst_release, vdd), (self.rst_release + EDGE, 0)], ref)
        return text

    def dram_sources(self, vddq, sides=("dq", "t", "c")):
        """DQ and strobe sources of the DRAM model, held at 0 V outside the read."""
        if self.read_bits is None:
            return "".join(f"Vdram_{side} dram_{side}_source 0 0\n" for side in sides)
        bits = self.read_bits.size
        bit_times = [self.read_start + n * UI for n in range(bits)]
        dq_levels = [0.0] + [vddq * b for b in self.read_bits] + [0.0]
        dq_times = [0.0] + bit_times + [self.read_end]
        text = f"Vdram_dq dram_dq_source 0 {pwl(steps(dq_levels, dq_times, DRAM_EDGE))}\n"
        edges = 2 * TOGGLE_CYCLES + bits + 2 * POSTAMBLE_CYCLES
        times = [0.0, self.preamble] + [self.toggle + n * UI for n in range(edges)]
        times.append(self.postamble_end + POSTAMBLE_HOLD)
        true_levels = [0.0, 0.0] + [vddq * ((n + 1) % 2) for n in range(edges)] + [0.0]
        complement = [0.0, vddq] + [vddq * (n % 2) for n in range(edges)] + [0.0]
        if "t" not in sides:
            return text
        text += f"Vdram_t dram_t_source 0 {pwl(steps(true_levels, times, DRAM_EDGE))}\n"
        text += f"Vdram_c dram_c_source 0 {pwl(steps(complement, times, DRAM_EDGE))}\n"
        return text


def lane_timelines(burst_words=BURST_WORDS):
    """The write transient's timeline and the read transient's, which repeats the last write words."""
    stream = write_stream(burst_words)
    write = Timeline(stream)
    lead = min(LEAD_WORDS, stream.size // 8)
    read = Timeline(stream[-8 * lead:], measure.prbs7(8 * burst_words, seed=READ_SEED),
                    first_word=stream.size // 8 - lead)
    return write, read


def record_offset(write, timeline):
    """Time in the write timeline of an instant of `timeline`, less that instant."""
    return write.launch[timeline.first_word] - timeline.launch[0]


# Package and supplies
METERS = {"ck": "vdd_die vddck", "tx": "vdd_die vddtx_dq", "txs": "vdd_die vddtx_dqs", "rx": "vdd_die vddrx",
          "q": "vddq_die vddq_dq", "qs": "vddq_die vddq_dqs"}


def package(corner, neighbours="", meters=tuple(METERS)):
    """Bench supplies, package leads, on-die decoupling, meters and code ties."""
    return f"""
* package leads, 0.5 nH each, with a real lead's loss and no other damping
* 0.1 ohm DC, and skin effect as 0.05 nH of inner inductance behind 0.5 ohm:
* 0.24 ohm at 1 GHz, rising to 0.6 ohm well above 2 GHz
Vbench_vdd vdd_bench 0 {corner.vdd}
Vbench_vddq vddq_bench 0 {corner.vddq}
Vbench_vss vss_bench 0 0
Lvdd vdd_bench vdd_lead 0.5n
Rskin_vdd vdd_lead vdd_skin 0.5
Lskin_vdd vdd_lead vdd_skin 0.05n
Rvdd vdd_skin vdd_die 0.1
Lvddq vddq_bench vddq_lead 0.5n
Rskin_vddq vddq_lead vddq_skin 0.5
Lskin_vddq vddq_lead vddq_skin 0.05n
Rvddq vddq_skin vddq_die 0.1
Lvss vss_bench vss_lead 0.5n
Rskin_vss vss_lead vss_skin 0.5
Lskin_vss vss_lead vss_skin 0.05n
Rvss vss_skin vss 0.1
{die_loads(corner, meters)}{neighbours}"""


def ideal_rails(corner, meters=tuple(METERS)):
    """Bench supplies straight onto the die rails, with the same decoupling, meters and code ties."""
    return f"""
* ideal die rails: no leads, so the record holds no ring of the die on the package
Vbench_vdd vdd_die 0 {corner.vdd}
Vbench_vddq vddq_die 0 {corner.vddq}
Vbench_vss vss 0 0
{die_loads(corner, meters)}"""


def meter(name, corner):
    """A metered supply: 0 V between die rail and block, after the block's power-up ramp.

    At the operating point the meter holds the whole rail, so the block sits at 0 V,
    and it lets the block up to its rail over RAMP. A whole lane's operating point with
    its blocks powered does not converge, and an operating point with them down does.
    """
    rail, block = METERS[name].split()
    supply = corner.vddq if rail == "vddq_die" else corner.vdd
    return f"Vmeter_{name} {rail} {block} PWL(0 {supply} {RAMP:.3e} 0)\n"


def die_loads(corner, meters):
    """On-die decoupling, metered supplies and code ties."""
    metered = "".join(meter(name, corner) for name in meters)
    return f"""Xdecap vddq_die vdd_die vss heiss_decap

* metered supplies
{metered}
* code ties
Rtie1 vdd_die tie1 100
Rtie0 tie0 vss 100
"""


RAIL_NODES = ("vdd_die", "vdd_lead", "vdd_skin", "tie1")
QRAIL_NODES = ("vddq_die", "vddq_lead", "vddq_skin")
IDEAL_RAIL_NODES = ("tie1",)


def stimulus(corner, timeline, sides=("dq", "t", "c")):
    """Clocks, data and controls, and the DRAM's sources.

    The clocks, data and controls come from the die's own logic in the product, so
    their sources return to die VSS: their charging currents close on the die and
    do not pass through the leads. The DRAM's sources return to bench ground.
    """
    text = "\n* bench clocks, data and controls, returned to die VSS like the logic that drives them\n"
    text += clock("ph250", "ph250", WORD, corner.vdd, "vss")
    text += clock("ph500", "ph500", WORD / 2, corner.vdd, "vss")
    text += clock("ph1g", "ph1g", WORD / 4, corner.vdd, "vss")
    text += timeline.data_sources(corner.vdd, "vss")
    text += timeline.control_sources(corner.vdd, "vss")
    text += "\n* DRAM model\n" + timeline.dram_sources(corner.vddq, sides)
    return text


def pin(side):
    return (f"Vpin_{side} pad_{side} chan_{side} 0\n"
            f"Xchannel_{side} chan_{side} dram_{side} heiss_channel\n"
            f"Xdram_{side} dram_{side} dram_{side}_source heiss_dram\n")


FIRST_STEP = "0.05p"


def cold_start(vdd, vddq, meters=tuple(METERS), leads=True, drivers=("xdrv",)):
    """The .ic lines of a cold start: rails and metered supplies at their values, every other node at 0 V.

    The pull-up trim legs' stack nodes start at VDDQ. From 0 V their enables charge them
    within femtoseconds at the first step, which stopped the series-enable driver's cold
    starts with a time step of 1e-23 s.
    """
    supplied = [METERS[name].split()[1] for name in meters]
    rails = RAIL_NODES + QRAIL_NODES if leads else IDEAL_RAIL_NODES
    nodes = rails + tuple(supplied)
    lines = [".ic " + " ".join([f"v({node})={vdd}" for node in nodes if "vddq" not in node]
                               + [f"v({node})={vddq}" for node in nodes if "vddq" in node])]
    lines += [f".ic " + " ".join(f"v({driver}.pux{k})={vddq}" for k in range(CODES)) for driver in drivers]
    return "\n".join(lines)


# The lane's transients start from an operating point with the blocks powered down
# behind their meters, and the meters ramp them up over RAMP. KLU's first step on the
# series-enable driver's decks is fragile: on the same deck a 0.05 ps first step failed
# where a 1 ps one, a gmin of 1e-10 or a 1 Gohm shunt on every node passed, and the kit
# gate resistors' temperature coefficients were enough to tip it. The same fragility can
# lose the step late in a run (the slow read at 81 ns, at the turnaround), so a deck that
# loses its time step at any time reruns at the next rung of this ladder, and the lane
# log names the rung that ran.
RAMP = 0.2e-9
START_LADDER = (("klu", "0.05p", "rshunt=1e9"), ("klu", "1p", ""), ("sparse", "0.05p", ""))
START_MARK = "* start rung"
TIME_STEP_FAILURE = re.compile(r"timestep too small; (?:time = [-+0-9.eE]+|initial timepoint)", re.I)


def start_ladder(options):
    """The start rungs of this lane's solver: KLU's ladder, or Sparse alone."""
    return START_LADDER if options.solver == "klu" else (("sparse", "0.05p", ""),)


def start_label(rung):
    solver, first, extra = rung
    return f"{solver}, first step {first}" + (f", {extra}" if extra else "")


def start_lines(rung, reltol, tran_tail):
    """The start mark, solver option and tran line of `rung`; `tran_tail` follows the first step."""
    solver, first, extra = rung
    return [f"{START_MARK}: {start_label(rung)}",
            " ".join(["option", solver, f"reltol={reltol}"] + ([extra] if extra else [])),
            " ".join(["tran", first, tran_tail])]


def with_start(body, rung):
    """The deck `body` with its solver, first step and start options set to `rung`."""
    lines = body.splitlines()
    marks = [k for k, line in enumerate(lines) if line.startswith(START_MARK)]
    if len(marks) != 1:
        raise LaneError(f"a deck with {len(marks)} start marks cannot take a start rung")
    mark = marks[0]
    option, tran = lines[mark + 1].split(), lines[mark + 2].split()
    if option[0] != "option" or tran[0] != "tran":
        raise LaneError("the start mark is not followed by the option and tran lines")
    reltol = next(word for word in option if word.startswith("reltol=")).partition("=")[2]
    lines[mark:mark + 3] = start_lines(rung, reltol, " ".join(tran[2:]))
    return "\n".join(lines) + "\n"


def step_lost(output):
    """Whether an ngspice output stopped on a time step lost at any time, or on an
    operating point that found no solution."""
    if TIME_STEP_FAILURE.search(output):
        return True
    return "source stepping failed" in output.lower() and "tran simulation(s) aborted" in output.lower()


def transient(name, vectors, stop, options, method="trap"):
    """Transient control block, at the first rung of the start ladder.

    The operating point holds every block at 0 V behind its meter (see `meter`), so the
    die rails, the leads and the blocks start where the circuit is, and the blocks come
    up within RAMP and settle within a nanosecond.
    """
    lines = []
    # keep only the written vectors: a whole lane saving every node fills the memory
    lines.append(".save " + " ".join(vectors))
    if options.bypass:
        lines.append(".option bypass=1")
    if method == "gear":
        lines.append(".option method=gear")
    lines += [".control", "set num_threads=1"]
    lines += start_lines(start_ladder(options)[0], f"{options.reltol:g}", f"{stop:.6e} 0 {options.max_step:.3e}")
    lines += [f"write {name}.raw {' '.join(vectors)}", ".endc", ".end", ""]
    return "\n".join(lines)


def settings_ties(settings):
    """Tie text of the codes: de-emphasis, stagger, trim, delay, Vref, word phase."""
    return {
        "emph": "tie1" if settings["emph"] else "tie0",
        "stagger": binary_ties(settings["stagger"], 3),
        "trim": f"{code_ties(CODES, settings['pu_code'])} {code_ties(CODES, settings['pd_code'])}",
        "delay": binary_ties(settings.get("delay_code", 0)),
        "vref": binary_ties(settings.get("vref_code", 0)),
        "word_phase": binary_ties(settings.get("word_phase", 0), 3),
    }


# Lane transients
WRITE_VECTORS = ["v(dram_dq)", "v(pad_dq)", "v(vdd_die)", "v(vddq_die)", "v(vss)",
                 "i(vmeter_ck)", "i(vmeter_tx)", "i(vmeter_txs)", "i(vmeter_rx)", "i(vmeter_q)", "i(vmeter_qs)",
                 "i(vbench_vdd)", "i(vbench_vddq)", "i(vbench_vss)", "i(vpin_dq)", "i(vpin_t)", "i(vpin_c)"]
READ_VECTORS = WRITE_VECTORS + ["v(rclk)", "v(rck)"] + [f"v(q{k})" for k in range(8)]


def lane_deck(corner, timeline, settings, neighbours, name, options):
    """Every block in transistors, with the neighbours, through one write or read transient."""
    ties = settings_ties(settings)
    vectors = READ_VECTORS if timeline.read_bits is not None else WRITE_VECTORS
    return (corner.preamble(f"HEISS lane {name}") + package(corner, neighbours)
            + stimulus(corner, timeline)
            + "\n* clock buffer, DQ slice, strobe pair and Vref\n"
            + "Xclock ph250 ph500 ph1g ck250 ck250b ck500 ck500b ck1g ck1gb vddck vss heiss_clkbuf\n"
            + "* wire estimate, 1 GHz clocks routed to the strobe generators\n"
            + "Cwire_ck1g ck1g vss 15f\nCwire_ck1gb ck1gb vss 15f\n"
            + f"Xdq ck250 ck250b ck500 ck500b ck1g ck1gb {bus('d', 8)} wr_en odt_en {ties['emph']}\n"
            + f"+ {ties['stagger']} {ties['trim']}\n"
            + f"+ vref rck rckb rst {ties['word_phase']} pad_dq {bus('q', 8)} rclk vddq_dq vddtx_dq vddrx vss heiss_dq\n"
            + f"Xdqs ck1g ck1gb wr_en odt_en rd_en {ties['emph']} {ties['stagger']} {ties['trim']}\n"
            + f"+ {ties['delay']} pad_t pad_c rck rckb vddq_dqs vddtx_dqs vddrx vss heiss_dqs\n"
            + f"Xvref {ties['vref']} vref vddq_die vddrx vss heiss_vref\n"
            + pin("dq") + pin("t") + pin("c")
            + transient(name, vectors, timeline.stop, options, method=options.method))


# Records for the neighbours and the read eye
SLICE_VECTORS = ["v(dram_dq)", "v(pad_dq)", "i(vpin_dq)", "i(vmeter_tx)", "i(vmeter_q)", "i(vmeter_ck)"]
TERMINATION_VECTORS = ["v(pad_dq)", "i(vpin_dq)", "i(vmeter_q)", "i(vmeter_rx)"]


def slice_deck(corner, timeline, settings, name, options):
    """The DQ write path alone through the write and into the settled idle, for the neighbours.

    The slice sits on ideal die rails, so that its record carries its own currents and
    not the ring of its die on the leads, which seven aligned copies would drive into
    the lane's die. It runs under the lane's integration method. The clock buffer has
    its own meter because the byte has only one.
    """
    ties = settings_ties(settings)
    stop = timeline.idle_start + WORD + 0.5e-9
    return (corner.preamble(f"HEISS lane slice record {name}") + ideal_rails(corner, meters=("ck", "tx", "q"))
            + stimulus(corner, timeline, ("dq",))
            + "\n* DQ write path\n"
            + "Xclock ph250 ph500 ph1g ck250 ck250b ck500 ck500b ck1g ck1gb vddck vss heiss_clkbuf\n"
            + f"Xser {bus('d', 8)} ck250 ck250b ck500 ck500b ck1g ck1gb q qd vddtx_dq vss heiss_ser8\n"
            + f"Xpredrv q qd wr_en odt_en {ties['emph']} {ties['stagger']} {bus('put', 6)} {bus('pdt', 6)}"
            + " vddtx_dq vss heiss_predrv\n"
            + f"Xdrv {bus('put', 6)} {bus('pdt', 6)} {ties['trim']} pad_dq vddq_dq vddtx_dq vss heiss_drv\n"
            + "Xpad pad_dq vddq_dq vss heiss_pad\n"
            + pin("dq")
            + transient(name, SLICE_VECTORS, stop, options, method=options.method))


def termination_deck(corner, timeline, settings, options):
    """The DQ pad in ODT with its samplers and deserialiser, taking the DRAM's read burst.

    The samplers run on a bench strobe that toggles from the preamble through the
    postamble like the DRAM's, so the receiver current has the read's own timing.
    Vref sits at VDDQ/4 until the read eye picks its code. The record starts from an
    operating point with its blocks down, as the lane's transients do: from the operating
    point of the powered blocks its first step failed at the fast corner with the
    series-enable driver in ODT.
    """
    ties = settings_ties(settings)
    first = timeline.toggle - UI / 2
    edges = 2 * TOGGLE_CYCLES + timeline.read_bits.size + 2 * POSTAMBLE_CYCLES
    times = [0.0] + [first + n * UI for n in range(edges)]
    levels = [0.0] + [corner.vdd * ((n + 1) % 2) for n in range(edges)]
    return (corner.preamble("HEISS lane read termination record")
            + "Vdd vdd_die 0 {vdd}\nVq vddq_die 0 {vddq}\n"
            + "* metered supplies\n"
            + meter("rx", corner) + meter("q", corner) + meter("ck", corner)
            + "Rtie1 vdd_die tie1 100\nRtie0 tie0 0 100\n"
            + "\n* DRAM model and the bench strobe\n" + timeline.dram_sources(corner.vddq, ("dq",))
            + driven("strobe", "strobe", steps(levels, times, EDGE))
            + driven("rst", "rst", [(0, corner.vdd), (timeline.rst_release, corner.vdd),
                                    (timeline.rst_release + EDGE, 0)])
            + "Vref vref 0 {vddq/4}\n"
            + "\n* DQ pad in ODT and its read path\n"
            + f"Xdrv {' '.join(['tie0'] * 6)} {' '.join(['tie1'] * 6)} {ties['trim']}"
            + " pad_dq vddq_dq vdd_die 0 heiss_drv\n"
            + "Xpad pad_dq vddq_dq 0 heiss_pad\n"
            + "Xclock_read 0 0 strobe rck250 rck250b rck500 rck500b rck rckb vddck 0 heiss_clkbuf\n"
            + "Xrise pad_dq vref rck dr drb vddrx 0 heiss_sampler\n"
            + "Xfall pad_dq vref rckb df dfb vddrx 0 heiss_sampler\n"
            + f"Xdeser dr df rck rckb rst {ties['word_phase']} {bus('q', 8)} rclk vddrx 0 heiss_deser8\n"
            + pin("dq")
            + transient("termination", TERMINATION_VECTORS, timeline.stop, options))
