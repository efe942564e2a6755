"""Lane stimulus, neighbour replay, code picks and figures"""

import re
import sys
import threading
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import lane  # noqa: E402
import lane_decks  # noqa: E402
import lane_measure  # noqa: E402
import lane_sweeps  # noqa: E402
import neighbours  # noqa: E402
from model.spice import SpiceError  # noqa: E402

UI = lane_decks.UI
WORD = lane_decks.WORD


@pytest.fixture
def timelines():
    return lane_decks.lane_timelines()


class FakeCorner:
    vdd = 1.8
    vddq = 0.5
    header = Path("header.spice")
    netlist = Path("cells.spice")

    def preamble(self, title):
        return f"* {title}\n"


SETTINGS = {"pu_code": 20, "pd_code": 21, "emph": 1, "stagger": 5, "vref_code": 30, "delay_code": 38,
            "word_phase": 2}


def slice_record(write, pin=None, vddq=None, core=None, step=5e-12):
    """A slice record on the write timeline with the given current functions of time."""
    time = np.arange(0.0, write.idle_start + WORD + 0.5e-9, step)
    zero = np.zeros(time.size)
    return {"time": time, "i(vpin_dq)": pin(time) if pin else zero.copy(),
            "i(vmeter_q)": vddq(time) if vddq else zero.copy(), "i(vmeter_tx)": core(time) if core else zero.copy()}


def termination_record(read, pin=None, vddq=None, receiver=None, step=5e-12):
    time = np.arange(0.0, read.stop + 1e-9, step)
    zero = np.zeros(time.size)
    return {"time": time, "i(vpin_dq)": pin(time) if pin else zero.copy(),
            "i(vmeter_q)": vddq(time) if vddq else zero.copy(),
            "i(vmeter_rx)": receiver(time) if receiver else zero.copy()}


def pulse(at, width=100e-12, height=1e-3):
    return lambda time: height * ((time >= at) & (time < at + width))


def rising_starts(grid, values, level):
    return grid[np.nonzero(np.diff((values > level).astype(int)) == 1)[0] + 1]


# Timeline
def test_write_ends_after_the_last_word_has_left_the_serialiser(timelines):
    write, _ = timelines
    print("wr_en falls", (write.wr_en_fall - write.launch[-1]) * 1e9, "ns after the last launch")
    assert write.wr_en_fall >= write.launch[-1] + 3e-9 + WORD
    assert write.burst_bits == 136
    assert write.bits.size == 8 * (lane_decks.START_WORDS + lane_decks.BURST_WORDS)


def test_read_transient_holds_the_turnaround_and_one_postamble_cycle(timelines):
    write, read = timelines
    assert read.read_bits.size == 136
    assert np.array_equal(read.bits, write.bits[-read.bits.size:])
    assert read.launch[0] < read.wr_en_fall < read.odt_rise
    assert read.preamble - read.odt_rise >= 4e-9 - 1e-15
    assert read.preamble < read.rd_en_rise < read.rst_release < read.toggle
    assert read.postamble_end - read.read_end == pytest.approx(2 * UI)
    assert read.postamble_end < read.rd_en_fall < read.stop


def test_write_runs_past_the_last_bit_at_the_pin_by_one_ui_and_the_margin(timelines):
    write, read = timelines
    print("last bit at the pin", write.last_arrival * 1e9, "ns, write ends", write.stop * 1e9, "ns")
    assert write.last_arrival == pytest.approx(84.85e-9, abs=1e-15)
    assert write.stop == pytest.approx(84.85e-9 + UI + 2e-9, abs=1e-15)
    assert write.stop > write.odt_rise > write.wr_en_fall
    assert read.stop == pytest.approx(read.postamble_end + lane_decks.TAIL)


def test_short_write_keeps_its_latency_to_the_pin():
    write, _ = lane_decks.lane_timelines(4)
    assert write.last_arrival - write.launch[-1] == pytest.approx(lane_decks.WORD + 5.85e-9, abs=1e-15)
    assert write.stop == pytest.approx(write.last_arrival + UI + 2e-9, abs=1e-15)


def test_write_rail_window_opens_after_the_ring_and_holds_the_writes_end(timelines):
    write, _ = timelines
    start, stop = write.rail_window()
    assert (start, stop) == (pytest.approx(15e-9, abs=1e-15), pytest.approx(85.5e-9, abs=1e-15))
    assert stop >= write.wr_en_fall + lane_decks.SEAM / 2 and stop <= write.stop
    assert stop - start >= lane_decks.PRBS_PERIOD * UI


def test_read_rail_window_opens_after_the_ring_and_holds_the_turnaround_and_the_read(timelines):
    _, read = timelines
    start, stop = read.rail_window()
    assert start == pytest.approx(15e-9, abs=1e-15)
    assert start - 0.0 >= lane_decks.RING_SETTLE
    assert start < read.wr_en_fall - lane_decks.SEAM / 2 < read.odt_rise < read.preamble
    assert read.preamble - read.odt_rise == pytest.approx(4e-9)
    assert start < read.read_start < read.read_end < stop == read.postamble_end
    assert read.read_end - read.read_start == pytest.approx(136 * UI)


def test_read_rail_window_fails_if_the_ring_outlasts_the_write(timelines, monkeypatch):
    _, read = timelines
    monkeypatch.setattr(lane_decks, "RING_SETTLE", read.wr_en_fall)
    with pytest.raises(lane_decks.LaneError):
        read.rail_window()


def test_neighbours_fade_in_from_the_start(timelines):
    write, read = timelines
    record = slice_record(write, core=lambda t: 1e-3 + 0 * t)
    grid, tables = neighbours.neighbour_tables(record, write, read)
    assert tables["core"][0] == 0.0
    quarter = np.argmin(np.abs(grid - neighbours.FADE_IN / 4))
    assert tables["core"][quarter] == pytest.approx(7e-3 / 4, rel=0.01)
    assert np.all(np.diff(tables["core"][grid <= neighbours.FADE_IN]) >= 0)
    assert tables["core"][grid >= neighbours.FADE_IN] == pytest.approx(7e-3)
    assert neighbours.FADE_IN < lane_decks.RING_SETTLE


def pin_record(write, end):
    """DRAM-pin record of the whole write stream, its last bit arriving when the timeline expects."""
    bits = write.bits
    first = write.last_arrival - (bits.size - 1) * UI
    time = np.arange(0.0, end, 10e-12)
    index = np.floor((time - first) / UI).astype(int)
    inside = (index >= 0) & (index < bits.size)
    value = np.where(inside, 0.2 * bits[np.clip(index, 0, bits.size - 1)], 0.0)
    return {"time": time, "v(dram_dq)": value}


