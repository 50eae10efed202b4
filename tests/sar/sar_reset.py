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
        self.samples = 0

    def sample(self, when):
        self.samples += 1
        for name in OUTPUTS:
            text = str(getattr(self.dut, name).value)
            width = len(text)
            for position, bit in enumerate(text):
                if bit not in "01":
                    label = name if width == 1 else f"{name}[{width - 1 - position}]"
                    self.unknown.setdefault(label, when)

    async def pulses(self, count, when, comp_pattern=(0,)):
        for index in range(count):
            self.dut.comp.value = comp_pattern[index % len(comp_pattern)]
            self.dut.clk.value = 1
            await Timer(HALF_PERIOD_NS, unit="ns")
            self.sample(f"{when}, clk high {index + 1}")
            self.dut.clk.value = 0
            await Timer(HALF_PERIOD_NS, unit="ns")
            self.sample(f"{when}, clk low {index + 1}")


@cocotb.test()
async def outputs_after_reset(dut):
    watch = Watch(dut)

    # Reset asserted while every other input is still unknown
    await Timer(10, unit="ns")
    dut.rst_n.value = 0
    await Timer(HALF_PERIOD_NS, unit="ns")
    watch.sample("rst_n low, inputs unknown")

    dut.clk.value = 0
    dut.trim_en.value = 0
    dut.code_load.value = 0
    dut.code_in.value = 0
    dut.comp.value = 0
    await Timer(HALF_PERIOD_NS, unit="ns")
    watch.sample("rst_n low, inputs driven")

    dut.rst_n.value = 1
    await Timer(HALF_PERIOD_NS, unit="ns")
    watch.sample("rst_n released")

    # Normal mode, with and without a load
    await watch.pulses(3, "normal mode")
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

    tally = {
        "samples": watch.samples,
        "unknown": watch.unknown,
        "unknown_outputs": len(watch.unknown),
    }
    with open(os.environ["SAR_TALLY"], "w") as stream:
        json.dump(tally, stream, indent=1)
