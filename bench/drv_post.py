#!/usr/bin/env python3
"""Driver tap 5 share and pin current slope"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import post  # noqa: E402
from model import measure  # noqa: E402

SHARES = "drv_shares.txt"
SHARE_NAMES = ("pd_whole_current", "pd_tap5_current", "pu_tap5_current", "pu_whole_current")
PIN = "drv_pin_current.txt"
PIN_NAMES = ("time", "ipin")

# pull-up taps step from 300 ps and pull-down taps from 1.3 ns, each edge taken over 970 ps
EDGES = {"rise": 0.28e-9, "fall": 1.28e-9}
EDGE_SPAN = 0.97e-9


def report(message):
    print(f"drv_post: {message}", flush=True)


def figures(folder):
    """Tap 5 shares and the pin current's slope ratios from the deck's records in `folder`."""
    folder = Path(folder)
    values = {}

    # take tap 5's share of each side at the code nearest 50 ohm
    [currents] = measure.read_records(folder / SHARES, SHARE_NAMES)
    values["pu_tap5_share_pct"] = measure.tap5_share_pct(currents["pu_tap5_current"], currents["pu_whole_current"])
    values["pd_tap5_share_pct"] = measure.tap5_share_pct(currents["pd_tap5_current"], currents["pd_whole_current"])

    # compare each edge's peak slope with its mean
    pin = measure.read_table(folder / PIN, PIN_NAMES)
    for name, start in EDGES.items():
        ratio, first, last, t10, t90 = measure.edge_slope_ratio(pin["time"], pin["ipin"], start, start + EDGE_SPAN)
        report(f"{name} edge: pin current {first:.6g} to {last:.6g} A, 10-90% in {1e12 * (t90 - t10):.6g} ps")
        values[f"peak_slope_ratio_{name}"] = ratio
    return values


def main():
    return post.run("drv_post", figures, f"{SHARES} and {PIN}")


if __name__ == "__main__":
    sys.exit(main())
