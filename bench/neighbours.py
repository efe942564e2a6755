"""Neighbour current tables"""

import numpy as np

from lane_decks import PRBS_PERIOD, SEAM, UI, WORD, LaneError, record_offset

NEIGHBOURS = 7
NEIGHBOUR_SHIFT = 16
GRID_STEP = 5e-12
TOLERANCE = 0.005              # of each table's peak-to-peak, for the PWL vertices
LEAST_TOLERANCE = 20e-6
REPLAY_MARGIN = 9              # bits of the burst kept out of the periodic window
# Where the replay changes from one stretch of the record to another, the
# neighbours' currents are cross-faded over SEAM. Switched at once, seven
# neighbours would step their current together with no edge at all, which rings
# the die far harder than any pattern of the real byte.
# Each transient's blocks power up at its start, which rings the die on its leads, so the
# neighbours fade in over about one period of the die's 130 MHz ring on the leads,
# which a linear ramp of that length leaves almost unexcited.
FADE_IN = 8e-9

# Each source: nodes it draws from and to, so positive current leaves the first node
SOURCES = {
    "pin": "vddq_die 0",       # pin current while driving, to bench ground
    "rest": "vddq_die vss",    # the rest of the VDDQ current
    "term": "0 vss",           # termination current on reads, from bench ground into die VSS
    "core": "vdd_die vss",     # serialiser, predriver and, on reads, receiver
}


def periodic_map(time, start, period, shift):
    return start + np.mod(time - start + shift, period)


def replay_period(bits):
    """Periodic window of a burst of `bits`: one PRBS7 period when the burst holds it."""
    return min(PRBS_PERIOD, bits - REPLAY_MARGIN) * UI


def slice_mappings(grid, write, timeline, shift):
    """Instants of the slice record that a neighbour shifted by `shift` replays, one mapping per stretch.

    Each entry is the grid time at which a mapping takes over and its instants. The
    burst maps periodically onto the record's steady window, the turnaround onto
    itself, and everything after ODT has settled onto the settled idle word.
    """
    offset = record_offset(write, timeline)
    moment = grid + offset
    period = replay_period(write.burst_bits)
    idle = write.idle_start + np.mod(moment - write.idle_start, WORD)
    return [(None, moment),
            (write.launch[0] - offset, periodic_map(moment, write.burst_start, period, shift)),
            (write.wr_en_fall - offset, moment),
            (write.idle_start - offset, idle)]


def read_mappings(grid, timeline, shift):
    """Instants of the termination record that a neighbour replays, periodic in the read burst."""
    start = timeline.read_start + 4 * UI
    return [(None, grid),
            (timeline.read_start, periodic_map(grid, start, replay_period(timeline.read_bits.size), shift)),
            (timeline.read_end, grid)]


def takeover(grid, seam):
    """Share of the mapping that takes over at `seam`, rising linearly across SEAM."""
    return np.clip((grid - seam) / SEAM + 0.5, 0.0, 1.0)


def replayed(grid, mappings, record_time, values):
    """A record's current under each mapping in turn, cross-faded at every change of mapping."""
    current = np.interp(mappings[0][1], record_time, values)
    for seam, instants in mappings[1:]:
        current = current + takeover(grid, seam) * (np.interp(instants, record_time, values) - current)
    return current


def neighbour_tables(slice_record, write, timeline, termination=None):
    """Summed currents of seven neighbours on the grid of `timeline`, one table per source.

    `slice_record` is the DQ write path on the write timeline `write`; with a
    termination record (on `timeline`, the read transient's), the neighbours take
    the read from it once ODT has settled.
    """
    grid = np.arange(0.0, timeline.stop + GRID_STEP, GRID_STEP)
    tables = {name: np.zeros(grid.size) for name in SOURCES}
    reading = takeover(grid, timeline.idle_start) if termination is not None else np.zeros(grid.size)
    record_time = slice_record["time"]
    for neighbour in range(1, NEIGHBOURS + 1):
        shift = NEIGHBOUR_SHIFT * neighbour * UI
        mappings = slice_mappings(grid, write, timeline, shift)
        pin = replayed(grid, mappings, record_time, slice_record["i(vpin_dq)"])
        vddq = replayed(grid, mappings, record_time, slice_record["i(vmeter_q)"])
        core = replayed(grid, mappings, record_time, slice_record["i(vmeter_tx)"])
        rest = vddq - pin
        if termination is not None:
            later = read_mappings(grid, timeline, shift)
            term_time = termination["time"]
            term_pin = replayed(grid, later, term_time, termination["i(vpin_dq)"])
            vddq_read = replayed(grid, later, term_time, termination["i(vmeter_q)"])
            receiver = replayed(grid, later, term_time, termination["i(vmeter_rx)"])
            tables["term"] -= reading * term_pin
            pin = (1.0 - reading) * pin
            rest = rest + reading * (vddq_read - rest)
            core = core + reading * receiver
        tables["pin"] += pin
        tables["rest"] += rest
        tables["core"] += core
    fade = fade_in(grid, FADE_IN)
    return grid, {name: fade * table for name, table in tables.items()}


