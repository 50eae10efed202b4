# Self-checking bench of the trim SAR around a model of the analog loop

import json
import os

import cocotb
from cocotb.triggers import RisingEdge, Timer

HALF_PERIOD_NS = 500
COMPARATOR_DELAY_NS = 2
CELL_WEIGHTS = (0.5, 1, 2, 4, 8)
SEARCH_EDGES = 7
HOLD_CYCLES = 3

OFFSETS = (0.4, -0.4, 0.6, -0.6, 5.3, -5.3, 15.4, -15.4, 15.6, -15.6, 20.0, -20.0)


def level(handle):
    try:
        return int(handle.value)
    except ValueError:
        return None


def shown(value, name):
    if value is None:
        return "x"
    return f"{value:05b}" if name in ("code", "an", "bp") else str(value)


def steering(code):
    sign = code >> 4
    enable = (code & 0xF) << 1
    return (enable if sign else 0), (0 if sign else enable)


def correction(an, bp):
    """DAC correction in steps, positive when current moves to the node that drives outn."""
    total = 0.0
    for index, weight in enumerate(CELL_WEIGHTS):
        total += weight * (((an >> index) & 1) - ((bp >> index) & 1))
    return total


def expected_trim(offset):
    magnitude = int(abs(offset) + 0.5)
    limit = magnitude > 15
    return (int(offset > 0) << 4) | min(magnitude, 15), int(limit)


class Loop:
    """Input-referred offset minus the DAC correction, read by a comparator on the rising edge."""

    def __init__(self, dut):
        self.dut = dut
        self.offset = 0.0
        self.misses = []

    async def run(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk)
            an, bp = level(dut.an), level(dut.bp)
            if an is None or bp is None:
                decision = None
            else:
                if an & bp:
                    self.misses.append(f"cell mask {an & bp:05b} steered to both sides")
                decision = int(self.offset - correction(an, bp) > 0)

            # The decision appears a little after the edge, as from the comparator's SR latch
            await Timer(COMPARATOR_DELAY_NS, unit="ns")
            dut.comp.value = 0 if decision is None else decision
            if decision is None:
                self.misses.append("DAC steering unknown at a decision")


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.loop = Loop(dut)
        self.cases = []
        self.misses = {}

    def miss(self, case, text):
        self.misses.setdefault(case, []).append(text)

    async def pulse(self):
        self.dut.clk.value = 1
        await Timer(HALF_PERIOD_NS, unit="ns")
        self.dut.clk.value = 0
        await Timer(HALF_PERIOD_NS, unit="ns")

    def outputs(self):
        dut = self.dut
        return {
            "code": level(dut.code),
            "done": level(dut.done),
            "limit": level(dut.limit),
            "an": level(dut.an),
            "bp": level(dut.bp),
        }

    def check(self, case, when, want):
        have = self.outputs()
        for name, value in want.items():
            if have[name] != value:
                self.miss(case, f"{when}: {name} is {shown(have[name], name)}, expected {shown(value, name)}")
        if None not in (have["code"], have["an"], have["bp"]):
            if (have["an"], have["bp"]) != steering(have["code"]):
                self.miss(case, f"{when}: an/bp {have['an']:05b}/{have['bp']:05b} disagree with code {have['code']:05b}")

    def take_loop_misses(self, case):
        for text in self.loop.misses:
            self.miss(case, text)
        self.loop.misses.clear()

    async def trim(self, offset, case=None):
        dut = self.dut
        case = case or f"trim {offset:+.1f}"
        self.cases.append(case)
        code, limit = expected_trim(offset)
        an, bp = steering(code)
        self.loop.offset = offset

        # New trim from normal mode
        dut.code_load.value = 0
        dut.trim_en.value = 0
        await Timer(HALF_PERIOD_NS, unit="ns")
        dut.trim_en.value = 1
        await Timer(HALF_PERIOD_NS, unit="ns")

        # Search
        for edge in range(1, SEARCH_EDGES + 1):
            await self.pulse()
            if edge < SEARCH_EDGES and level(dut.done) != 0:
                self.miss(case, f"done is {dut.done.value} after falling edge {edge}")
        final = {"code": code, "done": 1, "limit": limit, "an": an, "bp": bp}
        self.check(case, "after falling edge 7", final)
        have_an, have_bp = level(dut.an), level(dut.bp)
        if abs(offset) < 15.5 and have_an is not None and have_bp is not None:
            residual = offset - correction(have_an, have_bp)
            if abs(residual) > 0.5:
                self.miss(case, f"residual {residual:+.2f} steps")

        # Hold in trim mode, a load request included
        dut.code_in.value = code ^ 0b10101
        dut.code_load.value = 1
        for cycle in range(HOLD_CYCLES):
            await self.pulse()
            self.check(case, f"trim mode, {cycle + 1} cycles after done", final)
        dut.code_load.value = 0

        # Hold in normal mode
        dut.trim_en.value = 0
        await Timer(2 * HALF_PERIOD_NS, unit="ns")
        self.check(case, "after trim_en fell", final)
        await self.pulse()
        self.check(case, "normal mode, one clk pulse without load", final)
        self.take_loop_misses(case)

    async def load(self, case, code):
        dut = self.dut
        self.cases.append(case)
        an, bp = steering(code)

        dut.trim_en.value = 0
        dut.code_in.value = code
        await Timer(HALF_PERIOD_NS, unit="ns")
        dut.code_load.value = 1
        await Timer(HALF_PERIOD_NS, unit="ns")
        await self.pulse()
        dut.code_load.value = 0
        loaded = {"code": code, "done": 1, "limit": 0, "an": an, "bp": bp}
        self.check(case, "after the load pulse", loaded)

        # Held with clk idle and code_in moving
        dut.code_in.value = code ^ 0b11111
        await Timer(4 * HALF_PERIOD_NS, unit="ns")
        self.check(case, "clk idle, code_in changed", loaded)
        self.take_loop_misses(case)


@cocotb.test()
async def trim_and_load(dut):
    bench = Bench(dut)

    # Power-up, reset and a load with clk otherwise idle
    dut.clk.value = 0
    dut.rst_n.value = 0
    dut.trim_en.value = 0
    dut.code_load.value = 0
    dut.code_in.value = 0
    dut.comp.value = 0
    await Timer(HALF_PERIOD_NS, unit="ns")
    dut.rst_n.value = 1
    await Timer(HALF_PERIOD_NS, unit="ns")
    await bench.load("load after reset", 0b10110)

    cocotb.start_soon(bench.loop.run())

    for offset in OFFSETS:
        await bench.trim(offset)

    await bench.load("load after trim", 0b00011)
    await bench.trim(-5.3, "trim -5.3 after a load")

    tally = {
        "cases": bench.cases,
        "misses": bench.misses,
        "failures": sum(1 for case in bench.cases if case in bench.misses),
    }
    with open(os.environ["SAR_TALLY"], "w") as stream:
        json.dump(tally, stream, indent=1)
