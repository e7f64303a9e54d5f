"""Checks of the sequencer's sampled outputs against the model's walk."""

import json
from typing import NamedTuple

from taffeta.model import elements_on, walk_codes

# two synchroniser flops and the walk register
START_CLOCKS = 3
EXIT_CLOCKS = 3


class Sample(NamedTuple):
    """One clock: outputs at CLK's rising edge, then the inputs driven until the next one.

    An output that is X or Z anywhere is None.
    """

    test: int
    reset_n: int
    code: int | None
    tsel: int | None
    onehot: int | None
    busy: int | None


class ResultsError(Exception):
    pass


def walk_clocks(hold):
    """The walk as one (T, onehot) pair a clock."""
    return [step for step in walk_codes() for _ in range(hold)]


def describe(code, onehot):
    return f"T=0x{code:02x}" + (" one-hot" if onehot else "")


def describe_sample(sample):
    def bit(value):
        return "x" if value is None else str(value)

    code = "xx" if sample.code is None else f"{sample.code:02x}"
    return f"T=0x{code} TSEL={bit(sample.tsel)} ONEHOT={bit(sample.onehot)} BUSY={bit(sample.busy)}"


def is_idle(sample):
    return sample.tsel == 0 and sample.onehot == 0 and sample.busy == 0


def shows(sample, code, onehot):
    """The sample is a walk clock whose decoded elements equal the model's at (code, onehot)."""
    if None in (sample.code, sample.tsel, sample.onehot, sample.busy):
        return False
    if sample.tsel != 1 or sample.busy != 1:
        return False
    decoded = elements_on(sample.code, bool(sample.onehot and sample.tsel))
    return decoded == elements_on(code, onehot)


def count_unknown(trace):
    """Outputs (T, TSEL, ONEHOT, BUSY) that are X or Z, counted once a clock each."""
    return sum(value is None for sample in trace for value in sample[2:])


def check_trace(trace, hold):
    """Failed checks of one trace, one message each.

    The trace must start with the sequencer idle (after reset, TEST low). TEST and RST_N low
    together must last at least EXIT_CLOCKS clocks, so that one exit is over before the next
    walk starts.
    """
    walk = walk_clocks(hold)
    failures = []
    reported = set()
    episode = 0

    def fail(key, index, message):
        if (episode, key) not in reported:
            reported.add((episode, key))
            failures.append(f"clock {index}: {message}")

    state = "idle"
    position = 0
    rise = fall = None
    tail = None
    enabled = False
    cleared = None

    for index, sample in enumerate(trace):
        # an asynchronous reset at the last clock clears every output by now
        if cleared is not None:
            if not (is_idle(sample) and sample.code == 0):
                fail(("reset", cleared), index, f"reset did not clear the outputs: {describe_sample(sample)}")
            cleared = None

        if state == "pending":
            if sample.tsel == 1:
                if index > rise + START_CLOCKS:
                    fail("start", index, f"walk started {index - rise} clocks after TEST rose")
                state = "walking"
                position = 0
            elif not is_idle(sample):
                fail("pending", index, f"not idle before the walk: {describe_sample(sample)}")
            elif index >= rise + START_CLOCKS:
                fail("start", index, f"walk not started {START_CLOCKS} clocks after TEST rose")

        if state == "walking" and position == len(walk):
            state = "ended"

        if state == "walking":
            code, onehot = walk[position]
            if not shows(sample, code, onehot):
                step = position // hold
                fail(("step", step), index,
                     f"step {step} ({describe(code, onehot)}) shows {describe_sample(sample)}")
            position += 1
        elif state == "ended":
            if not is_idle(sample):
                fail("end", index, f"walk not ended after its last step: {describe_sample(sample)}")
        elif state == "leaving":
            # Until EXIT_CLOCKS after TEST fell, the walk may still run on, or show its first step
            # if it had not started (tail 0). Once it has gone idle it stays so.
            if is_idle(sample):
                if tail:
                    tail = None
            elif index < fall + EXIT_CLOCKS and tail is not None and tail < len(walk) and shows(sample, *walk[tail]):
                tail += 1
            elif index < fall + EXIT_CLOCKS:
                fail("exit", index, f"wrong outputs as the walk stops: {describe_sample(sample)}")
            else:
                fail("exit", index,
                     f"not idle {index - fall} clocks after TEST fell: {describe_sample(sample)}")
        elif state == "idle" and not is_idle(sample):
            fail("idle", index, f"not idle while TEST is low: {describe_sample(sample)}")

        # inputs driven after this clock's edge
        if sample.reset_n not in (0, 1) or sample.test not in (0, 1):
            raise ValueError(f"clock {index}: inputs must be 0 or 1")
        if sample.reset_n == 0:
            cleared = index
        now = bool(sample.test and sample.reset_n)
        if now and not enabled:
            if state == "leaving" and index < fall + EXIT_CLOCKS:
                raise ValueError(f"clock {index}: TEST rose again within {EXIT_CLOCKS} clocks of falling")
            episode += 1
            state = "pending"
            rise = index
        elif enabled and not now:
            if state == "walking":
                tail = position
            elif state == "pending":
                tail = 0
            else:
                tail = None
            state = "leaving"
            fall = index
        enabled = now

    return failures


# results file written by the cocotb tests
def write_results(path, hold, traces):
    data = {"hold": hold, "tests": {name: [list(sample) for sample in trace] for name, trace in traces.items()}}
    with open(path, "w") as file:
        json.dump(data, file)


def read_results(path, expected):
    """The hold and the trace of every expected test, or ResultsError."""
    try:
        with open(path) as file:
            data = json.load(file)
    except (OSError, ValueError) as error:
        raise ResultsError(f"{path}: {error}") from error

    if not isinstance(data, dict) or not isinstance(data.get("tests"), dict):
        raise ResultsError(f"{path}: no tests")
    hold = data.get("hold")
    if not isinstance(hold, int) or isinstance(hold, bool) or hold < 1:
        raise ResultsError(f"{path}: bad hold {hold!r}")
    missing = [name for name in expected if name not in data["tests"]]
    if missing:
        raise ResultsError(f"{path}: no results for {', '.join(missing)}")

    traces = {}
    for name in expected:
        rows = data["tests"][name]
        if not isinstance(rows, list) or not rows:
            raise ResultsError(f"{path}: {name} has no samples")
        trace = []
        for row in rows:
            if not (isinstance(row, list) and len(row) == len(Sample._fields)):
                raise ResultsError(f"{path}: {name}: bad sample {row!r}")
            limits = (1, 1, 255, 1, 1, 1)
            for position, (value, top) in enumerate(zip(row, limits)):
                known = isinstance(value, int) and not isinstance(value, bool) and 0 <= value <= top
                if not known and not (value is None and position >= 2):
                    raise ResultsError(f"{path}: {name}: bad sample {row!r}")
            trace.append(Sample(*row))
        traces[name] = trace
    return hold, traces
