"""Impedance calibration characterisation"""

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from lane_decks import CODES, EDGE, SOURCE_OHMS, LaneError, bus, pwl
from model.spice import figures

ZQ_OHMS = 50.0
WORD_CLOCK = 8e-9
COMPARE = 4 * WORD_CLOCK
CODE_EDGE = 1e-9
SEGMENT = 12e-9               # one code setting of the grid
SETTLE = 2e-9                 # the node ramp starts this long after a code edge
MAX_STEP = 1.2e-9
NODE_LOW, NODE_HIGH = 0.04, 0.96
SEARCH_SPAN = 20e-3           # the trip search covers this far either side of VDDQ/2
SEARCH_STEPS = 6


def log(message):
    print(f"zq: {message}", flush=True)


def node_ramp(segment, vddq):
    """Forced node level of a grid segment, (time, volts) at the ramp's ends."""
    start = segment * SEGMENT
    return [(start + CODE_EDGE + SETTLE, NODE_LOW * vddq), (start + SEGMENT, NODE_HIGH * vddq)]


def code_source(name, node, codes, vdd, bit):
    """Thermometer bit `bit` over the grid segments, with real edges."""
    points = [(0.0, vdd if codes[0] > bit else 0.0)]
    for segment in range(1, len(codes)):
        before = vdd if codes[segment - 1] > bit else 0.0
        after = vdd if codes[segment] > bit else 0.0
        if before != after:
            points += [(segment * SEGMENT, before), (segment * SEGMENT + CODE_EDGE, after)]
    return f"V{name} {node}_source 0 {pwl(points)}\nR{name} {node}_source {node} {SOURCE_OHMS}"


def trip_search(name, swapped, half, vdd):
    """Control lines that bisect the sampler trip on the forced pin, one transient a step.

    Each step warms the sampler with one compare at its level and reads the second,
    so that the latch starts from a decision and not from the operating point.
    """
    read = COMPARE / 2 + COMPARE + COMPARE / 8
    # straight, a high cmp puts the pin above the trip, and swapped below it
    above, below = ("top", "bottom") if not swapped else ("bottom", "top")
    steps = " ".join(str(step) for step in range(SEARCH_STEPS))
    # Keep the search state in shell variables, because every tran opens a new plot
    # and hides the vectors of the one before.
    return [f"alter @vswap[pwl] = [ 0 {vdd if swapped else 0} 1 {vdd if swapped else 0} ]",
            f"set bottom = {half - SEARCH_SPAN:.6g}",
            f"set top = {half + SEARCH_SPAN:.6g}",
            "set count = 0",
            f"foreach step {steps}",
            "  let level = ($bottom + $top) / 2",
            "  set level_value = \"$&level\"",
            "  alter vforce dc = $level_value",
            f"  tran 20p {read + EDGE:.6g} 0 2n",
            "  let decision = -10",
            "  let drop = 0",
            f"  meas tran decision find v(cmp) at={read:.6g}",
            f"  meas tran drop find v(zq) at={read:.6g}",
            "  if decision gt -1",
            "    let count = $count + 1",
            "    set count = \"$&count\"",
            "  end",
            f"  if decision gt {vdd / 2}",
            f"    set {above} = $level_value",
            "  else",
            f"    set {below} = $level_value",
            "  end",
            "  let drop = drop - $level_value",
            "  set drop_value = \"$&drop\"",
            f"  echo \"level_{name}_$step = $level_value\"",
            f"  echo \"decision_{name}_$step = $&decision\"",
            "end",
            "* the forced pin sits below the source by the drop across Rforce",
            "let trip = ($bottom + $top) / 2 + $drop_value",
            f"echo \"decisions_{name} = $count\"",
            f"echo \"drop_{name} = $drop_value\"",
            f"echo \"trip_{name} = $&trip\""]


