"""Pin timing of CLK, D and PD, found by bisection on transistors.

Each run clocks the register block, decoder, domain leaf and driver row into the drawn switch row
through one sequence of test windows, one a quantity, and reads the switch gates at the end of
every clock phase that should show a new code. Run by the sign-off as a command bench:
`python3 -m taffeta.pintime`.
"""

import sys
from pathlib import Path

import numpy as np

from taffeta.benches import (EDGE, WAKE_SUPPLY_SPAN, WAKE_SUPPLY_STEP, code_sources, edge_breaks, pwl,
                             thermometer)
from taffeta.figures import check_solver
from taffeta.measure import ELEMENTS, MeasureError, pick, read_named
from taffeta.operating import report, signoff_paths, simulate

DECK = Path("benches/pintime.sp")
CORE = "xdut.xcore"

# Every time is taken between the pattern generator's mid-swing points, ahead of its 1 kOhm.
PERIOD = 100e-9          # the clock between windows, 50 ns high and low
FIRST_RISE = 100e-9
SETTLED = 5e-9           # gates are read this long before the next CLK edge starts
LOW, HIGH = 0x00, 0xFF
WAKE_CODE, WAKE_NEXT = 0x5A, 0xA5

# Each quantity's bracket is 40.96 ns from the low end given, and eleven halvings take it to 20 ps.
# A pulse or gap of -EDGE is no pulse at all.
ITERATIONS = 11
RESOLUTION = 20e-12
SPAN = RESOLUTION * 2 ** ITERATIONS
BRACKETS = {"setup": -10.24e-9, "hold": -10.24e-9, "high": -EDGE, "low": -EDGE, "pd_setup": -10.24e-9}
QUANTITIES = list(BRACKETS)

# a gate counts as high above this share of VSWH and as low below 1 - it
GATE_HIGH = 0.8


# stimulus

def clock_points(transitions, level="vddd"):
    """PWL points of CLK from its mid-swing transitions [(time, rising)], with EDGE ramps. Two
    transitions closer than EDGE meet where their ramps cross, so a short pulse keeps its slopes
    and loses height."""
    corners = [[time - EDGE / 2, 0.0 if rising else 1.0, time + EDGE / 2, 1.0 if rising else 0.0]
               for time, rising in transitions]
    for first, second in zip(corners, corners[1:]):
        if second[0] < first[2]:
            middle = (first[2] + second[0]) / 2
            share = 0.5 + (second[0] + EDGE / 2 - first[0] - EDGE / 2) / (2 * EDGE)
            share = min(max(share, 0.0), 1.0)
            height = share if first[3] == 1.0 else 1.0 - share
            first[2], first[3] = middle, height
            second[0], second[1] = middle, height
    points = [(0.0, 0.0)]
    for start, before, stop, after in corners:
        for point in ((start, before), (stop, after)):
            if point[0] > points[-1][0]:
                points.append(point)
    return [(time, f"{{{level}*{share:.6g}}}") for time, share in points]


