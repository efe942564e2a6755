"""Lane stimulus and neighbour replay."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import lane  # noqa: E402

UI = lane.UI


def records_with_pulse(timeline, at, width=100e-12):
    time = np.arange(0.0, timeline.wr_en_fall + lane.WORD, 5e-12)
    pulse = ((time >= at) & (time < at + width)).astype(float) * 1e-3
    write = {"time": time, "i(vpin_dq)": pulse, "i(vmeter_q)": 3 * pulse, "i(vmeter_tx)": 2 * pulse}
    read_time = np.arange(0.0, timeline.stop, 5e-12)
    read = {"time": read_time, "i(vpin_dq)": np.zeros(read_time.size)}
    return write, read


def test_neighbours_replay_the_slice_shifted_by_16_bits_each():
    timeline = lane.Timeline()
    start = timeline.launch[2]
    at = start + 120 * UI
    grid, totals = lane.neighbour_currents(*records_with_pulse(timeline, at), timeline)
    peaks = grid[np.nonzero(np.diff((totals["pin"] > 0.5e-3).astype(int)) == 1)[0] + 1]
    # the replay is periodic over the whole write burst, so a pulse can recur
    period = 127 * UI
    expected = []
    for k in range(1, 8):
        first = start + np.mod(at - start - 16 * k * UI, period)
        expected += [t for t in first + period * np.arange(-2, 3) if timeline.launch[0] <= t < timeline.wr_en_fall]
    write_peaks = peaks[peaks < timeline.wr_en_fall]
    assert write_peaks.size == len(expected) >= 7
    assert write_peaks == pytest.approx(sorted(expected), abs=lane.NEIGHBOUR_STEP)


def test_neighbour_vddq_to_vss_source_carries_the_rest_of_the_vddq_current():
    timeline = lane.Timeline()
    grid, totals = lane.neighbour_currents(*records_with_pulse(timeline, timeline.launch[2] + 30 * UI), timeline)
    assert totals["q"] == pytest.approx(2 * totals["pin"])
    assert totals["d"] == pytest.approx(2 * totals["pin"])
    assert totals["pin"].sum() * lane.NEIGHBOUR_STEP == pytest.approx(7 * 1e-3 * 100e-12, rel=0.15)


def test_thermometer_ties_turn_on_the_lowest_bits():
    ties = lane.code_ties(48, 3).split()
    assert ties[:4] == ["tie1", "tie1", "tie1", "tie0"]
    assert ties.count("tie1") == 3 and len(ties) == 48


def test_binary_ties_are_least_significant_first():
    assert lane.binary_ties(5).split() == ["tie1", "tie0", "tie1", "tie0", "tie0", "tie0"]


def test_steps_ramp_only_on_change():
    points = lane.steps([0.0, 1.0, 1.0, 0.0], [0.0, 1e-9, 2e-9, 3e-9], 40e-12)
    assert points == [(0.0, 0.0), (1e-9, 0.0), (1e-9 + 40e-12, 1.0), (3e-9, 1.0), (3e-9 + 40e-12, 0.0)]


def test_timeline_keeps_the_turnaround_gap():
    timeline = lane.Timeline()
    assert timeline.preamble - timeline.odt_rise >= 4e-9 - 1e-15
    assert timeline.odt_rise > timeline.wr_en_fall
    assert timeline.preamble < timeline.rst_release < timeline.toggle
    bits = (timeline.stop - lane.SETTLE) / UI
    assert bits <= 400


def test_neighbours_take_the_read_termination_current_in_the_read_burst():
    timeline = lane.Timeline()
    write, read = records_with_pulse(timeline, timeline.launch[2] + 30 * UI)
    at = timeline.read_start + 50 * UI
    read["i(vpin_dq)"] = -1e-3 * ((read["time"] >= at) & (read["time"] < at + 100e-12))
    grid, totals = lane.neighbour_currents(write, read, timeline)
    reading = grid > timeline.wr_en_fall + lane.WORD
    # the termination current enters die VSS: the pin source pulls it from the bench
    assert totals["pin"][reading].min() == pytest.approx(-1e-3, rel=0.01)
    assert totals["q"][reading].max() == pytest.approx(1e-3, rel=0.01)
    assert np.count_nonzero(np.diff((totals["pin"][reading] < -0.5e-3).astype(int)) == 1) >= 7


def deserialiser_record(timeline, bits, first_edge, vdd=1.8):
    """rclk and q0..q7 as the deserialiser presents words, one every 4 ns."""
    time = np.arange(0.0, timeline.stop, 10e-12)
    phase = np.mod(time - first_edge, lane.WORD)
    record = {"time": time, "v(rclk)": vdd * ((phase < lane.WORD / 2) & (time >= first_edge))}
    word = np.clip(np.floor((time - first_edge + lane.WORD / 2) / lane.WORD), 0, None).astype(int)
    for k in range(8):
        index = np.clip(word * 8 + k, 0, bits.size - 1)
        record[f"v(rq{k})"] = vdd * bits[index]
    return record


@pytest.mark.parametrize("slip", [0, 3])
def test_read_back_recovers_the_burst_after_a_slip(slip):
    timeline = lane.Timeline()
    received = np.concatenate([np.ones(slip, dtype=np.int8), timeline.read_bits, np.zeros(24, dtype=np.int8)])
    record = deserialiser_record(timeline, received, timeline.rst_release + 2e-9)
    errors, count, shift = lane.read_back(record, timeline, 1.8)
    assert (errors, count, shift) == (0, lane.READ_BITS, slip)


def test_read_back_counts_a_wrong_bit():
    timeline = lane.Timeline()
    received = np.concatenate([timeline.read_bits, np.zeros(24, dtype=np.int8)])
    received[77] ^= 1
    errors, count, _ = lane.read_back(deserialiser_record(timeline, received, timeline.rst_release + 2e-9), timeline, 1.8)
    assert (errors, count) == (1, lane.READ_BITS)


def test_read_back_fails_without_rclk():
    timeline = lane.Timeline()
    record = deserialiser_record(timeline, timeline.read_bits, timeline.stop + 1e-9)
    with pytest.raises(lane.LaneError):
        lane.read_back(record, timeline, 1.8)


class FakeCorner:
    vdd = 1.8
    vddq = 0.5


def test_write_energy_counts_both_supplies_per_bit():
    time = np.linspace(0, 100e-9, 1001)
    data = {"time": time, "i(vmeter_tx)": np.full(time.size, 2e-3), "i(vmeter_q)": np.full(time.size, 4e-3)}
    # 1.8 V x 2 mA + 0.5 V x 4 mA = 5.6 mW, over 50 ns and 100 bits
    assert lane.write_energy(data, FakeCorner(), 10e-9, 60e-9, 100) == pytest.approx(5.6e-3 * 50e-9 / 100)


def test_current_balance_sees_a_neighbour_that_never_leaves_the_die():
    time = np.linspace(0, 100e-9, 1001)
    grid = np.arange(0, 100e-9, 10e-12)
    pins = {"pin": np.full(grid.size, 20e-3)}
    data = {"time": time, "i(vbench_vdd)": np.full(time.size, -5e-3), "i(vbench_vddq)": np.full(time.size, -18e-3),
            "i(vbench_vss)": np.full(time.size, 0.0), "i(vpin_dq)": np.full(time.size, 3e-3),
            "i(vpin_t)": np.zeros(time.size), "i(vpin_c)": np.zeros(time.size)}
    leads, pin_sum = lane.current_balance(data, grid, pins, 10e-9, 90e-9)
    assert leads == pytest.approx(23e-3) and pin_sum == pytest.approx(23e-3)
    data["i(vbench_vss)"] = np.full(time.size, 20e-3)
    leads, _ = lane.current_balance(data, grid, pins, 10e-9, 90e-9)
    assert leads == pytest.approx(3e-3)
