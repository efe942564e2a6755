"""Write eye and byte rails"""

import numpy as np
from numba import njit
from scipy import signal

from model import measure

EYE_ROW = 0.110
PRBS_PERIOD = 127
NEIGHBOURS = 7
NEIGHBOUR_SHIFT = 16
PLAN_SHIFTS = [NEIGHBOUR_SHIFT * k for k in range(1, NEIGHBOURS + 1)]
REPEATS = 3                   # periods built, of which the last is measured
PHASES = 100
WORST_STARTS = 8
WORST_SEED = 31
WORST_SWEEPS = 30
KEYS = ("dram_v", "pad_v", "pin_a", "vddq_a", "vdd_a", "vss_a")


class WriteModelError(ValueError):
    """A write section that the model can't use."""


# Inputs
def _number(section, *path):
    value = section
    try:
        for key in path:
            value = value[key]
        value = float(value)
    except (KeyError, TypeError, ValueError) as exc:
        raise WriteModelError(f"write section has no number at {'/'.join(path)}") from exc
    if not np.isfinite(value):
        raise WriteModelError(f"write section holds a non-finite {'/'.join(path)}")
    return value


def _grid(params):
    ui = _number(params, "ui_s")
    step = _number(params, "step_s")
    pre = _number(params, "pre_s")
    per_ui = ui / step
    if step <= 0 or ui <= 0 or pre < 0 or abs(per_ui - round(per_ui)) > 1e-6:
        raise WriteModelError(f"step of {step:g} s does not divide the UI of {ui:g} s")
    return ui, step, int(round(pre / step)), int(round(per_ui))


def transitions(params, key):
    """Changes of `key` after a rising and after a falling edge, from PRE before the edge.

    Each change is tilted linearly across its window so that it starts at zero and
    ends at exactly the difference of the steady levels. Otherwise a residue of
    the record's last mV would accumulate over every pair of edges of a long stream.
    """
    try:
        rise = np.asarray(params["edges"]["rise"][key], dtype=float)
        fall = np.asarray(params["edges"]["fall"][key], dtype=float)
    except (KeyError, TypeError, ValueError) as exc:
        raise WriteModelError(f"write section has no {key} edges") from exc
    low = _number(params, "levels", "low", key)
    high = _number(params, "levels", "high", key)
    _, _, pre, per_ui = _grid(params)
    if rise.ndim != 1 or rise.shape != fall.shape or rise.size < pre + 2 * per_ui:
        raise WriteModelError(f"{key} edges are shorter than two UIs or differ in length")
    if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))):
        raise WriteModelError(f"{key} edges hold a non-finite sample")
    tilt = np.linspace(0.0, 1.0, rise.size)
    changes = []
    for wave, start, end in ((rise, low, high), (fall, high, low)):
        change = wave - start
        change = change - change[0] + (end - start - (change[-1] - change[0])) * tilt
        changes.append(change)
    return changes[0], changes[1], low, high


# Streams
def stream(params, key, bits, repeats=REPEATS):
    """Time and `key` of a periodic bit stream built from the measured edges, bit 0's edge at time 0.

    The stream's first period starts from the steady level of its last bit.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 2 or not np.isin(bits, (0, 1)).all():
        raise WriteModelError("bits must be a 1-D stream of 0 and 1")
    ui, step, pre, per_ui = _grid(params)
    rise, fall, low, high = transitions(params, key)
    wave = np.tile(bits, repeats)
    before = np.concatenate([[bits[-1]], wave[:-1]])
    count = wave.size * per_ui + pre
    rising = np.zeros(count)
    falling = np.zeros(count)
    rising[np.nonzero(wave > before)[0] * per_ui] = 1.0
    falling[np.nonzero(wave < before)[0] * per_ui] = 1.0
    increments = (np.convolve(rising, np.diff(rise, prepend=0.0))[:count]
                  + np.convolve(falling, np.diff(fall, prepend=0.0))[:count])
    start = high if bits[-1] else low
    time = (np.arange(count) - pre) * step
    return time, start + np.cumsum(increments)


# Write eye
def prbs_eye(params, bits=None):
    """Eye at the DRAM pin over a periodic PRBS7, measured as the lane measures its burst."""
    ui, _, _, _ = _grid(params)
    bits = measure.prbs7(PRBS_PERIOD) if bits is None else np.asarray(bits)
    time, value = stream(params, "dram_v", bits)
    start = (REPEATS - 2) * bits.size * ui
    zero, _ = measure.locate_stream(time, value, bits, start, time[-1], ui)
    eye = measure.burst_eye(time, value, bits, zero, ui, EYE_ROW)
    return {"height_v": float(eye["height"]), "width_ui": float(eye["width"]),
            "width_at_110mv_ui": float(eye["width_at"]), "threshold_v": float(eye["threshold"]),
            "errors": int(eye["errors"])}


def crossing_delay(params):
    """Time from the din edge to the DRAM pin's mid level on a rising step."""
    _, step, pre, _ = _grid(params)
    rise, _, low, high = transitions(params, "dram_v")
    index = int(np.argmax(rise >= (high - low) / 2))
    return (index - pre) * step