def timeline(values):
    """CLK transitions, D events, PD's fall and the checks of one run, from each quantity's value.

    A check is (quantity, time, code): at that time the gates must show thermometer(code).
    """
    rises = [FIRST_RISE + index * PERIOD for index in range(15)]
    transitions, events, checks = [], [(0.0, WAKE_CODE)], []

    def pulse(rise, high):
        transitions.extend([(rise, True), (rise + high, False)])

    def before_next(rise):
        return rise + PERIOD - EDGE / 2 - SETTLED

    # wake-up: the register takes WAKE_CODE on the first edge and HOLD clears on the second
    pd_fall = rises[0] - values["pd_setup"]
    pulse(rises[0], PERIOD / 2)
    events.append((rises[0] + PERIOD / 2, WAKE_NEXT))
    pulse(rises[1], PERIOD / 2)
    checks += [("pd_setup", rises[1] + PERIOD / 2 - EDGE / 2 - SETTLED, WAKE_CODE),
               ("pd_setup", before_next(rises[1]), WAKE_NEXT)]
    events.append((rises[1] + PERIOD / 2, LOW))
    pulse(rises[2], PERIOD / 2)

    # setup: D moves that long before the edge, up then down
    setup = values["setup"]
    for rise, code in ((rises[3], HIGH), (rises[4], LOW)):
        events.append((rise - setup, code))
        pulse(rise, PERIOD / 2)
        checks.append(("setup", before_next(rise), code))

    # hold: D moves that long after the edge; the middle edge takes LOW as usual
    hold = values["hold"]
    events.append((rises[5] - PERIOD / 2, HIGH))
    events.append((rises[5] + hold, LOW))
    events.append((rises[7] + hold, HIGH))
    for rise, code in ((rises[5], HIGH), (rises[6], LOW), (rises[7], LOW)):
        pulse(rise, PERIOD / 2)
        checks.append(("hold", before_next(rise), code))

    # Each of the next two windows starts from a normal edge that takes LOW, so a failure in the
    # window before cannot leave the register or the latches at the code the window expects.
    events.append((rises[8] - PERIOD / 2, LOW))
    pulse(rises[8], PERIOD / 2)

    # CLK high: a short pulse takes HIGH, the next one LOW
    high = values["high"]
    events.append((rises[9] - PERIOD / 2, HIGH))
    events.append((rises[9] + PERIOD / 2, LOW))
    for rise, code in ((rises[9], HIGH), (rises[10], LOW)):
        pulse(rise, high)
        checks.append(("high", before_next(rise), code))
    pulse(rises[11], PERIOD / 2)

    # CLK low: the code taken on the edge before each short gap must pass the drivers' latches in it
    low = values["low"]
    events.append((rises[12] - PERIOD / 2, HIGH))
    events.append((rises[12] + PERIOD / 2, LOW))
    pulse(rises[12], PERIOD - low)
    pulse(rises[13], PERIOD - low)
    checks.append(("low", rises[14] - low - EDGE / 2 - SETTLED, HIGH))
    pulse(rises[14], PERIOD / 2)
    checks.append(("low", rises[14] + PERIOD / 2 - EDGE / 2 - SETTLED, LOW))

    stop = rises[14] + PERIOD / 2 + 2 * EDGE
    # two CLK transitions may cross by up to EDGE, where a pulse or gap vanishes
    clock = [time for time, _ in transitions]
    data = [time for time, _ in events]
    if any(later < earlier - EDGE * 1.0001 for earlier, later in zip(clock, clock[1:])) or data != sorted(data):
        raise MeasureError("the windows' edges overlap: a bracket is wider than the clock allows")
    return transitions, events, pd_fall, checks, stop


def wake_breaks(pd_fall):
    """Breakpoints that hold the step fine while VDDL comes up, as in the wake bench. Without them
    the slow corner stopped on 'timestep too small' at CLK some 10 ns after PD fell."""
    points = [(pd_fall - EDGE + index * WAKE_SUPPLY_STEP, 0)
              for index in range(round(WAKE_SUPPLY_SPAN / WAKE_SUPPLY_STEP) + 1)]
    return "* time-step limit while VDDL comes up\n" + pwl("VBREAK", "breaks", [(0, 0)] + points) + "RBREAK breaks 0 1k\n"


def stimulus(values):
    transitions, events, pd_fall, checks, stop = timeline(values)
    starts = [time - EDGE / 2 for time, _ in transitions] + [time - EDGE / 2 for time, _ in events[1:]]
    starts.append(pd_fall - EDGE / 2)
    text = (code_sources([code for _, code in events], [time for time, _ in events])
            + pwl("VCLK", "clk_drive", clock_points(transitions))
            + pwl("VPD", "pd_drive", [(0, "{vddd}"), (pd_fall - EDGE / 2, "{vddd}"), (pd_fall + EDGE / 2, 0)])
            + edge_breaks(starts) + wake_breaks(pd_fall) + f".csparam pintime_stop = {stop:.6g}\n")
    return text, checks


def saves():
    nodes = [f"v({CORE}.vswh)"] + [f"v({CORE}.{side}{index})" for side in ("gp", "gn")
                                   for index in range(len(ELEMENTS))]
    return "".join(f".save {' '.join(nodes[start:start + 10])}\n" for start in range(0, len(nodes), 10))


