"""Training with other register values"""

import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "bench"), str(ROOT / "tests" / "logic")]

import lane  # noqa: E402
import lane_decks  # noqa: E402
import train_case  # noqa: E402
import training  # noqa: E402

SLOW = ROOT / "tests" / "cases" / "model_slow.json"
CODES = {"pu_code": 33, "pd_code": 33, "stagger": 0, "vref_code": 31, "delay_code": 24, "word_phase": 4, "emph": 1}


# Register writes from the environment
def test_register_writes_read_address_and_value_pairs():
    assert train_case.register_writes("[[8, 517], [9, 1292]]") == [(8, 517), (9, 1292)]
    assert train_case.register_writes("[]") == []


@pytest.mark.parametrize("text", ["", "[[8, 517]", "{\"8\": 517}", "[[8]]", "[[8, 517, 1]]", "[[8, 5.5]]",
                                  "[[8, true]]", "[[32, 1]]", "[[8, 65536]]", "[[-1, 0]]", "[8, 517]"])
def test_register_writes_refuse_anything_but_pairs_inside_the_register_file(text):
    with pytest.raises(ValueError):
        train_case.register_writes(text)


# Training runs in Icarus on the committed slow model
def outside_pytest(monkeypatch):
    """Let the cocotb runner report a failing case as the lane sees it, not by exiting."""
    monkeypatch.delenv("PYTEST_CURRENT_TEST", raising=False)


def test_training_applies_the_writes_before_it_starts(tmp_path, monkeypatch):
    outside_pytest(monkeypatch)
    writes = [[8, 517], [9, 1292]]
    registers = training.train_on_model(SLOW, tmp_path / "typical", writes)
    print("trained with", writes, {name: registers[name] for name in ("delay", "word_phase", "status")})
    assert registers["registers_written"] == writes
    assert registers["registers_read_back"] == [0, 0], "addresses 8 and 9 are unused and read 0"
    assert registers["train_done"] == 1


def test_training_without_writes_writes_nothing(tmp_path, monkeypatch):
    outside_pytest(monkeypatch)
    registers = training.train_on_model(SLOW, tmp_path / "own")
    print("trained without writes", {name: registers[name] for name in ("delay", "word_phase", "status")})
    assert registers["registers_written"] == []


def test_training_refuses_a_stray_variable_in_its_environment(tmp_path, monkeypatch):
    monkeypatch.setenv(training.REGISTER_WRITES, "[[8, 517]]")
    with pytest.raises(lane_decks.LaneError):
        training.train_on_model(SLOW, tmp_path / "own")


def test_training_fails_on_a_write_outside_the_register_file(tmp_path, monkeypatch):
    outside_pytest(monkeypatch)
    with pytest.raises(lane_decks.LaneError):
        training.train_on_model(SLOW, tmp_path / "bad", [[8, 1 << 16]])


# Reads that the lane runs for each case
def fake_training(monkeypatch, codes):
    """Training that returns `codes` by case, and records the writes that it was given."""
    given = []

    def train_on_model(model_path, work, writes=()):
        case = Path(work).name.removeprefix("logic_other_")
        given.append((case, writes))
        found = codes[case]
        return {"status": 1, "train_done": 1, "train_fail": 0, "clocks": 2500, "pu_code": found["pu_code"],
                "pd_code": found["pd_code"], "stagger": found["stagger"], "vref": found["vref_code"],
                "delay": found["delay_code"], "word_phase": found["word_phase"]}
    monkeypatch.setattr(training, "train_on_model", train_on_model)
    return given


def test_other_registers_are_the_typical_fit_and_the_reset_values():
    assert lane.OTHER_REGISTERS == {"typical": [[8, 517], [9, 1292]], "reset": [[8, 640], [9, 1024]]}
    assert lane.OTHER_REGISTERS_CORNER == "slow"


def test_a_case_with_the_lanes_own_codes_takes_the_lanes_own_read(monkeypatch, tmp_path):
    given = fake_training(monkeypatch, {"typical": CODES, "reset": CODES})
    cases = lane.other_register_codes(SimpleNamespace(folder=tmp_path), CODES)
    assert given == [("typical", [[8, 517], [9, 1292]]), ("reset", [[8, 640], [9, 1024]])]
    assert [case.transient for case in cases.values()] == ["read", "read"]


def test_a_case_with_other_codes_gets_its_own_read(monkeypatch, tmp_path):
    late = dict(CODES, delay_code=43, word_phase=3)
    fake_training(monkeypatch, {"typical": late, "reset": dict(CODES, vref_code=30)})
    cases = lane.other_register_codes(SimpleNamespace(folder=tmp_path), CODES)
    assert [case.transient for case in cases.values()] == ["read_other_typical", "read_other_reset"]
    assert cases["typical"].settings == late


def test_cases_with_equal_codes_share_one_read(monkeypatch, tmp_path):
    late = dict(CODES, delay_code=43, word_phase=3)
    fake_training(monkeypatch, {"typical": late, "reset": late})
    cases = lane.other_register_codes(SimpleNamespace(folder=tmp_path), CODES)
    assert [case.transient for case in cases.values()] == ["read_other_typical", "read_other_typical"]