def test_write_eye_folds_every_compared_bit(timelines):
    write, _ = timelines
    eye = lane_measure.write_eye(pin_record(write, write.stop), write)
    assert (eye["folded"], eye["bits"], eye["errors"]) == (136, 136, 0)
    assert eye["last_bit_ns"] == pytest.approx(84.85, abs=0.02)


def test_write_eye_fails_when_the_transient_ends_before_the_last_bit_is_folded(timelines):
    write, _ = timelines
    with pytest.raises(lane_decks.LaneError, match="133 of the 136 compared bits"):
        lane_measure.write_eye(pin_record(write, 85e-9), write)


@pytest.mark.parametrize("folded, bits", [(134, 136), (136, 134)])
def test_folded_bit_check_fails_in_either_order(folded, bits):
    with pytest.raises(lane_decks.LaneError):
        lane_measure.check_folded({"folded": folded, "bits": bits})
    lane_measure.check_folded({"folded": bits, "bits": bits})


def test_dram_strobe_sources_sit_at_zero_on_writes(timelines):
    write, _ = timelines
    text = write.dram_sources(0.5)
    assert re.search(r"^Vdram_t dram_t_source 0 0$", text, re.M)
    assert re.search(r"^Vdram_c dram_c_source 0 0$", text, re.M)


def test_short_timeline_comes_only_from_the_environment(monkeypatch):
    monkeypatch.delenv("HEISS_LANE_WORDS", raising=False)
    monkeypatch.delenv("HEISS_LANE_MAX_STEP", raising=False)
    monkeypatch.delenv("HEISS_LANE_BYPASS", raising=False)
    monkeypatch.delenv("HEISS_LANE_RELTOL", raising=False)
    options = lane_decks.Options()
    assert (options.burst_words, options.max_step, options.bypass, options.reltol) == (17, 10e-12, 0, 1e-3)
    deck = lane_decks.transient("x", ["v(a)"], 1e-9, options)
    assert "bypass" not in deck and "reltol=0.001" in deck
    monkeypatch.setenv("HEISS_LANE_WORDS", "5")
    monkeypatch.setenv("HEISS_LANE_BYPASS", "1")
    monkeypatch.setenv("HEISS_LANE_MAX_STEP", "25e-12")
    options = lane_decks.Options()
    assert (options.burst_words, options.bypass, options.max_step) == (5, 1, 25e-12)
    deck = lane_decks.transient("x", ["v(a)"], 1e-9, options)
    assert ".option bypass=1" in deck and "0 2.500e-11" in deck


def test_de_emphasis_off_write_runs_only_when_asked(monkeypatch):
    monkeypatch.delenv("HEISS_LANE_EMPH_OFF", raising=False)
    options = lane_decks.Options()
    assert options.emph_off == 0
    assert lane.write_modes(options) == {"on": 1}
    monkeypatch.setenv("HEISS_LANE_EMPH_OFF", "1")
    assert lane.write_modes(lane_decks.Options()) == {"on": 1, "off": 0}
    monkeypatch.setenv("HEISS_LANE_EMPH_OFF", "0")
    assert lane.write_modes(lane_decks.Options()) == {"on": 1}


@pytest.mark.parametrize("text", ["2", "-1", "yes"])
def test_de_emphasis_setting_fails_on_a_garbled_value(monkeypatch, text):
    monkeypatch.setenv("HEISS_LANE_EMPH_OFF", text)
    with pytest.raises(lane_decks.LaneError):
        lane_decks.Options()


def test_make_target_runs_the_de_emphasis_off_write_at_slow():
    makefile = (Path(__file__).resolve().parents[1] / "Makefile").read_text()
    recipe = re.search(r"^lane-emph-off:\n\t(.+)$", makefile, re.M)
    assert recipe is not None
    assert recipe.group(1) == "HEISS_LANE_EMPH_OFF=1 signoff sim signoff/heiss.toml lane --corner slow"


def test_binary_and_thermometer_ties():
    assert lane_decks.binary_ties(5).split() == ["tie1", "tie0", "tie1", "tie0", "tie0", "tie0"]
    assert lane_decks.binary_ties(6, 3).split() == ["tie0", "tie1", "tie1"]
    ties = lane_decks.code_ties(48, 3).split()
    assert ties[:4] == ["tie1", "tie1", "tie1", "tie0"] and ties.count("tie1") == 3 and len(ties) == 48


def test_steps_ramp_only_on_change():
    points = lane_decks.steps([0.0, 1.0, 1.0, 0.0], [0.0, 1e-9, 2e-9, 3e-9], 40e-12)
    assert points == [(0.0, 0.0), (1e-9, 0.0), (1e-9 + 40e-12, 1.0), (3e-9, 1.0), (3e-9 + 40e-12, 0.0)]


# Decks
def test_package_leads_have_no_shunt_across_the_inductor():
    text = lane_decks.package(FakeCorner())
    inductors = re.findall(r"^L(\w+) (\S+) (\S+) 0\.5n$", text, re.M)
    assert len(inductors) == 3
    resistors = {tuple(sorted(line.split()[1:3])) for line in text.splitlines() if line.startswith("R")}
    for _, first, second in inductors:
        assert tuple(sorted((first, second))) not in resistors


def test_lane_deck_has_one_clock_buffer_on_its_own_meter(timelines):
    write, read = timelines
    deck = lane_decks.lane_deck(FakeCorner(), read, SETTINGS, "", "read", lane_decks.Options())
    assert len(re.findall(r"heiss_clkbuf$", deck, re.M)) == 1
    assert re.search(r"^Xclock ph250 ph500 ph1g .* vddck vss heiss_clkbuf$", deck, re.M)
    assert "Vmeter_ck vdd_die vddck PWL(0 1.8 2.000e-10 0)" in deck
    assert re.search(r"^Xdqs ck1g ck1gb wr_en odt_en rd_en ", deck, re.M)
    # the word phase goes to the deserialiser ties, least significant first
    assert re.search(r"rst tie0 tie1 tie0 pad_dq", deck)



def test_logic_inputs_return_to_die_vss_and_the_dram_to_bench_ground(timelines):
    write, read = timelines
    deck = lane_decks.lane_deck(FakeCorner(), read, SETTINGS, "", "read", lane_decks.Options())
    sources = {line.split()[0]: line.split()[2] for line in deck.splitlines()
               if re.match(r"V(ph|d\d|wr_en|odt_en|rd_en|rst|dram_)", line)}
    logic = [name for name in sources if not name.startswith("Vdram_")]
    assert len(logic) == 3 + 8 + 4
    assert all(sources[name] == "vss" for name in logic)
    assert [sources[f"Vdram_{side}"] for side in ("dq", "t", "c")] == ["0", "0", "0"]


