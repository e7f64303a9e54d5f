"""cocotb tests of the behavioural model, run by taffeta.behave."""

import os
import random

import cocotb
from cocotb.triggers import Timer
from cocotb.types import LogicArray

from taffeta.behavecheck import INSTANCES, Reference, check_trace, write_results
from taffeta.model import walk_codes

# 1 MHz; the model has no delays, so the period sets only the simulated time
QUARTER_NS = 250
STEP_CLOCKS = 4
START_CLOCKS = 3
RESULTS = os.environ["BEHAVE_RESULTS"]

STEPS = walk_codes()
WALK_CLOCKS = START_CLOCKS + len(STEPS) * STEP_CLOCKS

traces = {}


def level(handle):
    text = str(handle.value)
    return int(text, 2) if text and set(text) <= {"0", "1"} else None


def volts(handle):
    value = handle.value
    return float(value) if isinstance(value, float) else None


class Bench:
    """Drives the top half a clock at a time: the edge, a sample a quarter period later, then the
    input changes, which every model and the reference see a quarter period before the next edge."""

    def __init__(self, dut):
        self.dut = dut
        self.start = {"pd": 1, "test": 0, "rst_n": 0, "d": 0}
        self.reference = Reference(self.start)
        self.records = []
        self.drive(self.start)
        dut.CLK.value = 0
        self.clock = 0

    def drive(self, inputs):
        dut = self.dut
        for name, value in inputs.items():
            if name == "d":
                dut.D.value = LogicArray("X" * 8) if value is None else value
            else:
                getattr(dut, name.upper()).value = value
        dut.WALK_RST_N.value = self.reference.walk_reset_n

    async def half(self, edge=True, **changes):
        dut = self.dut
        walk = [level(dut.WALK_T), level(dut.WALK_TSEL), level(dut.WALK_ONEHOT)]
        clk = None
        if edge:
            self.clock ^= 1
            clk = self.clock
            dut.CLK.value = clk
        self.reference.edge(clk, walk)
        dut.WALK_RST_N.value = self.reference.walk_reset_n
        await Timer(QUARTER_NS, "ns")
        self.records.append({
            "clk": clk,
            "walk": walk,
            "vout": {name: volts(getattr(dut, f"VOUT_{name.upper()}")) for name in INSTANCES},
            "busy": {name: level(getattr(dut, f"BUSY_{name.upper()}")) for name in INSTANCES},
            "walk_busy": level(dut.WALK_BUSY),
            "then": changes,
        })
        self.reference.apply(changes)
        self.drive(changes)
        await Timer(QUARTER_NS, "ns")

    async def clocks(self, count=1, **low):
        """Whole clocks from the rising edge; the changes go in with the first low phase."""
        for index in range(count):
            await self.half()
            await self.half(**(low if index == 0 else {}))

    async def wake(self, d=0):
        """Out of power-down with the sequencer reset, then past HOLD."""
        await self.clocks(2, rst_n=0)
        await self.clocks(1, pd=0, d=d)
        await self.clocks(3, rst_n=1)

    async def walk_to(self, step, offset):
        """TEST rises; return at the given clock of a step, counted in the model's clocks."""
        await self.clocks(1, test=1)
        await self.clocks(START_CLOCKS + step * STEP_CLOCKS + offset, test=1)

    async def codes(self, values):
        for value in values:
            await self.clocks(1, d=value)

    def finish(self, name):
        trace = {"start": self.start, "records": self.records}
        traces[name] = trace
        write_results(RESULTS, traces)
        failures, _, _ = check_trace(trace)
        assert not failures, f"{len(failures)} failures; " + "; ".join(failures[:5])


def step_of(code, onehot=False, after=0):
    return STEPS.index((code, onehot), after)


# every code, rising and in a fixed shuffled order
@cocotb.test()
async def codes(dut):
    bench = Bench(dut)
    await bench.wake()
    order = list(range(256))
    await bench.codes(order)
    random.Random(5).shuffle(order)
    await bench.codes(order)
    await bench.codes([0x00, 0xFF, 0x00, 0x7F, 0x80])
    bench.finish("codes")


@cocotb.test()
async def walk(dut):
    bench = Bench(dut)
    await bench.wake(d=0x5A)
    await bench.clocks(1, test=1)
    await bench.clocks(WALK_CLOCKS + 8, test=1)
    await bench.clocks(6, test=0, d=0xA5)

    # TEST rising in the high half of the clock
    await bench.half(test=1)
    await bench.half()
    await bench.clocks(START_CLOCKS + 10 * STEP_CLOCKS)
    await bench.codes([0x11, 0xEE])
    bench.finish("walk")


