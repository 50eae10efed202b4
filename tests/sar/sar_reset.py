# Reset test of the trim SAR from an unknown power-up state

import json
import os

import cocotb
from cocotb.triggers import Timer

HALF_PERIOD_NS = 500
OUTPUTS = ("code", "done", "limit", "an", "bp")


class Watch:
    def __init__(self, dut):
        self.dut = dut
        self.unknown = {}
        self.wrong = {}
        self.samples = 0

    def sample(self, when, reset=False):
        """Records unknown output bits, and with reset set, every bit that is not 0 as wrong."""
        self.samples += 1
        for name in OUTPUTS:
            text = str(getattr(self.dut, name).value)
            width = len(text)
            for position, bit in enumerate(text):
                label = name if width == 1 else f"{name}[{width - 1 - position}]"
                if bit not in "01":
                    self.unknown.setdefault(label, when)
                if reset and bit != "0":
                    self.wrong.setdefault(label, when)

    async def pulses(self, count, when, comp_pattern=(0,), reset=False):
        for index in range(count):
            self.dut.comp.value = comp_pattern[index % len(comp_pattern)]
            self.dut.clk.value = 1
            await Timer(HALF_PERIOD_NS, unit="ns")
            self.sample(f"{when}, clk high {index + 1}", reset)
            self.dut.clk.value = 0
            await Timer(HALF_PERIOD_NS, unit="ns")
            self.sample(f"{when}, clk low {index + 1}", reset)


@cocotb.test()
async def outputs_after_reset(dut):
    watch = Watch(dut)

    # Reset asserted while every other input is still unknown
    await Timer(10, unit="ns")
    dut.rst_n.value = 0
    await Timer(HALF_PERIOD_NS, unit="ns")
    watch.sample("rst_n low, inputs unknown", reset=True)

    dut.clk.value = 0
    dut.trim_en.value = 0
    dut.code_load.value = 0
    dut.code_in.value = 0
    dut.comp.value = 0
    await Timer(HALF_PERIOD_NS, unit="ns")
    watch.sample("rst_n low, inputs driven", reset=True)

    # Held through clk pulses that would load or trim without it
    dut.code_in.value = 0b11111
    dut.code_load.value = 1
    await watch.pulses(2, "rst_n low, code_load high", reset=True)
    dut.code_load.value = 0
    dut.trim_en.value = 1
    await watch.pulses(8, "rst_n low, trim_en high", comp_pattern=(1, 1, 0), reset=True)
    dut.trim_en.value = 0
    dut.code_in.value = 0
    await Timer(HALF_PERIOD_NS, unit="ns")
    watch.sample("rst_n low, trim_en low again", reset=True)

    dut.rst_n.value = 1
    await Timer(HALF_PERIOD_NS, unit="ns")
    watch.sample("rst_n released", reset=True)

    # Normal mode, with and without a load
    await watch.pulses(3, "normal mode", reset=True)
    dut.code_in.value = 0b10101
    dut.code_load.value = 1
    await watch.pulses(1, "normal mode load")
    dut.code_load.value = 0

    # Trim mode through done and beyond
    dut.trim_en.value = 1
    await Timer(HALF_PERIOD_NS, unit="ns")
    watch.sample("trim_en high")
    await watch.pulses(10, "trim mode", comp_pattern=(1, 0, 1, 1, 0))

    dut.trim_en.value = 0
    await Timer(HALF_PERIOD_NS, unit="ns")
    watch.sample("trim_en low")
    await watch.pulses(2, "normal mode after trim")

    # Reset again in the middle of a search
    dut.trim_en.value = 1
    await Timer(HALF_PERIOD_NS, unit="ns")
    await watch.pulses(6, "second trim", comp_pattern=(1, 0, 1))
    dut.rst_n.value = 0
    await Timer(HALF_PERIOD_NS, unit="ns")
    watch.sample("rst_n low during a search", reset=True)
    await watch.pulses(3, "rst_n held during a search", comp_pattern=(1, 0), reset=True)
    dut.trim_en.value = 0
    await Timer(HALF_PERIOD_NS, unit="ns")
    dut.rst_n.value = 1
    await Timer(HALF_PERIOD_NS, unit="ns")
    watch.sample("rst_n released after a search", reset=True)
    await watch.pulses(2, "normal mode after the second reset", reset=True)

    tally = {
        "samples": watch.samples,
        "unknown": watch.unknown,
        "unknown_outputs": len(watch.unknown),
        "wrong": watch.wrong,
        "wrong_outputs": len(watch.wrong),
    }
    with open(os.environ["SAR_TALLY"], "w") as stream:
        json.dump(tally, stream, indent=1)