def test_slice_record_sits_on_ideal_rails_under_the_lanes_method(timelines):
    write, _ = timelines
    options = lane_decks.Options()
    deck = lane_decks.slice_deck(FakeCorner(), write, SETTINGS, "slice", options)
    assert not re.search(r"^L", deck, re.M)
    assert "Vbench_vdd vdd_die 0 1.8" in deck and "Vbench_vss vss 0 0" in deck
    assert f".option method={options.method}" in deck
    assert not re.search(r"^\.ic", deck, re.M)


def test_termination_record_ramps_its_metered_supplies_from_the_operating_point(timelines):
    _, read = timelines
    deck = lane_decks.termination_deck(FakeCorner(), read, SETTINGS, lane_decks.Options())
    for line in ("Vmeter_rx vdd_die vddrx PWL(0 1.8 2.000e-10 0)", "Vmeter_q vddq_die vddq_dq PWL(0 0.5 2.000e-10 0)",
                 "Vmeter_ck vdd_die vddck PWL(0 1.8 2.000e-10 0)"):
        assert line in deck
    assert not re.search(r"^\.ic", deck, re.M)
    tran = next(line for line in deck.splitlines() if line.startswith("tran "))
    assert not tran.endswith(" uic")


def test_every_lane_deck_ramps_every_meter_and_has_one_start_mark(timelines):
    write, read = timelines
    options = lane_decks.Options()
    decks = [lane_decks.lane_deck(FakeCorner(), read, SETTINGS, "", "read", options),
             lane_decks.lane_deck(FakeCorner(), write, SETTINGS, "", "write", options),
             lane_decks.slice_deck(FakeCorner(), write, SETTINGS, "slice", options),
             lane_decks.termination_deck(FakeCorner(), read, SETTINGS, options)]
    for deck in decks:
        meters = [line for line in deck.splitlines() if line.startswith("Vmeter_")]
        assert meters and all(re.search(r" PWL\(0 (1\.8|0\.5) 2\.000e-10 0\)$", line) for line in meters)
        assert deck.count(lane_decks.START_MARK) == 1
        assert "uic" not in deck

# Neighbours
def test_neighbours_replay_the_slice_shifted_by_16_bits_each(timelines):
    write, _ = timelines
    at = write.burst_start + 100 * UI
    record = slice_record(write, pin=pulse(at))
    grid, tables = neighbours.neighbour_tables(record, write, write)
    period = neighbours.replay_period(write.burst_bits)
    expected = []
    for k in range(1, 8):
        first = write.burst_start + np.mod(at - write.burst_start - 16 * k * UI, period)
        expected += [t for t in first + period * np.arange(-2, 3) if write.launch[0] <= t < write.wr_en_fall]
    starts = rising_starts(grid, tables["pin"], 0.5e-3)
    assert starts.size == len(expected) >= 7
    assert starts == pytest.approx(sorted(expected), abs=2 * neighbours.GRID_STEP)


def test_neighbour_vddq_to_vss_table_carries_the_rest_of_the_vddq_current(timelines):
    write, _ = timelines
    record = slice_record(write, pin=pulse(write.burst_start + 30 * UI), vddq=lambda t: 3e-3 + 0 * t)
    grid, tables = neighbours.neighbour_tables(record, write, write)
    inside = (grid > write.burst_start) & (grid < write.wr_en_fall)
    assert tables["rest"][inside] + tables["pin"][inside] == pytest.approx(21e-3)
    assert tables["rest"][inside].max() == pytest.approx(21e-3)
    assert tables["rest"][inside].min() == pytest.approx(20e-3)


def test_neighbour_sources_draw_from_the_right_nodes(timelines):
    write, read = timelines
    grid = np.arange(0, 10e-9, 5e-12)
    tables = {name: 1e-3 * (1 + np.sin(grid / 1e-9)) for name in neighbours.SOURCES}
    text = neighbours.pwl_sources(grid, tables)
    nodes = {match[0]: match[1] for match in re.findall(r"^Ineighbour_(\w+) (\S+ \S+) PWL", text, re.M)}
    # positive current leaves the first node
    assert nodes == {"pin": "vddq_die 0", "rest": "vddq_die vss", "term": "0 vss", "core": "vdd_die vss"}


def test_neighbours_take_the_termination_current_into_vss_on_reads(timelines):
    write, read = timelines
    record = slice_record(write, core=lambda t: 1e-3 + 0 * t)
    at = read.read_start + 50 * UI
    termination = termination_record(read, pin=lambda t: -1e-3 * ((t >= at) & (t < at + 100e-12)),
                                      receiver=lambda t: 0.2e-3 + 0 * t)
    grid, tables = neighbours.neighbour_tables(record, write, read, termination)
    reading = (grid > read.read_start) & (grid < read.read_end)
    assert tables["term"][reading].max() == pytest.approx(1e-3, rel=0.01)
    assert np.all(tables["pin"][reading] == 0)
    assert rising_starts(grid[reading], tables["term"][reading], 0.5e-3).size >= 7
    # the receiver adds to the idle core current once ODT has settled
    assert tables["core"][reading] == pytest.approx(7 * 1.2e-3)
    writing = (grid >= neighbours.FADE_IN) & (grid < read.wr_en_fall)
    assert tables["core"][writing] == pytest.approx(7e-3)


def test_idle_replay_repeats_the_settled_word_not_the_turnaround(timelines):
    write, read = timelines
    # a turnaround pulse, and a clock-like pulse in every settled idle word
    turnaround = pulse(write.wr_en_fall + 1e-9, height=5e-3)
    clock_ticks = lambda t: 1e-3 * ((t >= write.idle_start) & (np.mod(t - write.idle_start, WORD) < 200e-12))
    record = slice_record(write, core=lambda t: turnaround(t) + clock_ticks(t))
    grid, tables = neighbours.neighbour_tables(record, write, read, termination_record(read))
    idle = grid >= read.idle_start
    assert tables["core"][idle].max() == pytest.approx(7e-3)
    ticks = rising_starts(grid[idle], tables["core"][idle], 3e-3)
    span = (read.stop - read.idle_start) / WORD
    assert ticks.size >= int(span) - 1
    assert np.diff(ticks) == pytest.approx(WORD, abs=2 * neighbours.GRID_STEP)


def test_replay_crosses_from_one_stretch_to_the_next_without_a_step(timelines, monkeypatch):
    write, read = timelines
    # a core current that climbs through the burst and falls back over 2 ns, with no step of its own
    length = write.wr_en_fall - write.launch[0]
    climb = lambda t: 5e-3 * np.clip((t - write.launch[0]) / length, 0, 1) * np.clip(
        1 - (t - write.wr_en_fall) / 2e-9, 0, 1)
    record = slice_record(write, core=climb)
    seam = write.wr_en_fall - lane_decks.record_offset(write, read)
    grid, tables = neighbours.neighbour_tables(record, write, read)
    near = np.abs(grid - seam) < neighbours.SEAM
    assert np.max(np.abs(np.diff(tables["core"][near]))) < 7 * 5e-3 * 2 * neighbours.GRID_STEP / neighbours.SEAM
    # switched at once, the same replay steps by several milliamperes at the seam
    monkeypatch.setattr(neighbours, "SEAM", 1e-15)
    grid, tables = neighbours.neighbour_tables(record, write, read)
    assert np.max(np.abs(np.diff(tables["core"][near]))) > 5e-3


