"""Link model tests"""

import copy
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

from model import measure  # noqa: E402
from model.link import LinkModel, ModelError  # noqa: E402

UI = 500e-12
VDDQ = 0.5
CASES = ROOT / "tests" / "cases"


def synthetic(offset_straight=0.0, offset_swapped=0.0):
    """A corner with round numbers: 2.5% trim steps, a first-order read channel and a linear strobe path."""
    codes = np.arange(49)
    pu = 60.0 * 0.975 ** codes
    pd = 62.0 * 0.975 ** codes
    freq = np.arange(20e6, 20e9 + 1, 20e6)
    transfer = 0.5 / (1 + 1j * freq / 1.5e9) * np.exp(-2j * np.pi * freq * 400e-12)
    strobe_codes = [0, 8, 16, 24, 32, 40, 48, 56, 63]
    return {
        "corner": "synthetic", "vdd": 1.8, "vddq": VDDQ, "ui_s": UI,
        "trim": {"pu_ohm": pu.tolist(), "pd_ohm": pd.tolist(),
                 "zq_pin_v": (VDDQ * 50 / (50 + pu)).tolist(),
                 "node_v": (VDDQ * pd[None, :] / (pu[:, None] + pd[None, :])).tolist(),
                 "divider_v": VDDQ / 2, "trip_v_straight": VDDQ / 2 + offset_straight,
                 "trip_v_swapped": VDDQ / 2 + offset_swapped, "vddq": VDDQ},
        "trim_at_vddq": [],
        "vref_v": np.linspace(0.05 * VDDQ, 0.45 * VDDQ, 64).tolist(),
        "strobe": {"codes": strobe_codes, "rise_s": [300e-12 + 10e-12 * c for c in strobe_codes],
                   "fall_s": [304e-12 + 10e-12 * c for c in strobe_codes]},
        "read": {"freq_hz": freq.tolist(), "re": transfer.real.tolist(), "im": transfer.imag.tolist(),
                 "edge_s": 80e-12},
        "sampler": {"offset_v": 0.0, "aperture_s": 20e-12, "aperture_centre_s": 0.0, "resolution_v": 2e-3},
        "stagger": {"limits": [7, 10, 14, 18, 23, 30, 38]},
    }


@pytest.fixture(scope="module")
def model():
    return LinkModel(synthetic())


def search(model, sel, swap, other, weak_answer):
    """The logic's search from a code's weak end: the first code whose compare leaves its weak-end answer."""
    for code in range(49):
        pu, pd = (code, other) if sel == 0 else (other, code)
        if model.zq_cmp(sel, swap, pu, pd) != weak_answer:
            return code
    raise AssertionError("search left through the strong end")


def trained(model):
    up = (search(model, 0, 0, 0, 0) + search(model, 0, 1, 0, 1)) / 2
    pu = int(round(up))
    down = (search(model, 1, 0, pu, 1) + search(model, 1, 1, pu, 0)) / 2
    return pu, int(round(down))


# ZQ
def test_zq_sign_straight_and_swapped(model):
    print("ZQ compare sign at both ends of the pull-up code")
    assert model.zq_cmp(0, 0, 0, 0) == 0 and model.zq_cmp(0, 0, 48, 0) == 1
    assert model.zq_cmp(0, 1, 0, 0) == 1 and model.zq_cmp(0, 1, 48, 0) == 0
    # a stronger pull-down lowers the internal node
    assert model.zq_cmp(1, 0, 20, 0) == 1 and model.zq_cmp(1, 0, 20, 48) == 0


def test_zq_offset_moves_straight_and_swapped_apart():
    print("ZQ compare with a 5 mV offset, straight against swapped")
    shifted = LinkModel(synthetic(0.005, -0.005))
    straight = search(shifted, 0, 0, 0, 0)
    swapped = search(shifted, 0, 1, 0, 1)
    assert straight > swapped


@pytest.mark.parametrize("offset", [-0.005, 0.005])
def test_zq_trained_impedances_within_budget(offset):
    print(f"ZQ training with a {offset * 1e3:+.0f} mV sampler offset")
    shifted = LinkModel(synthetic(offset, -offset))
    pu, pd = trained(shifted)
    assert abs(shifted.pu_ohm(pu) / 50 - 1) <= 0.04
    assert abs(shifted.pd_ohm(pd) / 50 - 1) <= 0.08


def test_impedance_codes_are_checked(model):
    assert model.pu_ohm(0) == pytest.approx(60.0)
    with pytest.raises(ModelError):
        model.pd_ohm(49)


# Strobe path
def test_delay_fit_known_answer(model):
    print("straight-line fit of a 300 ps + 10 ps per code strobe path")
    assert model.delay_ui(0) == pytest.approx(0.6)
    assert model.delay_ui(63) == pytest.approx(1.86)
    assert model.ui_codes == pytest.approx(50.0)
    assert model.base_codes == pytest.approx(30.0)
    assert model.fit_error_ui < 1e-3


