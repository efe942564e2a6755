"""Measurements against signals and bench records with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import delay_post  # noqa: E402
import dqsgen_post  # noqa: E402
import drv_post  # noqa: E402
import predrv_post  # noqa: E402
from model import measure  # noqa: E402
from model.measure import MeasureError  # noqa: E402
from model.spice import SpiceError, figures, read_raw  # noqa: E402

UI = 500e-12


def nrz(bits, high, low, ui=UI, edge=100e-12, step=2e-12, lead=2):
    """A cosine-edged NRZ waveform of `bits`, with `lead` UIs of low either side."""
    levels = np.concatenate([np.zeros(lead, dtype=int), bits, np.zeros(lead, dtype=int)])
    time = np.arange(0, levels.size * ui, step)
    value = np.full(time.size, low, dtype=float)
    for k in range(levels.size):
        target = high if levels[k] else low
        start = k * ui
        previous = (high if levels[k - 1] else low) if k else low
        inside = (time >= start) & (time < start + ui)
        phase = np.clip((time[inside] - start) / edge, 0, 1)
        value[inside] = previous + (target - previous) * 0.5 * (1 - np.cos(np.pi * phase))
    return time, value


# PRBS7
def test_prbs7_has_period_127_and_64_ones():
    bits = measure.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert int(bits[:127].sum()) == 64
    assert not np.array_equal(bits[:127], np.roll(bits[:127], 1))


def test_prbs7_from_all_ones_starts_with_six_zeros():
    assert list(measure.prbs7(8)) == [0, 0, 0, 0, 0, 0, 1, 0]


def test_prbs7_refuses_zero_seed():
    with pytest.raises(MeasureError):
        measure.prbs7(10, seed=0)


# Eye
def test_eye_of_clean_nrz_is_full_height_and_one_ui_wide():
    bits = measure.prbs7(127)
    time, value = nrz(bits, 0.2, 0.0)
    height, width, centre, _ = measure.centred_eye(time, value, 2 * UI, UI, bits)
    assert height == pytest.approx(0.2, abs=1e-3)
    assert width == pytest.approx(1.0, abs=0.02)
    # crossings sit 50 ps into each UI, so the centre is 300 ps into the first bit
    assert centre == pytest.approx(2 * UI + 300e-12, abs=10e-12)


def test_eye_width_loses_the_late_edges_shift():
    bits = measure.prbs7(127)
    time, value = nrz(bits, 0.2, 0.0)
    late_time, late_value = nrz(bits, 0.2, 0.0)
    late = np.interp(time - 40e-12, late_time, late_value)
    rising = np.nonzero((bits[1:] == 1) & (bits[:-1] == 0))[0] + 1
    for k in rising[::2]:
        window = (time >= (k + 2) * UI) & (time < (k + 3) * UI)
        value[window] = late[window]
    _, width, _, _ = measure.centred_eye(time, value, 2 * UI, UI, bits, points=200)
    # the late rising edge meets the on-time falling edge 20 ps after the old crossing
    assert width == pytest.approx(1.0 - 0.04, abs=0.006)


def test_eye_height_halves_when_one_level_sags_by_half_the_swing():
    bits = measure.prbs7(127)
    time, value = nrz(bits, 0.2, 0.0)
    isolated = np.nonzero(bits == 1)[0][3]
    sag = (time >= (isolated + 2) * UI) & (time < (isolated + 3) * UI + 100e-12)
    value[sag] = np.minimum(value[sag], 0.1)
    height, _, _, _ = measure.centred_eye(time, value, 2 * UI, UI, bits)
    assert height == pytest.approx(0.1, abs=1e-3)


def test_eye_with_inverted_pattern_is_closed():
    bits = measure.prbs7(127)
    time, value = nrz(bits, 0.2, 0.0)
    eye = measure.fold_eye(time, value, 2 * UI, UI, 127)
    height, width, _ = measure.eye_height_width(eye, 1 - bits)
    assert height == pytest.approx(-0.2, abs=1e-3)
    assert width == 0.0


@pytest.mark.parametrize("order", [(0.05, 0.15), (0.15, 0.05)])
def test_eye_opening_takes_worst_one_in_either_order(order):
    eye = np.array([[0.2, 0.2], [order[0], order[0]], [0.0, 0.0], [order[1], order[1]]])
    opening = measure.eye_opening(eye, [1, 1, 0, 1])
    assert opening == pytest.approx([0.05, 0.05])


@pytest.mark.parametrize("order", [(0.02, 0.08), (0.08, 0.02)])
def test_eye_opening_takes_worst_zero_in_either_order(order):
    eye = np.array([[0.2], [order[0]], [order[1]], [0.2]])
    assert measure.eye_opening(eye, [1, 0, 0, 1]) == pytest.approx([0.12])


def test_eye_without_transitions_fails():
    with pytest.raises(MeasureError):
        measure.eye_opening(np.ones((4, 3)), [1, 1, 1, 1])


def test_eye_window_outside_waveform_fails():
    time, value = nrz(measure.prbs7(16), 0.2, 0.0)
    with pytest.raises(MeasureError):
        measure.fold_eye(time, value, 2 * UI, UI, 40)


# Bits
@pytest.mark.parametrize("shift", [0, 5, 11])
def test_align_finds_shift_and_counts_errors(shift):
    sent = measure.prbs7(127)
    received = np.concatenate([np.zeros(shift, dtype=np.int8), sent])
    received[shift + 40] ^= 1
    received[shift + 90] ^= 1
    found, errors, count = measure.align_bits(received, sent, 20)
    assert (found, errors, count) == (shift, 2, 127)


def test_decide_is_strictly_above_threshold():
    assert list(measure.decide([0.1, 0.2, 0.3], 0.2)) == [0, 0, 1]


def test_decide_refuses_nan():
    with pytest.raises(MeasureError):
        measure.decide([0.1, np.nan], 0.2)


def test_crossings_by_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossing_times(time, value, 0.5, rising=True) == pytest.approx([0.5, 2.5])
    assert measure.crossing_times(time, value, 0.5, rising=False) == pytest.approx([1.5, 3.5])


# Rails and energy
def test_peak_to_peak_of_sine_is_twice_amplitude():
    time = np.linspace(0, 10e-9, 5001)
    value = 0.5 + 0.02 * np.sin(2 * np.pi * 1e9 * time)
    assert measure.peak_to_peak(time, value, 1e-9, 9e-9) == pytest.approx(0.04, rel=1e-3)


def test_peak_to_peak_ignores_outside_window():
    time = np.linspace(0, 10e-9, 1001)
    value = np.where(time < 2e-9, 1.0, 0.0)
    assert measure.peak_to_peak(time, value, 3e-9, 9e-9) == 0.0


def test_energy_of_constant_draw():
    time = np.linspace(0, 100e-9, 101)
    current = np.full(time.size, 5e-3)
    voltage = np.full(time.size, 0.5)
    assert measure.energy(time, current, voltage, 10e-9, 90e-9) == pytest.approx(0.2e-9, rel=1e-9)


def test_energy_counts_sign_of_current():
    time = np.linspace(0, 10e-9, 11)
    current = np.where(time < 5e-9, 1e-3, 3e-3)
    voltage = np.ones(time.size)
    early = measure.energy(time, current, voltage, 0, 4e-9)
    late = measure.energy(time, current, voltage, 6e-9, 10e-9)
    assert late == pytest.approx(3 * early)


def test_non_monotonic_time_fails():
    with pytest.raises(MeasureError):
        measure.peak_to_peak([0, 2, 1], [0, 1, 2], 0, 2)


# ngspice results
def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(SpiceError):
        read_raw(tmp_path / "absent.raw")


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 10\nVariables:\n\t0\ttime\ttime\nBinary:\n" + b"\0" * 16)
    with pytest.raises(SpiceError):
        read_raw(path)


def test_figures_reads_only_name_equals_number():
    output = "loss_db = 5.01\nnoise: 3\nstep_ps = -1.5e1\nerrors = x\n"
    assert figures(output) == {"loss_db": 5.01, "step_ps": -15.0}


# Streams
def delayed_stream(delay, bits_before=3):
    bits = measure.prbs7(150)
    time, value = nrz(bits, 0.2, 0.0, lead=bits_before)
    return bits, time + delay, value


@pytest.mark.parametrize("delay", [0.0, 137e-12, 1.31e-9])
def test_locate_stream_finds_bit_zero_centre(delay):
    bits, time, value = delayed_stream(delay)
    zero, available = measure.locate_stream(time, value, bits, time[0], time[-1], UI)
    # cosine edges cross 50 ps into the UI, so the eye centre sits 300 ps in
    assert zero == pytest.approx(delay + 3 * UI + 300e-12, abs=15e-12)
    assert available >= 150


def test_locate_stream_refuses_a_stream_that_is_not_there():
    bits, time, value = delayed_stream(0.0)
    with pytest.raises(MeasureError):
        measure.locate_stream(time, value, measure.prbs7(150, seed=0x35), time[0], time[-1], UI)


def test_locate_stream_refuses_a_flat_waveform():
    time = np.linspace(0, 100e-9, 1000)
    with pytest.raises(MeasureError):
        measure.locate_stream(time, np.full(time.size, 0.1), measure.prbs7(150), 0, 100e-9, UI)


def test_stream_eye_counts_a_flipped_bit():
    bits, time, value = delayed_stream(0.0)
    clean = measure.stream_eye(time, value, bits, 3 * UI + 300e-12, 150, UI)
    assert clean["errors"] == 0
    assert clean["bits"] == 150 - 4 - 1
    flipped = bits.copy()
    flipped[40] ^= 1
    assert measure.stream_eye(time, value, flipped, 3 * UI + 300e-12, 150, UI)["errors"] == 1


def test_stream_eye_refuses_a_short_window():
    bits, time, value = delayed_stream(0.0)
    with pytest.raises(MeasureError):
        measure.stream_eye(time, value, bits, 3 * UI + 300e-12, 12, UI)


@pytest.mark.parametrize("phase", [60e-12, 440e-12])
def test_crossing_phase_wraps_round_the_ui(phase):
    bits = measure.prbs7(60)
    time, value = nrz(bits, 0.2, 0.0, edge=20e-12)
    shifted = time + phase - 10e-12
    assert measure.crossing_phase(shifted, value, 0.1, shifted[0], shifted[-1], UI) == pytest.approx(phase, abs=2e-12)


def test_failed_measure_voids_a_run_unless_allowed(tmp_path):
    from model.spice import run
    deck = tmp_path / "measure.sp"
    deck.write_text("* failed measure\nV1 a 0 PULSE(0 1 0.1n 10p 10p 1n 2n)\nR1 a 0 1k\n.control\n"
                    "tran 1p 1n\nmeas tran late when v(a)=0.5 fall=1\necho \"done = 1\"\n.endc\n.end\n")
    with pytest.raises(SpiceError):
        run(deck, tmp_path)
    assert figures(run(deck, tmp_path, measures_may_fail=True)) == {"done": 1.0}


# Burst comparison
def test_width_at_a_height_is_narrower_than_at_zero():
    opening = np.array([-0.05, 0.02, 0.08, 0.12, 0.13, 0.12, 0.09, 0.01, -0.02, -0.1])
    assert measure.width_at(opening, 0.0) == pytest.approx(0.7)
    assert measure.width_at(opening, 0.11) == pytest.approx(0.3)
    assert measure.width_at(opening, 0.2) == 0.0


def test_compare_burst_counts_bits_that_never_arrive():
    sent = measure.prbs7(40)
    slip, errors, count = measure.compare_burst(np.concatenate([[1, 0], sent[:30]]), sent, 8)
    assert (slip, errors, count) == (2, 10, 40)


def test_burst_eye_counts_every_bit_and_the_missing_ones():
    bits = measure.prbs7(150)
    time, value = nrz(bits, 0.2, 0.0)
    eye = measure.burst_eye(time, value, bits, 2 * UI + 300e-12, UI, 0.11)
    assert (eye["errors"], eye["bits"], eye["folded"]) == (0, 150, 150)
    assert eye["width_at"] < eye["width"]
    cut = time < time[-1] - 12 * UI
    short = measure.burst_eye(time[cut], value[cut], bits, 2 * UI + 300e-12, UI, 0.11)
    assert short["bits"] == 150 and short["errors"] == 10
    assert short["folded"] < 140


def test_deserialised_bits_take_each_word_before_the_clock_rises():
    time = np.arange(0, 40e-9, 10e-12)
    clock = 1.8 * (np.mod(time, 4e-9) >= 2e-9)
    words = [1.8 * ((np.floor(time / 4e-9) + k) % 2) for k in range(8)]
    bits = measure.deserialised_bits(time, clock, words, 0.9, 0.0, 100e-12)
    assert list(bits[:16]) == [0, 1, 0, 1, 0, 1, 0, 1, 1, 0, 1, 0, 1, 0, 1, 0]


def test_peak_slope_ratio_of_a_ramp_and_of_a_staircase():
    step = 1e-12
    time = np.arange(0, 20e-9, step)
    period = 2e-9
    phase = np.mod(time, period)
    ramp = np.clip((phase - 0.5e-9) / 225e-12, 0, 1) - np.clip((phase - 1.5e-9) / 225e-12, 0, 1)
    assert measure.peak_slope_ratio(time, ramp, 1e-9, 19e-9) == pytest.approx(1.0, abs=0.05)
    stairs = sum(np.clip((phase - 0.5e-9 - k * 45e-12) / 10e-12, 0, 1) - np.clip((phase - 1.5e-9 - k * 45e-12) / 10e-12, 0, 1)
                 for k in range(6)) / 6
    assert measure.peak_slope_ratio(time, stairs, 1e-9, 19e-9) > 2


def test_open_span_takes_the_run_around_the_largest_opening():
    assert measure.open_span([-1, 2, 3, -1, 5, 4, -2]) == (4, 4, 5)
    assert measure.open_span([5, 4, -2, 1, 2, 3]) == (0, 0, 1)
    assert measure.open_span([-3, -1, -2]) == (1, 1, 1)


# Bench records
def test_read_records_takes_whole_records_in_order(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("code = 0.000000000000e+00\ntdr = 2.5e-10\ncode = 1\ntdr = -1.00000000000e+00\n")
    records = measure.read_records(path, ("code", "tdr"))
    assert records == [{"code": 0.0, "tdr": 2.5e-10}, {"code": 1.0, "tdr": -1.0}]


@pytest.mark.parametrize("text", ["code = 0\ntdr = 2.5e-10\ncode = 1\n",
                                  "code = 0\ntdf = 2.5e-10\n",
                                  "code = 0\ntdr = nan\n",
                                  "code = 0\ntdr = inf\n",
                                  "code = 0\ntdr 2.5e-10\n",
                                  "code = 0\ntdr = 2.5e-1O\n",
                                  "",
                                  "code = 0\ntdr = 2.5e-10\nError: no such vector\n"])
def test_read_records_refuses_a_cut_or_garbled_record(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_records(path, ("code", "tdr"))


def test_read_records_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_records(tmp_path / "codes.txt", ("code", "tdr"))


def test_read_table_takes_columns_by_name(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time  v(q) \n 0.0e+00  1.0e-03 \n 1.0e-12  2.0e-03 \n")
    table = measure.read_table(path, ("time", "v(q)"))
    assert table["v(q)"] == pytest.approx([1e-3, 2e-3])


@pytest.mark.parametrize("text", [" time  v(q) \n 0.0e+00  1.0e-03 \n 1.0e-12 \n",
                                  " time  v(q) \n 0.0e+00  1.0e-03 \n 1.0e-12  nan \n",
                                  " time  v(qd) \n 0.0e+00  1.0e-03 \n 1.0e-12  2.0e-03 \n",
                                  " time  v(q) \n 0.0e+00  1.0e-03 \n 1.0e-12  2.O-03 \n",
                                  " time  v(q) \n 0.0e+00  1.0e-03 \n"])
def test_read_table_refuses_a_cut_or_garbled_table(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_table(path, ("time", "v(q)"))


# Strobe delay line
DELAY_RISE = 100e-12 + 10e-12 * np.arange(8)
DELAY_FALL = 103e-12 + 10e-12 * np.arange(8)


def test_delay_range_takes_the_shorter_edge_in_either_order():
    fall = DELAY_FALL.copy()
    fall[-1] -= 4e-12
    assert measure.delay_range(DELAY_RISE, fall) == pytest.approx(66e-12)
    assert measure.delay_range(fall, DELAY_RISE) == pytest.approx(66e-12)
    assert measure.delay_range(DELAY_RISE, DELAY_FALL) == pytest.approx(70e-12)


def test_delay_range_of_a_falling_line_is_negative():
    assert measure.delay_range(DELAY_RISE[::-1], DELAY_FALL[::-1]) == pytest.approx(-70e-12)


def test_delay_steps_take_the_worst_edge_in_either_order():
    rise = DELAY_RISE.copy()
    rise[4:] += 6e-12
    fall = DELAY_FALL.copy()
    fall[6:] -= 7e-12
    for first, second in ((rise, fall), (fall, rise)):
        assert measure.max_delay_step(first, second) == pytest.approx(16e-12)
        assert measure.min_delay_step(first, second) == pytest.approx(3e-12)
        assert measure.delay_steps(first, second)[5] == pytest.approx(3e-12)
        assert measure.delay_steps(first, second)[3] == pytest.approx(10e-12)


def test_a_code_that_delays_less_than_the_one_below_gives_a_negative_step():
    rise = DELAY_RISE.copy()
    rise[3] = rise[2] - 2e-12
    assert measure.min_delay_step(rise, DELAY_FALL) == pytest.approx(-2e-12)


def test_delay_duty_error_takes_the_largest_magnitude_either_sign():
    fall = DELAY_FALL.copy()
    fall[5] = DELAY_RISE[5] - 8e-12
    assert measure.delay_duty_error(DELAY_RISE, fall) == pytest.approx(8e-12)
    assert measure.delay_duty_error(fall, DELAY_RISE) == pytest.approx(8e-12)


@pytest.mark.parametrize("broken", ["lost", "nan", "short"])
def test_delay_figures_refuse_a_lost_edge(broken):
    fall = DELAY_FALL.copy()
    if broken == "lost":
        fall[2] = -1
    elif broken == "nan":
        fall[2] = np.nan
    else:
        fall = fall[:-1]
    for function in (measure.delay_range, measure.max_delay_step, measure.min_delay_step, measure.delay_duty_error):
        with pytest.raises(MeasureError):
            function(DELAY_RISE, fall)


def write_delay_record(path, rise, fall, lost=None):
    lines = []
    for code, (tdr, tdf) in enumerate(zip(rise, fall)):
        lines += [f"code_now = {code:.12e}", f"tdr = {tdr:.12e}", f"tdf = {tdf:.12e}",
                  f"lost = {0 if lost is None else lost[code]:.12e}"]
    path.write_text("\n".join(lines) + "\n")


def test_delay_post_reads_a_written_record(tmp_path):
    rise = 200e-12 + 15e-12 * np.arange(64)
    fall = rise + 2e-12
    fall[10:] += 5e-12
    write_delay_record(tmp_path / delay_post.RECORD, rise, fall)
    values = delay_post.figures(tmp_path)
    assert values["range_ps"] == pytest.approx(945.0)
    assert values["max_step_ps"] == pytest.approx(20.0)
    assert values["min_step_ps"] == pytest.approx(15.0)
    assert values["duty_error_ps"] == pytest.approx(7.0)


@pytest.mark.parametrize("broken", ["lost", "garbled", "codes", "missing"])
def test_delay_post_refuses_a_broken_record(tmp_path, broken, capsys):
    rise = 200e-12 + 15e-12 * np.arange(64)
    lost = [0] * 64
    if broken == "lost":
        lost[7] = 1
    codes = 63 if broken == "codes" else 64
    write_delay_record(tmp_path / delay_post.RECORD, rise[:codes], rise[:codes] + 2e-12, lost)
    if broken == "garbled":
        path = tmp_path / delay_post.RECORD
        lines = path.read_text().splitlines()
        lines[10] = lines[10] + " ps"
        path.write_text("\n".join(lines) + "\n")
    if broken == "missing":
        (tmp_path / delay_post.RECORD).unlink()
    with pytest.raises(MeasureError):
        delay_post.figures(tmp_path)




# Strobe generator
def strobe(edges, high=1.8, step=1e-12, stop=20e-9, edge=40e-12):
    """A waveform that toggles at each of `edges`, starting low, with linear edges."""
    time = np.arange(0, stop, step)
    value = np.zeros_like(time)
    level = 0.0
    for instant in edges:
        target = high - level
        ramp = np.clip((time - instant) / edge, 0, 1)
        value = value + (target - level) * ramp
        level = target
    return time, value


def test_runt_pulses_of_a_clean_strobe_are_none():
    time, value = strobe(7e-9 + 500e-12 * np.arange(20))
    assert measure.runt_pulses(time, value, 0.36, 1.44, 6e-9, 400e-12) == 0
    assert measure.mid_crossings(time, value, 0.36, 1.44, 6e-9) == 20


@pytest.mark.parametrize("level", ["high", "low"])
def test_runt_pulses_count_a_short_pulse_at_either_level(level):
    edges = list(7e-9 + 500e-12 * np.arange(10))
    if level == "low":
        edges = [edges[0] - 500e-12] + edges
    edges[4] = edges[3] + 300e-12
    time, value = strobe(edges)
    assert measure.runt_pulses(time, value, 0.36, 1.44, 6e-9, 400e-12) == 1


@pytest.mark.parametrize("level", ["high", "low"])
def test_runt_pulses_count_a_partial_swing_either_way(level):
    # the bump crosses the 20 or 80% level and stops short of half swing
    count = 10 if level == "high" else 11
    time, value = strobe(7e-9 + 500e-12 * np.arange(count))
    bump = 0.7 * np.clip(1 - np.abs(time - 14e-9) / 200e-12, 0, None)
    value = value + bump if level == "high" else value - bump
    assert measure.runt_pulses(time, value, 0.36, 1.44, 6e-9, 400e-12) == 1
    assert measure.mid_crossings(time, value, 0.36, 1.44, 6e-9) == count


def test_runt_pulses_leave_out_the_stream_before_start():
    time, value = strobe([2e-9, 2.2e-9] + list(7e-9 + 500e-12 * np.arange(10)))
    assert measure.runt_pulses(time, value, 0.36, 1.44, 6e-9, 400e-12) == 0
    assert measure.runt_pulses(time, value, 0.36, 1.44, 1e-9, 400e-12) == 1


def test_runt_pulses_refuse_a_nan_sample():
    time, value = strobe(7e-9 + 500e-12 * np.arange(10))
    value[5000] = np.nan
    with pytest.raises(MeasureError):
        measure.runt_pulses(time, value, 0.36, 1.44, 6e-9, 400e-12)


def write_outputs(path, time, waves, vdd=1.8):
    rows = [" time v(vdd) v(qt) v(qc) v(qdt) v(qdc)"]
    for k in range(time.size):
        rows.append(" " + " ".join(f"{x:.12e}" for x in [time[k], vdd] + [wave[k] for wave in waves]))
    path.write_text("\n".join(rows) + "\n")


def test_dqsgen_post_reads_a_written_table(tmp_path):
    time, clean = strobe(7e-9 + 500e-12 * np.arange(20), step=5e-12)
    _, runt = strobe([7e-9, 7.5e-9, 8e-9, 8.2e-9], step=5e-12)
    write_outputs(tmp_path / dqsgen_post.RECORD, time, [clean, clean, runt, clean])
    values = dqsgen_post.figures(tmp_path)
    assert values == {"runt_pulses": 1, "pulses": 32}


def test_dqsgen_post_refuses_a_garbled_table(tmp_path):
    time, clean = strobe(7e-9 + 500e-12 * np.arange(20), step=5e-12)
    write_outputs(tmp_path / dqsgen_post.RECORD, time, [clean] * 4)
    path = tmp_path / dqsgen_post.RECORD
    lines = path.read_text().splitlines()
    lines[100] = lines[100][:30]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        dqsgen_post.figures(tmp_path)


# Predriver stagger
def code_sequences(up_rise, up_fall=None, dn_rise=None, dn_fall=None):
    values = [up_rise, up_fall, dn_rise, dn_fall]
    return {name: up_rise if value is None else value for name, value in zip(measure.SEQUENCES, values)}


def test_tap_sequence_is_tap5_less_tap0_and_none_when_lost():
    assert measure.tap_sequence(1.0e-9, 1.225e-9) == pytest.approx(225e-12)
    assert measure.tap_sequence(1.225e-9, 1.0e-9) == pytest.approx(-225e-12)
    assert measure.tap_sequence(1.0e-9, -1) is None
    assert measure.tap_sequence(-1, 1.0e-9) is None
    with pytest.raises(MeasureError):
        measure.tap_sequence(1.0e-9, np.nan)


def test_within_ui_needs_every_sequence_found_and_short():
    assert measure.within_ui(code_sequences(450e-12), 500e-12)
    assert not measure.within_ui(code_sequences(450e-12, dn_fall=510e-12), 500e-12)
    lost = code_sequences(450e-12)
    lost["dn_rise"] = None
    assert not measure.within_ui(lost, 500e-12)
    assert not measure.within_ui(code_sequences(-20e-12), 500e-12)


def test_stagger_window_codes_need_all_four_sequences_inside():
    codes = [code_sequences(180e-12), code_sequences(210e-12), code_sequences(240e-12, dn_fall=252e-12),
             code_sequences(201e-12, 249e-12, 249e-12, 249e-12), code_sequences(270e-12)]
    assert measure.stagger_window_codes(codes, 200e-12, 250e-12) == 2
    codes[2]["dn_fall"] = None
    assert measure.stagger_window_codes(codes, 200e-12, 250e-12) == 2
    with pytest.raises(MeasureError):
        measure.stagger_window_codes([], 200e-12, 250e-12)


@pytest.mark.parametrize("rising", [True, False])
def test_max_step_ratio_takes_the_worst_pair_either_way(rising):
    values = [150e-12, 170e-12, 200e-12, 230e-12]
    if not rising:
        values = values[::-1]
    codes = [code_sequences(value) for value in values]
    # the worst step is 170 to 200 ps on the falling pull-down sequence alone
    codes[1]["dn_fall"] = 160e-12 if rising else 210e-12
    codes[2]["dn_fall"] = 200e-12 if rising else 160e-12
    assert measure.max_step_ratio(codes, 500e-12) == pytest.approx(200 / 160 if rising else 210 / 160)


def test_max_step_ratio_leaves_out_codes_beyond_one_ui():
    codes = [code_sequences(value) for value in (300e-12, 340e-12, 450e-12, 600e-12)]
    assert measure.max_step_ratio(codes, 500e-12) == pytest.approx(450 / 340)
    codes[0]["up_rise"] = None
    assert measure.max_step_ratio(codes, 500e-12) == pytest.approx(450 / 340)
    codes[1]["up_rise"] = None
    with pytest.raises(MeasureError):
        measure.max_step_ratio(codes, 500e-12)
    with pytest.raises(MeasureError):
        measure.max_step_ratio([code_sequences(600e-12), code_sequences(700e-12)], 500e-12)


def predrv_record(sequence, isolated_lost=False):
    """One code's record: every tap 0 at 1 ns, tap 5 `sequence` later, 35 ps edges."""
    record = {"code_now": 0.0}
    for side, direction in predrv_post.EDGES:
        for pulse in (1, 2):
            record[f"tap0_{side}_{direction}_{pulse}"] = 1e-9 * pulse
            record[f"tap5_{side}_{direction}_{pulse}"] = 1e-9 * pulse + sequence
        for tap in range(6):
            record[f"edge_{side}_{direction}_{tap}"] = 35e-12
        if isolated_lost:
            record[f"tap5_{side}_{direction}_2"] = -1.0
    return record