def worst_opening(params, phases=PHASES):
    """Worst-case opening at each phase of one UI from the rising mid-level crossing.

    The edges superpose exactly like the stream, and each contribution depends on
    one pair of neighbouring bits only, so a two-state dynamic program over the
    bits before and after the cursor finds the lowest one and the highest zero
    that any data can give.
    """
    ui, step, pre, per_ui = _grid(params)
    rise, fall, low, high = transitions(params, "dram_v")
    span = rise.size
    samples = crossing_delay(params) + ui * np.arange(phases) / phases
    later = int(np.ceil((samples.max() + pre * step) / ui)) + 1
    earlier = int(np.ceil(span / per_ui)) + 1

    def change(response, position):
        offset = np.round((samples - position * ui) / step).astype(int) + pre
        inside = np.clip(offset, 0, span - 1)
        return np.where(offset < 0, 0.0, response[inside])

    positions = range(-earlier, later + 1)
    extreme = {}
    for cursor in (0, 1):
        pick = np.minimum if cursor else np.maximum
        barred = np.full(phases, np.inf if cursor else -np.inf)
        # level of each state before the first position, whose history has settled
        level = {0: np.full(phases, low), 1: np.full(phases, high)}
        for position in positions:
            rising, falling = change(rise, position), change(fall, position)
            stay = {0: level[0], 1: level[1]}
            moved = {1: level[0] + rising, 0: level[1] + falling}
            level = {bit: pick(stay[bit], moved[bit]) for bit in (0, 1)}
            if position == 0:
                level[1 - cursor] = barred
        extreme[cursor] = pick(level[0], level[1])
    return extreme[1] - extreme[0]


def worst_eye(params):
    opening = worst_opening(params)
    best, low, high = measure.open_span(opening)
    width = (high - low + 1) / opening.size if opening[best] > 0 else 0.0
    return {"height_v": float(opening[best]), "width_ui": float(width),
            "width_at_110mv_ui": float(measure.width_at(opening, EYE_ROW))}


def write_eye(params):
    """Write eye at the DRAM pin on PRBS7, with the worst-pattern eye beside it."""
    eye = prbs_eye(params)
    eye["worst"] = worst_eye(params)
    return eye


