"""Link and block measurements: bits, eyes, rails, energy and the block benches' figures."""

import re
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform or record that can't be measured."""


def prbs7(count, seed=0x7F):
    """PRBS7 bits (x^7 + x^6 + 1), first bit first."""
    if not 1 <= seed <= 0x7F:
        raise MeasureError(f"PRBS7 seed {seed} is outside 1..127")
    state = seed
    bits = np.empty(count, dtype=np.int8)
    for n in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        bits[n] = bit
        state = ((state << 1) | bit) & 0x7F
    return bits


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a non-finite sample")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    return time, value


def resample(time, value, start, step, count):
    """Values at start + k*step, k < count, by linear interpolation."""
    time, value = _checked(time, value)
    grid = start + step * np.arange(count)
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise MeasureError("requested window lies outside the waveform")
    return np.interp(grid, time, value)


def fold_eye(time, value, start, ui, bits, points=50):
    """Eye array [bit, phase] over `bits` UIs from `start`."""
    step = ui / points
    samples = resample(time, value, start, step, bits * points)
    return samples.reshape(bits, points)


def eye_opening(eye, pattern):
    """Vertical opening at each phase: lowest one minus highest zero."""
    pattern = np.asarray(pattern)
    if eye.shape[0] != pattern.size:
        raise MeasureError("eye and pattern differ in bit count")
    ones = pattern == 1
    if ones.all() or not ones.any():
        raise MeasureError("pattern has no transitions to open an eye")
    return eye[ones].min(axis=0) - eye[~ones].max(axis=0)


def eye_height_width(eye, pattern):
    """Eye height at the best phase, width (UI) of the open span around it, best phase.

    The span stops at the fold's ends, so fold the eye centred (see `centred_eye`).
    """
    opening = eye_opening(eye, pattern)
    best, low, high = open_span(opening)
    height = float(opening[best])
    if height <= 0:
        return height, 0.0, best
    return height, (high - low + 1) / opening.size, best


def open_span(opening):
    """Index of the largest opening, and the first and last index of the open run around it."""
    opening = np.asarray(opening)
    best = int(np.argmax(opening))
    low = high = best
    if opening[best] <= 0:
        return best, low, high
    while low > 0 and opening[low - 1] > 0:
        low -= 1
    while high < opening.size - 1 and opening[high + 1] > 0:
        high += 1
    return best, low, high


def width_at(opening, level):
    """Width (UI) of the span around the best phase where the opening is at least `level`."""
    opening = np.asarray(opening, dtype=float)
    best = int(np.argmax(opening))
    if opening[best] < level:
        return 0.0
    low = best
    while low > 0 and opening[low - 1] >= level:
        low -= 1
    high = best
    while high < opening.size - 1 and opening[high + 1] >= level:
        high += 1
    return (high - low + 1) / opening.size


def open_span_centre(opening):
    """Middle index of the longest open run of a circular opening, or of its peak."""
    points = opening.size
    is_open = opening > 0
    if not is_open.any():
        return int(np.argmax(opening))
    if is_open.all():
        return points // 2
    start = int(np.argmin(is_open))
    best_length, best_middle, length = 0, 0, 0
    for k in range(1, points + 1):
        index = (start + k) % points
        if is_open[index]:
            length += 1
            if length > best_length:
                best_length = length
                best_middle = (index - (length - 1) / 2) % points
        else:
            length = 0
    return int(round(best_middle)) % points


def centred_eye(time, value, start, ui, pattern, points=100):
    """Height, width, centre time and fold of the eye of `pattern` from `start`.

    Each fold moves the next onto the middle of the open span, which may wrap
    round the fold, until the span is centred and measured whole. Bit k keeps row k,
    so `start` must lie within half a UI of the bit boundary.
    """
    pattern = np.asarray(pattern)
    shift = 0.0
    for _ in range(8):
        eye = fold_eye(time, value, start + shift, ui, pattern.size, points)
        middle = open_span_centre(eye_opening(eye, pattern))
        move = (middle + 0.5) * ui / points - ui / 2
        if abs(move) < ui / points:
            break
        shift += move
    height, width, _ = eye_height_width(eye, pattern)
    return height, width, start + shift + ui / 2, eye


