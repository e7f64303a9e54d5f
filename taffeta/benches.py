"""Stimuli of the transient benches and the figures each bench prints.

The decks include the stimulus files that `python3 -m taffeta.benches DIR`
writes, and the post scripts read back the same timing from here, so a code
sequence is defined once.
"""

import sys
from pathlib import Path

import numpy as np

from taffeta.measure import (
    ELEMENTS, MeasureError, crossing, largest_excursion, linearity, pick, read_named, read_vectors,
    selection_errors, settling_time, walk_errors, walk_step_code, window_mean, worst,
)

EDGE = 2e-9          # input rise and fall
CODE_PERIOD = 1e-6   # 1 MS/s
AVERAGE = 100e-9     # end of each code averaged by the codes bench
BAND = 1e-3          # 0.5 LSB of the differential output
LSB_NOMINAL = 50e-9

# ramp bench: a DC sweep of a code counter. The switch gates move from one code to the next over
# RAMP_SUBSTEPS points, so Newton starts each point close to its answer; the integer points are read.
RAMP_SUBSTEPS = 8

# codes bench: every major carry, the binary carries and both ends
CODES = sorted({0, 1, 2, 3, 4, 7, 8, 255} | {16 * k - 1 for k in range(1, 16)} | {16 * k for k in range(1, 16)})

# step bench: settle 0x7F to 0x80, the same step with D moving on CLK's rising edge, and a step
# with D moving just after that edge, which the register must not take until the next edge
STEP_CODES = [0x7F, 0x7F, 0x7F, 0x80, 0x80, 0x7F, 0x7F, 0x7F]
STEP_INDEX = 3
RACE_CODE = 0x80
RACE_AT = 8.5 * CODE_PERIOD
HOLD_AT = 12.5 * CODE_PERIOD + 0.3e-9
STEP_END = 14 * CODE_PERIOD

# walk bench: the tester runs the clock at 8 MHz and raises TEST after reset
WALK_CLOCK = 125e-9
WALK_RESET = 0.3e-6
WALK_TEST = 0.6e-6
WALK_HOLD = 4
WALK_END = WALK_TEST + (20 * WALK_HOLD + 8) * WALK_CLOCK


# devices probed in the core (instance names as xschem writes them)
UNITS = 256
PSP = "nsg13_lv_nmos"


def device(path, name, parameter):
    return f"@n.{path}.{name}.{PSP}[{parameter}]"


OP_ANALOG = "xdut.xanalog"


def op_saves():
    """.save lines for VDS and VDSAT of every switch, cascode and unit sink of the core under test."""
    core = OP_ANALOG
    names = []
    for index in range(len(ELEMENTS)):
        names += [f"{core}.xswitches.xmp{index}", f"{core}.xswitches.xmn{index}"]
    for unit in range(UNITS - 1):
        names += [f"{core}.xarray.xmc_{unit}_", f"{core}.xarray.xms_{unit}_"]
    lines = []
    for name in names:
        path, leaf = name.rsplit(".", 1)
        lines.append(f".save {device(path, leaf, 'vds')} {device(path, leaf, 'vdss')}")
    return "\n".join(lines) + "\n"


WALK_CORE = "xdut.xconverter.xcore"
WALK_SWITCHES = WALK_CORE + ".xanalog.xswitches"


def walk_saves():
    core = WALK_CORE
    names = ["xdut.tsel", "xdut.onehot"] + [f"xdut.t{bit}" for bit in range(8)]
    names += [f"{core}.gp{index}" for index in range(len(ELEMENTS))]
    names += [f"{core}.gn{index}" for index in range(len(ELEMENTS))]
    lines = [".save vforce#branch " + " ".join(f"v({name})" for name in names)]
    for index in range(len(ELEMENTS)):
        lines.append(f".save {device(WALK_SWITCHES, f'xmp{index}', 'ids')} "
                     f"{device(WALK_SWITCHES, f'xmn{index}', 'ids')}")
    return "\n".join(lines) + "\n"


# stimulus files

def pwl(name, node, points):
    pairs = " ".join(f"{time:.6g} {value}" for time, value in points)
    return f"{name} {node} 0 PWL({pairs})\n"


def bit_points(levels, times, vddd):
    """PWL points of one input that takes levels[i] from times[i] on, with EDGE-long ramps."""
    points = [(0.0, f"{{{vddd}*{levels[0]}}}")]
    for level, previous, time in zip(levels[1:], levels, times[1:]):
        if level != previous:
            points.append((time - EDGE / 2, f"{{{vddd}*{previous}}}"))
            points.append((time + EDGE / 2, f"{{{vddd}*{level}}}"))
    return points