def test_registers_are_fixed_point():
    params = synthetic()
    params["strobe"]["rise_s"] = [303e-12 + 10e-12 * c for c in params["strobe"]["codes"]]
    model = LinkModel(params)
    assert model.base_codes * 16 == int(model.base_codes * 16)
    assert model.base_codes == pytest.approx(30.3, abs=1 / 32)


def test_vref_start_is_quarter_vddq(model):
    assert model.vref_v[model.vref_start] == pytest.approx(VDDQ / 4, abs=0.002)


# Deserialiser
@pytest.mark.parametrize("k", range(5))
def test_deser_words_at_each_k(k):
    print(f"isolated 16-bit burst at k = {k}")
    burst = measure.prbs7(16).tolist()
    words = LinkModel.deser_words(burst, k, k)
    assert len(words) == 3
    assert words[0] == [0] * 8
    assert words[1] == burst[:8] and words[2] == burst[8:]


def test_deser_wrong_word_phase_shifts_bits():
    burst = measure.prbs7(16).tolist()
    words = LinkModel.deser_words(burst, 4, 0)
    assert words[1] == burst[4:12]
    assert words[2] == burst[12:] + [0, 0, 0, 0]
    odd = LinkModel.deser_words(burst, 1, 0)
    assert odd[1] == burst[1:9]


def test_deser_path_beyond_word_phases_frames_late():
    print("isolated burst with a strobe path of 5 and 7 UI at the last word phase")
    burst = measure.prbs7(16).tolist()
    assert LinkModel.deser_words(burst, 5, 4)[1] == burst[1:9]
    assert LinkModel.deser_words(burst, 7, 4)[1] == burst[3:11]
    with pytest.raises(ModelError):
        LinkModel.deser_words(burst, 8, 4)


def test_deser_rejects_unused_phase():
    with pytest.raises(ModelError):
        LinkModel.deser_words([0] * 16, 0, 5)


# Read eye
def errors(model, delay_code, vref_code, pin=0):
    sent = model.stream(pin)
    return int(np.sum(model.read_bits(delay_code, vref_code, 127, pin=pin) != sent))


def test_read_eye_open_at_centre_and_wrong_at_gap(model):
    print("read errors at the eye centre and at the bit boundary")
    vref = int(np.argmin(np.abs(model.vref_v - model.dc_gain * VDDQ / 2)))
    # code 0 samples 0.6 UI after the crossing, code 20 at the boundary, code 45 half a UI on
    assert errors(model, 0, vref) == 0
    assert errors(model, 45, vref) == 0
    assert errors(model, 20, vref) > 20


def test_read_offset_sign(model):
    vref = int(np.argmin(np.abs(model.vref_v - model.dc_gain * VDDQ / 2)))
    params = synthetic()
    params["sampler"]["offset_v"] = 0.2
    high = LinkModel(params)
    sent = high.stream()
    wrong = high.read_bits(0, vref, 127) != sent
    assert wrong[sent == 1].all() and not wrong[sent == 0].any()


def test_read_falling_edge_keeps_its_own_delay():
    print("falling edge half a UI late: only the bits it takes go wrong")
    params = synthetic()
    params["strobe"]["fall_s"] = [550e-12 + 10e-12 * c for c in params["strobe"]["codes"]]
    late = LinkModel(params)
    vref = int(np.argmin(np.abs(late.vref_v - late.dc_gain * VDDQ / 2)))
    sent = late.stream()
    wrong = np.flatnonzero(late.read_bits(0, vref, 127) != sent)
    # k = 0 at code 0, so bit j is taken by edge j + 4 and the falling edges take the odd bits
    assert wrong.size > 10
    assert np.all(wrong % 2 == 1)


def test_read_needs_the_resolution():
    params = synthetic()
    params["sampler"]["resolution_v"] = 0.2
    blind = LinkModel(params)
    vref = int(np.argmin(np.abs(blind.vref_v - blind.dc_gain * VDDQ / 2)))
    assert np.array_equal(blind.read_bits(0, vref, 127), 1 - blind.stream())


def test_read_late_aperture_takes_next_bit():
    print("aperture centre a whole UI after the clock: every slot holds the next bit")
    params = synthetic()
    params["sampler"]["aperture_centre_s"] = UI
    late = LinkModel(params)
    vref = int(np.argmin(np.abs(late.vref_v - late.dc_gain * VDDQ / 2)))
    assert np.array_equal(late.read_bits(0, vref, 127), np.roll(late.stream(), -1))


def test_read_pins_are_shifted_streams(model):
    stream = model.stream(0)
    assert np.array_equal(model.stream(2), np.roll(stream, -32))
    bits = model.read_bits(0, model.vref_start + 12, 40, pin=1, start=100)
    assert np.array_equal(bits, np.roll(stream, -16)[np.arange(100, 140) % 127])