# Supply network
def supply_network(params):
    """State space of the package leads and on-die decoupling.

    States are the die VDDQ, VDD and VSS voltages and the damping node against
    bench ground, and each lead's outer and skin inductor currents. Inputs are the
    currents drawn from die VDDQ and VDD and delivered into die VSS, and outputs
    the die VDDQ, VSS and VDD voltages.

    The driven pads tie die VSS to bench ground through their metal and through
    each driver's leg into its channel. Without that path the die rings on its
    leads with almost no damping, and the rails read 5 to 6 mV high at typical.
    """
    lead = _number(params, "lead", "inductance_h")
    resistance = _number(params, "lead", "resistance_ohm")
    skin = _number(params, "lead", "skin_inductance_h")
    skin_resistance = _number(params, "lead", "skin_resistance_ohm")
    undamped = _number(params, "decoupling", "vddq_undamped_f")
    damped = _number(params, "decoupling", "vddq_damped_f")
    damping = _number(params, "decoupling", "vddq_damping_ohm")
    core = _number(params, "decoupling", "vdd_f")
    ground = _number(params, "die_to_ground_f")
    ground_resistance = _number(params, "die_to_ground_ohm")
    if min(lead, skin, skin_resistance, undamped, damped, damping, core, ground, ground_resistance) <= 0 \
            or resistance < 0:
        raise WriteModelError("supply network values must be positive")

    # node order: VDDQ, VDD, VSS, damping node; then outer and skin current of each lead
    vddq, vdd, vss, node = range(4)
    nodes = 4
    capacitance = np.zeros((nodes, nodes))
    conductance = np.zeros((nodes, nodes))

    def stamp(matrix, a, b, value):
        matrix[a, a] += value
        matrix[b, b] += value
        matrix[a, b] -= value
        matrix[b, a] -= value

    stamp(capacitance, vddq, vss, undamped)
    stamp(capacitance, vddq, node, damped)
    stamp(conductance, node, vss, 1.0 / damping)
    stamp(capacitance, vdd, vss, core)
    capacitance[vss, vss] += ground
    conductance[vss, vss] += 1.0 / ground_resistance

    states = nodes + 6
    derivative = np.zeros((states, states))
    inverse = np.linalg.inv(capacitance)
    derivative[:nodes, :nodes] = -inverse @ conductance
    for rail, die in enumerate((vddq, vdd, vss)):
        outer, inner = nodes + 2 * rail, nodes + 2 * rail + 1
        # the lead's current enters its die node
        derivative[:nodes, outer] += inverse[:, die]
        # bench end held, so the lead's drop is the die voltage and its own losses
        derivative[outer, die] = -1.0 / lead
        derivative[outer, outer] = -(resistance + skin_resistance) / lead
        derivative[outer, inner] = skin_resistance / lead
        derivative[inner, outer] = skin_resistance / skin
        derivative[inner, inner] = -skin_resistance / skin
    drive = np.zeros((states, 3))
    drive[:nodes, 0] = -inverse[:, vddq]
    drive[:nodes, 1] = -inverse[:, vdd]
    drive[:nodes, 2] = inverse[:, vss]
    output = np.zeros((3, states))
    output[0, vddq] = output[1, vss] = output[2, vdd] = 1.0
    return derivative, drive, output


def rail_response(params, time, vddq_current, vdd_current, vss_current):
    """Die VDDQ, VSS and VDD against bench ground for the given die currents.

    The network starts at its operating point for the first currents, and the
    currents are taken as linear between samples, so the response is exact on the grid.
    """
    derivative, drive, output = supply_network(params)
    system = signal.StateSpace(derivative, drive, output, np.zeros((3, 3)))
    inputs = np.stack([vddq_current, vdd_current, vss_current], axis=1)
    rest = -np.linalg.solve(derivative, drive @ inputs[0])
    _, outputs, _ = signal.lsim(system, inputs, time - time[0], X0=rest, interp=True)
    return outputs[:, 0], outputs[:, 1], outputs[:, 2]


def pin_rails(params, bits):
    """One pin's share of die VDDQ and VSS over the last period of a periodic stream.

    The pin draws its VDDQ and VDD currents, and die VSS takes their sum less the
    pin current, which leaves through the channel to bench ground.
    """
    time, vddq = stream(params, "vddq_a", bits)
    _, vdd = stream(params, "vdd_a", bits)
    _, pin = stream(params, "pin_a", bits)
    die_vddq, die_vss, _ = rail_response(params, time, vddq, vdd, vddq + vdd - pin)
    count = np.asarray(bits).size * _grid(params)[3]
    return die_vddq[-count:], die_vss[-count:]


def strobe_rails(params, count):
    """The strobe pair's share of the rails over `count` samples, both strobes toggling on the data's edges."""
    toggling = np.array([1, 0] * 64)
    pair = [pin_rails(params, toggling), pin_rails(params, 1 - toggling)]
    vddq = pair[0][0] + pair[1][0]
    vss = pair[0][1] + pair[1][1]
    return np.resize(vddq, count), np.resize(vss, count)


def peak_to_peak(value):
    return float(np.max(value) - np.min(value))


def _checked_shifts(shifts):
    try:
        shifts = [int(shift) for shift in shifts]
    except (TypeError, ValueError) as exc:
        raise WriteModelError(f"shifts {shifts!r} are not whole bits") from exc
    if len(shifts) != NEIGHBOURS:
        raise WriteModelError(f"{len(shifts)} shifts given for {NEIGHBOURS} neighbours")
    return shifts