def fade_in(grid, length):
    return np.clip(grid / length, 0.0, 1.0)


# Mean checks
def mean_over(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise LaneError(f"no samples between {start:.3e} and {stop:.3e}")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def source_means(grid, tables, slice_record, write, timeline, termination=None):
    """Mean of each neighbour table over one replay period, against seven times the slice's own."""
    rows = []
    offset = record_offset(write, timeline)
    period = replay_period(write.burst_bits)
    start = write.burst_start - offset
    if start >= grid[0] and start + period <= min(grid[-1], write.wr_en_fall - offset):
        record = slice_record
        pin = record["i(vpin_dq)"]
        own = {"pin": pin, "rest": record["i(vmeter_q)"] - pin, "core": record["i(vmeter_tx)"]}
        for name, value in own.items():
            rows.append((f"write {name}", mean_over(grid, tables[name], start, start + period) / NEIGHBOURS,
                         mean_over(record["time"], value, write.burst_start, write.burst_start + period)))
    if termination is not None:
        start = timeline.read_start + 4 * UI
        period = replay_period(timeline.read_bits.size)
        idle_core = mean_over(slice_record["time"], slice_record["i(vmeter_tx)"], write.idle_start,
                              write.idle_start + WORD)
        own = {"term": -termination["i(vpin_dq)"], "rest": termination["i(vmeter_q)"],
               "core": termination["i(vmeter_rx)"]}
        for name, value in own.items():
            slice_mean = mean_over(termination["time"], value, start, start + period)
            if name == "core":
                slice_mean += idle_core
            rows.append((f"read {name}", mean_over(grid, tables[name], start, start + period) / NEIGHBOURS,
                         slice_mean))
    return rows


def check_means(rows, relative=0.02, absolute=20e-6):
    """Fail where a neighbour's mean current differs from the slice's own."""
    for name, neighbour, own in rows:
        if abs(neighbour - own) > relative * abs(own) + absolute:
            raise LaneError(f"neighbour {name} current {neighbour * 1e3:.4f} mA differs from the slice's"
                            f" {own * 1e3:.4f} mA")


# PWL tables
def simplify(grid, values, tolerance):
    """Indices of the vertices of a piecewise-linear fit within `tolerance` of every grid value.

    Each segment is stretched as far as it stays within the bound, found by doubling
    and then bisection, so vertices fall only where the current bends.
    """
    def fits(first, last):
        span = slice(first, last + 1)
        line = np.interp(grid[span], [grid[first], grid[last]], [values[first], values[last]])
        return np.max(np.abs(line - values[span])) <= tolerance

    count = grid.size
    vertices = [0]
    first = 0
    while first < count - 1:
        good = first + 1
        probe = first + 2
        while probe < count and fits(first, probe):
            good = probe
            probe = first + 2 * (probe - first)
        bad = min(probe, count)
        while bad - good > 1:
            middle = (good + bad) // 2
            if fits(first, middle):
                good = middle
            else:
                bad = middle
        vertices.append(good)
        first = good
    return np.array(vertices)


def tolerance_of(values):
    return max(TOLERANCE * float(np.ptp(values)), LEAST_TOLERANCE)


def continued(pairs, per_line=6):
    rows = [" ".join(pairs[k:k + per_line]) for k in range(0, len(pairs), per_line)]
    return "\n+ ".join(rows)


def windowed(grid, tables, start, stop, rename):
    """Each source's nodes, times from `start` and values up to `stop`, leaving out empty tables."""
    rename = rename or {}
    stop = grid[-1] if stop is None else stop
    window = (grid >= start) & (grid <= stop)
    for name, nodes in SOURCES.items():
        values = tables[name][window]
        if np.any(values):
            yield name, rename.get(nodes, nodes), grid[window] - start, values


def pwl_sources(grid, tables, start=0.0, stop=None, prefix="Ineighbour", rename=None):
    """PWL current sources with vertices only where each table bends, from `start`, shifted to 0."""
    text = "\n* seven neighbours replaying the slice\n"
    for name, nodes, times, values in windowed(grid, tables, start, stop, rename):
        vertices = simplify(times, values, tolerance_of(values))
        pairs = [f"{times[k]:.4e} {values[k]:.5e}" for k in vertices]
        text += f"{prefix}_{name} {nodes} PWL(\n+ {continued(pairs)})\n"
    return text


def table_sources(grid, tables, start=0.0, stop=None, prefix="Bneighbour", rename=None):
    """The same tables as B-source pwl(time) tables on the whole grid."""
    text = "\n* seven neighbours as grid tables\n"
    for name, nodes, times, values in windowed(grid, tables, start, stop, rename):
        pairs = [f"{time:.4e}, {value:.5e}," for time, value in zip(times, values)]
        pairs[-1] = pairs[-1].rstrip(",")
        text += f"{prefix}_{name} {nodes} I = pwl(time,\n+ {continued(pairs)})\n"
    return text


# Current balance
def current_balance(data, grid, tables, start, stop):
    """Mean current into the die through the leads, and the mean of all pin currents leaving it."""
    time = data["time"]
    leads = -data["i(vbench_vdd)"] - data["i(vbench_vddq)"] - data["i(vbench_vss)"]
    neighbours = np.interp(time, grid, tables["pin"] - tables["term"])
    pins = data["i(vpin_dq)"] + data["i(vpin_t)"] + data["i(vpin_c)"] + neighbours
    return mean_over(time, leads, start, stop), mean_over(time, pins, start, stop)


def check_balance(leads, pins, relative=0.02, absolute=50e-6):
    if abs(leads - pins) > relative * abs(pins) + absolute:
        raise LaneError(f"net current through the leads ({leads * 1e3:.3f} mA) differs from the pin"
                        f" currents ({pins * 1e3:.3f} mA)")


# Source check
CHECK_WINDOW = 10e-9


def renamed(copy):
    """Node names of one copy of the supply network in the source check."""
    return {nodes: " ".join(node if node == "0" else f"{node}_{copy}" for node in nodes.split())
            for nodes in SOURCES.values()}


def supply_copy(corner, copy):
    text = f"\n* supply network, {copy} copy\n"
    for rail, volts in (("vdd", corner.vdd), ("vddq", corner.vddq), ("vss", 0)):
        die = "vss" if rail == "vss" else f"{rail}_die"
        text += (f"Vbench_{rail}_{copy} {rail}_bench_{copy} 0 {volts}\n"
                 f"L{rail}_{copy} {rail}_bench_{copy} {rail}_lead_{copy} 0.5n\n"
                 f"Rskin_{rail}_{copy} {rail}_lead_{copy} {rail}_skin_{copy} 0.5\n"
                 f"Lskin_{rail}_{copy} {rail}_lead_{copy} {rail}_skin_{copy} 0.05n\n"
                 f"R{rail}_{copy} {rail}_skin_{copy} {die}_{copy} 0.1\n")
    return text + f"Xdecap_{copy} vddq_die_{copy} vdd_die_{copy} vss_{copy} heiss_decap\n"


def source_check_deck(corner, grid, tables, start, copy):
    """The package and decoupling under the neighbours alone, as PWL sources or as grid tables.

    The grid tables run under gear integration, which keeps them from ringing, and
    the PWL sources under the trapezoidal rule, so the two copies differ by the PWL
    simplification and the integration method that the lane's own tables use.
    """
    stop = start + CHECK_WINDOW
    vectors = [f"v(vddq_die_{copy})", f"v(vss_{copy})"]
    if copy == "pwl":
        sources = pwl_sources(grid, tables, start, stop, "Ineighbour", renamed(copy))
        method = []
    else:
        sources = table_sources(grid, tables, start, stop, "Bneighbour", renamed(copy))
        method = [".option method=gear"]
    return "\n".join([
        f"* HEISS lane neighbour source check, {copy} copy",
        f".include {corner.header}",
        f".include {corner.netlist}",
        supply_copy(corner, copy),
        sources,
        *method,
        ".save " + " ".join(vectors),
        ".control", "set num_threads=1", "option klu",
        f"tran 1p {CHECK_WINDOW:.4e} 0 5p",
        f"write source_check_{copy}.raw {' '.join(vectors)}",
        ".endc", ".end", ""])