def align_bits(received, sent, max_shift):
    """Shift of `received` against `sent` with the fewest errors, and those errors."""
    received = np.asarray(received)
    sent = np.asarray(sent)
    best = None
    for shift in range(max_shift + 1):
        count = min(received.size - shift, sent.size)
        if count <= 0:
            break
        errors = int(np.count_nonzero(received[shift:shift + count] != sent[:count]))
        if best is None or errors < best[1]:
            best = (shift, errors, count)
    if best is None:
        raise MeasureError("no overlap between received and sent bits")
    return best


def compare_burst(received, sent, max_slip):
    """Slip of `received` against the whole of `sent` with the fewest errors, and those errors.

    Every bit of `sent` is compared, and one that `received` never reaches counts
    as an error.
    """
    received = np.asarray(received)
    sent = np.asarray(sent)
    best = None
    for slip in range(max_slip + 1):
        present = max(min(received.size - slip, sent.size), 0)
        errors = int(np.count_nonzero(received[slip:slip + present] != sent[:present])) + sent.size - present
        if best is None or errors < best[1]:
            best = (slip, errors)
    return best[0], best[1], int(sent.size)


def decide(levels, threshold):
    """Bit decisions of sampled levels against a threshold."""
    levels = np.asarray(levels, dtype=float)
    if not np.all(np.isfinite(levels)):
        raise MeasureError("sampled level is not finite")
    return (levels > threshold).astype(np.int8)


def peak_to_peak(time, value, start, stop):
    """Peak-to-peak of a waveform inside [start, stop]."""
    time, value = _checked(time, value)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("window holds fewer than two samples")
    return float(value[inside].max() - value[inside].min())


def energy(time, current, voltage, start, stop):
    """Energy drawn from a supply, integral of v*i over [start, stop]."""
    time, current = _checked(time, current)
    _, voltage = _checked(time, voltage)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("energy window lies outside the waveform")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    power = np.interp(grid, time, current * voltage)
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid)))


def crossing_times(time, value, level, rising=True):
    """Times where the waveform crosses `level` in one direction."""
    time, value = _checked(time, value)
    above = value > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample_at(time, value, instants):
    """Waveform values at the given instants."""
    time, value = _checked(time, value)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("sample instant lies outside the waveform")
    return np.interp(instants, time, value)


def crossing_phase(time, value, level, start, stop, ui):
    """Circular mean of the crossing instants inside [start, stop], modulo one UI."""
    time, value = _checked(time, value)
    inside = (time >= start) & (time <= stop)
    crossings = np.concatenate([crossing_times(time[inside], value[inside], level, True),
                                crossing_times(time[inside], value[inside], level, False)])
    if crossings.size < 10:
        raise MeasureError(f"only {crossings.size} crossings between {start:.3e} and {stop:.3e}")
    angle = 2 * np.pi * crossings / ui
    return float(np.mod(np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi) * ui, ui))