def code_sources(codes, times):
    """D0..D7 sources (nodes d0_drive..d7_drive) that present codes[i] from times[i]."""
    text = ""
    for bit in range(8):
        levels = [(code >> bit) & 1 for code in codes]
        text += pwl(f"VD{bit}", f"d{bit}_drive", bit_points(levels, times, "vddd"))
    return text


def clock_source(period):
    """CLK (node clk_drive) low for the first half period, rising at period/2 + n period."""
    return (f"VCLK clk_drive 0 PULSE(0 {{vddd}} {period / 2 - EDGE / 2:.6g} {EDGE} {EDGE} "
            f"{period / 2 - EDGE:.6g} {period:.6g})\n")


def gate_pwl(levels):
    """pwl() points of a switch gate against the swept code: levels[c] at each integer code c,
    written only where the level changes, so the gate moves linearly between neighbouring codes."""
    points = [(0, levels[0])]
    for code in range(1, len(levels)):
        if levels[code] != levels[code - 1]:
            if points[-1][0] != code - 1:
                points.append((code - 1, levels[code - 1]))
            points.append((code, levels[code]))
    if points[-1][0] != len(levels) - 1:
        points.append((len(levels) - 1, levels[-1]))
    return ", ".join(f"{code}, {level}" for code, level in points)


def ramp_stimulus():
    """Switch gates (nodes gp_drive and gn_drive) as functions of the swept code V(code), 0 to 255.

    B0..B3 follow the code's low bits, and U_k turns on at code 16 k, as the decoder does.
    """
    text = "Vcode code 0 0\n"
    for index, element in enumerate(ELEMENTS):
        if element.startswith("B"):
            levels = [(code >> index) & 1 for code in range(256)]
        else:
            levels = [int(code >= 16 * int(element[1:])) for code in range(256)]
        on = gate_pwl(levels)
        text += f"BGP{index} gp{index}_drive 0 V = vddd * pwl(v(code), {on})\n"
        text += f"BGN{index} gn{index}_drive 0 V = vddd * (1 - pwl(v(code), {on}))\n"
    return text


def codes_stimulus():
    times = [index * CODE_PERIOD for index in range(len(CODES))]
    return code_sources(CODES, times) + clock_source(CODE_PERIOD)


def codes_stop():
    return (len(CODES) + 1) * CODE_PERIOD


def step_stimulus():
    codes = STEP_CODES + [RACE_CODE, 0x7F, 0x80]
    times = [index * CODE_PERIOD for index in range(len(STEP_CODES))] + [RACE_AT, 10 * CODE_PERIOD, HOLD_AT]
    return code_sources(codes, times) + clock_source(CODE_PERIOD)


def power_stimulus():
    codes = [0x00, 0xFF] * 11
    times = [index * CODE_PERIOD for index in range(len(codes))]
    return code_sources(codes, times) + clock_source(CODE_PERIOD)


def walk_stimulus():
    clock = clock_source(WALK_CLOCK)
    reset = pwl("VRST", "rst_drive", [(0, 0), (WALK_RESET, 0), (WALK_RESET + EDGE, "{vddd}")])
    test = pwl("VTEST", "test_drive", [(0, 0), (WALK_TEST, 0), (WALK_TEST + EDGE, "{vddd}")])
    return clock + reset + test + walk_saves()


STIMULI = {"ramp": ramp_stimulus, "codes": codes_stimulus, "step": step_stimulus, "power": power_stimulus, "walk": walk_stimulus,
           "op": op_saves}


