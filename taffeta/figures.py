"""Figures of each bench, printed as `name = value` for the sign-off.

Run after a deck as `python3 -m taffeta.figures BENCH [RUN_FOLDER]`; the run folder defaults to
$SIGNOFF_DIR.
"""

import os
import sys
from pathlib import Path

import numpy as np

from taffeta.benches import (
    AVERAGE, BAND, CODES, CODE_PERIOD, EXIT_ALLOWANCE, EXIT_CLOCKS, EXIT_CODE, EXIT_STEP, HOLD_AT, LSB_VOLTS,
    PD_AVERAGE, PD_END, POWER_ANALOG, VDDL_UP, WAKE_CORE, WAKE_DRIFT, WAKE_END, WAKE_TAIL,
    POWER_AVERAGE_FROM, RACE_AT, RAMP_EDGE, RAMP_HOLD, RAMP_READ, REF_BAND, REF_END, REF_STEP,
    REF_STEP_AT, SETTLE_WINDOW, STEP_AT, THERMAL_VOLTS_PER_KELVIN, WALK_CLOCK, WALK_CORE,
    WALK_HOLD, WALK_STEPS, WALK_TEST, codes_end, ramp_order, sense_current,
    thermometer, unit_drains,
)
from taffeta.benches import FS_EVENTS, FS_LEAST
from taffeta.measure import (
    ELEMENTS, MeasureError, crossing, glitch_impulse, largest_excursion, linearity, pick, read_named, read_vectors,
    selection_errors, settling_time, switch_states, tail_tau, walk_errors, walk_step_code, window_mean, worst,
)


def ramp_window(step):
    """The window read at the end of a ramp step's hold, before the next input edge starts."""
    end = (step + 1) * RAMP_HOLD - RAMP_EDGE / 2
    return end - RAMP_READ, end


def ramp_transfer(folder):
    """The output at each of the 256 codes, averaged over the end of the code's hold."""
    time, (vout,) = read_vectors(folder / "ramp.txt", 1)
    volts = [0.0] * 256
    for step, code in enumerate(ramp_order()):
        volts[code] = window_mean(time, vout, *ramp_window(step))
    return volts


def ramp_figures(folder):
    """Static transfer of all 256 codes."""
    dnl, inl, lsb = linearity(range(256), ramp_transfer(folder))
    return {"dnl_lsb": abs(worst(dnl.values())), "inl_lsb": abs(worst(inl.values())), "lsb_mv": lsb * 1e3}


def codes_figures(folder):
    """Output averaged over the end of each code of the sequence."""
    time, (vout,) = read_vectors(folder / "codes.txt", 1)
    volts = [window_mean(time, vout, codes_end(index) - AVERAGE, codes_end(index)) for index in range(len(CODES))]
    dnl, inl, lsb = linearity(CODES, volts)
    return {"inl_lsb": abs(worst(inl.values())), "dnl_lsb": abs(worst(dnl.values())), "lsb_mv": lsb * 1e3}


# The glitch impulse is the area beyond a first-order step with the output pole's time constant,
# fitted to the step's tail. R times C moves 10 % with the sheet resistance and the output carries
# some 0.1 pF beyond the bench's 2 pF, and with a 2 mV step each nanosecond of tau is 0.002 nV s.
# The glitch's own charge decays through the same pole, so the tail gives its rate. The fit starts
# after the switches' fast edge and ends while the tail is well above the settled value's error.
GLITCH_TAIL = (20e-9, 120e-9)

STEP_LINE = "xdut.xcore.xanalog.line_u8"
STEP_VSWH = "xdut.xcore.vswh"


def released_step(time, vout, clk):
    """The step registered on CLK's first rise after STEP_AT and released on its next fall: the
    register and release times, the end of the window, the settled level, the settling time to
    BAND and the peak excursion from the settled level after the register's edge."""
    vddd = float(clk.max())
    register = crossing(time, clk, vddd / 2, STEP_AT, rising=True)
    release = crossing(time, clk, vddd / 2, register, rising=False)
    stop = release + SETTLE_WINDOW
    settle = settling_time(time, vout, release, stop, BAND)
    settled = window_mean(time, vout, stop - SETTLE_WINDOW / 10, stop)
    inside = (time >= register) & (time <= stop)
    glitch = float(np.max(np.abs(vout[inside] - settled)))
    return register, release, stop, settled, settle, glitch