# a clock inside each phase of the walk, and one of normal operation
PHASES = {
    "all_off": (step_of(0x00), 1),
    "binary": (step_of(0x04), STEP_CLOCKS // 2),
    "unary": (step_of(0x80, True), 0),
    "u15": (step_of(0xF0, True), STEP_CLOCKS - 1),
    "ramp": (step_of(0x80, after=step_of(0xF0, True)), 1),
    "finished": (len(STEPS), 2),
}


@cocotb.test()
async def test_falls(dut):
    """TEST falls in each phase of the walk, in the high and in the low half of the clock."""
    bench = Bench(dut)
    await bench.wake(d=0x3C)
    for high in (False, True):
        for step, offset in PHASES.values():
            await bench.walk_to(step, offset)
            if high:
                await bench.half(test=0)
                await bench.half()
            else:
                await bench.half()
                await bench.half(test=0)
            await bench.clocks(8, d=0xC3)
    bench.finish("test_falls")


@cocotb.test()
async def pd_in_walk(dut):
    """PD rises in each phase of the walk with TEST held high, and the walk starts again."""
    bench = Bench(dut)
    await bench.wake(d=0x96)
    for high in (False, True):
        for step, offset in PHASES.values():
            await bench.walk_to(step, offset)
            if high:
                await bench.half(pd=1)
                await bench.half()
            else:
                await bench.half()
                await bench.half(pd=1)
            await bench.clocks(2, test=1)
            await bench.clocks(1, pd=0, test=1)
            await bench.clocks(START_CLOCKS + 6 * STEP_CLOCKS, test=1)
            await bench.clocks(6, test=0, d=0x69)
    bench.finish("pd_in_walk")


@cocotb.test()
async def pd_normal(dut):
    """PD in either half of the clock, again before HOLD clears, with CLK stopped, D unknown."""
    bench = Bench(dut)
    await bench.wake(d=0xE7)

    for rise_high in (False, True):
        for fall_high in (False, True):
            await bench.codes([0x42])
            await bench.half(**({"pd": 1} if rise_high else {}))
            await bench.half(**({} if rise_high else {"pd": 1}))
            await bench.clocks(2, d=0x24)
            await bench.half(**({"pd": 0} if fall_high else {}))
            await bench.half(**({} if fall_high else {"pd": 0}))
            await bench.codes([0x24, 0x81, 0x18])

    # PD again between the two edges that clear HOLD
    await bench.clocks(1, pd=1)
    await bench.clocks(1, pd=0, d=0x0F)
    await bench.clocks(1, pd=1)
    await bench.clocks(2, pd=0, d=0xF0)
    await bench.codes([0xF0, 0x01])

    # TEST high through power-down, falling between the two edges that clear HOLD
    await bench.clocks(1, test=1)
    await bench.clocks(2, pd=1)
    await bench.clocks(1, pd=0)
    await bench.clocks(1, test=0)
    await bench.clocks(6, d=0x55)

    # CLK stopped after PD falls, then started
    await bench.clocks(1, pd=1)
    await bench.half()
    await bench.half(pd=0, d=0x99)
    for _ in range(12):
        await bench.half(edge=False)
    await bench.codes([0x99, 0x66])

    # D unknown as HOLD clears, then valid
    await bench.clocks(1, pd=1)
    await bench.clocks(1, pd=0, d=None)
    await bench.clocks(3)
    await bench.codes([0x5A, 0xA5])
    bench.finish("pd_normal")


@cocotb.test()
async def reset(dut):
    """RST_N low in the walk, with TEST high and low, and in normal operation."""
    bench = Bench(dut)
    await bench.wake(d=0x77)
    await bench.walk_to(step_of(0x02), 2)
    await bench.clocks(2, rst_n=0, test=1)
    await bench.clocks(1, rst_n=1, test=1)
    await bench.clocks(START_CLOCKS + 8 * STEP_CLOCKS, test=1)
    await bench.clocks(2, rst_n=0, test=0)
    await bench.clocks(2, rst_n=1, d=0x33)
    await bench.clocks(2, rst_n=0, d=0xCC)
    await bench.clocks(2, rst_n=1, d=0x3C)
    bench.finish("reset")
