"""Byte logic cases"""

import math
import os
import sys
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

sys.path.insert(0, str(Path(__file__).resolve().parent))

from harness import (CENTRING_FAIL, DONE, FAIL, PINS, READ_LATENCY, RESET_CODE, SKIP_ZQ, WORD_PHASE,  # noqa: E402
                     ZQ_EXPIRED, ZQ_FAIL, ZQ_TIMEOUT, Link, pack_word, thermometer)
from synthetic import ClosedEye, LongerStrobe, PlacedEye, StuckCompare, WeakPullUp  # noqa: E402

from model.link import LinkModel  # noqa: E402

CASES = Path(os.environ.get("HEISS_CASES", Path(__file__).resolve().parents[1] / "cases"))
TRAINING_CLOCKS = 4096
IMPEDANCE_WINDOW = (45.0, 55.0)
CENTRE_TOLERANCE_CODES = 2.0
GAP_PHASES = 16
TEST_TIMEOUT_US = 200


def load(corner):
    return LinkModel.load(CASES / f"model_{corner}.json")


async def open_link(dut, model, reads=True):
    link = Link(dut, model)
    await link.start()
    link.run(link.answer_zq())
    if reads:
        link.run(link.stream_reads())
        link.run(link.answer_read_requests())
    link.receiver_opened = False
    link.run(watch_receiver(link))
    await link.load_model_registers()
    return link


async def watch_receiver(link):
    while True:
        await RisingEdge(link.dut.rd_en)
        link.receiver_opened = True


def prbs_errors(bits):
    """Bits that break x^7 + x^6 + 1, whatever the sequence's phase."""
    bits = np.asarray(bits, dtype=np.uint8)
    return int(np.count_nonzero(bits[7:] != bits[1:-6] ^ bits[:-7]))


def check(failures, condition, message):
    if not condition:
        failures.append(message)


def finish(link, failures):
    link.stop()
    for message in failures:
        link.log.error(message)
    assert not failures, "; ".join(failures)


def check_reset_codes(link, result, failures):
    dut = link.dut
    check(failures, result["pu_code"] == RESET_CODE and result["pd_code"] == RESET_CODE,
          f"codes {result['pu_code']}/{result['pd_code']} not restored to {RESET_CODE}")
    check(failures, thermometer(dut.puc.value) == RESET_CODE and thermometer(dut.pdc.value) == RESET_CODE,
          "trim buses not at the reset code")
    check(failures, not link.receiver_opened, "the sequencer went on to read centring")
    check(failures, result["train_done"] == 1 and result["train_fail"] == 1, "train_fail not flagged")


@cocotb.test(timeout_time=TEST_TIMEOUT_US, timeout_unit="us")
@cocotb.parametrize(corner=["typical", "slow", "fast"])
async def nominal_training(dut, corner):
    model = load(corner)
    link = await open_link(dut, model)
    result = await link.train()
    failures = []

    # flags and clock count
    check(failures, result["train_done"] == 1, "training did not end")
    check(failures, result["train_fail"] == 0, f"train_fail with status {result['status']:#x}")
    check(failures, result["status"] & DONE and not result["status"] & FAIL, f"status {result['status']:#x}")
    check(failures, 0 < result["clocks"] <= TRAINING_CLOCKS, f"{result['clocks']} clocks")

    # impedances at the trained codes
    pull_up, pull_down = model.pu_ohm(result["pu_code"]), model.pd_ohm(result["pd_code"])
    link.log.info("%s: pull-up code %d (%.2f ohm), pull-down code %d (%.2f ohm)", corner,
                  result["pu_code"], pull_up, result["pd_code"], pull_down)
    low, high = IMPEDANCE_WINDOW
    check(failures, low <= pull_up <= high, f"pull-up {pull_up:.2f} ohm")
    check(failures, low <= pull_down <= high, f"pull-down {pull_down:.2f} ohm")

    # stagger from the register table
    stagger = sum(result["pu_code"] < limit for limit in model.stagger_limits)
    check(failures, result["stagger"] == stagger, f"stagger {result['stagger']} where the table gives {stagger}")

    check_read(link, model, result, failures)
    link.log.info("%s: stagger %d, Vref %d, delay %d, word phase %d, %d clocks", corner, result["stagger"],
                  result["vref"], result["delay"], result["wp"], result["clocks"])
    finish(link, failures)