def test_source_mean_check_fails_where_a_table_differs_from_the_slice(timelines):
    write, read = timelines
    record = slice_record(write, pin=lambda t: 1e-3 + pulse(write.burst_start + 30 * UI)(t),
                          vddq=lambda t: 3e-3 + 0 * t, core=lambda t: 1e-3 + 0 * t)
    termination = termination_record(read, pin=lambda t: -1e-3 + 0 * t, receiver=lambda t: 0.1e-3 + 0 * t)
    grid, tables = neighbours.neighbour_tables(record, write, read, termination)
    rows = neighbours.source_means(grid, tables, record, write, read, termination)
    assert {name for name, _, _ in rows} == {"read term", "read rest", "read core"}
    neighbours.check_means(rows)
    grid, tables = neighbours.neighbour_tables(record, write, write)
    rows = neighbours.source_means(grid, tables, record, write, write)
    assert {name for name, _, _ in rows} == {"write pin", "write rest", "write core"}
    neighbours.check_means(rows)
    for name in ("pin", "rest", "core"):
        broken = dict(tables, **{name: -tables[name]})
        with pytest.raises(lane_decks.LaneError):
            neighbours.check_means(neighbours.source_means(grid, broken, record, write, write))


def test_pwl_vertices_stay_within_tolerance_and_only_where_the_current_bends():
    grid = np.arange(0, 20e-9, 5e-12)
    ramp = np.clip((grid - 5e-9) / 225e-12, 0, 1) - np.clip((grid - 12e-9) / 225e-12, 0, 1)
    values = 35e-3 * ramp + 1e-4 * np.sin(grid / 0.3e-9)
    tolerance = neighbours.tolerance_of(values)
    vertices = neighbours.simplify(grid, values, tolerance)
    rebuilt = np.interp(grid, grid[vertices], values[vertices])
    print(f"{vertices.size} vertices for {grid.size} grid points")
    assert np.max(np.abs(rebuilt - values)) <= tolerance
    assert vertices.size < grid.size / 20
    assert vertices[0] == 0 and vertices[-1] == grid.size - 1


def test_current_balance_sees_a_neighbour_that_never_leaves_the_die():
    time = np.linspace(0, 100e-9, 1001)
    grid = np.arange(0, 100e-9, 10e-12)
    tables = {"pin": np.full(grid.size, 20e-3), "term": np.zeros(grid.size)}
    data = {"time": time, "i(vbench_vdd)": np.full(time.size, -5e-3), "i(vbench_vddq)": np.full(time.size, -18e-3),
            "i(vbench_vss)": np.full(time.size, 0.0), "i(vpin_dq)": np.full(time.size, 3e-3),
            "i(vpin_t)": np.zeros(time.size), "i(vpin_c)": np.zeros(time.size)}
    leads, pins = neighbours.current_balance(data, grid, tables, 10e-9, 90e-9)
    assert leads == pytest.approx(23e-3) and pins == pytest.approx(23e-3)
    neighbours.check_balance(leads, pins)
    data["i(vbench_vss)"] = np.full(time.size, 20e-3)
    leads, _ = neighbours.current_balance(data, grid, tables, 10e-9, 90e-9)
    with pytest.raises(lane_decks.LaneError):
        neighbours.check_balance(leads, pins)


def test_current_balance_counts_termination_current_entering_the_die():
    time = np.linspace(0, 100e-9, 1001)
    grid = np.arange(0, 100e-9, 10e-12)
    tables = {"pin": np.zeros(grid.size), "term": np.full(grid.size, 7e-3)}
    data = {"time": time, "i(vbench_vdd)": np.full(time.size, -5e-3), "i(vbench_vddq)": np.zeros(time.size),
            "i(vbench_vss)": np.full(time.size, 12e-3), "i(vpin_dq)": np.zeros(time.size),
            "i(vpin_t)": np.zeros(time.size), "i(vpin_c)": np.zeros(time.size)}
    leads, pins = neighbours.current_balance(data, grid, tables, 10e-9, 90e-9)
    assert leads == pytest.approx(-7e-3) and pins == pytest.approx(-7e-3)


# Code picks
def test_trim_pick_is_the_nearest_code():
    assert lane_sweeps.nearest_code([80.0, 62.0, 51.5, 47.0, 30.0]) == 2
    assert lane_sweeps.nearest_code([30.0, 47.0, 51.5, 62.0, 80.0]) == 2


def test_wrapped_strobe_sweep_is_unwrapped_before_interpolation():
    codes = [0, 8, 16, 24]
    wrapped = np.array([885e-12, 963e-12, 44e-12, 123e-12])
    delays = lane_sweeps.unwrap_delays(codes, wrapped)
    assert delays == pytest.approx([885e-12, 963e-12, 1044e-12, 1123e-12])
    assert np.all(np.diff(np.interp(np.arange(25), codes, delays)) > 0)
    # codes given out of order unwrap the same way
    assert lane_sweeps.unwrap_delays(codes[::-1], wrapped[::-1]) == pytest.approx(delays[::-1])


def test_strobe_delays_come_from_the_first_crossing():
    found = {"strobe_5_pads": 2.05e-9, "strobe_5_padsf": 2.55e-9, "strobe_5_clock": 3.3e-9, "strobe_5_clockf": 3.82e-9}
    rise, fall = lane_sweeps.strobe_delays(found, [5])
    assert rise == pytest.approx([1.25e-9]) and fall == pytest.approx([1.27e-9])
    found["strobe_5_clock"] = -1.0
    with pytest.raises(lane_decks.LaneError):
        lane_sweeps.strobe_delays(found, [5])


def stagger_found(sequences):
    """Sweep output with each code's four sequences as (put rise, put fall, pdt rise, pdt fall)."""
    found = {}
    for code, four in enumerate(sequences):
        for (tap, edge), length in zip([("put", "rise"), ("put", "fall"), ("pdt", "rise"), ("pdt", "fall")], four):
            found[f"stagger_{code}_{tap}0{edge}"] = 1e-9
            found[f"stagger_{code}_{tap}5{edge}"] = 1e-9 + length if length else -1.0
    return found