def step_figures(folder):
    """Settling and glitch of 0x7F to 0x80, the code race and hold, the common-source dip and the
    droop of the switch drivers' rail."""
    vectors = read_named(folder / "step.txt")
    time = vectors["scale"]
    vout = pick(vectors, "outn") - pick(vectors, "outp")
    clk, line = pick(vectors, "clk"), pick(vectors, STEP_LINE)
    vddd = float(clk.max())
    register, release, stop, settled, settle, glitch = released_step(time, vout, clk)
    inside = (time >= register) & (time <= stop)

    race_edge = crossing(time, clk, vddd / 2, RACE_AT - CODE_PERIOD / 4, rising=True)
    race_release = crossing(time, clk, vddd / 2, race_edge, rising=False)
    early = largest_excursion(time, vout, race_edge, race_release)
    hold_edge = crossing(time, clk, vddd / 2, HOLD_AT - CODE_PERIOD / 4, rising=True)
    hold_release = crossing(time, clk, vddd / 2, hold_edge, rising=False)
    before = window_mean(time, vout, hold_edge - 0.1 * CODE_PERIOD, hold_edge)
    after = window_mean(time, vout, hold_release + 0.4 * CODE_PERIOD, hold_release + 0.49 * CODE_PERIOD)

    settled_line = window_mean(time, line, stop - 0.05 * CODE_PERIOD, stop)
    dip = settled_line - float(line[(time >= release) & (time <= release + 0.3 * CODE_PERIOD)].min())

    if STEP_VSWH not in vectors:
        raise MeasureError(f"v({STEP_VSWH}) is not in step.txt: the core has no VSWH rail to judge")
    vswh = vectors[STEP_VSWH]
    droop = window_mean(time, vswh, register - 0.1 * CODE_PERIOD, register) - float(vswh[inside].min())

    initial = window_mean(time, vout, release - SETTLE_WINDOW / 10, release)
    tau = tail_tau(time, vout, release + GLITCH_TAIL[0], release + GLITCH_TAIL[1], settled)
    impulse = glitch_impulse(time, vout, release, stop, initial, settled, tau)
    return {"settle_ns": settle * 1e9, "glitch_mv": glitch * 1e3, "early_mv": early * 1e3,
            "hold_mv": abs(after - before) * 1e3, "cs_dip_mv": dip * 1e3, "vswh_droop_mv": droop * 1e3,
            "glitch_nvs": impulse * 1e9, "tau_ns": tau * 1e9}


def macrostep_figures(folder):
    """Settling and glitch of 0x7F to 0x80 on the extracted macro, read at its pins."""
    vectors = read_named(folder / "macrostep.txt")
    time = vectors["scale"]
    vout = pick(vectors, "outn") - pick(vectors, "outp")
    _, _, _, _, settle, glitch = released_step(time, vout, pick(vectors, "clk"))
    return {"settle_ns": settle * 1e9, "glitch_mv": glitch * 1e3}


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