def check_read(link, model, result, failures):
    """Read eye open and every word framed at the trained delay, Vref and word phase."""
    errors = sum(prbs_errors(model.read_bits(result["delay"], result["vref"], 1024, pin=pin)) for pin in range(PINS))
    check(failures, errors == 0, f"{errors} read errors at delay {result['delay']}, Vref {result['vref']}")
    phase = math.floor(model.delay_ui(result["delay"]))
    check(failures, result["wp"] == phase, f"word phase {result['wp']} where the delay gives {phase}")
    check(failures, not link.burst_problems, "; ".join(link.burst_problems[:3]))


# Training must not depend on what a user leaves at the reserved addresses 8 and 9, such as the
# typical corner's strobe path fit in 12.4 fixed point or 40 and 64 codes.
OTHER_VALUES = {"typical_fit": (517, 1292), "reset": (640, 1024)}


@cocotb.test(timeout_time=TEST_TIMEOUT_US, timeout_unit="us")
@cocotb.parametrize(values=list(OTHER_VALUES))
async def other_register_values(dut, values):
    model = load("slow")
    link = await open_link(dut, model)
    for address, value in zip((8, 9), OTHER_VALUES[values]):
        await link.write(address, value)
    result = await link.train()
    failures = []
    check(failures, result["train_done"] == 1 and result["train_fail"] == 0,
          f"training failed (status {result['status']:#x})")
    check_read(link, model, result, failures)
    link.log.info("slow with %s at addresses 8 and 9: Vref %d, delay %d, word phase %d, %d clocks", values,
                  result["vref"], result["delay"], result["wp"], result["clocks"])
    finish(link, failures)


@cocotb.test(timeout_time=TEST_TIMEOUT_US, timeout_unit="us")
@cocotb.parametrize(extra_ui=[1, 2])
async def longer_strobe_path(dut, extra_ui):
    model = LongerStrobe(load("typical"), extra_ui)
    link = await open_link(dut, model)
    result = await link.train(control=SKIP_ZQ)
    failures = []
    check(failures, result["train_done"] == 1 and result["train_fail"] == 0,
          f"training failed (status {result['status']:#x})")
    check_read(link, model, result, failures)
    link.log.info("strobe path %d UI longer: delay %d, word phase %d, %d clocks", extra_ui, result["delay"],
                  result["wp"], result["clocks"])
    finish(link, failures)


@cocotb.test(timeout_time=TEST_TIMEOUT_US, timeout_unit="us")
async def strobe_path_beyond_word_phases(dut):
    model = LongerStrobe(load("typical"), 3)
    link = await open_link(dut, model)
    result = await link.train(control=SKIP_ZQ)
    failures = []
    link.log.info("strobe path 3 UI longer: word phase %d to %d across the delay range", model.word_phase(0),
                  model.word_phase(63))
    check(failures, result["train_done"] == 1 and result["train_fail"] == 1, "train_fail not flagged")
    check(failures, result["status"] & CENTRING_FAIL, f"centring_fail not set (status {result['status']:#x})")
    finish(link, failures)


def low_vddq_model(fast):
    """The fast corner at the highest held VDDQ where code 0 already passes the target."""
    held = sorted((float(section["vddq"]) for section in fast.params.get("trim_at_vddq", [])), reverse=True)
    for volts in held:
        model = fast.with_vddq(volts)
        if model.zq_cmp(0, 0, 0, 0) == 1 and model.zq_cmp(0, 1, 0, 0) == 0:
            return model
    raise RuntimeError(f"no held VDDQ of {fast.origin} passes the target at code 0 (held {held})")