def trim_deck(corner, vddq=None):
    """One deck with one heiss_zq and one heiss_drv that gives every figure of a trim decision.

    The internal node is forced along a ramp at every pull-up code (pull-down code 0)
    and at every pull-down code (pull-up code 0). No DC current flows into the
    select switch, so the node current at codes (i, j) is I(i, 0) + I(0, j) - I(0, 0)
    exactly, and its zero gives the free node voltage. An operating point costs about
    25 Newton iterations on these models, so 2401 of them would take about 15 CPU-min.
    """
    supply = "{vddq}" if vddq is None else f"{vddq}"
    level = corner.vddq if vddq is None else vddq
    vdd = corner.vdd
    rows = CODES + 1
    up_codes = list(range(rows)) + [0] * rows
    down_codes = [0] * rows + list(range(rows))
    grid_end = 2 * rows * SEGMENT
    lines = [corner.preamble("HEISS impedance calibration characterisation"),
             "Vdd vdd_die 0 {vdd}", f"Vq vddq_die 0 {supply}",
             "Cvdd vdd_die 0 1p", "Cvddq vddq_die 0 1p"]

    # code bits through the grid, pull-up rows then pull-down rows
    lines += [code_source(f"puc{k}", f"puc{k}", up_codes, vdd, k) for k in range(CODES)]
    lines += [code_source(f"pdc{k}", f"pdc{k}", down_codes, vdd, k) for k in range(CODES)]

    # driver with static taps, pull-up on for the first half and pull-down for the second
    up_taps = [(0.0, vdd), (rows * SEGMENT, vdd), (rows * SEGMENT + CODE_EDGE, 0.0)]
    down_taps = [(0.0, 0.0), (rows * SEGMENT, 0.0), (rows * SEGMENT + CODE_EDGE, vdd)]
    lines += [f"Vput{k} put{k} 0 {pwl(up_taps)}" for k in range(6)]
    lines += [f"Vpdt{k} pdt{k} 0 {pwl(down_taps)}" for k in range(6)]
    lines += [f"Vpad pad 0 {level / 2}",
              f"Xdrv {bus('put', 6)} {bus('pdt', 6)} {bus('puc', CODES)} {bus('pdc', CODES)}"
              " pad vddq_die vdd_die 0 heiss_drv"]

    # internal node forced along a ramp in every segment, falling back with the code edge
    points = [(0.0, NODE_LOW * level)]
    for segment in range(2 * rows):
        points += [(segment * SEGMENT + CODE_EDGE, NODE_LOW * level)] + node_ramp(segment, level)
    lines += [f"Vnode node_force 0 {pwl(points)}",
              "* the node sits inside heiss_zq, so the bench reaches it by its flattened name",
              "Rnode node_force xzq.mid 1m"]

    # calibration block on its pin and bench resistor
    lines += [f"Rzq zq 0 {ZQ_OHMS}",
              "Xzq_pad zq vddq_die 0 heiss_pad",
              f"Vforce force 0 {level / 2}",
              "Rforce force zq 1e12",
              "Vsel sel_source 0 0", f"Rsel sel_source sel {SOURCE_OHMS}",
              "Vswap swap_source 0 PWL(0 0 1 0)", f"Rswap swap_source swap {SOURCE_OHMS}",
              # the clock waits a second in the grid, so that it sets no breakpoints there
              f"Vclk clk_source 0 PULSE(0 {vdd} 1 {EDGE} {EDGE} {COMPARE / 2 - EDGE} {COMPARE})",
              f"Rclk clk_source clk {SOURCE_OHMS}",
              "* wire estimate, 100 um to the logic",
              "Ccmp cmp 0 10f",
              f"Xzq zq {bus('puc', CODES)} {bus('pdc', CODES)} sel swap clk cmp vddq_die vdd_die 0 heiss_zq",
              ".control", "set num_threads=1", "option klu"]

    # run the grid and print every solution point
    # A vertex at every sample would reset the step at each one, so the ramp stays straight
    # and the node's zero is fitted to the solver's own points.
    lines += [f"tran {MAX_STEP} {grid_end} 0 {MAX_STEP}",
              "let times = time", "let levels = v(xzq.mid)", "let node_amps = i(vnode)",
              "let pad_amps = i(vpad)", "let pins = v(zq)", "let dividers = v(xzq.half)",
              "let value = dividers[length(times) - 1]", "echo \"divider = $&value\"",
              "let n = 0",
              "while n < length(times)",
              "  let value = times[n]",
              "  echo \"time_$&n = $&value\"",
              "  let value = levels[n]",
              "  echo \"level_$&n = $&value\"",
              "  let value = node_amps[n]",
              "  echo \"node_amps_$&n = $&value\"",
              "  let value = pad_amps[n]",
              "  echo \"pad_amps_$&n = $&value\"",
              "  let value = pins[n]",
              "  echo \"zq_pin_$&n = $&value\"",
              "  let n = n + 1",
              "end"]

    # search the sampler trips on the forced pin, straight then swapped
    first_edge = COMPARE / 2
    lines += [f"alter @vclk[pulse] = [ 0 {vdd} {first_edge - EDGE / 2} {EDGE} {EDGE} {COMPARE / 2 - EDGE} {COMPARE} ]",
              "alter rforce = 1", "alter rnode = 1e12",
              # the replicas and driver sit still through the trips, so bypass skips them
              "option bypass=1"]
    lines += [f"alter @v{code}{k}[pwl] = [ 0 0 1 0 ]" for code in ("puc", "pdc") for k in range(CODES)]
    lines += [f"alter @v{tap}{k}[pwl] = [ 0 0 1 0 ]" for tap in ("put", "pdt") for k in range(6)]
    lines += trip_search("straight", False, level / 2, vdd)
    lines += trip_search("swapped", True, level / 2, vdd)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def characterise_trim(corner, vddq=None):
    """Driver impedance, replica voltages, divider and sampler trips of one mismatch sample."""
    level = corner.vddq if vddq is None else vddq
    name = "zq_trim" if vddq is None else f"zq_trim_{round(vddq * 1000)}mv"
    log(f"characterising the trim at {corner.name}, VDDQ {level:.3f} V")
    found = figures(corner.simulate(name, trim_deck(corner, vddq), measures_may_fail=True))
    result = trim_figures(found, level, corner.vdd)
    result["cpu_s"] = corner.usage[name]["cpu_s"]
    log(f"divider {result['divider_v'] * 1e3:.2f} mV, trips {result['trip_v_straight'] * 1e3:.2f}"
        f" and {result['trip_v_swapped'] * 1e3:.2f} mV, {result['cpu_s']:.0f} CPU-s")
    return result