def write_predrv_record(path, records):
    lines = []
    for code, record in enumerate(records):
        record = dict(record, code_now=float(code))
        lines += [f"{name} = {record[name]:.12e}" for name in predrv_post.NAMES]
    path.write_text("\n".join(lines) + "\n")


def test_predrv_post_reads_a_written_record(tmp_path):
    records = [predrv_record(value) for value in (150e-12, 170e-12, 205e-12, 240e-12, 270e-12, 320e-12, 520e-12, 600e-12)]
    records[6] = predrv_record(520e-12, isolated_lost=True)
    write_predrv_record(tmp_path / predrv_post.RECORD, records)
    values = predrv_post.figures(tmp_path)
    assert values == {"window_codes": 2, "codes_within_ui": 6, "max_step_ratio": pytest.approx(205 / 170),
                      "failed_measures": 0}


def test_predrv_post_counts_lost_measures_of_codes_within_one_ui(tmp_path):
    records = [predrv_record(150e-12 + 30e-12 * code) for code in range(8)]
    records[2] = predrv_record(210e-12, isolated_lost=True)
    records[4]["edge_pdt_fall_3"] = -1.0
    records[5] = predrv_record(420e-12)
    records[5]["tap5_put_rise_1"] = -1.0
    records[6]["tap0_pdt_rise_2"] = -1.0
    records[6]["tap5_pdt_rise_2"] = -1.0
    assert [predrv_post.failed_measures(record, 500e-12) for record in records] == [0, 0, 4, 0, 1, 1, 1, 0]
    write_predrv_record(tmp_path / predrv_post.RECORD, records)
    values = predrv_post.figures(tmp_path)
    assert values["failed_measures"] == 7
    # code 5 lost a settled sequence, so its steps of 420 / 270 and 420 / 330 are left out
    assert values["codes_within_ui"] == 7
    assert values["max_step_ratio"] == pytest.approx(180 / 150)


