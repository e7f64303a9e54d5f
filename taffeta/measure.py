"""Figures of the taffeta benches, computed from the tables that the decks write."""

import math
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A bench's table is missing, garbled or cannot give the figure."""


# tables

def read_lines(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return [(number, line) for number, line in enumerate(path.read_text().splitlines(), 1) if line.split()]


def parse_rows(path, lines, columns):
    rows = []
    for number, line in lines:
        words = line.split()
        if len(words) != columns:
            raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {columns}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not finite: {line.strip()}")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path} is empty")
    return np.array(rows)


def read_table(path, columns):
    """Rows of a wrdata table with `columns` numbers each, as a 2-D array.

    ngspice's wrdata writes a scale column before every vector, so a table of
    n vectors has 2n numbers a row.
    """
    return parse_rows(path, read_lines(path), columns)


def read_named(path):
    """Vectors of a wrdata table written with wr_vecnames, by name (the scale under "scale").

    Repeated scale columns are dropped, and a name may appear only once.
    """
    lines = read_lines(path)
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = lines[0][1].split()
    table = parse_rows(path, lines[1:], len(names))
    vectors = {"scale": table[:, 0]}
    for index, name in enumerate(names[1:], 1):
        if name == names[0]:
            continue
        if name in vectors:
            raise MeasureError(f"{path}: vector {name} appears twice")
        vectors[name] = table[:, index]
    return vectors


def pick(vectors, name):
    if name not in vectors:
        raise MeasureError(f"vector {name} is missing from the table")
    return vectors[name]


def read_vectors(path, count):
    """The `count` vectors of a wrdata table, with the first scale column as time or sweep."""
    table = read_table(path, 2 * count)
    return table[:, 0], [table[:, 2 * index + 1] for index in range(count)]


# static linearity

def linearity(codes, volts):
    """DNL and endpoint-fit INL in LSB at the given codes.

    The LSB is the signed slope of the line through the lowest and highest code,
    so a falling output gives the same DNL as a rising one. DNL is taken only
    between neighbouring codes. Returns (dnl, inl, lsb) with dnl as a dict
    {upper code: value} and inl as a dict {code: value}.
    """
    codes = np.asarray(codes, dtype=int)
    volts = np.asarray(volts, dtype=float)
    if codes.shape != volts.shape or codes.size < 2:
        raise MeasureError("linearity needs two or more codes with a value each")
    if len(set(codes.tolist())) != codes.size:
        raise MeasureError("a code appears twice")
    order = np.argsort(codes)
    codes, volts = codes[order], volts[order]
    span = codes[-1] - codes[0]
    lsb = (volts[-1] - volts[0]) / span
    if lsb == 0:
        raise MeasureError("the output does not move between the end codes")

    inl = {int(code): float((volt - volts[0]) / lsb - (code - codes[0])) for code, volt in zip(codes, volts)}
    dnl = {}
    for index in range(1, codes.size):
        if codes[index] == codes[index - 1] + 1:
            dnl[int(codes[index])] = float((volts[index] - volts[index - 1]) / lsb - 1)
    return dnl, inl, float(lsb)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to take the worst of")
    return max(values, key=abs)


# transients

def window_mean(time, value, start, stop):
    """Mean of a waveform between two times, by the trapezoid rule on its own points."""
    if stop <= start:
        raise MeasureError(f"empty window {start} to {stop}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.sum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2) / (stop - start))


def crossing(time, value, level, after, rising):
    """First time after `after` at which the waveform crosses `level` in the given direction."""
    above = value >= level
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        if rising and above[index] and not above[index - 1] or not rising and above[index - 1] and not above[index]:
            fraction = (level - value[index - 1]) / (value[index] - value[index - 1])
            return float(time[index - 1] + fraction * (time[index] - time[index - 1]))
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} after {after:.4g} s")