def test_read_margin(model):
    margin, assumptions = model.read_margin_ui()
    assert assumptions["q"] == pytest.approx(7.03, abs=0.01)
    assert assumptions["duty_error_per_edge_s"] == pytest.approx(2e-12)
    assert assumptions["quantisation_s"] == pytest.approx(5e-12)
    spent = (20e-12 + 4e-12 + 10e-12 + 20e-12 + 2 * assumptions["q"] * 2e-12) / UI
    assert margin == pytest.approx(assumptions["eye_width_ui"] - spent)
    assert 0.3 < assumptions["eye_width_ui"] < 1.0


# Stagger table
def test_stagger_table_known_answer():
    from model.cases import stagger_table
    limits = stagger_table([(41, 0), (6, 7), (22, 4)])
    assert limits == sorted(limits) and len(limits) == 7
    code = lambda pu: sum(1 for limit in limits if pu < limit)  # noqa: E731
    assert (code(6), code(22), code(41)) == (7, 4, 0)
    assert code(14) in (5, 6) and code(0) == 7 and code(48) == 0


def test_stagger_code_from_limits(model):
    assert model.stagger_limits == [7, 10, 14, 18, 23, 30, 38]
    assert model.stagger_code(6) == 7 and model.stagger_code(22) == 3 and model.stagger_code(38) == 0


# Parameters
@pytest.mark.parametrize("path", ["trim.pu_ohm", "trim.trip_v_swapped", "strobe.rise_s", "read.re",
                                  "sampler.offset_v", "vref_v"])
def test_missing_key_fails(path):
    params = synthetic()
    *parents, key = path.split(".")
    section = params
    for name in parents:
        section = section[name]
    del section[key]
    with pytest.raises(ModelError, match=path.split(".")[-1]):
        LinkModel(params)


def test_garbled_values_fail(tmp_path):
    params = synthetic()
    params["vref_v"] = params["vref_v"][:63]
    with pytest.raises(ModelError):
        LinkModel(params)
    params = synthetic()
    params["trim"]["zq_pin_v"][3] = "high"
    with pytest.raises(ModelError):
        LinkModel(params)
    path = tmp_path / "model.json"
    path.write_text(json.dumps(synthetic())[:-20])
    with pytest.raises(ModelError):
        LinkModel.load(path)


def test_absent_write_section_and_vddq(model):
    with pytest.raises(ModelError, match="write"):
        model.write_eye()
    with pytest.raises(ModelError, match="0.350"):
        model.with_vddq(0.35)
    params = synthetic()
    low = copy.deepcopy(params["trim"])
    low["vddq"] = 0.35
    params["trim_at_vddq"] = [low]
    moved = LinkModel(params).with_vddq(0.35)
    assert moved.vddq == 0.35 and moved.vref_v[-1] == pytest.approx(0.45 * 0.35)


# Case files
@pytest.mark.parametrize("corner", ["typical", "slow", "fast"])
def test_case_files_load(corner):
    model = LinkModel.load(CASES / f"model_{corner}.json")
    print(f"{corner}: ui_codes {model.ui_codes}, base_codes {model.base_codes}, stagger {model.stagger_limits}")
    assert model.corner == corner
    pu_code = model.params["stagger"]["pu_code"]
    assert abs(model.pu_ohm(pu_code) - 50) < 2
    assert model.stagger_code(pu_code) == model.params["stagger"]["code"]
    assert 0 < model.ui_codes < 4096 and 0 <= model.base_codes < 4096
    assert abs(model.vref_v[model.vref_start] - model.vddq / 4) < 0.004
    if corner == "fast":
        for volts in (0.30, 0.35, 0.40):
            assert model.with_vddq(volts).trim.vddq == pytest.approx(volts)


def test_stagger_file_matches_cases():
    from model.cases import stagger_table
    table = json.loads((CASES / "model_stagger.json").read_text())
    assert stagger_table(table["points"].values()) == table["limits"]
    for corner in ("typical", "slow", "fast"):
        model = LinkModel.load(CASES / f"model_{corner}.json")
        assert model.stagger_limits == table["limits"]


def test_leaf_netlist_takes_a_drawn_cell_from_its_extraction(tmp_path):
    from model.cases import leaf_netlist
    drawn = tmp_path / "heiss_drv.spice"
    drawn.write_text("* heiss_drv, extracted\n.subckt heiss_drv pad vddq vdd vss\n.ends\n")
    text = leaf_netlist(tmp_path / "cells.spice", {"heiss_drv": drawn}).read_text()
    assert "* heiss_drv, extracted" in text
    assert "Segmented NMOS-over-NMOS driver" not in text
    assert "Staggered predriver" in text


def test_leaf_netlist_fails_without_the_extraction(tmp_path):
    from model.cases import leaf_netlist
    with pytest.raises(SystemExit, match="make extracted"):
        leaf_netlist(tmp_path / "cells.spice", {"heiss_drv": tmp_path / "missing.spice"})
