"""Byte logic around the link model"""

import math

import numpy as np
from cocotb import start_soon
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model.link import FIRST_RCLK
from synthetic import prbs7

CONTROL, STATUS, PU_CODE, PD_CODE, STAGGER, VREF, DELAY, WORD_PHASE = range(8)
CLOCKS = 10
STAGGER_LIMIT, VREF_START, ZQ_TIMEOUT, READ_LATENCY = 11, 18, 19, 21

START, SKIP_ZQ = 1, 4
DONE, FAIL, ZQ_FAIL, ZQ_EXPIRED, CENTRING_FAIL = (1 << bit for bit in range(5))

RESET_CODE = 24
PINS = 8
BLOCK_BITS = 256
BURST_BITS = 16

# DRAM read bursts as the deserialiser delivers them
STROBE_EDGE_NS = 0.5
PREAMBLE_NS = 4.0
RCLK_DELAY_NS = 0.3
RQ_SETUP_NS = 0.6
TRAINING_RELEASE_NS = 2.0


def thermometer(value):
    """Trim code of a thermometer bus (code n = n low bits set)."""
    value = int(value)
    code = bin(value).count("1")
    if value != (1 << code) - 1:
        raise ValueError(f"trim bus {value:#x} is not a thermometer code")
    return code


def now_ps():
    return get_sim_time(unit="ps")


async def wait_until(time_ps):
    delay = round(time_ps - now_ps())
    if delay > 0:
        await Timer(delay, unit="ps")


def pack_word(pin_bits):
    """The rq or ser_d bus from eight pins' bytes, bit 0 of each byte first."""
    word = 0
    for pin, bits in enumerate(pin_bits):
        for index, bit in enumerate(bits):
            word |= int(bit) << (8 * pin + index)
    return word


