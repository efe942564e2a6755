#!/usr/bin/env python3
"""Predriver stagger window, step and failed measures"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import post  # noqa: E402
from model import measure  # noqa: E402
from model.measure import MeasureError  # noqa: E402

RECORD = "predrv_codes.txt"
CODES = 8
UI = 500e-12
WINDOW = (200e-12, 250e-12)
SIDES = {"up": "put", "dn": "pdt"}
EDGES = [(side, direction) for side in ("put", "pdt") for direction in ("rise", "fall")]
NAMES = ("code_now",) + tuple(
    name for side, direction in EDGES for name in (
        [f"tap0_{side}_{direction}_1", f"tap5_{side}_{direction}_1", f"tap0_{side}_{direction}_2", f"tap5_{side}_{direction}_2"]
        + [f"edge_{side}_{direction}_{tap}" for tap in range(6)]))


def report(message):
    print(f"predrv_post: {message}", flush=True)


def sequences(record, pulse):
    """The four tap 0 to tap 5 sequences of one code, settled (pulse 1) or isolated (pulse 2)."""
    found = {}
    for name in measure.SEQUENCES:
        side, direction = name.split("_")
        side = SIDES[side]
        found[name] = measure.tap_sequence(record[f"tap0_{side}_{direction}_{pulse}"],
                                           record[f"tap5_{side}_{direction}_{pulse}"])
    return found


def failed_measures(record, ui):
    """Measures of one code that were not found, less the isolated tap 5 crossings of a code too slow for one UI.

    A tap 5 crossing is searched only after its tap 0 crossing, so it counts only
    when tap 0 was found.
    """
    complete = measure.within_ui(sequences(record, 1), ui)
    failed = 0
    for side, direction in EDGES:
        for pulse in (1, 2):
            tap0 = record[f"tap0_{side}_{direction}_{pulse}"]
            tap5 = record[f"tap5_{side}_{direction}_{pulse}"]
            failed += tap0 <= 0
            failed += tap0 > 0 and tap5 <= 0 and (pulse == 1 or complete)
        failed += sum(record[f"edge_{side}_{direction}_{tap}"] <= 0 for tap in range(6))
    return int(failed)


def figures(folder):
    """Window codes, codes within one UI, step ratio and failed measures from the deck's record in `folder`."""
    records = measure.read_records(Path(folder) / RECORD, NAMES)
    codes = [int(record["code_now"]) for record in records]
    if codes != list(range(CODES)):
        raise MeasureError(f"the record holds codes {codes}, not 0 to {CODES - 1}")

    # report each code
    settled = [sequences(record, 1) for record in records]
    failed = 0
    for code, (record, found) in enumerate(zip(records, settled)):
        misses = failed_measures(record, UI)
        failed += misses
        shown = ", ".join("lost" if found[name] is None else f"{1e12 * found[name]:.1f}" for name in measure.SEQUENCES)
        report(f"stagger code {code}: sequences {shown} ps, {misses} measures failed")

    return {"window_codes": measure.stagger_window_codes(settled, *WINDOW),
            "codes_within_ui": sum(measure.within_ui(found, UI) for found in settled),
            "max_step_ratio": measure.max_step_ratio(settled, UI),
            "failed_measures": failed}


def main():
    return post.run("predrv_post", figures, RECORD)


if __name__ == "__main__":
    sys.exit(main())
