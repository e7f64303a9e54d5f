"""Behavioural model of the taffeta converter."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from taffeta.measure import ELEMENTS, MeasureError, linearity, worst

# unit sources in each element, B0..B3 U1..U15
WEIGHTS = [1, 2, 4, 8] + [16] * 15

# full-scale tone of the sfdr row
TONE_CYCLES = 127
RECORD = 4096
SAMPLE_RATE = 1e6

# pitches of the drawn unit cell (layout script), for the gradients
COLUMN_PITCH_UM = 46.8
ROW_PITCH_UM = 2.0


def elements_on(code, onehot=False):
    """State of each element at a code: B_j = code[j], U_k = (m >= k), or (m == k) with onehot."""
    major = code >> 4
    states = [bool((code >> bit) & 1) for bit in range(4)]
    states += [(major == k) if onehot else (major >= k) for k in range(1, 16)]
    return states


def walk_codes():
    """The test walk as (T, onehot) steps: all off, each element alone in list order, then the ramp."""
    steps = [(0, False)]
    steps += [(1 << bit, False) for bit in range(4)]
    steps += [(k << 4, True) for k in range(1, 16)]
    steps += [(code, False) for code in range(256)]
    return steps


# static transfer
#
#     I_P(code) = sum over k of s_k(code) I_k(V_P),    I_k(V) = I_k0 + (V - V0) / R_k
#     V_P = VDDA - R_L I_P,    V_N likewise with 1 - s_k,    V_out = V_N - V_P

@dataclass
class Side:
    """One output: each element's current when steered to it, and its load."""
    current: np.ndarray        # I_k0 at V0, A
    resistance: np.ndarray     # R_k, Ohm
    load: float                # R_L, Ohm


@dataclass
class Converter:
    vdda: float
    v0: float
    p: Side
    n: Side
    noise: dict = field(default_factory=dict)    # output noise in V rms at codes 0x00, 0x80, 0xFF

    @property
    def lsb_current(self):
        return float(np.sum(self.p.current)) / 255


def output_voltage(side, states, vdda, v0):
    """V of one output with the elements in `states` steered to it.

    V = VDDA - R_L (A + (V - V0) G) with A = sum of I_k0 and G = sum of 1/R_k, solved for V.
    """
    states = np.asarray(states, dtype=float)
    current = float(np.dot(states, side.current))
    conductance = float(np.dot(states, 1 / side.resistance))
    return (vdda - side.load * current + side.load * conductance * v0) / (1 + side.load * conductance)


def output(converter, code):
    states = np.array(elements_on(code), dtype=float)
    v_p = output_voltage(converter.p, states, converter.vdda, converter.v0)
    v_n = output_voltage(converter.n, 1 - states, converter.vdda, converter.v0)
    return v_n - v_p


def transfer(converter):
    return np.array([output(converter, code) for code in range(256)])


def static_figures(volts):
    """Worst DNL and endpoint-fit INL of a 256-code transfer, signed, with their codes."""
    dnl, inl, lsb = linearity(range(256), volts)
    dnl_code = max(dnl, key=lambda code: abs(dnl[code]))
    inl_code = max(inl, key=lambda code: abs(inl[code]))
    return {"dnl": dnl[dnl_code], "dnl_code": dnl_code, "inl": inl[inl_code], "inl_code": inl_code,
            "lsb": lsb, "inl_all": inl}


# spectrum

def tone_codes(cycles=TONE_CYCLES, length=RECORD):
    """Full-scale sine of `cycles` periods in `length` samples, as codes."""
    phase = 2 * np.pi * cycles * np.arange(length) / length
    return np.rint(127.5 + 127.5 * np.sin(phase)).astype(int)