@pytest.mark.parametrize("broken", ["garbled", "cut", "missing", "nan"])
def test_predrv_post_refuses_a_broken_record(tmp_path, broken):
    records = [predrv_record(150e-12 + 30e-12 * code) for code in range(8)]
    path = tmp_path / predrv_post.RECORD
    write_predrv_record(path, records)
    lines = path.read_text().splitlines()
    if broken == "garbled":
        lines[50] = "Error: no such vector edge_put_rise_3"
    elif broken == "cut":
        lines = lines[:-1]
    elif broken == "nan":
        lines[50] = lines[50].split("=")[0] + "= nan"
    path.write_text("\n".join(lines) + "\n")
    if broken == "missing":
        path.unlink()
    with pytest.raises(MeasureError):
        predrv_post.figures(tmp_path)


# Driver
def test_tap5_share_is_tap5_over_the_whole_side_in_percent():
    assert measure.tap5_share_pct(1.25e-3, 10e-3) == pytest.approx(12.5)
    assert measure.tap5_share_pct(-1.25e-3, -10e-3) == pytest.approx(12.5)
    assert measure.tap5_share_pct(10e-3, 1.25e-3) == pytest.approx(800)


@pytest.mark.parametrize("currents", [(1.25e-3, -10e-3), (-1.25e-3, 10e-3), (1.25e-3, 0.0), (0.0, 10e-3),
                                      (np.nan, 10e-3), (1.25e-3, np.inf)])
