"""Channel tests"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import channel  # noqa: E402

UI = 500e-12
EDGE = 20e-12
START = 1e-9

DECK = """* HEISS channel S21 and pulse response
.include bench/heiss_channel.sp

Vac acsrc 0 dc 0 ac 1
Rac acsrc acnear 50
Xac acnear acfar heiss_channel
Rload_ac acfar 0 50

* 2 V behind 50 ohm puts a 1 V pulse into the line
Vpulse src 0 pulse(0 2 {start} {edge} {edge} {top} 1)
Rsrc src near 50
Xtran near far heiss_channel
Rload far 0 50

.control
set num_threads=1
ac lin 8000 5meg 40g
let s21 = 2*v(acfar)/v(acsrc)
wrdata {folder}/s21.txt s21
tran 1p 40n 0 1p
linearize v(far)
wrdata {folder}/pulse.txt v(far)
.endc
.end
"""


def ngspice(deck, folder):
    """Run one deck from the project root, failing on a missing tool or a simulator error."""
    binary = shutil.which("ngspice")
    assert binary, "ngspice is not on the PATH"
    run = subprocess.run([binary, "-b", str(deck)], cwd=ROOT, capture_output=True, text=True, timeout=600)
    (folder / "ngspice.log").write_text(run.stdout + run.stderr)
    assert run.returncode == 0, f"ngspice failed:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}"
    errors = [line for line in (run.stdout + run.stderr).splitlines() if re.search(r"\berror\b", line, re.I)]
    assert not errors, "ngspice reported:\n" + "\n".join(errors)
    return run.stdout


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")
    deck = folder / "channel_pulse.sp"
    deck.write_text(DECK.format(folder=folder, start=START, edge=EDGE, top=UI - EDGE))
    print(f"\nrunning ngspice .ac and .tran on {deck}", flush=True)
    ngspice(deck, folder)
    freq, s21 = channel.s21_from_export(folder / "s21.txt")
    time, wave = channel.waveform_from_export(folder / "pulse.txt")
    return freq, s21, time, wave


# sign-off deck

def test_signoff_deck_prints_loss(tmp_path):
    print("\nrunning bench/channel.sp", flush=True)
    output = ngspice(ROOT / "bench" / "channel.sp", tmp_path)
    figures = re.findall(r"^loss_db = (\S+)$", output, re.M)
    assert len(figures) == 1, f"expected one loss_db figure, got {figures}"
    loss = float(figures[0])
    print(f"sign-off deck loss {loss:.3f} dB")
    assert 4.9 <= loss <= 5.1


def test_loss_from_sweep_matches_signoff_deck(simulated):
    freq, s21, _, _ = simulated
    loss = channel.loss_db(freq, s21, 1e9)
    print(f"\nsweep loss at 1 GHz {loss:.3f} dB")
    assert 4.95 <= loss <= 5.05


# pulse response against transient

def test_pulse_response_matches_transient(simulated):
    freq, s21, time, wave = simulated
    centre = START + EDGE / 2 + UI / 2
    fft_time, fft_wave = channel.pulse_response(freq, s21, width=UI, edge=EDGE)
    fft_time = fft_time + centre

    tran_peak_time, tran_peak = channel.peak(time, wave)
    fft_peak_time, fft_peak = channel.peak(fft_time, fft_wave)
    error = channel.rms_error(fft_time, fft_wave, time, wave)
    print(f"\ntransient peak {tran_peak:.4f} at {tran_peak_time * 1e12:.1f} ps")
    print(f"FFT peak {fft_peak:.4f} at {fft_peak_time * 1e12:.1f} ps")
    print(f"RMS error {error:.1e} of peak")

    assert abs(fft_peak / tran_peak - 1) < 0.005
    assert abs(fft_peak_time - tran_peak_time) < 2e-12
    assert error < 0.001


def test_transient_settles_to_zero(simulated):
    _, _, time, wave = simulated
    _, height = channel.peak(time, wave)
    tail = np.abs(wave[time > 30e-9]).max()
    print(f"\ntail after 30 ns {tail / height:.1e} of peak")
    assert tail < 0.005 * height


# measurement functions on known signals

def attenuator(delay, gain=0.5, stop=100e9, spacing=5e6):
    freq = np.arange(1, int(stop / spacing) + 1) * spacing
    return freq, gain * np.exp(-2j * np.pi * freq * delay)


def crossings(time, wave, level):
    """First and last times where the wave passes level, interpolated."""
    above = np.flatnonzero(wave > level) if level > 0 else np.flatnonzero(wave < level)
    first, last = above[0], above[-1]
    rise = np.interp(level, sorted([wave[first - 1], wave[first]]), sorted([time[first - 1], time[first]]))
    fall = np.interp(level, sorted([wave[last + 1], wave[last]]), sorted([time[last + 1], time[last]]))
    return rise, fall


def test_attenuator_gives_half_height_pulse_at_its_delay():
    delay = 437e-12
    freq, s21 = attenuator(delay)
    time, wave = channel.pulse_response(freq, s21, width=UI, edge=EDGE)
    height = np.interp(delay, time, wave)
    rise, fall = crossings(time, wave, 0.25)
    print(f"\nattenuator pulse {height:.4f} high from {rise * 1e12:.2f} to {fall * 1e12:.2f} ps")
    assert abs(height - 0.5) < 0.005
    assert abs((rise + fall) / 2 - delay) < 1e-12
    assert abs(fall - rise - UI) < 2e-12


def test_attenuator_pulse_has_trapezoid_shape():
    delay = 250e-12
    freq, s21 = attenuator(delay, gain=1.0)
    time, wave = channel.pulse_response(freq, s21, width=UI, edge=EDGE)
    offset = np.abs(time - delay)
    ideal = np.clip((UI / 2 + EDGE / 2 - offset) / EDGE, 0, 1)
    error = np.sqrt(np.mean((wave - ideal) ** 2))
    print(f"\ntrapezoid RMS error {error:.2e}")
    assert error < 0.01


def test_inverted_attenuator_gives_negative_pulse():
    delay = 300e-12
    freq, s21 = attenuator(delay, gain=-0.5)
    time, wave = channel.pulse_response(freq, s21, width=UI, edge=EDGE)
    rise, fall = crossings(time, wave, -0.25)
    assert abs(np.interp(delay, time, wave) + 0.5) < 0.005
    assert abs((rise + fall) / 2 - delay) < 1e-12


def test_phase_delay_and_loss_of_known_line():
    freq, s21 = attenuator(437e-12)
    assert abs(channel.phase_delay(freq, s21) - 437e-12) < 1e-15
    assert abs(channel.loss_db(freq, s21, 1e9) - 6.0206) < 1e-3
    with pytest.raises(ValueError):
        channel.loss_db(freq, s21, 200e9)


def test_narrow_band_is_refused():
    freq, s21 = attenuator(437e-12, stop=5e9)
    with pytest.raises(ValueError, match="cuts the pulse"):
        channel.pulse_response(freq, s21, width=UI, edge=EDGE)


def test_peak_and_rms_error_of_known_waves():
    time = np.arange(0, 1e-9, 1e-12)
    wave = np.exp(-(((time - 400.3e-12) / 100e-12) ** 2))
    peak_time, height = channel.peak(time, wave)
    assert abs(peak_time - 400.3e-12) < 0.05e-12
    assert abs(height - 1) < 1e-4
    rms = np.sqrt(np.mean(wave**2))
    assert abs(channel.rms_error(time, 0.9 * wave, time, wave) - 0.1 * rms / wave.max()) < 1e-9
    assert abs(channel.rms_error(time, wave, time, 0.9 * wave) - 0.1 * rms / (0.9 * wave.max())) < 1e-9


# broken inputs

def test_missing_export_fails(tmp_path):
    with pytest.raises(OSError):
        channel.s21_from_export(tmp_path / "absent.txt")
    with pytest.raises(OSError):
        channel.waveform_from_export(tmp_path / "absent.txt")


@pytest.mark.parametrize(
    "text",
    [
        "",
        "Error: no such vector s21\n",
        " 1e9 0.5\n 2e9 0.4\n",
        " 1e9 0.5 0.1\n 2e9 nan 0.1\n",
        " 2e9 0.5 0.1\n 1e9 0.4 0.1\n",
        " 1e9 0.5 0.1\n 2e9 0.4\n",
    ],
    ids=["empty", "error text", "two columns", "nan", "decreasing", "short row"],
)
def test_garbled_s21_export_fails(tmp_path, text):
    path = tmp_path / "s21.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        channel.s21_from_export(path)


def test_garbled_waveform_export_fails(tmp_path):
    path = tmp_path / "pulse.txt"
    path.write_text(" 0 0 0\n 1e-12 0 0\n")
    with pytest.raises(ValueError):
        channel.waveform_from_export(path)