@cocotb.test(timeout_time=TEST_TIMEOUT_US, timeout_unit="us")
async def low_vddq_calibration(dut):
    model = low_vddq_model(load("fast"))
    link = await open_link(dut, model)
    link.log.info("fast corner at VDDQ %.3f V, code 0 gives %.2f ohm", model.vddq, model.pu_ohm(0))
    result = await link.train()
    failures = []
    check(failures, result["status"] & ZQ_FAIL, f"zq_fail not set (status {result['status']:#x})")
    check_reset_codes(link, result, failures)
    finish(link, failures)


@cocotb.test(timeout_time=TEST_TIMEOUT_US, timeout_unit="us")
async def strongest_code_misses(dut):
    base = load("slow")
    model = WeakPullUp(base, 1.1 * 50.0 / base.pu_ohm(48))
    link = await open_link(dut, model)
    link.log.info("pull-up at code 48 scaled to %.2f ohm", model.pu_ohm(48))
    result = await link.train()
    failures = []
    check(failures, result["status"] & ZQ_FAIL, f"zq_fail not set (status {result['status']:#x})")
    check_reset_codes(link, result, failures)
    finish(link, failures)


@cocotb.test(timeout_time=TEST_TIMEOUT_US, timeout_unit="us")
async def zq_counter_expires(dut):
    model = StuckCompare(load("typical"), value=0)
    link = await open_link(dut, model)
    await link.write(ZQ_TIMEOUT, 64)
    result = await link.train()
    failures = []
    check(failures, result["status"] & ZQ_EXPIRED, f"zq_timeout not set (status {result['status']:#x})")
    check(failures, not result["status"] & ZQ_FAIL, "zq_fail set where the counter should expire first")
    check_reset_codes(link, result, failures)
    finish(link, failures)


async def count_sweeps(link, sweeps):
    dut = link.dut
    while True:
        await RisingEdge(dut.clk)
        if int(dut.rd_en.value) == 1 and int(dut.dly_code.value) == 63:
            sweeps[0] += 1
            while int(dut.dly_code.value) == 63:
                await RisingEdge(dut.clk)


@cocotb.test(timeout_time=TEST_TIMEOUT_US, timeout_unit="us")
async def closed_read_eye(dut):
    model = ClosedEye(load("typical"))
    link = await open_link(dut, model)
    sweeps = [0]
    link.run(count_sweeps(link, sweeps))
    result = await link.train(control=SKIP_ZQ)
    failures = []
    link.log.info("%d delay sweeps reached code 63", sweeps[0])
    check(failures, result["train_done"] == 1 and result["train_fail"] == 1, "train_fail not flagged")
    check(failures, result["status"] & CENTRING_FAIL, f"centring_fail not set (status {result['status']:#x})")
    check(failures, sweeps[0] == 2, f"{sweeps[0]} delay sweeps where one retry was due")
    finish(link, failures)


@cocotb.test(timeout_time=TEST_TIMEOUT_US, timeout_unit="us")
@cocotb.parametrize(position=list(range(GAP_PHASES)))
async def eye_gap_phase(dut, position):
    model = PlacedEye(load("typical"), gap_centre=(position + 0.3) / GAP_PHASES)
    passing = [code for code in range(64) if model.passes(code, model.vref_start)]
    split = abs(model.open_centre - 0.5) > 0.5 - model.open_half
    link = await open_link(dut, model)
    link.log.info("gap centred at %.3f UI, open centre %.3f UI, %d passing codes at Vref %d%s",
                  model.gap_centre, model.open_centre, len(passing), model.vref_start,
                  ", split across the UI's ends" if split else "")
    result = await link.train(control=SKIP_ZQ)
    failures = []
    check(failures, result["train_done"] == 1 and result["train_fail"] == 0,
          f"training failed (status {result['status']:#x})")
    error_ui = (model.phase(result["delay"]) - model.open_centre + 0.5) % 1.0 - 0.5
    error_codes = error_ui * model.ui_fit
    link.log.info("delay %d at phase %.3f UI, %.2f codes from the centre", result["delay"],
                  model.phase(result["delay"]), error_codes)
    check(failures, abs(error_codes) <= CENTRE_TOLERANCE_CODES,
          f"delay {result['delay']} lies {error_codes:.2f} codes from the centre")
    phase = model.word_phase(result["delay"])
    check(failures, result["train_fail"] or result["wp"] == phase,
          f"word phase {result['wp']} where the delay gives {phase}")
    finish(link, failures)


