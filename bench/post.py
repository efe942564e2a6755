"""Entry of the block decks' post scripts"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.measure import MeasureError  # noqa: E402


def run(name, figures, records):
    """Print the figures that `figures` takes from the run folder, or the reason there are none."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"{name}: reading {records} in {folder}", flush=True)
    try:
        values = figures(folder)
    except MeasureError as error:
        print(f"{name}: error: {error}", file=sys.stderr, flush=True)
        return 1
    for key, value in values.items():
        print(f"{key} = {value:.6g}")
    return 0
