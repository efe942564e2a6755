"""Impedance calibration deck and its figures"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import zq_decks  # noqa: E402
from lane_decks import CODES, LaneError  # noqa: E402

VDDQ = 0.5
VDD = 1.8
ROWS = CODES + 1


class FakeCorner:
    name = "typical"
    vdd = VDD
    vddq = VDDQ

    def preamble(self, title):
        return f"* {title}\n"


def conductances(start, step=1.025):
    return (1 / start) * step ** np.arange(ROWS)


def printed_figures():
    """Solver points of a linear replica: pull-up G(VDDQ - V) against pull-down G V."""
    up = conductances(60.0)
    down = conductances(62.0)
    found = {"divider": 0.2501, "decisions_straight": zq_decks.SEARCH_STEPS,
             "decisions_swapped": zq_decks.SEARCH_STEPS, "drop_straight": -0.001, "drop_swapped": -0.001,
             "trip_straight": 0.2504, "trip_swapped": 0.2498}
    n = 0
    for segment in range(2 * ROWS):
        pull_up = up[segment] if segment < ROWS else up[0]
        pull_down = down[0] if segment < ROWS else down[segment - ROWS]
        pad = VDDQ / 2 * pull_up if segment < ROWS else -VDDQ / 2 * pull_down
        (start, low), (end, high) = zq_decks.node_ramp(segment, VDDQ)
        for time in np.linspace(start - zq_decks.CODE_EDGE, end, 24)[1:]:
            level = low + (high - low) * max(time - start, 0) / (end - start)
            found[f"time_{n}"] = time
            found[f"level_{n}"] = level
            found[f"node_amps_{n}"] = pull_up * (VDDQ - level) - pull_down * level
            found[f"pad_amps_{n}"] = pad
            found[f"zq_pin_{n}"] = VDDQ * 50 * pull_up / (1 + 50 * pull_up)
            n += 1
    return found, up, down


def test_known_answer():
    print("checking the trim figures of a linear replica")
    found, up, down = printed_figures()
    result = zq_decks.trim_figures(found, VDDQ, VDD)
    assert result["pu_ohm"][0] == pytest.approx(60.0)
    assert result["pd_ohm"][48] == pytest.approx(62.0 / 1.025 ** 48)
    assert result["zq_pin_v"][10] == pytest.approx(VDDQ * 50 * up[10] / (1 + 50 * up[10]))
    node = np.array(result["node_v"])
    assert node.shape == (ROWS, ROWS)
    expected = VDDQ * up[:, None] / (up[:, None] + down[None, :])
    assert np.max(np.abs(node - expected)) < 1e-9
    assert result["trip_v_straight"] == 0.2504
    assert result["trip_v_swapped"] == 0.2498
    assert result["divider_v"] == 0.2501
    assert result["vddq"] == VDDQ


@pytest.mark.parametrize("key", ["pad_amps_3", "zq_pin_48", "node_amps_700", "level_1000", "divider",
                                 "trip_swapped", "decisions_straight", "drop_swapped"])
def test_missing_figure_fails(key):
    print(f"dropping {key}")
    found, _, _ = printed_figures()
    del found[key]
    with pytest.raises(LaneError):
        zq_decks.trim_figures(found, VDDQ, VDD)


@pytest.mark.parametrize("key, value", [("pad_amps_22", -1e-3), ("pad_amps_1402", 1e-3),
                                        ("decisions_swapped", zq_decks.SEARCH_STEPS - 1),
                                        ("trip_straight", -1.0), ("trip_swapped", 0.25 + 0.0188),
                                        ("zq_pin_22", 0.7), ("node_amps_30", float("nan")),
                                        ("level_40", 0.9)])
def test_garbled_figure_fails(key, value):
    print(f"setting {key} to {value}")
    found, _, _ = printed_figures()
    found[key] = value
    with pytest.raises(LaneError):
        zq_decks.trim_figures(found, VDDQ, VDD)


@pytest.mark.parametrize("past_end", [True, False])
def test_point_on_the_fall_back(past_end):
    print(f"adding a falling point {'past' if past_end else 'before'} the end of segment 5")
    found, up, down = printed_figures()
    (start, low), (end, high) = zq_decks.node_ramp(5, VDDQ)
    first = next(n for n in range(10000) if found[f"time_{n}"] > end)
    later = {key: value for key, value in found.items() if "_" in key and key.split("_")[-1].isdigit()
             and int(key.split("_")[-1]) >= first}
    for key, value in later.items():
        name, n = key.rsplit("_", 1)
        found[f"{name}_{int(n) + 1}"] = value
    found[f"time_{first}"] = end + 0.05e-12 if past_end else end - 0.05e-12
    found[f"level_{first}"] = high - 1e-5
    for name in ("node_amps", "pad_amps", "zq_pin"):
        found[f"{name}_{first}"] = found[f"{name}_{first - 1}"]
    if past_end:
        result = zq_decks.trim_figures(found, VDDQ, VDD)
        assert result["pu_ohm"][5] == pytest.approx(60.0 / 1.025 ** 5)
    else:
        with pytest.raises(LaneError):
            zq_decks.trim_figures(found, VDDQ, VDD)


def test_point_printed_twice_at_a_breakpoint():
    print("printing the first settled point of segment 66 twice")
    found, up, down = printed_figures()
    start = 66 * zq_decks.SEGMENT + zq_decks.CODE_EDGE + zq_decks.SETTLE
    first = next(n for n in range(10000) if found[f"time_{n}"] >= start)
    count = sum(1 for key in found if key.startswith("time_"))
    for n in range(count - 1, first - 1, -1):
        for name in ("time", "level", "node_amps", "pad_amps", "zq_pin"):
            found[f"{name}_{n + 1}"] = found[f"{name}_{n}"]
    result = zq_decks.trim_figures(found, VDDQ, VDD)
    assert result["pd_ohm"][66 - ROWS] == pytest.approx(62.0 / 1.025 ** (66 - ROWS))


def test_node_current_without_zero_fails():
    print("checking a node current that never crosses zero")
    with pytest.raises(LaneError):
        zq_decks.node_voltage(lambda level: 1e-3 + 0 * level, 0.05, 0.45)


def test_deck_holds_one_block_of_each():
    print("writing the trim deck")
    deck = zq_decks.trim_deck(FakeCorner())
    assert deck.startswith("* HEISS impedance calibration characterisation")
    instances = [line.split()[-1] for line in deck.splitlines() if line.startswith("X")]
    assert instances.count("heiss_zq") == 1
    assert instances.count("heiss_drv") == 1
    assert ".include" not in deck
    low_vddq = zq_decks.trim_deck(FakeCorner(), vddq=0.35)
    assert "Vq vddq_die 0 0.35" in low_vddq


def test_deck_searches_both_trips():
    print("checking the trip searches")
    deck = zq_decks.trim_deck(FakeCorner())
    for name in ("straight", "swapped"):
        assert f"echo \"trip_{name} = $&trip\"" in deck
    assert deck.count("foreach step ") == 2