BURST_FRACTIONS = (0.1, 0.35, 0.6, 0.85)
RELEASE_INTO_PREAMBLE_NS = (0.3, 1.5, 2.5, 3.7)


async def collect_words(link, words):
    dut = link.dut
    while True:
        await RisingEdge(dut.clk)
        await ReadOnly()
        if int(dut.rd_valid.value) == 1:
            words.append(int(dut.rd_data.value))


@cocotb.test(timeout_time=TEST_TIMEOUT_US, timeout_unit="us")
@cocotb.parametrize(k=[0, 1, 2, 3, 4])
async def isolated_burst(dut, k):
    model = load("typical")
    link = await open_link(dut, model, reads=False)
    dut.rd_burst.value = 0
    await link.write(WORD_PHASE, k)
    latency = await link.read(READ_LATENCY)
    words = []
    link.run(collect_words(link, words))
    generator = np.random.default_rng(k)
    failures = []
    sent = []
    for fraction, release_ns in zip(BURST_FRACTIONS, RELEASE_INTO_PREAMBLE_NS):
        bits = generator.integers(0, 2, (PINS, 16)).tolist()
        sent.append(bits)
        await link.send_burst(k, fraction, release_ns, bits, latency, failures)
        await link.clocks(6)

    # every bit of every burst, first to last
    check(failures, len(words) == len(sent), f"{len(words)} words delivered for {len(sent)} bursts")
    wrong = 0
    for word, bits in zip(words, sent):
        for pin in range(PINS):
            expected = sum(bit << index for index, bit in enumerate(bits[pin]))
            wrong += bin(((word >> (16 * pin)) & 0xFFFF) ^ expected).count("1")
    wrong += 16 * PINS * max(len(sent) - len(words), 0)
    link.log.info("k %d: %d bursts, %d words, %d wrong bits of %d", k, len(sent), len(words), wrong,
                  16 * PINS * len(sent))
    check(failures, wrong == 0, f"{wrong} wrong bits")
    finish(link, failures)


@cocotb.test(timeout_time=TEST_TIMEOUT_US, timeout_unit="us")
@cocotb.parametrize(release_ns=[3.0, 5.0])
async def write_gearbox(dut, release_ns):
    link = Link(dut, load("typical"))
    await link.start(release_ns=release_ns)
    generator = np.random.default_rng(round(release_ns))
    expected = []
    seen = []

    async def watch():
        while True:
            await FallingEdge(dut.clk250)
            seen.append(int(dut.ser_d.value))

    link.run(watch())
    for _ in range(200):
        await FallingEdge(dut.clk)
        valid = int(generator.integers(0, 4) != 0)
        word = int.from_bytes(generator.bytes(16), "little")
        dut.wr_valid.value = valid
        dut.wr_data.value = word
        halves = [pack_word([[(word >> (16 * pin + 8 * half + bit)) & 1 for bit in range(8)] for pin in range(PINS)])
                  for half in range(2)]
        expected += halves if valid else [0, 0]
    await FallingEdge(dut.clk)
    dut.wr_valid.value = 0
    await link.clocks(6)
    expected += [0] * 8

    # find the gearbox latency, then compare every half word
    failures = []
    start = next((offset for offset in range(len(seen) - len(expected) + 1)
                  if seen[offset:offset + len(expected)] == expected), None)
    check(failures, start is not None, "ser_d does not carry the written words in order")
    link.log.info("reset released %.1f ns after clk rose: %s", release_ns,
                  "every half word in order" if start is not None else "mismatch")
    finish(link, failures)
