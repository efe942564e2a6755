#!/usr/bin/env python3
"""Strobe generator runt count"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import post  # noqa: E402
from model import measure  # noqa: E402

RECORD = "dqsgen_outputs.txt"
OUTPUTS = ("qt", "qc", "qdt", "qdc")
NAMES = ("time", "v(vdd)") + tuple(f"v({node})" for node in OUTPUTS)
START = 6e-9          # the stream from power-up is left out
SHORTEST = 400e-12    # shorter pulses at half swing are runts


def report(message):
    print(f"dqsgen_post: {message}", flush=True)


def figures(folder):
    """Runt pulses and pulses over every generator output in the deck's record in `folder`."""
    table = measure.read_table(Path(folder) / RECORD, NAMES)
    high = float(np.mean(table["v(vdd)"]))
    runts = 0
    crossings = 0
    for node in OUTPUTS:
        wave = table[f"v({node})"]
        found = measure.runt_pulses(table["time"], wave, 0.2 * high, 0.8 * high, START, SHORTEST)
        count = measure.mid_crossings(table["time"], wave, 0.2 * high, 0.8 * high, START)
        report(f"{node}: {count} crossings at half swing after {START * 1e9:g} ns, {found} runts")
        runts += found
        crossings += count
    return {"runt_pulses": runts, "pulses": crossings / 2}


def main():
    return post.run("dqsgen_post", figures, RECORD)


if __name__ == "__main__":
    sys.exit(main())