# judging one run

def gates_right(gp, gn, vswh, code):
    """True when every switch pair steers as thermometer(code) says, both gates near their rails."""
    if len(gp) != len(ELEMENTS) or len(gn) != len(ELEMENTS):
        raise MeasureError(f"{len(gp)} and {len(gn)} gates, expected {len(ELEMENTS)} of each")
    if not vswh > 0:
        raise MeasureError(f"VSWH is {vswh} V")
    on = thermometer(code)
    for element, positive, negative in zip(ELEMENTS, gp, gn):
        high, low = (positive, negative) if element in on else (negative, positive)
        if not (high > GATE_HIGH * vswh and low < (1 - GATE_HIGH) * vswh):
            return False
    return True


def judge(vectors, checks):
    """Which quantities passed every check of theirs in one run."""
    time = pick(vectors, "scale")
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("the run's time is not increasing")
    gp = [pick(vectors, f"{CORE}.gp{index}") for index in range(len(ELEMENTS))]
    gn = [pick(vectors, f"{CORE}.gn{index}") for index in range(len(ELEMENTS))]
    vswh = pick(vectors, f"{CORE}.vswh")
    passed = {}
    for quantity, when, code in checks:
        if not time[0] <= when <= time[-1]:
            raise MeasureError(f"check of {quantity} at {when:.4g} s is outside the run")
        sample = [float(np.interp(when, time, signal)) for signal in gp], \
                 [float(np.interp(when, time, signal)) for signal in gn]
        right = gates_right(*sample, float(np.interp(when, time, vswh)), code)
        passed[quantity] = passed.get(quantity, True) and right
    return passed


# bisection

def bisect(test, brackets, iterations):
    """Least value of each quantity that still passes, to span / 2**iterations.

    test(values) runs one step for every quantity at once and returns {quantity: passed}. Each
    bracket is (low, high) with the answer between them. Both ends of the final interval must have
    been run: a quantity that never failed, or never passed, has its answer outside the bracket.
    """
    fails = {name: low for name, (low, _) in brackets.items()}
    passes = {name: high for name, (_, high) in brackets.items()}
    failed, passed = set(), set()
    for _ in range(iterations):
        middle = {name: (fails[name] + passes[name]) / 2 for name in brackets}
        result = test(middle)
        for name in brackets:
            if name not in result:
                raise MeasureError(f"the run judged no {name}")
            if result[name]:
                passes[name] = middle[name]
                passed.add(name)
            else:
                fails[name] = middle[name]
                failed.add(name)
    never_passed = sorted(set(brackets) - passed)
    never_failed = sorted(set(brackets) - failed)
    if never_passed:
        raise MeasureError(f"no step passed, the answer is above the bracket: {' '.join(never_passed)}")
    if never_failed:
        raise MeasureError(f"no step failed, the answer is below the bracket: {' '.join(never_failed)}")
    return passes


# bench

def run(root, folder, header, netlist):
    body = (root / DECK).read_text().replace("$ROOT", str(root)).split("\n", 1)[1]
    count = [0]

    def test(values):
        text, checks = stimulus(values)
        count[0] += 1
        deck = folder / f"pintime_{count[0]}.sp"
        deck.write_text(f"* taffeta pintime step {count[0]}, written by taffeta/pintime.py\n"
                        + "".join(f"* {name} = {value:.6g}\n" for name, value in values.items())
                        + f".include {header}\n.include {netlist}\n" + text + saves()
                        + body.replace("pintime.txt", f"pintime_{count[0]}.txt"))
        simulate(deck)
        check_solver(deck.with_suffix(".log"))
        return judge(read_named(folder / f"pintime_{count[0]}.txt"), checks)

    brackets = {name: (low, low + SPAN) for name, low in BRACKETS.items()}
    least = bisect(test, brackets, ITERATIONS)
    return {f"{name}_ns": value * 1e9 for name, value in least.items()} | {"runs": count[0]}


def main():
    return report("pintime", lambda: run(Path.cwd(), *signoff_paths()))


if __name__ == "__main__":
    sys.exit(main())
