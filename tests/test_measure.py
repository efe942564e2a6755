"""Link measurements against signals with known answers."""

import numpy as np
import pytest

from model import measure
from model.measure import MeasureError
from model.spice import SpiceError, figures, read_raw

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
