"""Write eye and byte rails of the link model"""

import copy
import itertools

import numpy as np
import pytest

from model import measure, write

UI = 500e-12
STEP = 5e-12
PRE = 300e-12
SWING = 0.2


def exponential(tau, delay=0.0, window_ui=16):
    """Rise from 0 to 1 with time constant `tau`, `delay` after the edge, on the section's grid."""
    time = np.arange(-PRE, window_ui * UI + STEP / 2, STEP) - delay
    return np.where(time > 0, 1.0 - np.exp(-np.clip(time, 0, None) / tau), 0.0)


def section(rise_tau=100e-12, fall_tau=None, delay=0.0, window_ui=16, currents=None):
    """A write section whose DRAM pin follows single-pole edges between 0 and SWING.

    `currents` maps a current key to (low, high, tau) levels; the others are zero.
    """
    fall_tau = rise_tau if fall_tau is None else fall_tau
    rise = exponential(rise_tau, delay, window_ui)
    fall = exponential(fall_tau, delay, window_ui)
    edges = {"rise": {}, "fall": {}}
    levels = {"low": {}, "high": {}}
    for key in write.KEYS:
        low, high, tau = (0.0, SWING, None) if key in ("dram_v", "pad_v") else (0.0, 0.0, None)
        if currents and key in currents:
            low, high, tau = currents[key]
        up = exponential(tau, 0.0, window_ui) if tau else rise
        down = exponential(tau, 0.0, window_ui) if tau else fall
        edges["rise"][key] = (low + (high - low) * up).tolist()
        edges["fall"][key] = (high - (high - low) * down).tolist()
        levels["low"][key] = low
        levels["high"][key] = high
    return {"source": "test", "ui_s": UI, "step_s": STEP, "pre_s": PRE, "edges": edges, "levels": levels,
            "lead": {"inductance_h": 0.5e-9, "resistance_ohm": 0.1, "skin_inductance_h": 0.05e-9,
                     "skin_resistance_ohm": 0.5},
            "decoupling": {"vddq_undamped_f": 300e-12, "vddq_damped_f": 600e-12, "vddq_damping_ohm": 1.0,
                           "vdd_f": 990e-12},
            "die_to_ground_f": 0.75e-12, "die_to_ground_ohm": 33.3}


# Streams
def test_a_single_step_through_an_rc_reaches_63_percent_after_one_time_constant():
    tau = 100e-12
    params = section(rise_tau=tau, fall_tau=3 * tau)
    bits = [0] * 20 + [1] * 20
    time, value = write.stream(params, "dram_v", bits, repeats=1)
    rise_at = 20 * UI
    fall_at = 40 * UI
    print("after one tau:", np.interp(rise_at + tau, time, value))
    assert np.interp(rise_at + tau, time, value) == pytest.approx(SWING * (1 - np.exp(-1)), rel=1e-3)
    assert np.interp(rise_at - 10e-12, time, value) == pytest.approx(0.0, abs=1e-6)
    assert np.interp(39 * UI, time, value) == pytest.approx(SWING, rel=1e-3)
    # the next period starts low again, through the slower falling edge
    longer = write.stream(params, "dram_v", bits, repeats=2)
    assert np.interp(fall_at + 3 * tau, *longer) == pytest.approx(SWING * np.exp(-1), rel=1e-3)


def test_a_long_stream_keeps_its_levels_when_the_record_has_not_settled():
    params = section(rise_tau=100e-12)
    params["edges"]["rise"]["dram_v"][-1] += 0.002
    time, value = write.stream(params, "dram_v", measure.prbs7(127), repeats=4)
    period = 127 * 100
    pre = int(round(PRE / STEP))
    first = value[pre + period:pre + 2 * period]
    last = value[-period:]
    print("drift over three periods:", np.max(np.abs(last - first)))
    assert np.max(np.abs(last - first)) < 1e-9


# Write eye
def test_prbs_and_worst_eye_of_an_rc_close_by_twice_the_residue_of_one_ui():
    tau = 200e-12
    params = section(rise_tau=tau)
    expected = SWING * (1 - 2 * np.exp(-UI / tau))
    eye = write.write_eye(params)
    print("RC eye:", eye, "expected height", expected)
    assert eye["worst"]["height_v"] == pytest.approx(expected, rel=0.01)
    assert eye["height_v"] == pytest.approx(expected, rel=0.02)
    # the PRBS fold and the worst-case search sample the UI at different phases
    assert eye["height_v"] >= eye["worst"]["height_v"] - 0.5e-3
    assert 0.8 < eye["width_ui"] <= 1.0
    assert 0 < eye["width_at_110mv_ui"] < eye["width_ui"]
    assert eye["errors"] == 0