@pytest.mark.parametrize("slot", range(4))
def test_stagger_pick_judges_each_code_by_its_worst_sequence(slot):
    # code 1 holds one sequence far from 225 ps in any of the four slots, code 2 is steady
    sequences = [[150e-12] * 4, [225e-12] * 4, [240e-12] * 4, [300e-12] * 4] + [[400e-12] * 4] * 4
    sequences[1][slot] = 290e-12
    worst = lane_sweeps.stagger_sequences(stagger_found(sequences))
    assert worst[1] == pytest.approx(290e-12)
    assert lane_sweeps.pick_stagger(worst) == 2


@pytest.mark.parametrize("low_first", [True, False])
def test_stagger_worst_takes_the_far_side_in_either_order(low_first):
    pair = [200e-12, 260e-12] if low_first else [260e-12, 200e-12]
    sequences = [pair + [225e-12, 225e-12]] + [[500e-12] * 4] * 7
    assert lane_sweeps.stagger_sequences(stagger_found(sequences))[0] == pytest.approx(260e-12)


def test_stagger_target_runs_from_the_slow_corners_code_to_the_fast_corners():
    assert lane_sweeps.stagger_target(33) == pytest.approx(225e-12)
    assert lane_sweeps.stagger_target(48) == pytest.approx(225e-12)
    assert lane_sweeps.stagger_target(5) == pytest.approx(300e-12)
    assert lane_sweeps.stagger_target(0) == pytest.approx(300e-12)
    assert lane_sweeps.stagger_target(19) == pytest.approx(262.5e-12)
    # the typical corner's sequences pick the 271 ps code, not the 234 ps one
    typical = np.array([149, 175, 206, 234, 271, 317, 379, 446]) * 1e-12
    assert lane_sweeps.pick_stagger(typical, lane_sweeps.stagger_target(18)) == 4


def test_stagger_code_that_never_completes_is_never_picked():
    sequences = [[400e-12] * 4] * 8
    sequences[3] = [225e-12, 225e-12, None, 225e-12]
    worst = lane_sweeps.stagger_sequences(stagger_found(sequences))
    assert np.isinf(worst[3])
    assert lane_sweeps.pick_stagger(worst) != 3


# Figures
def test_write_energy_is_the_bytes_and_one_pins():
    time = np.linspace(0, 100e-9, 1001)
    currents = {"i(vmeter_tx)": 2e-3, "i(vmeter_q)": 4e-3, "i(vmeter_txs)": 8e-3, "i(vmeter_qs)": 6e-3,
                "i(vmeter_ck)": 1e-3}
    data = {"time": time, **{name: np.full(time.size, value) for name, value in currents.items()}}
    byte, pin = lane_measure.write_energy(data, 1.8, 0.5, 10e-9, 60e-9, 100)
    # path 5.6 mW, pair 17.4 mW, clock buffer 1.8 mW, over 50 ns and 100 bits a pin
    assert byte == pytest.approx((8 * 5.6e-3 + 17.4e-3 + 1.8e-3) * 50e-9 / 800)
    assert pin == pytest.approx((5.6e-3 + 17.4e-3 + 1.8e-3) * 50e-9 / 100)


@pytest.mark.parametrize("order", [(0.040, 0.045), (0.045, 0.040)])
def test_rails_take_the_worse_transient_in_either_order(order):
    assert lane_measure.worse(*order) == 0.045


def deserialiser_record(timeline, bits, first_edge, vdd=1.8, hold=10e-12, setup=1.2e-9):
    """rclk and q0..q7: word w is valid only from `setup` before to `hold` after rclk rising edge w."""
    time = np.arange(0.0, timeline.stop, 5e-12)
    phase = np.mod(time - first_edge, WORD)
    record = {"time": time, "v(rclk)": vdd * ((phase < WORD / 2) & (time >= first_edge))}
    edge = np.round((time - first_edge) / WORD).astype(int)
    offset = time - (first_edge + edge * WORD)
    valid = (offset >= -setup) & (offset <= hold) & (edge >= 0)
    for k in range(8):
        index = np.clip(edge * 8 + k, 0, bits.size - 1)
        # outside its window each output shows the inverse of its bit
        record[f"v(q{k})"] = vdd * np.where(valid, bits[index], 1 - bits[index])
    return record


def framed_stream(read, shift=0, tail=24):
    """Received bits with one word of preamble samples ahead of the burst, the burst `shift` bits late."""
    preamble = np.tile(np.array([0, 1], dtype=np.int8), 4)
    return np.concatenate([preamble, np.ones(shift, dtype=np.int8), read.read_bits, np.zeros(tail, dtype=np.int8)])


def test_read_back_takes_the_words_just_before_rclk_rises_framed_after_the_preamble_word(timelines):
    _, read = timelines
    record = deserialiser_record(read, framed_stream(read), read.rst_release + 2e-9)
    errors, count, best = lane_measure.read_back(record, read, 1.8)
    print("framed stream:", errors, "errors of", count, "best offset", best)
    assert (errors, count, best) == (0, 136, (0, 0))


@pytest.mark.parametrize("shift", [1, 2])
def test_read_back_counts_a_late_frame_as_errors_whatever_slip_matches(timelines, shift):
    _, read = timelines
    record = deserialiser_record(read, framed_stream(read, shift), read.rst_release + 2e-9)
    errors, count, best = lane_measure.read_back(record, read, 1.8)
    print(f"stream {shift} bits late:", errors, "errors of", count, "best offset", best)
    assert count == 136 and errors >= 20
    assert best == (shift, 0)


def test_read_back_counts_an_early_frame_as_errors(timelines):
    _, read = timelines
    # no preamble word, so burst bit 0 is the first bit received
    received = np.concatenate([read.read_bits, np.zeros(24, dtype=np.int8)])
    errors, count, best = lane_measure.read_back(deserialiser_record(read, received, read.rst_release + 2e-9),
                                                 read, 1.8)
    assert count == 136 and errors >= 20
    assert best == (-8, 0)


def test_read_back_counts_a_wrong_bit(timelines):
    _, read = timelines
    received = framed_stream(read)
    received[8 + 77] ^= 1
    errors, count, _ = lane_measure.read_back(deserialiser_record(read, received, read.rst_release + 2e-9), read, 1.8)
    assert (errors, count) == (1, 136)


def test_read_back_counts_bits_that_never_arrive(timelines):
    _, read = timelines
    # the last word is never presented
    first = read.rst_release + 2e-9
    record = deserialiser_record(read, framed_stream(read, tail=0)[:8 + 128], first)
    last = first + 16 * WORD + WORD / 2
    record["v(rclk)"] = np.where(record["time"] > last, 0.0, record["v(rclk)"])
    errors, count, _ = lane_measure.read_back(record, read, 1.8)
    assert (errors, count) == (8, 136)


