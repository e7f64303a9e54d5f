"""cocotb tests of the sequencer, run by taffeta.seqbench on the RTL and the routed netlist."""

import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

from taffeta.model import walk_codes
from taffeta.seqcheck import START_CLOCKS, Sample, check_trace, count_unknown, walk_clocks, write_results

# 1 MHz, the converter's own rate. Both netlists run without delays, so the period changes
# nothing but the simulated time.
PERIOD_NS = 1000
HOLD = int(os.environ["SEQBENCH_HOLD"])
RESULTS = os.environ["SEQBENCH_RESULTS"]

STEPS = walk_codes()
WALK_CLOCKS = len(walk_clocks(HOLD))

traces = {}


def level(handle):
    text = str(handle.value)
    return int(text, 2) if text and set(text) <= {"0", "1"} else None


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.trace = []

    def start_clock(self):
        Clock(self.dut.CLK, PERIOD_NS, unit="ns").start(start_high=False)

    def sample(self, test, reset_n):
        dut = self.dut
        self.trace.append(Sample(test, reset_n, level(dut.T), level(dut.TSEL), level(dut.ONEHOT), level(dut.BUSY)))
        dut.TEST.value = test
        dut.RST_N.value = reset_n

    async def clocks(self, count, test=0, reset_n=1):
        for _ in range(count):
            await RisingEdge(self.dut.CLK)
            self.sample(test, reset_n)

    async def wait(self, nanoseconds, test=0, reset_n=1):
        await Timer(nanoseconds, "ns")
        self.sample(test, reset_n)

    async def reset(self):
        # cocotb ends every test's clock with the test, so each starts its own. The outputs before
        # reset belong to the previous test, so the first clock is not sampled.
        self.start_clock()
        await RisingEdge(self.dut.CLK)
        self.dut.TEST.value = 0
        self.dut.RST_N.value = 0
        await self.clocks(3, test=0, reset_n=0)
        await self.clocks(4)

    async def start_walk(self):
        # A walk that never starts is left to the checks, so the test still writes its trace.
        for _ in range(START_CLOCKS + 2):
            await self.clocks(1, test=1)
            if self.trace[-1].tsel == 1:
                return

    async def walk_to(self, step, offset):
        """Run the walk so that the next clock sampled is the given clock of a step."""
        await self.start_walk()
        await self.clocks(step * HOLD + offset - 1, test=1)

    async def restart(self):
        await self.clocks(START_CLOCKS + 3 * HOLD, test=1)
        await self.clocks(6)

    def finish(self, name):
        traces[name] = self.trace
        write_results(RESULTS, HOLD, traces)
        failures = check_trace(self.trace, HOLD)
        unknown = count_unknown(self.trace)
        assert not failures and not unknown, f"{unknown} unknown outputs; " + "; ".join(failures[:5])


def step_of(code, onehot=False, after=0):
    return STEPS.index((code, onehot), after)


# reset first, from power-up, so no earlier test has set the flops
@cocotb.test(timeout_time=1, timeout_unit="ms")
async def reset_clock_stopped(dut):
    bench = Bench(dut)
    dut.CLK.value = 0
    dut.TEST.value = 0
    dut.RST_N.value = 1
    await Timer(100, "ns")

    for high in (False, True):
        dut.CLK.value = int(high)
        dut.RST_N.value = 0
        await bench.wait(500, reset_n=0)
        await bench.wait(500, reset_n=1)
        for _ in range(4):
            await bench.wait(500)

    dut.CLK.value = 0
    await Timer(500, "ns")
    bench.start_clock()
    await bench.clocks(8)
    await bench.restart()
    bench.finish("reset_clock_stopped")


@cocotb.test(timeout_time=1, timeout_unit="ms")
async def reset_clock_running(dut):
    bench = Bench(dut)
    await bench.reset()
    await bench.clocks(10)
    await bench.restart()
    bench.finish("reset_clock_running")


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def reset_mid_walk(dut):
    bench = Bench(dut)
    await bench.reset()
    await bench.walk_to(step_of(0x80, True), 1)
    await bench.clocks(3, test=1, reset_n=0)
    await bench.restart()
    bench.finish("reset_mid_walk")


@cocotb.test(timeout_time=10, timeout_unit="ms")
async def walk(dut):
    bench = Bench(dut)
    await bench.reset()
    await bench.start_walk()
    await bench.clocks(WALK_CLOCKS + 10, test=1)

    # TEST falls long after the end
    await bench.clocks(6)
    await bench.restart()
    bench.finish("walk")


# TEST falls at a clock inside each phase of the walk
PHASES = {
    "drop_all_off": (step_of(0x00), 1),
    "drop_binary": (step_of(0x04), HOLD // 2),
    "drop_unary": (step_of(0x80, True), 0),
    "drop_u15": (step_of(0xF0, True), HOLD - 1),
    "drop_ramp": (step_of(0x80, after=step_of(0xF0, True)), 1),
}


def drop_test(name, step, offset):
    async def run(dut):
        bench = Bench(dut)
        await bench.reset()
        await bench.walk_to(step, offset)
        await bench.clocks(8)
        await bench.restart()
        bench.finish(name)

    run.__name__ = run.__qualname__ = name
    return cocotb.test(timeout_time=5, timeout_unit="ms", name=name)(run)


for _name, (_step, _offset) in PHASES.items():
    globals()[_name] = drop_test(_name, _step, _offset)


@cocotb.test(timeout_time=1, timeout_unit="ms")
async def short_pulse(dut):
    bench = Bench(dut)
    await bench.reset()
    await bench.clocks(1, test=1)
    await bench.clocks(8)
    await bench.restart()
    bench.finish("short_pulse")