def sfdr_db(samples, tone_bin):
    """Tone bin over the largest other bin of a coherent spectrum (rectangular window, DC left out).

    A tone that is not on its bin leaks into its neighbours, which then count as spurs.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 16:
        raise MeasureError("a spectrum needs one record of 16 or more samples")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("the record holds a sample that is not finite")
    if not 0 < tone_bin < samples.size // 2:
        raise MeasureError(f"tone bin {tone_bin} lies outside the spectrum")
    spectrum = np.abs(np.fft.rfft(samples))
    tone = spectrum[tone_bin]
    largest = np.delete(spectrum, [0, tone_bin]).max()
    if tone <= 0 or largest <= 0:
        raise MeasureError("the spectrum has no tone, or nothing beside it")
    return float(20 * math.log10(tone / largest))


def noise_sigma(converter, codes):
    """Output noise at each code, interpolated between the codes where it was simulated."""
    points = {0x00: "00", 0x80: "80", 0xFF: "ff"}
    missing = [name for name in points.values() if name not in converter.noise]
    if missing:
        raise MeasureError(f"no noise at code 0x{' 0x'.join(missing)}")
    return np.interp(codes, list(points), [converter.noise[name] for name in points.values()])


def sfdr_dbc(converter, seed):
    """SFDR of the full-scale tone through the static transfer, with the output noise added."""
    codes = tone_codes()
    volts = transfer(converter)[codes]
    volts = volts + np.random.default_rng(seed).normal(size=codes.size) * noise_sigma(converter, codes)
    return sfdr_db(volts, TONE_CYCLES)


# placement and process gradients

def read_placement(path):
    """The placement table as rows of element names, first line the top row."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    table = [line.split() for line in path.read_text().splitlines() if line.split()]
    names = [name for row in table for name in row]
    unknown = sorted(set(names) - set(ELEMENTS) - {"DUMMY"})
    if unknown:
        raise MeasureError(f"{path}: unknown cells {' '.join(unknown)}")
    if len({len(row) for row in table}) != 1:
        raise MeasureError(f"{path}: rows of different lengths")
    counts = [names.count(element) for element in ELEMENTS]
    if counts != WEIGHTS:
        wrong = [f"{element} {count}" for element, count, weight in zip(ELEMENTS, counts, WEIGHTS) if count != weight]
        raise MeasureError(f"{path}: wrong unit counts: {', '.join(wrong)}")
    return table


def positions(table, column_pitch=COLUMN_PITCH_UM, row_pitch=ROW_PITCH_UM):
    """Centre of every cell relative to the array's centre, in um, with its name."""
    rows, columns = len(table), len(table[0])
    return [(name, (column - (columns - 1) / 2) * column_pitch, ((rows - 1) / 2 - row) * row_pitch)
            for row, names in enumerate(table) for column, name in enumerate(names)]


def element_sums(cells, factor):
    """Each element's current, in units, with every unit scaled by factor(x, y)."""
    sums = dict.fromkeys(ELEMENTS, 0.0)
    for name, x, y in cells:
        if name in sums:
            sums[name] += factor(x, y)
    return np.array([sums[element] for element in ELEMENTS])


def ideal_inl(currents):
    """Worst |INL| of a transfer that sums the element currents, loads and switches ideal."""
    volts = [float(np.dot(elements_on(code), currents)) for code in range(256)]
    return abs(worst(linearity(range(256), volts)[1].values()))


def linear_gradient_inl(cells, size, steps=180):
    """Worst INL over the directions of a linear gradient that changes the unit current by `size`
    (a fraction) from one edge of the array to the other."""
    results = []
    for step in range(steps):
        angle = math.pi * step / steps
        along = [x * math.cos(angle) + y * math.sin(angle) for _, x, y in cells]
        span = max(along) - min(along)
        if span > 0:
            factor = lambda x, y: 1 + size * (x * math.cos(angle) + y * math.sin(angle)) / span
            results.append(ideal_inl(element_sums(cells, factor)))
    if not results:
        raise MeasureError("the cells have no extent for a gradient")
    return max(results)


def quadratic_gradient_inl(cells, size):
    """INL of a gradient that grows with the square of the distance from the centre, by `size` at
    the farthest cell."""
    corner = max(x * x + y * y for _, x, y in cells)
    if corner == 0:
        raise MeasureError("the cells have no extent for a gradient")
    return ideal_inl(element_sums(cells, lambda x, y: 1 + size * (x * x + y * y) / corner))