def test_tap5_share_refuses_a_swapped_sign_or_a_missing_current(currents):
    with pytest.raises(MeasureError):
        measure.tap5_share_pct(*currents)


def two_slope_edge(time, start, height, rising=True):
    """0.4 of `height` over 200 ps, then 0.6 over 150 ps, from `start`; mirrored when falling."""
    phase = time - start
    shape = np.where(phase < 200e-12, 0.4 * np.clip(phase, 0, None) / 200e-12,
                     0.4 + 0.6 * np.clip(phase - 200e-12, 0, 150e-12) / 150e-12)
    return height * (shape if rising else 1 - shape)


# The 10% point is 50 ps in, the 90% point 325 ps in, so the mean slope is 0.8 / 275 ps
# against a peak of 0.6 / 150 ps.
TWO_SLOPE_RATIO = (0.6 / 150) / (0.8 / 275)


@pytest.mark.parametrize("height", [5e-3, -5e-3])
@pytest.mark.parametrize("rising", [True, False])
def test_edge_slope_ratio_of_a_two_slope_edge(height, rising):
    time = np.arange(0, 1.5e-9, 1e-12)
    current = two_slope_edge(time, 400e-12, height, rising)
    ratio, first, last, t10, t90 = measure.edge_slope_ratio(time, current, 0.28e-9, 1.25e-9)
    assert ratio == pytest.approx(TWO_SLOPE_RATIO, rel=0.01)
    assert t90 - t10 == pytest.approx(275e-12, abs=1e-12)
    assert (first, last) == (pytest.approx(0 if rising else height), pytest.approx(height if rising else 0))