def byte_rail(own, shifts, per_ui, extra=0.0):
    """A rail with the slice's own share and its copies shifted by whole bits of the stream."""
    total = own + extra
    for shift in shifts:
        total = total + np.roll(own, -shift * per_ui)
    return total


@njit(cache=False)
def swings_with(rest, copies):
    """Peak-to-peak of the rest plus each copy in turn, without forming the sums."""
    count, size = copies.shape
    swings = np.empty(count)
    for row in range(count):
        low = np.inf
        high = -np.inf
        for index in range(size):
            value = rest[index] + copies[row, index]
            low = min(low, value)
            high = max(high, value)
        swings[row] = high - low
    return swings


def worst_shifts(own, per_ui, extra, start_shifts, seed=WORST_SEED):
    """Seven distinct shifts of the stream, none zero, that give the largest peak-to-peak.

    Coordinate ascent from the given shifts and from seeded random ones: each
    neighbour in turn takes the shift that widens the swing most, until no
    neighbour moves. The result is never below the starting shifts.
    """
    period = own.size // per_ui
    copies = np.stack([np.roll(own, -shift * per_ui) for shift in range(period)])
    generator = np.random.default_rng(seed)
    starts = [list(start_shifts)]
    starts += [list(generator.choice(np.arange(1, period), NEIGHBOURS, replace=False))
               for _ in range(WORST_STARTS - 1)]
    best_swing, best = -np.inf, None
    for shifts in starts:
        total = own + extra + copies[shifts].sum(axis=0)
        for _ in range(WORST_SWEEPS):
            moved = False
            for neighbour in range(NEIGHBOURS):
                rest = total - copies[shifts[neighbour]]
                swings = swings_with(rest, copies)
                swings[0] = -np.inf
                for other, shift in enumerate(shifts):
                    if other != neighbour:
                        swings[shift] = -np.inf
                pick = int(np.argmax(swings))
                if swings[pick] > swings[shifts[neighbour]] + 1e-12:
                    shifts[neighbour] = pick
                    total = rest + copies[pick]
                    moved = True
            if not moved:
                break
        swing = peak_to_peak(total)
        if swing > best_swing:
            best_swing, best = swing, sorted(int(shift) for shift in shifts)
    return best_swing, best


def rails(params, shifts=None, strobe_pair=True):
    """Peak-to-peak of die VDDQ and die VSS over one PRBS7 period of the byte's write.

    The slice and seven neighbours replay PRBS7, each neighbour shifted by whole bits
    (the plan's 16, 32, .. 112 unless given). With `shifts="worst"` each rail takes
    the neighbours' alignment that swings it most, and `shifts` is that of the worse
    rail. The strobe pair toggles on the data's edges unless `strobe_pair` is false.
    """
    _, _, _, per_ui = _grid(params)
    bits = measure.prbs7(PRBS_PERIOD)
    own_vddq, own_vss = pin_rails(params, bits)
    if strobe_pair:
        pair_vddq, pair_vss = strobe_rails(params, own_vddq.size)
    else:
        pair_vddq = pair_vss = 0.0
    if isinstance(shifts, str):
        if shifts != "worst":
            raise WriteModelError(f"shifts must be a list, None or 'worst', not {shifts!r}")
        vddq, vddq_shifts = worst_shifts(own_vddq, per_ui, pair_vddq, PLAN_SHIFTS)
        vss, vss_shifts = worst_shifts(own_vss, per_ui, pair_vss, PLAN_SHIFTS)
        return {"vddq_v": vddq, "vss_v": vss, "shifts": vddq_shifts if vddq >= vss else vss_shifts,
                "vddq_shifts": vddq_shifts, "vss_shifts": vss_shifts}
    shifts = _checked_shifts(PLAN_SHIFTS if shifts is None else shifts)
    return {"vddq_v": peak_to_peak(byte_rail(own_vddq, shifts, per_ui, pair_vddq)),
            "vss_v": peak_to_peak(byte_rail(own_vss, shifts, per_ui, pair_vss)),
            "shifts": shifts}
