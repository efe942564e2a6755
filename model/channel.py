"""Channel S21 and pulse response"""

import warnings

import numpy as np


def _columns(path, count):
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable export ({error})") from None
    if table.shape[0] < 2 or table.shape[1] != count:
        raise ValueError(f"{path}: expected at least 2 rows of {count} columns, got {table.shape}")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value in export")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: first column is not increasing")
    return table


def s21_from_export(path):
    """Frequency and complex S21 from an ngspice wrdata export (freq, re, im)."""
    table = _columns(path, 3)
    if table[0, 0] <= 0:
        raise ValueError(f"{path}: frequencies must be positive")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def waveform_from_export(path):
    """Time and voltage from an ngspice wrdata export of one transient vector."""
    table = _columns(path, 2)
    return table[:, 0], table[:, 1]


def loss_db(freq, s21, at):
    """Insertion loss in dB at one frequency inside the sweep."""
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{at:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    return -np.interp(at, freq, 20 * np.log10(np.abs(s21)))


def phase_delay(freq, s21, floor=1e-3):
    """Delay of the straight line through the unwrapped phase where |S21| is above floor."""
    omega = 2 * np.pi * freq
    phase = np.unwrap(np.angle(s21))
    used = np.abs(s21) > floor * np.abs(s21).max()
    slope = np.polyfit(omega[used], phase[used], 1)[0]
    return -slope


def trapezoid_spectrum(freq, width, edge):
    """Spectrum of a unit pulse centred on t = 0, width at half height and linear edges."""
    return width * np.sinc(freq * width) * np.sinc(freq * edge)


def pulse_response(freq, s21, width=500e-12, edge=20e-12, step=1e-12, spacing=None):
    """Response to a unit pulse centred on t = 0, by inverse FFT of S21.

    The delay is taken out of S21 before it is resampled and put back on the
    time axis, because the phase of a 0.4 ns line turns too fast to interpolate.
    """
    freq = np.asarray(freq, float)
    s21 = np.asarray(s21, complex)
    delay = phase_delay(freq, s21)
    flat = s21 * np.exp(2j * np.pi * freq * delay)

    # resample onto a grid from DC
    spacing = spacing or np.min(np.diff(freq))
    if freq[0] > 2 * spacing:
        raise ValueError(f"sweep starts at {freq[0]:g} Hz, too far from DC for a spacing of {spacing:g} Hz")
    grid = np.arange(0.0, freq[-1] + spacing / 2, spacing)
    response = np.interp(grid, freq, flat.real) + 1j * np.interp(grid, freq, flat.imag)
    response[0] = np.abs(flat[0]) * np.sign(flat[0].real)
    spectrum = response * trapezoid_spectrum(grid, width, edge)

    # check the band holds the pulse
    tail = np.abs(spectrum[grid > 0.9 * grid[-1]]).max()
    if tail > 1e-3 * np.abs(spectrum).max():
        raise ValueError(f"band up to {freq[-1]:g} Hz cuts the pulse spectrum (tail {tail / np.abs(spectrum).max():.1e})")

    # inverse FFT with zero padding, Hermitian by irfft
    points = int(2 ** np.ceil(np.log2(max(1 / (spacing * step), 2 * len(spectrum)))))
    step = 1 / (points * spacing)
    padded = np.zeros(points // 2 + 1, complex)
    padded[: len(spectrum)] = spectrum
    wave = np.fft.irfft(padded, points) * points * spacing

    # centre the window and restore the delay
    shift = points // 8
    wave = np.roll(wave, shift)
    time = (np.arange(points) - shift) * step + delay
    return time, wave


def peak(time, wave):
    """Time and height of the largest sample, refined by a parabola through its neighbours."""
    index = int(np.argmax(wave))
    if index == 0 or index == len(wave) - 1:
        return time[index], wave[index]
    left, centre, right = wave[index - 1 : index + 2]
    curvature = left - 2 * centre + right
    offset = 0.5 * (left - right) / curvature if curvature else 0.0
    spacing = time[index + 1] - time[index]
    return time[index] + offset * spacing, centre - 0.25 * (left - right) * offset


def rms_error(time, wave, reference_time, reference):
    """RMS of wave minus reference over the reference's span, relative to the reference's peak."""
    if time[0] > reference_time[0] or time[-1] < reference_time[-1]:
        raise ValueError("wave does not cover the reference's span")
    difference = np.interp(reference_time, time, wave) - reference
    return np.sqrt(np.mean(difference**2)) / np.max(np.abs(reference))