def test_edge_slope_ratio_of_a_straight_ramp_is_one():
    time = np.arange(0, 1.5e-9, 1e-12)
    current = 5e-3 * np.clip((time - 400e-12) / 225e-12, 0, 1)
    assert measure.edge_slope_ratio(time, current, 0.28e-9, 1.25e-9)[0] == pytest.approx(1.0, abs=0.01)


def test_edge_slope_ratio_refuses_a_flat_current_or_a_window_outside():
    time = np.arange(0, 1.5e-9, 1e-12)
    with pytest.raises(MeasureError):
        measure.edge_slope_ratio(time, np.full(time.size, 2e-3), 0.28e-9, 1.25e-9)
    current = 5e-3 * np.clip((time - 400e-12) / 225e-12, 0, 1)
    with pytest.raises(MeasureError):
        measure.edge_slope_ratio(time, current, 0.28e-9, 1.6e-9)


def write_drv_records(folder, shares, time, current):
    names = drv_post.SHARE_NAMES
    (folder / drv_post.SHARES).write_text("".join(f"{name} = {value:.12e}\n" for name, value in zip(names, shares)))
    rows = [" time ipin"] + [f" {t:.12e} {i:.12e}" for t, i in zip(time, current)]
    (folder / drv_post.PIN).write_text("\n".join(rows) + "\n")