def locate_stream(time, value, bits, start, stop, ui):
    """Centre instant of bit 0 of `bits` in a waveform, and how many UIs follow it before `stop`.

    The stream must appear within one PRBS7 period of `start` (or within the
    window less its own length, if shorter), and at most a
    quarter of the bits may differ where it is found.
    """
    time, value = _checked(time, value)
    inside = (time >= start) & (time <= stop)
    low, high = np.percentile(value[inside], [5, 95])
    if high - low <= 0:
        raise MeasureError("waveform does not move in its window")
    middle = (low + high) / 2
    phase = crossing_phase(time, value, middle, start, stop, ui)
    first = phase + ui / 2 + np.ceil((start - phase) / ui) * ui
    instants = np.arange(first, stop - ui / 2, ui)
    received = decide(sample_at(time, value, instants), middle)
    shift, errors, count = align_bits(received, bits, max(received.size - min(len(bits), 127), 0))
    if errors > count // 4:
        raise MeasureError(f"stream not found: {errors} of {count} bits differ at the best shift")
    return float(instants[shift]), int((stop - instants[shift]) // ui)


def stream_eye(time, value, bits, bit_zero, available, ui, skip=4):
    """Eye and bit errors of a stream whose bit 0 is centred at `bit_zero`.

    The first `skip` bits are left out, and the bits are decided at the eye centre
    against the midpoint of the mean one and zero levels there.
    """
    count = min(len(bits), available) - skip - 1
    if count < 16:
        raise MeasureError(f"only {count} bits of the stream fit the window")
    pattern = np.asarray(bits)[skip:skip + count]
    boundary = bit_zero + skip * ui - ui / 2
    height, width, centre, _ = centred_eye(time, value, boundary, ui, pattern)
    levels = sample_at(time, value, centre + ui * np.arange(count))
    high = levels[pattern == 1].mean()
    low = levels[pattern == 0].mean()
    threshold = (high + low) / 2
    errors = int(np.count_nonzero(decide(levels, threshold) != pattern))
    return {"height": height, "width": width, "centre": centre, "errors": errors, "bits": count,
            "threshold": threshold, "high": high, "low": low}


def burst_eye(time, value, bits, bit_zero, ui, level):
    """Eye, width at `level` and errors over every bit of a burst whose bit 0 is centred at `bit_zero`.

    Bits are decided at the eye centre against the midpoint of the mean one and
    zero levels there. A bit whose centre lies past the end of the waveform
    counts as an error.
    """
    time, value = _checked(time, value)
    bits = np.asarray(bits)
    folded = int(min(bits.size, np.floor((time[-1] - bit_zero - ui) / ui)))
    if folded < 16:
        raise MeasureError(f"only {folded} bits of the burst fit the waveform")
    pattern = bits[:folded]
    height, width, centre, eye = centred_eye(time, value, bit_zero - ui / 2, ui, pattern)
    opening = eye_opening(eye, pattern)
    instants = centre + ui * np.arange(bits.size)
    present = int(np.count_nonzero(instants <= time[-1]))
    levels = sample_at(time, value, instants[:present])
    high = levels[bits[:present] == 1].mean()
    low = levels[bits[:present] == 0].mean()
    threshold = (high + low) / 2
    errors = int(np.count_nonzero(decide(levels, threshold) != bits[:present])) + bits.size - present
    return {"height": height, "width": width, "width_at": width_at(opening, level), "centre": centre,
            "errors": errors, "bits": int(bits.size), "folded": folded, "threshold": threshold, "high": high,
            "low": low}


def deserialised_bits(time, clock, words, threshold, after, lead):
    """Bits of parallel words taken `lead` seconds before each rising clock edge after `after`.

    `words` holds the word's outputs from bit 0 up, each a waveform on `time`.
    """
    time, clock = _checked(time, clock)
    edges = crossing_times(time, clock, threshold, rising=True)
    edges = edges[edges > after]
    if edges.size == 0:
        raise MeasureError("the word clock never rises")
    samples = np.stack([sample_at(time, word, edges - lead) for word in words], axis=1)
    return decide(samples.reshape(-1), threshold)


def peak_slope_ratio(time, current, start, stop, step=2e-12, least=0.5):
    """Worst ratio of peak to mean slope over the 10 to 90% span of each edge in [start, stop].

    Edges are the crossings of the mid level, each taken between its local levels
    half a UI of 500 ps either side. Edges smaller than `least` of the full swing
    (de-emphasised steps, glitches) are skipped.
    """
    time, current = _checked(time, current)
    grid = np.arange(start, stop, step)
    if grid.size < 10:
        raise MeasureError("slope window is too short")
    wave = np.interp(grid, time, current)
    slope = np.gradient(wave, step)
    low, high = np.percentile(wave, [1, 99])
    swing = high - low
    if swing <= 0:
        raise MeasureError("current does not move in its window")
    half = 250e-12
    ratios = []
    for rising in (True, False):
        for crossing in crossing_times(grid, wave, (low + high) / 2, rising):
            if crossing - half < grid[0] or crossing + half > grid[-1]:
                continue
            before, after = np.interp([crossing - half, crossing + half], grid, wave)
            step_size = after - before
            if abs(step_size) < least * swing:
                continue
            inside = (grid >= crossing - half) & (grid <= crossing + half)
            relative = (wave[inside] - before) / step_size
            span_time = grid[inside]
            first = span_time[np.argmax(relative >= 0.1)]
            last = span_time[np.argmax(relative >= 0.9)]
            if last <= first:
                continue
            ramp = (grid >= first) & (grid <= last)
            mean = 0.8 * abs(step_size) / (last - first)
            ratios.append(np.max(np.abs(slope[ramp])) / mean)
    if not ratios:
        raise MeasureError("no whole edge in the slope window")
    return float(max(ratios))


# Block bench records

RECORD_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_values(path):
    """`name = number` lines of a bench's record file, in order, as (name, value) pairs.

    A missing or empty file, a line of another form and a value that is not a
    finite number all raise, so a cut or garbled record never gives a figure.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"record {path} is missing")
    pairs = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        match = RECORD_LINE.match(line)
        if not match:
            raise MeasureError(f"{path} line {number} is not 'name = number': {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path} line {number} holds no number: {line.strip()!r}") from None
        if not np.isfinite(value):
            raise MeasureError(f"{path} line {number} is not finite: {line.strip()!r}")
        pairs.append((match.group(1).lower(), value))
    if not pairs:
        raise MeasureError(f"record {path} is empty")
    return pairs


def read_records(path, names):
    """Records of a bench's record file, each `names` in that order, as a list of dicts."""
    pairs = read_values(path)
    names = [name.lower() for name in names]
    if len(pairs) % len(names):
        raise MeasureError(f"{path} holds {len(pairs)} values, not whole records of {len(names)}")
    records = []
    for start in range(0, len(pairs), len(names)):
        found = [name for name, _ in pairs[start:start + len(names)]]
        if found != names:
            raise MeasureError(f"{path} record {start // len(names)} holds {found}, expected {names}")
        records.append({name: value for name, value in pairs[start:start + len(names)]})
    return records


def read_table(path, names):
    """Columns of an ngspice `wrdata` file written with one scale and vector names, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"table {path} is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"table {path} is empty")
    header = [name.lower() for name in lines[0].split()]
    if header != [name.lower() for name in names]:
        raise MeasureError(f"{path} has columns {header}, expected {list(names)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path} line {number} holds no numbers: {line.strip()!r}") from None
        if len(row) != len(header) or not np.all(np.isfinite(row)):
            raise MeasureError(f"{path} line {number} is cut or not finite: {line.strip()!r}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"table {path} holds fewer than two rows")
    table = np.array(rows)
    return {name: table[:, k] for k, name in enumerate(header)}


# Strobe delay line

def _code_delays(rise, fall):
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    if rise.ndim != 1 or rise.shape != fall.shape or rise.size < 2:
        raise MeasureError("rise and fall delays must be 1-D, of equal length and two codes or more")
    if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))):
        raise MeasureError("a code delay is not finite")
    lost = np.nonzero((rise <= 0) | (fall <= 0))[0]
    if lost.size:
        raise MeasureError(f"codes {lost.tolist()} lost an edge")
    return rise, fall


def delay_range(rise, fall):
    """Delay range of a line, the smaller of (last code - first code) over both edges."""
    rise, fall = _code_delays(rise, fall)
    return float(min(rise[-1] - rise[0], fall[-1] - fall[0]))


def delay_steps(rise, fall):
    """Step of each code over the code below it, the smaller of its rising and falling steps."""
    rise, fall = _code_delays(rise, fall)
    return np.minimum(np.diff(rise), np.diff(fall))


def max_delay_step(rise, fall):
    """Largest step between neighbouring codes, max over k and both edges of d[k] - d[k-1]."""
    rise, fall = _code_delays(rise, fall)
    return float(max(np.diff(rise).max(), np.diff(fall).max()))


def min_delay_step(rise, fall):
    """Smallest step between neighbouring codes, min over k and both edges of d[k] - d[k-1]."""
    return float(delay_steps(rise, fall).min())


def delay_duty_error(rise, fall):
    """Largest difference of the rising and falling delay of one code, max over codes of |r - f|."""
    rise, fall = _code_delays(rise, fall)
    return float(np.abs(rise - fall).max())


# Strobe generator

def runt_pulses(time, value, low, high, start, shortest):
    """Runt pulses of a logic waveform after `start`.

    A pulse is a runt when it crosses `low` without reaching `high` or the other
    way, counted as round(|N(low) - N(high)| / 2) from the crossings of each level,
    or when it stays on one side of the mid level for less than `shortest`, counted
    between consecutive mid-level crossings. The pulse before the first crossing
    after `start` is not judged.
    """
    time, value = _checked(time, value)
    if not low < high:
        raise MeasureError("the low level must lie below the high level")

    # count partial swings
    def crossings(level):
        found = np.concatenate([crossing_times(time, value, level, True),
                                crossing_times(time, value, level, False)])
        return np.sort(found[found > start])
    partial = abs(crossings(low).size - crossings(high).size)
    count = int(np.floor(partial / 2 + 0.5))

    # count short pulses at the mid level
    middle = crossings((low + high) / 2)
    return count + int(np.count_nonzero(np.diff(middle) < shortest))


def mid_crossings(time, value, low, high, start):
    """Crossings of the level halfway between `low` and `high` after `start`."""
    time, value = _checked(time, value)
    middle = (low + high) / 2
    found = np.concatenate([crossing_times(time, value, middle, True), crossing_times(time, value, middle, False)])
    return int(np.count_nonzero(found > start))


# Predriver stagger

SEQUENCES = ("up_rise", "up_fall", "dn_rise", "dn_fall")


def tap_sequence(tap0, tap5):
    """Tap 0 to tap 5 delay of one edge, tap5 - tap0, or None when either crossing was not found."""
    if not (np.isfinite(tap0) and np.isfinite(tap5)):
        raise MeasureError("a tap crossing is not finite")
    if tap0 <= 0 or tap5 <= 0:
        return None
    return float(tap5 - tap0)


def within_ui(sequences, ui):
    """Whether all four sequences of a code are found, positive and no longer than `ui`."""
    values = [sequences[name] for name in SEQUENCES]
    return all(value is not None and value > 0 for value in values) and max(values) <= ui


def stagger_window_codes(codes, low, high):
    """Codes whose four sequences (up and down, rise and fall) all lie within [low, high]."""
    if not codes:
        raise MeasureError("no stagger code was measured")
    count = 0
    for sequences in codes:
        values = [sequences[name] for name in SEQUENCES]
        count += all(value is not None and low <= value <= high for value in values)
    return count


def max_step_ratio(codes, ui):
    """Largest ratio between the sequences of consecutive codes that both fit one UI.

    For each such pair and each of the four sequences the ratio is max(a/b, b/a),
    so a step up and a step down of the same size read the same.
    """
    ratios = []
    for below, above in zip(codes[:-1], codes[1:]):
        if within_ui(below, ui) and within_ui(above, ui):
            for name in SEQUENCES:
                ratios.append(max(above[name] / below[name], below[name] / above[name]))
    if not ratios:
        raise MeasureError("no two consecutive stagger codes fit one UI")
    return float(max(ratios))


# Driver

def tap5_share_pct(tap5_current, whole_current):
    """Tap 5's share of a side's drive in %, 100 * I(tap 5 alone) / I(every tap)."""
    if not (np.isfinite(tap5_current) and np.isfinite(whole_current)):
        raise MeasureError("a share current is not finite")
    if whole_current == 0 or tap5_current * whole_current <= 0:
        raise MeasureError(f"tap 5 draws {tap5_current:.4g} A against {whole_current:.4g} A from every tap")
    return float(100 * tap5_current / whole_current)


def edge_slope_ratio(time, current, start, stop):
    """Peak slope of one current edge over its mean slope across the 10 to 90% span.

    The edge runs from I(start) to I(stop), and the span starts at the first
    crossing of 10% and ends at the first crossing of 90% of that step inside
    [start, stop]. The ratio is max |dI/dt| over the span divided by
    0.8 |I(stop) - I(start)| / (t90 - t10). Also returns I(start), I(stop), t10 and t90.
    """
    time, current = _checked(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("slope window lies outside the waveform")
    first, last = np.interp([start, stop], time, current)
    swing = last - first
    if swing == 0:
        raise MeasureError("current does not move across the edge")

    # find the 10 and 90% crossings in the direction of the step
    inside = (time >= start) & (time <= stop)
    span_time, span_current = time[inside], current[inside]
    rising = swing > 0
    marks = []
    for fraction in (0.1, 0.9):
        found = crossing_times(span_time, span_current, first + fraction * swing, rising)
        if found.size == 0:
            raise MeasureError(f"the current never crosses {100 * fraction:.0f}% of its step")
        marks.append(float(found[0]))
    t10, t90 = marks
    if t90 <= t10:
        raise MeasureError("the 90% crossing comes before the 10% crossing")

    # take the peak slope over the span
    slope = np.abs(np.gradient(current, time))
    ramp = (time >= t10) & (time <= t90)
    peak = max(np.interp([t10, t90], time, slope).max(), slope[ramp].max() if ramp.any() else 0.0)
    return float(peak / (0.8 * abs(swing) / (t90 - t10))), float(first), float(last), t10, t90