def power_figures(folder, array_netlist=None):
    """Supply current averaged over whole code periods (VDDA, VDDD and IREF), the element lines'
    lowest margin above what the cascodes need and VDDL's largest drop below VDDD over the toggling.
    The unit drains come from the netlist that was simulated (the run's cells.spice) unless another
    is given."""
    array_netlist = array_netlist or folder / "cells.spice"
    vectors = read_named(folder / "power.txt")
    time = vectors["scale"]
    start = POWER_AVERAGE_FROM
    stop = start + 2 * CODE_PERIOD * ((time[-1] - start) // (2 * CODE_PERIOD))
    if stop <= start:
        raise MeasureError("the power run holds no whole toggling period")
    parts = [window_mean(time, -pick(vectors, f"{supply}#branch"), start, stop) for supply in ("vdda", "vddd", "viref")]
    if min(parts) <= 0:
        raise MeasureError("a supply current is not positive")

    try:
        drains = unit_drains(Path(array_netlist).read_text())
    except (OSError, ValueError) as error:
        raise MeasureError(f"unit drains: {error}") from None
    kelvin = float(np.mean(pick(vectors, "celsius"))) + 273.15
    need = 4 * THERMAL_VOLTS_PER_KELVIN * kelvin
    toggling = time >= CODE_PERIOD / 2
    margins = []
    for element, nets in drains.items():
        line = pick(vectors, f"{POWER_ANALOG}.line_{element.lower()}")
        for net in nets:
            headroom = line - pick(vectors, f"{POWER_ANALOG}.xarray.{net}")
            margins.append(float(headroom[toggling].min()) - need)
    droop = pick(vectors, "vddd") - pick(vectors, "xdut.vddl")
    return {"idd_ua": sum(parts) * 1e6, "idda_ua": parts[0] * 1e6, "iddd_ua": parts[1] * 1e6,
            "line_margin_mv": min(margins) * 1e3, "vddl_droop_mv": float(droop[toggling].max()) * 1e3}


def refstep_figures(folder):
    """Overshoot and settling of the output current after IREF steps up by REF_STEP."""
    time, (current,) = read_vectors(folder / "refstep.txt", 1)
    before = window_mean(time, current, REF_STEP_AT - 1e-6, REF_STEP_AT)
    final = window_mean(time, current, REF_END - 0.05 * (REF_END - REF_STEP_AT), REF_END)
    step = final - before
    if not 0.5 * REF_STEP < step / before < 1.5 * REF_STEP:
        raise MeasureError(f"the output current moved by {100 * step / before:.3g} %, "
                           f"not near the {100 * REF_STEP:g} % of the reference step")
    after = time >= REF_STEP_AT
    overshoot = (float(current[after].max()) - final) / step
    settle = settling_time(time, current, REF_STEP_AT, REF_END, REF_BAND * step)
    return {"overshoot_pct": overshoot * 100, "settle_us": settle * 1e6, "step_pct": 100 * step / before}


def pd_figures(folder):
    """Supply current in power-down with the clock running, over whole clock periods."""
    vectors = read_named(folder / "pd.txt")
    time = vectors["scale"]
    if time[-1] < PD_END * (1 - 1e-6):
        raise MeasureError(f"the pd run ends at {time[-1] * 1e6:.4g} us, before its averaging window's end")
    analog = window_mean(time, -pick(vectors, "vdda#branch"), *PD_AVERAGE)
    idd = analog + window_mean(time, -pick(vectors, "vddd#branch"), *PD_AVERAGE)
    if idd <= 0 or analog <= 0:
        raise MeasureError(f"in power-down VDDA takes {analog * 1e9:.4g} nA and both supplies {idd * 1e9:.4g} nA: "
                           "a supply is fed backwards")
    clock = pick(vectors, "clk")
    if clock.max() - clock.min() < 0.5 * float(np.max(pick(vectors, "pd"))):
        raise MeasureError("CLK does not run in the pd run")
    return {"idd_ua": idd * 1e6, "idda_ua": analog * 1e6,
            "vddl_mv": window_mean(time, pick(vectors, "xdut.vddl"), *PD_AVERAGE) * 1e3}


def wake_figures(folder):
    """Wake-up at 0xFF: VDDL's rise and VDDD's inrush after PD falls, the output until HOLD clears,
    then the time until the output stays within 0.5 LSB of its settled level, and the peak beyond it."""
    vectors = read_named(folder / "wake.txt")
    time = vectors["scale"]
    if time[-1] < WAKE_END * (1 - 1e-6):
        raise MeasureError(f"the wake run ends at {time[-1] * 1e6:.4g} us, before its end at {WAKE_END * 1e6:.4g} us")
    vout = pick(vectors, "outn") - pick(vectors, "outp")
    vddd = pick(vectors, "vddd")
    pd = crossing(time, pick(vectors, "pd"), float(vddd[0]) / 2, 0.0, rising=False)
    vddl = pick(vectors, "xdut.vddl")
    up = crossing(time, vddl - VDDL_UP * vddd, 0.0, pd, rising=True)
    inrush = -pick(vectors, "vddd#branch")[(time >= pd) & (time <= up + 100e-9)]
    released = crossing(time, pick(vectors, "xdut.xconverter.hold"), float(vddd[0]) / 2, pd, rising=False)
    held = (time >= pd) & (time <= released)
    vswh = pick(vectors, f"{WAKE_CORE}.vswh")[held]
    gates = [pick(vectors, f"{WAKE_CORE}.{side}{index}")[held] for side in ("gp", "gn") for index in range(len(ELEMENTS))]
    gate_drop = max(float(np.max(vswh - gate)) for gate in gates)

    settled = window_mean(time, vout, WAKE_END - WAKE_TAIL, WAKE_END)
    earlier = window_mean(time, vout, WAKE_END - WAKE_DRIFT - WAKE_TAIL, WAKE_END - WAKE_DRIFT)
    if settled < 100 * LSB_VOLTS:
        raise MeasureError(f"the output at the end of the wake run is {settled * 1e3:.4g} mV, not near full scale")
    if abs(settled - earlier) > BAND / 4:
        raise MeasureError(f"the output still moves {abs(settled - earlier) * 1e3:.3g} mV in the last "
                           f"{WAKE_DRIFT * 1e6:g} us of the wake run, so it has no settled level")
    waking = time >= pd
    outside = np.nonzero(np.abs(vout[waking] - settled) > BAND)[0]
    wake = float(time[waking][outside[-1]] - pd) if outside.size else 0.0
    return {"wake_us": wake * 1e6, "overshoot_lsb": max(0.0, float(vout[waking].max()) - settled) / LSB_VOLTS,
            "vddl_rise_ns": (up - pd) * 1e9, "inrush_ma": float(inrush.max()) * 1e3,
            "hold_zero_mv": float(np.abs(vout[held]).max()) * 1e3, "hold_gates_mv": gate_drop * 1e3,
            "hold_release_us": (released - pd) * 1e6,
            "settled_mv": settled * 1e3}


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


def walk_gates(vectors):
    """GP and GN of every element in the walk top, and the VDDD level they swing to."""
    gp = [pick(vectors, f"{WALK_CORE}.gp{index}") for index in range(len(ELEMENTS))]
    gn = [pick(vectors, f"{WALK_CORE}.gn{index}") for index in range(len(ELEMENTS))]
    return gp, gn, float(max(signal.max() for signal in gp + gn))


def walk_figures(folder):
    """Walk error against the element currents probed at the array, and the switch states of every step."""
    vectors = read_named(folder / "walk.txt")
    time = vectors["scale"]
    # the tester sources the pin current into OUTP
    pin = -pick(vectors, "vforce#branch")
    sequencer = [pick(vectors, name) for name in ["xdut.tsel", "xdut.onehot"] + [f"xdut.t{bit}" for bit in range(8)]]
    elements = [pick(vectors, sense_current(element)) for element in ELEMENTS]
    gp, gn, vddd = walk_gates(vectors)
    steps = walk_steps(walk_states(time, sequencer, vddd))
    missing = [name for name in WALK_STEPS if name not in steps]
    if missing:
        raise MeasureError(f"walk steps not seen: {' '.join(missing)}")

    pin_current, element_current, gates_high, expected = {}, {}, {}, {}
    for name, (start, stop) in steps.items():
        # The switches hold a step from one to two clocks after the sequencer moves. The window is
        # two whole clock periods away from any edge, so the charge of each clock edge cancels.
        window = (stop - 1.25 * WALK_CLOCK, stop + 0.75 * WALK_CLOCK)
        pin_current[name] = window_mean(time, pin, *window)
        if name != "off":
            element_current[name] = window_mean(time, elements[ELEMENTS.index(name)], *window)
        on = switch_states([np.interp(window[1], time, signal) for signal in gp],
                           [np.interp(window[1], time, signal) for signal in gn], vddd)
        gates_high[name] = {element if state == 1 else element + "?"
                            for element, state in zip(ELEMENTS, on) if state != 0}
        expected[name] = None if name == "off" else name

    lsb = sum(element_current.values()) / 255
    errors = walk_errors(pin_current, element_current, lsb)
    wrong = selection_errors(gates_high, expected)
    return {"err_lsb": abs(worst(errors.values())), "select_errors": len(wrong), "lsb_na": lsb * 1e9}


def walkexit_figures(folder):
    """Switch gates after TEST falls in the middle of the last unary step, against the firmware code's
    thermometer."""
    vectors = read_named(folder / "walk.txt")
    time = vectors["scale"]
    gp, gn, vddd = walk_gates(vectors)
    fall = crossing(time, pick(vectors, "test"), vddd / 2, WALK_TEST + WALK_CLOCK, rising=False)
    states = np.array(switch_states(gp, gn, vddd))

    before = states[:, np.searchsorted(time, fall - 0.25 * WALK_CLOCK)]
    if [element for element, state in zip(ELEMENTS, before) if state != 0] != [EXIT_STEP]:
        raise MeasureError(f"the walk does not hold {EXIT_STEP} alone when TEST falls")
    want = np.array([[1 if element in thermometer(EXIT_CODE) else 0] for element in ELEMENTS])
    wrong = np.any(states != want, axis=0)
    clk = pick(vectors, "clk")
    edge = crossing(time, clk, vddd / 2, fall, rising=False)
    for _ in range(EXIT_CLOCKS - 1):
        edge = crossing(time, clk, vddd / 2, edge + WALK_CLOCK / 4, rising=False)
    after = time >= edge + EXIT_ALLOWANCE
    if np.count_nonzero(after) < 2:
        raise MeasureError("the run ends too soon after TEST falls")

    figures = {"exit_errors": int(np.count_nonzero(np.any(states[:, after] != want, axis=1)))}
    if not wrong[-1]:
        last = time[np.flatnonzero(wrong)[-1]] if wrong.any() else fall
        figures["exit_clocks"] = (last - fall) / WALK_CLOCK
    return figures


# full-scale step

def fsstep_figures(folder):
    """Settling of 0x00 to 0xFF and of 0xFF to 0x00, each from its releasing clock edge."""
    vectors = read_named(folder / "fsstep.txt")
    time = vectors["scale"]
    vout = pick(vectors, "outn") - pick(vectors, "outp")
    clk = pick(vectors, "clk")
    vddd = float(clk.max())
    figures = {}
    for (moved, _), name in zip(FS_EVENTS[1:], ("rise", "fall")):
        register = crossing(time, clk, vddd / 2, moved, rising=True)
        release = crossing(time, clk, vddd / 2, register, rising=False)
        stop = release + SETTLE_WINDOW
        before = window_mean(time, vout, release - SETTLE_WINDOW / 10, release)
        after = window_mean(time, vout, stop - SETTLE_WINDOW / 10, stop)
        figures[f"{name}_mv"] = (after - before) * 1e3
        figures[f"{name}_ns"] = settling_time(time, vout, release, stop, BAND) * 1e9
    # a step far short of full scale means a code was lost, not a fast settling
    if figures["rise_mv"] < FS_LEAST * 1e3 or figures["fall_mv"] > -FS_LEAST * 1e3:
        raise MeasureError(f"the output moved {figures['rise_mv']:.4g} and {figures['fall_mv']:.4g} mV, "
                           f"not a full-scale step up and down")
    figures["settle_ns"] = max(figures["rise_ns"], figures["fall_ns"])
    return figures


POST = {"ramp": ramp_figures, "codes": codes_figures, "step": step_figures, "fs": fs_figures,
        "power": power_figures, "walk": lambda folder: {**walk_figures(folder), **walkexit_figures(folder)},
        "refstep": refstep_figures, "pd": pd_figures, "wake": wake_figures, "fsstep": fsstep_figures,
        "macrostep": macrostep_figures}


# decks that set KLU, whose run must say that ngspice used it
KLU_BENCHES = {"ramp", "codes", "step", "fsstep", "power", "pd", "wake", "walk", "macrostep"}


def check_solver(log_path):
    try:
        log = log_path.read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"no ngspice log to check the solver: {error}") from None
    if "Using KLU" not in log:
        raise MeasureError(f"{log_path.name} does not say 'Using KLU', so the deck ran on another solver")


def print_figures(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if len(argv) not in (1, 2) or argv[0] not in POST or not folder:
        print(f"usage: python3 -m taffeta.figures {{{','.join(POST)}}} [RUN_FOLDER]", file=sys.stderr)
        return 2
    try:
        if argv[0] in KLU_BENCHES:
            check_solver(Path(folder) / "run.log")
        values = POST[argv[0]](Path(folder))
    except MeasureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    print_figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
