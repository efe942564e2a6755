#!/usr/bin/env python3
"""Channel ceiling with an ideal driver"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

from lane import UI, pwl, steps  # noqa: E402
from model import measure  # noqa: E402
from model.spice import read_raw, run  # noqa: E402

BITS = 160
EDGE = 20e-12
LEAD = 2e-9


def deck(vddq, bits, emphasis):
    """Ideal 50 ohm driver with ideal rails into the channel and the DRAM model."""
    levels = vddq * bits.astype(float)
    if emphasis:
        # one sixth of the drive pulls the other way on a repeated bit
        repeated = np.concatenate([[False], bits[1:] == bits[:-1]])
        levels = np.where(repeated, levels + (vddq / 2 - levels) / 3, levels)
    times = [0.0] + [LEAD + n * UI for n in range(bits.size)]
    stop = LEAD + (bits.size + 4) * UI
    return "\n".join([
        "* HEISS channel ceiling",
        f".include {ROOT / 'bench' / 'heiss_channel.sp'}",
        f".include {ROOT / 'bench' / 'heiss_dram.sp'}",
        f"Vdriver source 0 {pwl(steps([0.0] + list(levels), times, EDGE))}",
        "Rdriver source pad 50",
        "Xchannel pad dram heiss_channel",
        "Vdram_source dram_source 0 0",
        "Xdram dram dram_source heiss_dram",
        ".control", "set num_threads=1", f"tran 1p {stop:.6e} 0 5p", "write ceiling.raw v(dram)",
        ".endc", ".end", ""])


def main():
    parser = argparse.ArgumentParser(description="write eye of an ideal 50 ohm driver through the channel")
    parser.add_argument("--vddq", type=float, default=0.475, help="VDDQ in volts (slow corner by default)")
    parser.add_argument("--folder", default="build/ceiling", help="run folder")
    args = parser.parse_args()
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    bits = measure.prbs7(BITS)
    for emphasis in (False, True):
        name = "ceiling_emph" if emphasis else "ceiling"
        path = folder / f"{name}.sp"
        path.write_text(deck(args.vddq, bits, emphasis))
        print(f"ceiling: running {path}", flush=True)
        run(path, folder)
        data = read_raw(folder / "ceiling.raw")
        zero, available = measure.locate_stream(data["time"], data["v(dram)"], bits, LEAD, data["time"][-1], UI)
        eye = measure.stream_eye(data["time"], data["v(dram)"], bits, zero, available, UI)
        suffix = "_emph" if emphasis else ""
        print(f"ceiling_height{suffix}_mv = {eye['height'] * 1e3:.1f}")
        print(f"ceiling_width{suffix}_ui = {eye['width']:.3f}")
        print(f"ceiling_swing{suffix}_mv = {(eye['high'] - eye['low']) * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