def node_voltage(current, low, high):
    """Level between `low` and `high` at which the node current `current(level)` is zero."""
    if current(low) * current(high) > 0:
        raise LaneError("an internal node current does not cross zero within the forced levels")
    return brentq(current, low, high, xtol=1e-7)


def segment_points(found, rows):
    """Each grid segment's settled points: node levels, node currents, and its last pad current and pin."""
    count = 0
    while f"time_{count}" in found:
        count += 1
    if count == 0:
        raise LaneError("trim characterisation printed no grid points")
    names = ("time", "level", "node_amps", "pad_amps", "zq_pin")
    table = np.array([[figure(found, f"{name}_{n}") for n in range(count)] for name in names])
    times = table[0]
    segments = []
    for segment in range(2 * rows):
        start = segment * SEGMENT
        # Keep the ramp's end point, which the next code edge only starts from. Without it the
        # rows end a whole step lower, and at fast the strongest pull-up row met no zero below that.
        settled = (times >= start + CODE_EDGE + SETTLE) & (times <= start + SEGMENT + 1e-13)
        if np.count_nonzero(settled) < 6:
            raise LaneError(f"grid segment {segment} holds too few settled points")
        # keep one point of a time that ngspice printed twice at a breakpoint
        settled[np.flatnonzero(settled)[1:][np.diff(times[settled]) == 0]] = False
        levels, node_amps, pad_amps, pins = table[1:, settled]
        # drop a point that falls just past the segment's end, which already lies on the fall back
        if times[settled][-1] > start + SEGMENT and len(levels) > 1 and levels[-1] <= levels[-2]:
            levels, node_amps, pad_amps, pins = levels[:-1], node_amps[:-1], pad_amps[:-1], pins[:-1]
        if np.any(np.diff(levels) <= 0):
            raise LaneError(f"grid segment {segment} has a node ramp that does not rise")
        segments.append((levels, node_amps, pad_amps[-1], pins[-1]))
    return segments