class Link:
    """Clocks, registers, ZQ answers and read data for one byte."""

    def __init__(self, dut, model):
        self.dut = dut
        self.model = model
        self.log = dut._log
        self.stream_position = 0
        self.block = None
        self.tasks = []
        self.bursting = False
        self.burst_problems = []

    # clocks and reset
    async def start(self, release_ns=3.0):
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_write.value = 0
        dut.wr_data.value = 0
        dut.wr_valid.value = 0
        dut.zq_cmp.value = 0
        dut.rclk.value = 0
        dut.rq.value = 0
        dut.rd_burst.value = 0
        self.tasks.append(Clock(dut.clk, 8, unit="ns").start(start_high=True))
        self.tasks.append(Clock(dut.clk250, 4, unit="ns").start(start_high=True))
        await self.clocks(4)
        await Timer(release_ns, unit="ns")
        dut.rst_n.value = 1
        await self.clocks(8)

    async def clocks(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk)

    def run(self, coroutine):
        self.tasks.append(start_soon(coroutine))

    def stop(self):
        for task in self.tasks:
            task.cancel()

    # registers
    async def write(self, address, value):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.reg_addr.value = address
        dut.reg_wdata.value = int(value) & 0xFFFF
        dut.reg_write.value = 1
        await FallingEdge(dut.clk)
        dut.reg_write.value = 0

    async def read(self, address):
        await FallingEdge(self.dut.clk)
        self.dut.reg_addr.value = address
        await ReadOnly()
        value = int(self.dut.reg_rdata.value)
        await Timer(1, unit="ns")
        return value

    async def load_model_registers(self):
        model = self.model
        for index, limit in enumerate(model.stagger_limits):
            await self.write(STAGGER_LIMIT + index, limit)
        await self.write(VREF_START, model.vref_start)

    # ZQ sampler
    async def answer_zq(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.zq_clk)
            await Timer(1, unit="ns")
            decision = self.model.zq_cmp(int(dut.zq_sel.value), int(dut.zq_swap.value),
                                         thermometer(dut.puc.value), thermometer(dut.pdc.value))
            dut.zq_cmp.value = int(decision)

    # continuous PRBS7 reads for training
    def training_word(self, delay_code, vref_code):
        position = self.stream_position
        key = (delay_code, vref_code)
        if self.block is None or self.block[0] != key or not self.block[1] <= position < self.block[1] + BLOCK_BITS:
            bits = [np.asarray(self.model.read_bits(delay_code, vref_code, BLOCK_BITS, pin=pin, start=position),
                               dtype=np.uint8) for pin in range(PINS)]
            self.block = (key, position, bits)
        offset = position - self.block[1]
        self.stream_position += 8
        return pack_word([bits[offset:offset + 8] for bits in self.block[2]])

    async def stream_reads(self, rclk_offset_ns=1.3):
        dut = self.dut
        while True:
            if int(dut.rd_en.value) == 1 and int(dut.deser_rst.value) == 0 and not self.bursting:
                await Timer(rclk_offset_ns, unit="ns")
                while int(dut.rd_en.value) == 1 and int(dut.deser_rst.value) == 0:
                    dut.rq.value = self.training_word(int(dut.dly_code.value), int(dut.vref_code.value))
                    await Timer(2, unit="ns")
                    dut.rclk.value = 1
                    await Timer(2, unit="ns")
                    dut.rclk.value = 0
            else:
                await RisingEdge(dut.clk)

    # isolated read bursts
    async def send_burst(self, k, fraction, release_ns, bits, latency, problems):
        """One read burst from the request to the deserialiser's last word."""
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.rd_burst.value = 1
        await RisingEdge(dut.clk)
        request = now_ps()
        await FallingEdge(dut.clk)
        dut.rd_burst.value = 0

        # place the DRAM's static preamble around the release
        preamble = request + 1000 * (8.0 * latency - release_ns)
        first_edge = preamble + 1000 * PREAMBLE_NS
        delay = 1000 * STROBE_EDGE_NS * (k + fraction)
        word_phase = int(dut.wp.value)
        pin_words = [self.model.deser_words(bits[pin], k, word_phase) for pin in range(PINS)]
        first_rclk = FIRST_RCLK[word_phase]

        # rclk rests high during the preset of word phases 0 and 1, low for the others
        dut.rclk.value = int(word_phase < 2)

        # check that the release falls inside the static preamble
        while int(dut.deser_rst.value) == 1:
            await Timer(100, unit="ps")
            if now_ps() > first_edge + delay:
                problems.append(f"k {k}: deser_rst still high at the first strobe edge")
                return
        release = now_ps()
        if not preamble <= release < first_edge:
            problems.append(f"k {k}: deser_rst fell {(release - preamble) / 1000:.2f} ns into the preamble")

        # rclk edges and words as the deserialiser gives them
        for index in range(len(pin_words[0])):
            rise = first_edge + delay + 1000 * (STROBE_EDGE_NS * (first_rclk + 8 * index) + RCLK_DELAY_NS)
            if index == 0 and word_phase < 2:
                await wait_until(rise - 1000 * 4 * STROBE_EDGE_NS)
                dut.rclk.value = 0
            await wait_until(rise - 1000 * RQ_SETUP_NS)
            dut.rq.value = pack_word([pin_words[pin][index] for pin in range(PINS)])
            await wait_until(rise)
            if int(dut.rd_en.value) == 0 or int(dut.deser_rst.value) == 1:
                problems.append(f"k {k}: rclk edge {index} came with the receiver closed")
                continue
            dut.rclk.value = 1
            await Timer(1000 * 4 * STROBE_EDGE_NS, unit="ps")
            if index < len(pin_words[0]) - 1:
                dut.rclk.value = 0
        for _ in range(8):
            if int(dut.deser_rst.value) == 1:
                break
            await RisingEdge(dut.clk)
        if word_phase >= 2:
            dut.rclk.value = 0

    async def answer_read_requests(self):
        """The controller's answer to a training read request: rd_burst and the DRAM's burst.

        The DRAM restarts PRBS7 from the all-ones seed for every burst, pin p 16p bits
        ahead, and the strobe path's whole UIs at the requested delay code frame it.
        """
        dut = self.dut
        while True:
            await FallingEdge(dut.clk)
            if int(dut.read_request.value) != 1:
                continue
            self.bursting = True
            code = int(dut.dly_code.value)
            delay = self.model.delay_ui(code)
            k = math.floor(delay)
            bits = [prbs7(BURST_BITS, BURST_BITS * pin).tolist() for pin in range(PINS)]
            latency = int(dut.read_enable.latency.value)
            await self.send_burst(k, delay - k, TRAINING_RELEASE_NS, bits, latency, self.burst_problems)
            self.bursting = False

    # training
    async def train(self, control=0, limit=6000):
        dut = self.dut
        await self.write(CONTROL, START | control)
        for count in range(limit):
            await RisingEdge(dut.clk)
            if int(dut.train_done.value) == 1:
                self.log.info("training ended after %d clocks", count + 1)
                break
        await self.clocks(4)
        result = {name: await self.read(address) for name, address in
                  (("status", STATUS), ("pu_code", PU_CODE), ("pd_code", PD_CODE), ("stagger", STAGGER),
                   ("vref", VREF), ("delay", DELAY), ("word_phase", WORD_PHASE), ("clocks", CLOCKS))}
        result["train_done"] = int(dut.train_done.value)
        result["train_fail"] = int(dut.train_fail.value)
        result["wp"] = int(dut.wp.value)
        self.log.info("result %s", result)
        return result