def test_read_back_counts_every_bit_when_only_the_preamble_word_arrives(timelines):
    _, read = timelines
    first = read.rst_release + 2e-9
    record = deserialiser_record(read, framed_stream(read), first)
    record["v(rclk)"] = np.where(record["time"] > first + WORD / 2, 0.0, record["v(rclk)"])
    assert lane_measure.read_back(record, read, 1.8)[:2] == (136, 136)


def test_read_back_fails_without_rclk(timelines):
    _, read = timelines
    record = deserialiser_record(read, read.read_bits, read.stop + 1e-9)
    with pytest.raises(lane_decks.LaneError):
        lane_measure.read_back(record, read, 1.8)


@pytest.mark.parametrize("garble", ["nan", "missing"])
def test_read_back_fails_on_a_garbled_record(timelines, garble):
    _, read = timelines
    record = deserialiser_record(read, framed_stream(read), read.rst_release + 2e-9)
    if garble == "nan":
        record["v(q3)"] = np.full(record["time"].size, np.nan)
    else:
        del record["v(q5)"]
    with pytest.raises(lane_decks.LaneError):
        lane_measure.read_back(record, read, 1.8)


@pytest.mark.parametrize("received", [[0, 1, 2, 1], [[0, 1], [1, 0]], [0.0, 0.5, 1.0]])
def test_framed_errors_refuse_bits_other_than_0_and_1(received):
    with pytest.raises(lane_decks.LaneError):
        lane_measure.framed_errors(np.array(received), np.ones(4, dtype=np.int8), frame=0)


def test_framed_errors_refuse_an_empty_burst():
    with pytest.raises(lane_decks.LaneError):
        lane_measure.framed_errors(np.ones(16, dtype=np.int8), np.array([], dtype=np.int8))


def test_framed_errors_count_a_missing_tail():
    sent = np.array([1, 0, 1, 1, 0, 0], dtype=np.int8)
    assert lane_measure.framed_errors(np.concatenate([np.zeros(8, dtype=np.int8), sent[:4]]), sent) == (2, 6)
    assert lane_measure.framed_errors(np.zeros(5, dtype=np.int8), sent) == (6, 6)