def figure(found, key):
    try:
        value = found[key]
    except KeyError as exc:
        raise LaneError(f"trim characterisation lost {key}") from exc
    if not np.isfinite(value):
        raise LaneError(f"trim characterisation gave {key} = {value}")
    return value


def trim_figures(found, vddq, vdd):
    """The trim dict from the deck's printed figures, each checked for presence and sign.

    Segment s < 49 of the grid holds pull-up code s, segment 49 + j pull-down code j.
    """
    rows = CODES + 1
    half = vddq / 2
    segments = segment_points(found, rows)
    pull_up, pull_down, pin = [], [], []
    for code in range(rows):
        up = segments[code][2]
        down = segments[rows + code][2]
        # the pull-up drives current into Vpad, the pull-down draws it out
        if up <= 0 or down >= 0:
            raise LaneError(f"trim characterisation has the wrong current sign at code {code}")
        pull_up.append(half / up)
        pull_down.append(half / -down)
        pin.append(segments[code][3])

    # solve the free node from the forced rows, each row a spline through its own points
    low = max(levels[0] for levels, *_ in segments)
    high = min(levels[-1] for levels, *_ in segments)
    curves = [CubicSpline(levels, amps) for levels, amps, *_ in segments]
    up_rows, down_rows = curves[:rows], curves[rows:]
    node = [[node_voltage(lambda level, i=up, j=down: up_rows[i](level) + down_rows[j](level) - up_rows[0](level),
                          low, high) for down in range(rows)] for up in range(rows)]

    # check every voltage lies between the rails
    divider = figure(found, "divider")
    for label, values in (("ZQ pin", pin), ("internal node", np.ravel(node)), ("divider", [divider])):
        if np.min(values) <= 0 or np.max(values) >= vddq:
            raise LaneError(f"trim characterisation puts the {label} outside 0 to VDDQ")

    # check every search step decided and each trip lies inside the span
    # A search whose decisions all go one way ends next to a span end, so a trip there is an error.
    trips = {}
    edge = SEARCH_SPAN * (1 - 2.0 ** -SEARCH_STEPS) - 1e-7
    for name in ("straight", "swapped"):
        decisions = figure(found, f"decisions_{name}")
        trip = figure(found, f"trip_{name}")
        drop = figure(found, f"drop_{name}")
        if decisions != SEARCH_STEPS:
            raise LaneError(f"{SEARCH_STEPS - decisions:.0f} steps of the {name} trip search read no decision")
        if abs(trip - drop - half) >= edge:
            raise LaneError(f"the {name} trip at {trip:.4f} V lies outside the search span")
        trips[name] = trip
    return {"pu_ohm": [float(value) for value in pull_up],
            "pd_ohm": [float(value) for value in pull_down],
            "zq_pin_v": [float(value) for value in pin],
            "node_v": [[float(value) for value in row] for row in node],
            "divider_v": float(divider),
            "trip_v_straight": float(trips["straight"]),
            "trip_v_swapped": float(trips["swapped"]),
            "vddq": float(vddq)}
