#!/usr/bin/env python3
"""Channel ceiling with an ideal driver"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

from lane_decks import UI, pwl, steps  # noqa: E402
from model import measure  # noqa: E402
from model.spice import read_raw, run  # noqa: E402

BITS = 160
LEAD = 2e-9
EDGES = {"sharp": 20e-12, "ramp": 225e-12}
WEIGHT = 0.12
TAIL_UIS = 200
PHASES = 100


def levels(vddq, bits, weight):
    """Driver levels: a fraction `weight` of the drive sends the inverted previous bit."""
    bits = np.asarray(bits, float)
    previous = np.concatenate([[0.0], bits[:-1]])
    return vddq * ((1 - weight) * bits + weight * (1 - previous))


def deck(name, vddq, bits, weight, edge, stop):
    """Ideal 50 ohm driver with ideal rails into the channel and the DRAM model."""
    drive = [vddq * weight] + list(levels(vddq, bits, weight))
    times = [0.0] + [LEAD + n * UI for n in range(len(bits))]
    return "\n".join([
        "* HEISS channel ceiling",
        f".include {ROOT / 'bench' / 'heiss_channel.sp'}",
        f".include {ROOT / 'bench' / 'heiss_dram.sp'}",
        f"Vdriver source 0 {pwl(steps(drive, times, edge))}",
        "Rdriver source pad 50",
        "Xchannel pad dram heiss_channel",
        "Vdram_source dram_source 0 0",
        "Xdram dram dram_source heiss_dram",
        ".control", "set num_threads=1", f"tran 1p {stop:.6e} 0 5p", f"write {name}.raw v(dram)",
        ".endc", ".end", ""])


def simulate(folder, name, vddq, bits, weight, edge, stop):
    path = folder / f"{name}.sp"
    path.write_text(deck(name, vddq, bits, weight, edge, stop))
    print(f"ceiling: running {path}", flush=True)
    run(path, folder)
    data = read_raw(folder / f"{name}.raw")
    return data["time"], data["v(dram)"]


def cursors(time, pulse):
    """Pulse response on a grid of PHASES points a UI, one row per UI from the pulse's launch."""
    rows = int((time[-1] - LEAD) // UI)
    grid = LEAD + UI / PHASES * np.arange(rows * PHASES)
    return np.interp(grid, time, pulse).reshape(rows, PHASES)


def worst_case_eye(response):
    """Peak distortion analysis: the opening at every instant with every other cursor against it.

    Each instant is taken as the main cursor in turn. Every other cursor whole UIs away
    adds its magnitude to the closure, which is the eye that the worst data pattern leaves.
    """
    closure = np.abs(response).sum(axis=0)
    opening = response - (closure - np.abs(response))
    flat = opening.ravel()
    best, low, high = measure.open_span(flat)
    width = (high - low + 1) / PHASES if flat[best] > 0 else 0.0
    return float(flat[best]), width


def superposed_eye(response, bits, skip):
    """PRBS7 eye height rebuilt from the pulse record, as a check on the record."""
    rows = response.shape[0]
    wave = np.zeros((len(bits) + rows, PHASES))
    for n, bit in enumerate(bits):
        wave[n:n + rows] += bit * response
    wave = wave.ravel()
    count = len(bits) - skip - 1
    pattern = np.asarray(bits[skip:skip + count])
    main = int(np.argmax(response.max(axis=1)))
    best = -np.inf
    for shift in range((main - 1) * PHASES, (main + 2) * PHASES):
        samples = wave[(skip + np.arange(count)) * PHASES + shift]
        best = max(best, samples[pattern == 1].min() - samples[pattern == 0].max())
    return best


def main():
    parser = argparse.ArgumentParser(description="write eye of an ideal 50 ohm driver through the channel")
    parser.add_argument("--vddq", type=float, default=0.475, help="VDDQ in volts (slow corner by default)")
    parser.add_argument("--folder", default="build/ceiling", help="run folder")
    args = parser.parse_args()
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    bits = measure.prbs7(BITS)

    for edge_name, edge in EDGES.items():

        # record one isolated bit for the worst-case pattern
        time, pulse = simulate(folder, f"pulse_{edge_name}", args.vddq, np.array([1, 0]), 0.0, edge,
                               LEAD + (TAIL_UIS + 1) * UI)
        response = cursors(time, pulse)
        residue = np.abs(response[-10:]).max() / response.max()
        print(f"ceiling: {edge_name} pulse peak {response.max() * 1e3:.1f} mV, "
              f"last 10 UIs within {residue:.1e} of it", flush=True)

        for weight in (0.0, WEIGHT):
            suffix = f"{edge_name}_emph" if weight else edge_name

            # run PRBS7 through the channel
            name = f"prbs7_{suffix}"
            time, wave = simulate(folder, name, args.vddq, bits, weight, edge, LEAD + (BITS + 4) * UI)
            zero, available = measure.locate_stream(time, wave, bits, LEAD, time[-1], UI)
            eye = measure.stream_eye(time, wave, bits, zero, available, UI)
            print(f"ceiling_prbs7_{suffix}_mv = {eye['height'] * 1e3:.1f}")
            print(f"ceiling_prbs7_{suffix}_width_ui = {eye['width']:.3f}")
            print(f"ceiling_prbs7_{suffix}_swing_mv = {(eye['high'] - eye['low']) * 1e3:.1f}")

            # de-emphasis is linear in the bits, so it is a second cursor on the same record
            shaped = (1 - weight) * response
            shaped[1:] -= weight * response[:-1]
            height, width = worst_case_eye(shaped)
            print(f"ceiling_any_{suffix}_mv = {height * 1e3:.1f}")
            print(f"ceiling_any_{suffix}_width_ui = {width:.3f}")

            # check the record against the transient stream
            check = superposed_eye(shaped, bits, skip=4)
            print(f"ceiling: PRBS7 {suffix} rebuilt from the pulse record opens {check * 1e3:.1f} mV", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