def write_stimuli(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, make in STIMULI.items():
        text = f"* {name} bench stimulus, written by taffeta/benches.py\n" + make()
        (folder / f"{name}.spice").write_text(text)


# figures

def ramp_transfer(folder):
    """The output at each of the 256 codes of the ramp's DC sweep (the sweep's integer points)."""
    code, (vout,) = read_vectors(folder / "ramp.txt", 1)
    volts = []
    for value in range(256):
        at = np.flatnonzero(np.abs(code - value) < 0.25 / RAMP_SUBSTEPS)
        if at.size != 1:
            raise MeasureError(f"the ramp sweep has {at.size} points at code {value}, expected 1")
        volts.append(float(vout[at[0]]))
    return volts


def ramp_figures(folder):
    """Static transfer of all 256 codes."""
    dnl, inl, lsb = linearity(range(256), ramp_transfer(folder))
    return {"dnl_lsb": abs(worst(dnl.values())), "inl_lsb": abs(worst(inl.values())), "lsb_mv": lsb * 1e3}


def codes_figures(folder):
    """Output averaged over the end of each code of the sequence."""
    time, (vout,) = read_vectors(folder / "codes.txt", 1)
    volts = []
    for index in range(len(CODES)):
        end = (index + 2) * CODE_PERIOD
        volts.append(window_mean(time, vout, end - AVERAGE, end))
    dnl, inl, lsb = linearity(CODES, volts)
    return {"inl_lsb": abs(worst(inl.values())), "dnl_lsb": abs(worst(dnl.values())), "lsb_mv": lsb * 1e3}


def step_figures(folder):
    """Settling of 0x7F to 0x80, the code race and the common-source dip."""
    time, (vout, clk, line) = read_vectors(folder / "step.txt", 3)
    vddd = float(clk.max())
    release = crossing(time, clk, vddd / 2, (STEP_INDEX + 0.75) * CODE_PERIOD, rising=False)
    # the step is judged up to the next clock edge, whose own feedthrough is no part of it
    stop = release + 0.45 * CODE_PERIOD
    settle = settling_time(time, vout, release, stop, BAND)
    race_edge = crossing(time, clk, vddd / 2, RACE_AT - CODE_PERIOD / 4, rising=True)
    race_release = crossing(time, clk, vddd / 2, race_edge, rising=False)
    early = largest_excursion(time, vout, race_edge, race_release)
    hold_edge = crossing(time, clk, vddd / 2, HOLD_AT - CODE_PERIOD / 4, rising=True)
    hold_release = crossing(time, clk, vddd / 2, hold_edge, rising=False)
    before = window_mean(time, vout, hold_edge - 0.1 * CODE_PERIOD, hold_edge)
    after = window_mean(time, vout, hold_release + 0.4 * CODE_PERIOD, hold_release + 0.49 * CODE_PERIOD)
    settled_line = window_mean(time, line, stop - 0.05 * CODE_PERIOD, stop)
    inside = (time >= release) & (time <= release + 0.3 * CODE_PERIOD)
    dip = settled_line - float(line[inside].min())
    return {"settle_ns": settle * 1e9, "early_mv": early * 1e3, "hold_mv": abs(after - before) * 1e3,
            "cs_dip_mv": dip * 1e3}


def fs_figures(folder):
    """Change of the held pin's current from 0x00 to 0xFF, at the hold voltage and 50 mV either side."""
    sweep, vectors = read_vectors(folder / "fs.txt", 3)
    first = sweep == 0
    hold, low, high = (vector[first] for vector in vectors)
    if len(hold) != 3:
        raise MeasureError("fs needs three hold voltages (nominal, -50 mV, +50 mV)")
    full_scale = high - low
    if full_scale[0] <= 0:
        raise MeasureError("the held pin's current does not rise from 0x00 to 0xFF")
    shift = max(abs(full_scale[1:] - full_scale[0])) / full_scale[0]
    return {"ifs_ua": full_scale[0] * 1e6, "hold_shift_pct": shift * 100}


def power_figures(folder):
    """Supply current averaged over whole code periods: VDDA, VDDD and IREF."""
    time, currents = read_vectors(folder / "power.txt", 3)
    start, stop = 2 * CODE_PERIOD, 22 * CODE_PERIOD
    parts = [window_mean(time, current, start, stop) for current in currents]
    if min(parts) <= 0:
        raise MeasureError("a supply current is not positive")
    return {"idd_ua": sum(parts) * 1e6, "idda_ua": parts[0] * 1e6, "iddd_ua": parts[1] * 1e6}


def op_figures(folder):
    """Smallest VDS - VDSAT of the conducting switch and every cascode and unit, at 0x00 and 0xFF."""
    vectors = read_named(folder / "op.txt")
    sweep = vectors["scale"]
    if sorted(np.rint(sweep).tolist()) != [0.0, 1.0]:
        raise MeasureError("op needs exactly the points 0x00 and 0xFF")
    core = OP_ANALOG
    margins = {"switch": [], "cascode": [], "unit": []}
    for point, full in enumerate(np.rint(sweep) == 1):
        for index in range(len(ELEMENTS)):
            side = "xmp" if full else "xmn"
            path = f"{core}.xswitches"
            margins["switch"].append(pick(vectors, device(path, f"{side}{index}", "vds"))[point]
                                     - pick(vectors, device(path, f"{side}{index}", "vdss"))[point])
        for unit in range(UNITS - 1):
            for kind, leaf in (("cascode", f"xmc_{unit}_"), ("unit", f"xms_{unit}_")):
                path = f"{core}.xarray"
                margins[kind].append(pick(vectors, device(path, leaf, "vds"))[point]
                                     - pick(vectors, device(path, leaf, "vdss"))[point])
    figures = {f"{kind}_margin_mv": min(values) * 1e3 for kind, values in margins.items()}
    figures["margin_mv"] = min(figures.values())
    return figures


def walk_states(time, sequencer, vddd):
    """The sequencer's (TSEL, ONEHOT, T) held between consecutive output changes."""
    bits = [signal > vddd / 2 for signal in sequencer]
    runs, start = [], 0
    for index in range(1, len(time) + 1):
        if index == len(time) or any(bit[index] != bit[start] for bit in bits):
            tsel, onehot = bits[0][start], bits[1][start]
            code = sum(int(bit[start]) << position for position, bit in enumerate(bits[2:]))
            runs.append((time[start], time[index - 1], tsel, onehot, code))
            start = index
    return runs


def walk_steps(runs):
    """Start and end time of the all-off step and of each element's own step."""
    wanted = {(False, 0): "off"}
    wanted.update({(onehot, code): name for name in ELEMENTS for code, onehot in [walk_step_code(name)]})
    steps = {}
    for start, stop, tsel, onehot, code in runs:
        name = wanted.get((onehot, code))
        if tsel and name and name not in steps and stop - start > (WALK_HOLD - 1) * WALK_CLOCK:
            steps[name] = (start, stop)
    return steps


def walk_figures(folder):
    """Walk error against the probed element currents, and the switch states of every step."""
    vectors = read_named(folder / "walk.txt")
    time = vectors["scale"]
    core = WALK_CORE
    switches = WALK_SWITCHES
    # the tester sources the pin current into OUTP
    pin = -pick(vectors, "i(vforce)" if "i(vforce)" in vectors else "vforce#branch")
    sequencer = [pick(vectors, name) for name in ["xdut.tsel", "xdut.onehot"] + [f"xdut.t{bit}" for bit in range(8)]]
    elements = [pick(vectors, device(switches, f"xmp{index}", "ids")) + pick(vectors, device(switches, f"xmn{index}", "ids"))
                for index in range(len(ELEMENTS))]
    gp = [pick(vectors, f"{core}.gp{index}") for index in range(len(ELEMENTS))]
    gn = [pick(vectors, f"{core}.gn{index}") for index in range(len(ELEMENTS))]
    vddd = float(max(signal.max() for signal in gp + gn))
    steps = walk_steps(walk_states(time, sequencer, vddd))
    missing = [name for name in ["off"] + ELEMENTS if name not in steps]
    if missing:
        raise MeasureError(f"walk steps not seen: {' '.join(missing)}")

    pin_current, element_current, gates_high, expected = {}, {}, {}, {}
    for name, (start, stop) in steps.items():
        # the switches hold a step from one to two clocks after the sequencer moves
        window = (stop - 1.0 * WALK_CLOCK, stop + 0.9 * WALK_CLOCK)
        pin_current[name] = window_mean(time, pin, *window)
        if name != "off":
            index = ELEMENTS.index(name)
            element_current[name] = window_mean(time, elements[index], *window)
        gates_high[name] = set()
        for index, element in enumerate(ELEMENTS):
            high = np.interp(window[1], time, gp[index]) > vddd / 2
            low = np.interp(window[1], time, gn[index]) < vddd / 2
            if high and low:
                gates_high[name].add(element)
            elif high or low:
                gates_high[name].add(element + "?")
        expected[name] = None if name == "off" else name

    lsb = sum(element_current.values()) / 255
    errors = walk_errors(pin_current, element_current, lsb)
    wrong = selection_errors(gates_high, expected)
    return {"err_lsb": abs(worst(errors.values())), "select_errors": len(wrong), "lsb_na": lsb * 1e9}


POST = {"ramp": ramp_figures, "codes": codes_figures, "step": step_figures, "fs": fs_figures,
        "power": power_figures, "walk": walk_figures, "op": op_figures}


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: python3 -m taffeta.benches STIMULUS_FOLDER", file=sys.stderr)
        sys.exit(2)
    write_stimuli(sys.argv[1])