# Failures
def lane_environment(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VDDQ", "0.5")
    monkeypatch.setattr(sys, "argv", ["lane.py"])


def test_lane_fails_without_its_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(sys, "argv", ["lane.py"])
    assert lane.main() == 1


def test_lane_fails_when_a_simulation_fails(monkeypatch, tmp_path):
    lane_environment(monkeypatch, tmp_path)

    def failing(deck, folder, **_):
        raise SpiceError(f"ngspice exited 1 on {Path(deck).name}")
    monkeypatch.setattr(lane_decks, "run", failing)
    assert lane.main() == 1


@pytest.mark.parametrize("content", [None, b"Title: lane\nNo. Variables: 2\nNo. Points: 10\nBinary:\n\x00\x01"])
def test_lane_fails_on_a_missing_or_garbled_raw_file(monkeypatch, tmp_path, content):
    lane_environment(monkeypatch, tmp_path)
    amps = {f"{side}_amps_{code}": sign * 5e-3 for code in range(49) for side, sign in (("pu", 1), ("pd", -1))}
    volts = {f"vref_{code}": 0.01 * code for code in range(64)}
    found = dict(amps, **volts)
    found.update(stagger_found([[225e-12] * 4] * 8))
    for code in range(64):
        found.update({f"strobe_{code}_pads": 2e-9, f"strobe_{code}_padsf": 2.5e-9,
                      f"strobe_{code}_clock": 3e-9 + code * 10e-12, f"strobe_{code}_clockf": 3.5e-9 + code * 10e-12})
    text = "\n".join(f"{name} = {value}" for name, value in found.items())

    def fake(deck, folder, usage=None, **_):
        if usage is not None:
            usage.update(cpu_s=1.0, peak_mb=10.0)
        if content is not None:
            (Path(folder) / Path(deck).with_suffix(".raw").name).write_bytes(content)
        return text
    monkeypatch.setattr(lane_decks, "run", fake)
    assert lane.main() == 1


def test_source_difference_skips_the_start_and_takes_the_worse_rail():
    time = np.linspace(0, 10e-9, 1001)
    start = time < 0.5e-9
    quiet = np.zeros(time.size)
    pwl = {"time": time, "v(vddq_die_pwl)": np.where(start, 0.04, 0.003), "v(vss_pwl)": quiet}
    table = {"time": time, "v(vddq_die_table)": quiet, "v(vss_table)": np.where(start, 0.0, 0.002)}
    assert lane_measure.source_difference(pwl, table) == pytest.approx(0.003)
    table["v(vss_table)"] = np.where(start, 0.0, -0.005)
    assert lane_measure.source_difference(pwl, table) == pytest.approx(0.005)


def test_source_difference_fails_on_a_check_that_never_settles():
    time = np.linspace(0, 0.5e-9, 51)
    pwl = {"time": time, "v(vddq_die_pwl)": np.zeros(time.size), "v(vss_pwl)": np.zeros(time.size)}
    table = {"time": time, "v(vddq_die_table)": np.zeros(time.size), "v(vss_table)": np.zeros(time.size)}
    with pytest.raises(lane_decks.LaneError):
        lane_measure.source_difference(pwl, table)


def test_source_difference_fails_on_a_table_copy_cut_short():
    time = np.linspace(0, 10e-9, 1001)
    pwl = {"time": time, "v(vddq_die_pwl)": np.zeros(time.size), "v(vss_pwl)": np.zeros(time.size)}
    short = time[:500]
    table = {"time": short, "v(vddq_die_table)": np.zeros(short.size), "v(vss_table)": np.zeros(short.size)}
    with pytest.raises(lane_decks.LaneError):
        lane_measure.source_difference(pwl, table)


def meminfo(tmp_path, available_mb, total_mb=24000):
    path = tmp_path / "meminfo"
    path.write_text(f"MemTotal:       {total_mb * 1024} kB\nMemFree:         1000 kB\n"
                    f"MemAvailable:   {available_mb * 1024} kB\n")
    return path


def test_meminfo_gives_available_and_total_memory_in_mb(tmp_path):
    path = meminfo(tmp_path, 10000)
    assert lane_decks.meminfo_mb("MemAvailable", path) == 10000
    assert lane_decks.meminfo_mb("MemTotal", path) == 24000


@pytest.mark.parametrize("text", ["MemTotal:  24576000 kB\n", "MemAvailable:   lots kB\n", "MemAvailable: 1000 MB\n",
                                  "MemAvailable:\n", ""])
def test_meminfo_fails_on_a_missing_or_garbled_field(tmp_path, text):
    path = tmp_path / "meminfo"
    path.write_text(text)
    with pytest.raises(lane_decks.LaneError):
        lane_decks.meminfo_mb("MemAvailable", path)


def test_meminfo_fails_without_its_file(tmp_path):
    with pytest.raises(lane_decks.LaneError):
        lane_decks.meminfo_mb("MemAvailable", tmp_path / "none")


def test_peak_estimate_is_the_base_and_0_75_mb_a_mos_device():
    assert lane_decks.estimated_peak_mb(4444) == pytest.approx(300 + 3333)
    assert lane_decks.estimated_peak_mb(0) == 300


@pytest.mark.parametrize("order", [(3500.0, 3700.0), (3700.0, 3500.0)])
def test_peak_comes_from_the_runs_largest_lane_transient(order):
    usage = {"slice_emph_on": {"peak_mb": 9000.0, "whole_lane": False},
             "write_emph_on": {"peak_mb": order[0], "whole_lane": True},
             "read": {"peak_mb": order[1], "whole_lane": True}}
    assert lane_decks.transient_peak_mb(usage, 4444) == 3700.0


def test_peak_is_the_estimate_before_any_lane_transient_has_finished():
    usage = {"slice_emph_on": {"peak_mb": 900.0, "whole_lane": False}}
    assert lane_decks.transient_peak_mb(usage, 4000) == pytest.approx(3300.0)


def test_room_counts_what_started_transients_have_not_taken_yet():
    assert lane_decks.room_for(3600, 12000, 0, 0, 4000)
    assert not lane_decks.room_for(3600, 12000, 4500, 0, 4000)
    assert lane_decks.room_for(3600, 12000, 4300, 0, 4000)
    assert not lane_decks.room_for(3600, 7500, 0, 0, 4000)
    # a waiting corner's pair
    assert not lane_decks.room_for(3600, 12000, 0, 1, 4000)
    assert lane_decks.room_for(3600, 15000, 0, 1, 4000)


def fake_process(proc, pid, command, rss_kb):
    folder = proc / str(pid)
    folder.mkdir(parents=True)
    (folder / "cmdline").write_bytes(b"\0".join(part.encode() for part in command) + b"\0")
    (folder / "status").write_text(f"Name:\tngspice\nVmRSS:\t {rss_kb} kB\n")


def test_resident_memory_is_read_from_the_process_that_runs_the_deck(tmp_path):
    proc = tmp_path / "proc"
    fake_process(proc, 101, ["ngspice", "-b", "/run/typical/read.sp"], 512 * 1024)
    fake_process(proc, 102, ["/usr/bin/ngspice", "-b", "/run/typical/write_emph_on.sp"], 2048 * 1024)
    fake_process(proc, 103, ["python3", "/run/typical/write_emph_on.sp"], 4096 * 1024)
    assert lane_decks.process_rss_mb("/run/typical/write_emph_on.sp", proc) == 2048
    assert lane_decks.process_rss_mb("/run/typical/read.sp", proc) == 512
    assert lane_decks.process_rss_mb("/run/fast/read.sp", proc) is None


def test_a_started_transient_counts_only_its_peak_less_what_it_holds(tmp_path):
    folder, proc = tmp_path / "memory", tmp_path / "proc"
    proc.mkdir()
    path = meminfo(tmp_path, 20000)
    with lane_decks.memory_claim("write", 3600, "/run/typical/write.sp", folder, "typical", path, proc):
        assert lane_decks.claims(folder, proc) == [("typical", 3600)]
        fake_process(proc, 7, ["ngspice", "-b", "/run/typical/write.sp"], 1000 * 1024)
        assert lane_decks.claims(folder, proc) == [("typical", 2600)]
    assert lane_decks.claims(folder, proc) == []


def test_a_transient_waits_until_the_memory_is_free(tmp_path):
    folder, proc = tmp_path / "memory", tmp_path / "proc"
    proc.mkdir()
    path = meminfo(tmp_path, 8000)
    started = threading.Event()

    def second():
        with lane_decks.memory_claim("read", 3600, "/run/fast/read.sp", folder, "fast", path, proc, poll=0.01):
            started.set()

    with lane_decks.memory_claim("write", 3600, "/run/typical/write.sp", folder, "typical", path, proc):
        waiter = threading.Thread(target=second)
        waiter.start()
        # 8000 MB less the first transient's 3600 MB to come leaves no room for a second beside the reserve
        assert not started.wait(0.3)
    waiter.join(5)
    assert started.is_set()


def test_a_transient_that_can_never_fit_fails_at_once(tmp_path):
    path = meminfo(tmp_path, 6000, total_mb=6000)
    with pytest.raises(lane_decks.LaneError):
        with lane_decks.memory_claim("write", 3600, "/run/write.sp", tmp_path / "memory", "typical", path,
                                     tmp_path):
            pass


def test_a_corner_with_a_transient_leaves_room_for_the_pair_of_an_announced_corner_with_none(tmp_path):
    folder, proc = tmp_path / "memory", tmp_path / "proc"
    proc.mkdir()
    path = meminfo(tmp_path, 15000)
    started = {"typical": threading.Event(), "fast": threading.Event()}

    def claim(owner, name):
        with lane_decks.memory_claim(name, 3000, f"/run/{owner}/{name}.sp", folder, owner, path, proc, poll=0.01):
            started[owner].set()

    with lane_decks.lane_registration(folder, owner="fast"):
        with lane_decks.memory_claim("write", 3000, "/run/typical/write.sp", folder, "typical", path, proc):
            # 15000 - 3000 to come - 3000 - a pair of 3000 for fast leaves less than the reserve
            second = threading.Thread(target=claim, args=("typical", "read"))
            second.start()
            assert not started["typical"].wait(0.3)
            # fast holds none, so it needs room for its own transient alone
            first = threading.Thread(target=claim, args=("fast", "write"))
            first.start()
            first.join(5)
            assert started["fast"].is_set()
        second.join(5)
    assert started["typical"].is_set()


def test_a_corner_that_exited_without_leaving_its_announcement_holds_no_room(tmp_path):
    folder = tmp_path / "memory"
    folder.mkdir()
    (folder / "lane-gone").write_text("")
    (folder / "claim-gone-write").write_text("gone 3600 /run/gone/write.sp")
    assert lane_decks.waiting_corners(folder, "typical", ["typical"]) == 0
    assert lane_decks.claims(folder, tmp_path) == []


def test_lane_fails_before_any_simulation_when_a_rail_window_cannot_hold_its_burst(monkeypatch, tmp_path):
    lane_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(lane_decks, "RING_SETTLE", 20e-9)
    runs = []
    monkeypatch.setattr(lane_decks, "run", lambda deck, folder, **_: runs.append(deck))
    assert lane.main() == 1
    assert runs == []


def test_lane_solver_defaults_to_klu_and_refuses_others(monkeypatch):
    monkeypatch.delenv("HEISS_LANE_SOLVER", raising=False)
    options = lane_decks.Options()
    assert options.solver == "klu"
    deck = lane_decks.transient("write", ["v(pad_dq)"], 1e-9, options)
    assert "option klu reltol=0.001 rshunt=1e9\ntran 0.05p 1.000000e-09 0 1.000e-11\n" in deck
    assert "option sparse" not in deck
    monkeypatch.setenv("HEISS_LANE_SOLVER", "sparse")
    options = lane_decks.Options()
    assert lane_decks.start_ladder(options) == (("sparse", "0.05p", ""),)
    assert "option sparse reltol=0.001" in lane_decks.transient("write", ["v(pad_dq)"], 1e-9, options)
    monkeypatch.setenv("HEISS_LANE_SOLVER", "nokit")
    with pytest.raises(lane_decks.LaneError):
        lane_decks.Options()


# Start ladder
def test_with_start_sets_solver_first_step_and_options_and_keeps_the_rest():
    deck = lane_decks.transient("write", ["v(pad_dq)"], 90e-9, lane_decks.Options())
    second = lane_decks.with_start(deck, lane_decks.START_LADDER[1])
    assert "option klu reltol=0.001\ntran 1p 9.000000e-08 0 1.000e-11\n" in second
    assert f"{lane_decks.START_MARK}: klu, first step 1p" in second and "rshunt" not in second
    third = lane_decks.with_start(second, lane_decks.START_LADDER[2])
    assert "option sparse reltol=0.001\ntran 0.05p 9.000000e-08 0 1.000e-11\n" in third
    assert "rshunt" not in third and "tran 1p" not in third
    assert lane_decks.with_start(third, lane_decks.START_LADDER[0]) == deck + "\n" * (not deck.endswith("\n"))


def test_with_start_refuses_a_deck_without_one_start_mark():
    deck = lane_decks.transient("write", ["v(pad_dq)"], 90e-9, lane_decks.Options())
    with pytest.raises(lane_decks.LaneError):
        lane_decks.with_start(deck.replace(lane_decks.START_MARK, "* mark"), lane_decks.START_LADDER[1])
    with pytest.raises(lane_decks.LaneError):
        lane_decks.with_start(deck + deck, lane_decks.START_LADDER[1])


@pytest.mark.parametrize("text, failed", [
    ('doAnalyses: TRAN:  Timestep too small; time = 5.14e-16, timestep = 1.25e-23: trouble with node "tie0"', True),
    ('doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "vddck"', True),
    ('doAnalyses: TRAN:  Timestep too small; time = 9.99e-10, timestep = 1.25e-23: trouble with node "x"', True),
    ('doAnalyses: TRAN:  Timestep too small; time = 1.01e-09, timestep = 1.25e-23: trouble with node "x"', True),
    ('doAnalyses: TRAN:  Timestep too small; time = 8.1e-08, timestep = 1.25e-23: trouble with node "x.odtb"', True),
    ("Warning: source stepping failed\ntran simulation(s) aborted", True),
    ("Warning: source stepping failed\nNote: Transient op finished successfully", False),
    ("Error: measure t_rise failed", False),
])
def test_a_rerun_follows_a_lost_step_at_any_time_or_no_operating_point(text, failed):
    assert lane_decks.step_lost(text) is failed


def test_a_failed_start_reruns_at_the_next_rung_and_counts_both_attempts(monkeypatch, tmp_path):
    lane_environment(monkeypatch, tmp_path)
    corner = lane_decks.Corner()
    decks = []

    def fake(deck, folder, usage=None, **_):
        decks.append(Path(deck).read_text())
        usage.update(cpu_s=10.0 * len(decks), peak_mb=100.0 * len(decks))
        if len(decks) == 1:
            Path(deck).with_suffix(".log").write_text(
                'doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "vddck"\n')
            raise SpiceError("ngspice reported 'Timestep too small'")
        return "done"
    monkeypatch.setattr(lane_decks, "run", fake)
    body = lane_decks.transient("write", ["v(pad_dq)"], 90e-9, lane_decks.Options())
    assert corner.simulate("write", body, ladder=lane_decks.START_LADDER) == "done"
    assert "option klu reltol=0.001 rshunt=1e9\ntran 0.05p" in decks[0]
    assert "option klu reltol=0.001\ntran 1p" in decks[1]
    assert corner.usage["write"]["cpu_s"] == pytest.approx(30.0)
    assert corner.usage["write"]["peak_mb"] == pytest.approx(200.0)
    assert corner.usage["write"]["start"] == "klu, first step 1p"
    assert "initial timepoint" in (corner.folder / "write.start0.log").read_text()


def always_failing(monkeypatch, message):
    """Make every ngspice run fail with `message` in its log; return the decks it was given."""
    decks = []

    def fake(deck, folder, usage=None, **_):
        decks.append(Path(deck).read_text())
        usage.update(cpu_s=1.0, peak_mb=1.0)
        Path(deck).with_suffix(".log").write_text(message + "\n")
        raise SpiceError(message)
    monkeypatch.setattr(lane_decks, "run", fake)
    return decks


def test_a_failure_other_than_a_lost_step_is_not_rerun(monkeypatch, tmp_path):
    lane_environment(monkeypatch, tmp_path)
    corner = lane_decks.Corner()
    decks = always_failing(monkeypatch, "ngspice exited 1")
    body = lane_decks.transient("write", ["v(pad_dq)"], 90e-9, lane_decks.Options())
    with pytest.raises(SpiceError):
        corner.simulate("write", body, ladder=lane_decks.START_LADDER)
    assert len(decks) == 1


def test_a_step_lost_late_in_the_run_climbs_the_whole_ladder(monkeypatch, tmp_path):
    lane_environment(monkeypatch, tmp_path)
    corner = lane_decks.Corner()
    decks = always_failing(monkeypatch, 'doAnalyses: TRAN:  Timestep too small; time = 8.1e-08, timestep = 1.25e-23:'
                                        ' trouble with node "xdq.xpredrv.odtb"')
    body = lane_decks.transient("read", ["v(pad_dq)"], 99.5e-9, lane_decks.Options())
    with pytest.raises(SpiceError):
        corner.simulate("read", body, ladder=lane_decks.START_LADDER)
    assert len(decks) == len(lane_decks.START_LADDER)


def test_the_last_rung_failing_at_its_start_fails_the_deck(monkeypatch, tmp_path):
    lane_environment(monkeypatch, tmp_path)
    corner = lane_decks.Corner()
    decks = always_failing(monkeypatch, "Timestep too small; initial timepoint")
    body = lane_decks.transient("write", ["v(pad_dq)"], 90e-9, lane_decks.Options())
    with pytest.raises(SpiceError):
        corner.simulate("write", body, ladder=lane_decks.START_LADDER)
    assert len(decks) == len(lane_decks.START_LADDER)
    assert "option sparse" in decks[-1]
