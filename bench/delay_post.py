#!/usr/bin/env python3
"""Strobe delay line figures"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import post  # noqa: E402
from model import measure  # noqa: E402
from model.measure import MeasureError  # noqa: E402

RECORD = "delay_codes.txt"
NAMES = ("code_now", "tdr", "tdf", "lost")
CODES = 64


def report(message):
    print(f"delay_post: {message}", flush=True)


def figures(folder):
    """Range, steps and duty error in ps from the deck's per-code record in `folder`."""
    records = measure.read_records(Path(folder) / RECORD, NAMES)

    # check the codes and their measures
    codes = [int(record["code_now"]) for record in records]
    if codes != list(range(CODES)):
        raise MeasureError(f"the record holds codes {codes[:3]}..{codes[-3:]}, not 0 to {CODES - 1}")
    lost = [code for code, record in zip(codes, records) if record["lost"] != 0]
    if lost:
        raise MeasureError(f"codes {lost} lost a measure, so no step figure is given")
    rise = [record["tdr"] for record in records]
    fall = [record["tdf"] for record in records]

    # name the code that ends the smallest step
    steps = measure.delay_steps(rise, fall)
    smallest = int(steps.argmin()) + 1
    report(f"smallest step {1e12 * steps.min():.6g} ps, from code {smallest - 1} to code {smallest}")

    return {"range_ps": 1e12 * measure.delay_range(rise, fall),
            "max_step_ps": 1e12 * measure.max_delay_step(rise, fall),
            "min_step_ps": 1e12 * measure.min_delay_step(rise, fall),
            "duty_error_ps": 1e12 * measure.delay_duty_error(rise, fall)}


def main():
    return post.run("delay_post", figures, RECORD)


if __name__ == "__main__":
    sys.exit(main())