def settling_time(time, value, start, stop, band):
    """Time from `start` to the last exit from +-band around the value settled at `stop`.

    The settled value is the mean of the last tenth of the window. A waveform
    that never leaves the band settles in zero time.
    """
    final = window_mean(time, value, stop - (stop - start) / 10, stop)
    inside = (time >= start) & (time <= stop)
    times, errors = time[inside], np.abs(value[inside] - final)
    outside = np.nonzero(errors > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= times.size:
        raise MeasureError("the output is still outside the band at the end of the window")
    fraction = (errors[last] - band) / (errors[last] - errors[last + 1])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - start)


def largest_excursion(time, value, start, stop):
    """Largest distance of the waveform from its value at `start`, inside the window."""
    reference = float(np.interp(start, time, value))
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasureError("no points in the window")
    return float(np.max(np.abs(value[inside] - reference)))


# production-test walk

ELEMENTS = ["B0", "B1", "B2", "B3"] + [f"U{k}" for k in range(1, 16)]


def walk_step_code(element):
    """T and ONEHOT of the walk step that holds one element alone."""
    if element.startswith("B"):
        return 1 << int(element[1:]), False
    return int(element[1:]) << 4, True


def walk_errors(pin_current, element_current, lsb):
    """Walk error of each element in LSB.

    pin_current[step] is the tester's pin current at the all-off step ("off")
    and at each element's own step; element_current[element] is that element's
    current probed at the array in its own step. An element current that sinks
    from the held pin raises the pin current, so the walk's figure is the rise
    from all-off.
    """
    if lsb <= 0:
        raise MeasureError("the LSB must be positive")
    missing = [name for name in ["off"] + ELEMENTS if name not in pin_current]
    missing += [name for name in ELEMENTS if name not in element_current]
    if missing:
        raise MeasureError(f"walk steps missing: {' '.join(missing)}")
    return {name: (pin_current[name] - pin_current["off"] - element_current[name]) / lsb for name in ELEMENTS}


def switch_states(gp, gn, level):
    """State of each switch pair: 1 where it steers to OUTP (GP high, GN low), 0 where it steers to
    OUTN, and -1 for any other pair of gate voltages. Accepts scalars or waveforms."""
    states = []
    for high, low in zip(gp, gn):
        high, low = np.asarray(high) > level / 2, np.asarray(low) > level / 2
        states.append(np.where(high & ~low, 1, np.where(~high & low, 0, -1)))
    if len(states) != len(ELEMENTS):
        raise MeasureError(f"{len(states)} switch pairs, expected {len(ELEMENTS)}")
    return states


def selection_errors(gates_high, expected):
    """Steps whose switch gates differ from the one element expected on.

    gates_high[step] is the set of elements whose GP is high and GN low at the
    end of the step; any other state of a pair counts as wrong too.
    """
    errors = []
    for step, high in gates_high.items():
        want = set() if expected[step] is None else {expected[step]}
        if set(high) != want:
            errors.append(step)
    return errors


# glitch impulse

def tail_tau(time, value, start, stop, final):
    """Time constant of the exponential tail between `start` and `stop`, by a straight-line fit to
    the log of the distance from `final`. The tail must stay on one side of `final`."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("too few points in the tail to fit a time constant")
    error = value[inside] - final
    if not (np.all(error > 0) or np.all(error < 0)):
        raise MeasureError("the tail crosses its settled value, so it has no single time constant")
    slope = np.polyfit(time[inside], np.log(np.abs(error)), 1)[0]
    if slope >= 0:
        raise MeasureError("the tail does not decay")
    return float(-1 / slope)


def glitch_impulse(time, value, start, stop, initial, final, tau):
    """Area between the waveform and the first-order step from `initial` to `final` with time
    constant `tau`, both lobes counted, from `start` to `stop`."""
    if tau <= 0:
        raise MeasureError("the time constant must be positive")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    ideal = final + (initial - final) * np.exp(-(grid - start) / tau)
    excess = np.abs(np.interp(grid, time, value) - ideal)
    return float(np.sum(np.diff(grid) * (excess[1:] + excess[:-1]) / 2))
