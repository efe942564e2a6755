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
    ties = lane.code_ties("puc", 48, 3).split()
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