def test_worst_eye_is_set_by_the_slower_edge_in_either_order():
    fast, slow = 80e-12, 250e-12
    slow_rise = write.worst_eye(section(rise_tau=slow, fall_tau=fast))
    slow_fall = write.worst_eye(section(rise_tau=fast, fall_tau=slow))
    both_fast = write.worst_eye(section(rise_tau=fast))
    print("slow rise", slow_rise, "slow fall", slow_fall, "both fast", both_fast)
    assert slow_rise["height_v"] == pytest.approx(slow_fall["height_v"], rel=0.01)
    assert slow_rise["height_v"] < both_fast["height_v"] - 0.01


def brute_opening(params, phases=write.PHASES):
    """Worst opening of every pattern of the bits that the edges reach, enumerated."""
    _, step, pre, per_ui = write._grid(params)
    rise, fall, low, high = write.transitions(params, "dram_v")
    samples = write.crossing_delay(params) + UI * np.arange(phases) / phases
    earlier = int(np.ceil(rise.size / per_ui)) + 1
    later = int(np.ceil((samples.max() + PRE) / UI)) + 1
    positions = list(range(-earlier, later + 1))
    lowest_one = np.full(phases, np.inf)
    highest_zero = np.full(phases, -np.inf)
    for pattern in itertools.product((0, 1), repeat=len(positions) + 1):
        value = np.full(phases, high if pattern[0] else low)
        for k, position in enumerate(positions):
            before, now = pattern[k], pattern[k + 1]
            if before == now:
                continue
            offset = np.round((samples - position * UI) / step).astype(int) + pre
            response = rise if now else fall
            value = value + np.where(offset < 0, 0.0, response[np.clip(offset, 0, rise.size - 1)])
        cursor = pattern[positions.index(0) + 1]
        if cursor:
            lowest_one = np.minimum(lowest_one, value)
        else:
            highest_zero = np.maximum(highest_zero, value)
    return lowest_one - highest_zero


def test_worst_opening_matches_every_pattern_enumerated():
    params = section(rise_tau=300e-12, fall_tau=150e-12, delay=200e-12, window_ui=3)
    found = write.worst_opening(params, phases=20)
    enumerated = brute_opening(params, phases=20)
    print("largest difference:", np.max(np.abs(found - enumerated)))
    assert np.allclose(found, enumerated, atol=1e-12)


# Supply network
def test_a_current_ramp_into_die_vss_reads_the_lead_resistance_and_inductance():
    params = section()
    time = np.arange(0, 60e-9, 10e-12)
    slope = 1e-3 / 1e-9
    current = slope * time
    zero = np.zeros(time.size)
    vddq, vss, vdd = write.rail_response(params, time, zero, zero, current)
    at = np.searchsorted(time, 50e-9)
    expected = 0.1 * current[at] + 0.55e-9 * slope
    print("VSS at 50 ns:", vss[at], "expected", expected)
    assert vss[at] == pytest.approx(expected, rel=0.02)
    assert abs(vddq[at]) < 0.05 * expected


def test_current_drawn_from_die_vddq_pulls_it_down_by_the_lead_resistance():
    params = section()
    time = np.arange(0, 100e-9, 10e-12)
    current = np.full(time.size, 10e-3)
    zero = np.zeros(time.size)
    vddq, vss, _ = write.rail_response(params, time, current, zero, zero)
    print("settled VDDQ and VSS:", vddq[-1], vss[-1])
    assert vddq[-1] == pytest.approx(-0.1 * 10e-3, rel=0.01)
    assert abs(vss[-1]) < 1e-6


def driving_section():
    """A pin that draws 5 mA from VDDQ while high, with 100 ps edges, and 2 mA spikes of core current."""
    return section(currents={"vddq_a": (0.0, 5e-3, 100e-12), "pin_a": (0.0, 5e-3, 100e-12)})


def test_a_pin_held_high_draws_its_current_through_the_vddq_lead_alone():
    vddq, vss = write.pin_rails(driving_section(), [1] * 127)
    print("held high: VDDQ", vddq.mean(), "VSS", vss.mean())
    assert vddq.mean() == pytest.approx(-0.1 * 5e-3, rel=0.01)
    assert abs(vss.mean()) < 1e-6