def drv_pin_current(rise_ratio_worse):
    """A pull-up edge from 400 ps and a pull-down edge from 1.4 ns, one a straight ramp, one of two slopes."""
    time = np.arange(0, 2.6e-9, 2e-12)

    def straight(start):
        return np.clip((time - start) / 225e-12, 0, 1)

    if rise_ratio_worse:
        rise, fall = two_slope_edge(time, 400e-12, 1.0), straight(1.4e-9)
    else:
        rise, fall = straight(400e-12), two_slope_edge(time, 1.4e-9, 1.0)
    return time, -5e-3 * (rise - fall)


@pytest.mark.parametrize("rise_ratio_worse", [True, False])
def test_drv_post_reads_written_records_and_keeps_the_edges_apart(tmp_path, rise_ratio_worse):
    time, current = drv_pin_current(rise_ratio_worse)
    write_drv_records(tmp_path, (10e-3, 1.1e-3, -1.3e-3, -10.4e-3), time, current)
    values = drv_post.figures(tmp_path)
    assert values["pd_tap5_share_pct"] == pytest.approx(11.0)
    assert values["pu_tap5_share_pct"] == pytest.approx(12.5)
    worse, better = ("rise", "fall") if rise_ratio_worse else ("fall", "rise")
    assert values[f"peak_slope_ratio_{worse}"] == pytest.approx(TWO_SLOPE_RATIO, rel=0.01)
    assert values[f"peak_slope_ratio_{better}"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("broken", ["share garbled", "share cut", "share nan", "pin garbled", "pin missing"])
def test_drv_post_refuses_broken_records(tmp_path, broken):
    time, current = drv_pin_current(True)
    write_drv_records(tmp_path, (10e-3, 1.1e-3, -1.3e-3, -10.4e-3), time, current)
    shares = tmp_path / drv_post.SHARES
    lines = shares.read_text().splitlines()
    if broken == "share garbled":
        lines[1] = "pd_tap5_current = 1.1e-3 A"
    elif broken == "share cut":
        lines = lines[:3]
    elif broken == "share nan":
        lines[2] = "pu_tap5_current = nan"
    shares.write_text("\n".join(lines) + "\n")
    pin = tmp_path / drv_post.PIN
    if broken == "pin garbled":
        rows = pin.read_text().splitlines()
        rows[300] = rows[300].split()[0]
        pin.write_text("\n".join(rows) + "\n")
    elif broken == "pin missing":
        pin.unlink()
    with pytest.raises(MeasureError):
        drv_post.figures(tmp_path)


# Post scripts
@pytest.mark.parametrize("script", [delay_post, dqsgen_post, predrv_post, drv_post])
def test_post_script_without_its_record_exits_non_zero_and_prints_no_figure(tmp_path, monkeypatch, capsys, script):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert script.main() == 1
    output = capsys.readouterr()
    assert "=" not in output.out
    assert "error" in output.err


def test_post_script_prints_figures_that_signoff_reads(tmp_path, monkeypatch, capsys):
    rise = 200e-12 + 15e-12 * np.arange(64)
    write_delay_record(tmp_path / delay_post.RECORD, rise, rise + 2e-12)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert delay_post.main() == 0
    printed = figures(capsys.readouterr().out)
    assert printed == {"range_ps": pytest.approx(945.0), "max_step_ps": pytest.approx(15.0),
                       "min_step_ps": pytest.approx(15.0), "duty_error_ps": pytest.approx(2.0)}
