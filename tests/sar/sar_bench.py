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
RESET_STATE = {"code": 0, "done": 0, "limit": 0, "an": 0, "bp": 0}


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


def expected_partial(offset, edges):
    """Code and DAC steering after the first edges of a search, before rounding."""
    if edges < 2:
        return 0, 0, 0
    sign = int(offset > 0)
    magnitude = 0b1000
    half = 0
    for trial in (0b1000, 0b0100, 0b0010, 0b0001)[: edges - 2]:
        if abs(offset) < magnitude:
            magnitude &= ~trial
        magnitude |= trial >> 1
        half = int(trial == 1)
    enable = (magnitude << 1) | half
    return (sign << 4) | magnitude, (enable if sign else 0), (0 if sign else enable)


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

    async def begin_trim(self):
        dut = self.dut
        dut.code_load.value = 0
        dut.trim_en.value = 0
        await Timer(HALF_PERIOD_NS, unit="ns")
        dut.trim_en.value = 1
        await Timer(HALF_PERIOD_NS, unit="ns")

    async def search(self, case, offset, edges=SEARCH_EDGES):
        """Falling edges of a search from its start, with trim_en already high."""
        dut = self.dut
        self.loop.offset = offset
        for edge in range(1, edges + 1):
            await self.pulse()
            if edge < SEARCH_EDGES and level(dut.done) != 0:
                self.miss(case, f"done is {dut.done.value} after falling edge {edge}")

    async def finish(self, case, offset):
        """Checks the searched code, then holds it in trim mode and in normal mode."""
        dut = self.dut
        code, limit = expected_trim(offset)
        an, bp = steering(code)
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

    async def trim(self, offset, case=None):
        case = case or f"trim {offset:+.1f}"
        self.cases.append(case)
        await self.begin_trim()
        await self.search(case, offset)
        await self.finish(case, offset)

    async def hold_reset(self, case, when):
        """Asserts rst_n at the end of a low clk phase and holds it while the other inputs move."""
        dut = self.dut
        dut.rst_n.value = 0
        await Timer(COMPARATOR_DELAY_NS, unit="ns")
        self.check(case, f"{when}, rst_n just asserted", RESET_STATE)

        trim_en = level(dut.trim_en)
        dut.code_in.value = 0b11111
        dut.code_load.value = 1
        for cycle in range(2):
            await self.pulse()
            self.check(case, f"{when}, rst_n held through {cycle + 1} clk pulses with code_load high", RESET_STATE)
        dut.trim_en.value = 1 - trim_en
        await self.pulse()
        self.check(case, f"{when}, rst_n held through a clk pulse with trim_en {1 - trim_en}", RESET_STATE)
        dut.code_load.value = 0
        dut.trim_en.value = trim_en
        await Timer(HALF_PERIOD_NS, unit="ns")
        self.check(case, f"{when}, rst_n held, trim_en back to {trim_en}", RESET_STATE)

        # Released half a period ahead of the next falling edge
        dut.rst_n.value = 1
        await Timer(HALF_PERIOD_NS - COMPARATOR_DELAY_NS, unit="ns")
        self.check(case, f"{when}, rst_n released", RESET_STATE)

    async def reset_in_search(self, offset, edges):
        case = f"rst_n asserted after search edge {edges}, trim {offset:+.1f}"
        self.cases.append(case)
        await self.begin_trim()
        await self.search(case, offset, edges)

        # The search starts again from its first edge once rst_n is released with trim_en high
        await self.hold_reset(case, f"search edge {edges}")
        await self.search(case, offset)
        await self.finish(case, offset)

    async def reset_after_done(self, offset, mode):
        case = f"rst_n asserted after done in {mode} mode, trim {offset:+.1f}"
        self.cases.append(case)
        dut = self.dut
        await self.begin_trim()
        await self.search(case, offset)
        if mode == "normal":
            dut.trim_en.value = 0
            await self.pulse()

        await self.hold_reset(case, f"done, {mode} mode")
        dut.trim_en.value = 0
        for cycle in range(2):
            await self.pulse()
            self.check(case, f"normal mode, {cycle + 1} clk pulses after reset without load", RESET_STATE)
        self.take_loop_misses(case)

    async def abandon(self, offset, edges):
        case = f"trim_en low after search edge {edges}, trim {offset:+.1f}"
        self.cases.append(case)
        dut = self.dut
        await self.begin_trim()
        await self.search(case, offset, edges)

        # The partial code, with the half cell after the last magnitude bit
        code, an, bp = expected_partial(offset, edges)
        partial = {"code": code, "done": 0, "limit": 0, "an": an, "bp": bp}
        have = self.outputs()
        for name, value in partial.items():
            if have[name] != value:
                self.miss(case, f"before trim_en fell: {name} is {shown(have[name], name)}, expected {shown(value, name)}")

        # Abandoned: done stays low and the DAC drives the code shown, with no clk edge needed
        an, bp = steering(code)
        abandoned = {"code": code, "done": 0, "limit": 0, "an": an, "bp": bp}
        dut.trim_en.value = 0
        await Timer(COMPARATOR_DELAY_NS, unit="ns")
        self.check(case, "just after trim_en fell", abandoned)
        await Timer(HALF_PERIOD_NS - COMPARATOR_DELAY_NS, unit="ns")
        for cycle in range(2):
            await self.pulse()
            self.check(case, f"normal mode, {cycle + 1} clk pulses without load", abandoned)

        # Restarted from normal mode
        await self.begin_trim()
        await self.search(case, offset)
        await self.finish(case, offset)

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

    # Power-up with rst_n low, then clk pulses under reset and after it
    case = "power-up reset"
    bench.cases.append(case)
    await Timer(10, unit="ns")
    dut.clk.value = 0
    dut.rst_n.value = 0
    dut.trim_en.value = 0
    dut.code_load.value = 0
    dut.code_in.value = 0
    dut.comp.value = 0
    await Timer(HALF_PERIOD_NS, unit="ns")
    await bench.hold_reset(case, "power-up")
    await bench.pulse()
    bench.check(case, "normal mode, one clk pulse after reset without load", RESET_STATE)
    await bench.load("load after reset", 0b10110)

    cocotb.start_soon(bench.loop.run())

    for offset in OFFSETS:
        await bench.trim(offset)

    await bench.load("load after trim", 0b00011)
    await bench.trim(-5.3, "trim -5.3 after a load")

    # rst_n during a search and after done
    for edges in range(1, SEARCH_EDGES):
        await bench.reset_in_search(5.3 if edges % 2 else -5.3, edges)
    await bench.reset_after_done(-9.6, "trim")
    await bench.reset_after_done(9.6, "normal")

    # trim_en dropped during a search, which then starts again
    for edges in range(1, SEARCH_EDGES):
        await bench.abandon(-10.7 if edges % 2 else 10.7, edges)
    await bench.abandon(-4.2, SEARCH_EDGES - 1)

    tally = {
        "cases": bench.cases,
        "misses": bench.misses,
        "failures": sum(1 for case in bench.cases if case in bench.misses),
    }
    with open(os.environ["SAR_TALLY"], "w") as stream:
        json.dump(tally, stream, indent=1)