def test_two_identical_pins_aligned_swing_twice_one():
    params = driving_section()
    vddq, vss = write.pin_rails(params, measure.prbs7(127))
    one = write.peak_to_peak(write.byte_rail(vddq, [], 100))
    two = write.peak_to_peak(write.byte_rail(vddq, [0], 100))
    eight = write.rails(params, shifts=[0] * 7, strobe_pair=False)
    print("one pin", one, "two aligned", two, "eight aligned", eight)
    assert one > 1e-3
    assert two == pytest.approx(2 * one, rel=1e-9)
    assert eight["vddq_v"] == pytest.approx(8 * one, rel=1e-9)


def test_worst_alignment_beats_or_equals_the_plans_shifts():
    params = driving_section()
    plan = write.rails(params)
    worst = write.rails(params, shifts="worst")
    print("plan", plan, "worst", worst)
    assert plan["shifts"] == write.PLAN_SHIFTS
    for rail in ("vddq_v", "vss_v"):
        assert worst[rail] >= plan[rail] - 1e-12
    for shifts in (worst["vddq_shifts"], worst["vss_shifts"]):
        assert len(set(shifts)) == 7 and 0 not in shifts and all(0 < shift < 127 for shift in shifts)
    assert write.rails(params, shifts=worst["vddq_shifts"])["vddq_v"] == pytest.approx(worst["vddq_v"])


def test_worst_alignment_from_the_plans_shifts_alone_keeps_their_swing(monkeypatch):
    monkeypatch.setattr(write, "WORST_STARTS", 1)
    params = driving_section()
    plan = write.rails(params)
    worst = write.rails(params, shifts="worst")
    assert worst["vddq_v"] >= plan["vddq_v"] - 1e-12
    assert worst["vss_v"] >= plan["vss_v"] - 1e-12


@pytest.mark.parametrize("vddq, vss, picked", [(0.05, 0.04, "vddq_shifts"), (0.04, 0.05, "vss_shifts")])
def test_worst_shifts_are_those_of_the_worse_rail_in_either_order(monkeypatch, vddq, vss, picked):
    found = iter([(vddq, [1, 2, 3, 4, 5, 6, 7]), (vss, [10, 20, 30, 40, 50, 60, 70])])
    monkeypatch.setattr(write, "worst_shifts", lambda *arguments, **keywords: next(found))
    result = write.rails(driving_section(), shifts="worst", strobe_pair=False)
    assert result["shifts"] == result[picked]
    assert (result["vddq_v"], result["vss_v"]) == (vddq, vss)


def test_a_symmetric_strobe_pair_draws_a_steady_current_and_an_uneven_one_does_not():
    symmetric = driving_section()
    uneven = section(currents={"vddq_a": (0.0, 5e-3, 60e-12), "pin_a": (0.0, 5e-3, 60e-12)})
    uneven["edges"]["fall"]["vddq_a"] = (5e-3 * np.exp(-np.clip(
        np.arange(-PRE, 16 * UI + STEP / 2, STEP), 0, None) / 200e-12)).tolist()
    flat = write.strobe_rails(symmetric, 127 * 100)
    swinging = write.strobe_rails(uneven, 127 * 100)
    print("symmetric pair", [write.peak_to_peak(rail) for rail in flat],
          "uneven pair", [write.peak_to_peak(rail) for rail in swinging])
    assert write.peak_to_peak(flat[0]) < 1e-6
    assert write.peak_to_peak(swinging[0]) > 1e-4


# Bad input
@pytest.mark.parametrize("garble", [
    lambda params: params.pop("edges"),
    lambda params: params["levels"]["high"].pop("dram_v"),
    lambda params: params["edges"]["rise"]["dram_v"].__setitem__(50, float("nan")),
    lambda params: params["edges"]["fall"].__setitem__("dram_v", [0.0, 0.1]),
    lambda params: params.__setitem__("step_s", 7e-12),
    lambda params: params["levels"]["low"].__setitem__("dram_v", "low"),
])
def test_a_missing_or_garbled_eye_input_fails(garble):
    params = section()
    garble(params)
    with pytest.raises(write.WriteModelError):
        write.write_eye(params)


@pytest.mark.parametrize("garble", [
    lambda params: params.pop("decoupling"),
    lambda params: params["lead"].__setitem__("inductance_h", -0.5e-9),
    lambda params: params.__setitem__("die_to_ground_f", None),
])
def test_a_missing_or_garbled_network_fails(garble):
    params = copy.deepcopy(driving_section())
    garble(params)
    with pytest.raises(write.WriteModelError):
        write.rails(params)


@pytest.mark.parametrize("shifts", [[16, 32], "best", [16, 32, 48, 64, 80, 96, "x"]])
def test_bad_shifts_fail(shifts):
    with pytest.raises(write.WriteModelError):
        write.rails(driving_section(), shifts=shifts)
