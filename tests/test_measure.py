import math
import re
from pathlib import Path

import numpy as np
import pytest

from taffeta import benches, figures
from taffeta.measure import (
    ELEMENTS, MeasureError, linearity, read_table, selection_errors, settling_time, walk_errors, walk_step_code,
    window_mean, worst,
)


def write_vectors(path, scale, vectors):
    with open(path, "w") as stream:
        for index, value in enumerate(scale):
            stream.write(" ".join(f"{value:.12e} {vector[index]:.12e}" for vector in vectors) + "\n")


# linearity

def ramp_with_step(sign):
    codes = np.arange(256)
    volts = 2e-3 * codes + 0.6e-3 * (codes >= 128)
    return codes, sign * volts


@pytest.mark.parametrize("sign", [1, -1])
def test_dnl_of_one_wide_step_rising_and_falling(sign):
    dnl, inl, lsb = linearity(*ramp_with_step(sign))
    assert dnl[128] == pytest.approx(0.3, abs=0.005)
    assert max(abs(value) for code, value in dnl.items() if code != 128) < 0.002
    assert math.copysign(1, lsb) == sign
    assert abs(lsb) == pytest.approx((2 * 255 + 0.6) / 255 * 1e-3)


def test_inl_of_a_bow():
    codes = np.arange(256)
    volts = 2e-3 * (codes + 0.5 * np.sin(np.pi * codes / 255))
    dnl, inl, lsb = linearity(codes, volts)
    assert worst(inl.values()) == pytest.approx(0.5, abs=0.002)
    assert inl[0] == 0 and inl[255] == pytest.approx(0)


def test_linearity_of_a_subset_keeps_dnl_to_neighbours():
    codes = [0, 1, 2, 15, 16, 255]
    volts = [2e-3 * code + (0.4e-3 if code >= 16 else 0) for code in codes]
    dnl, inl, lsb = linearity(codes, volts)
    assert sorted(dnl) == [1, 2, 16]
    assert dnl[16] == pytest.approx(0.2, abs=0.005)


def test_linearity_refuses_bad_input():
    with pytest.raises(MeasureError):
        linearity([0, 1, 1], [0, 1, 2])
    with pytest.raises(MeasureError):
        linearity([0, 255], [1.0, 1.0])
    with pytest.raises(MeasureError):
        linearity([0], [1.0])


@pytest.mark.parametrize("values, expected", [([0.1, -0.3], -0.3), ([-0.3, 0.1], -0.3), ([0.3, -0.1], 0.3),
                                              ([-0.1, 0.3], 0.3)])
def test_worst_in_both_orders(values, expected):
    assert worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        worst([])


# tables

def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_table(tmp_path / "none.txt", 2)


@pytest.mark.parametrize("text", ["1 2\n3 x\n", "1 2\n3\n", "", "1 nan\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_table(path, 2)


# transients

TAU = 43e-9


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_of_an_exponential(sign):
    time = np.linspace(0, 1e-6, 20001)
    start = 100e-9
    value = sign * 30e-3 * (1 - np.exp(-np.clip(time - start, 0, None) / TAU))
    settle = settling_time(time, value, start, 1e-6, 1e-3)
    assert settle == pytest.approx(TAU * math.log(30), rel=0.01)


def test_settling_sees_a_late_glitch():
    time = np.linspace(0, 1e-6, 10001)
    value = np.where((time > 400e-9) & (time < 410e-9), 5e-3, 0.0)
    assert settling_time(time, value, 0, 1e-6, 1e-3) == pytest.approx(410e-9, abs=1e-9)


def test_settling_that_never_ends_fails():
    time = np.linspace(0, 1e-6, 1001)
    value = np.where(time > 0.95e-6, 5e-3, 0.0) + np.where(time > 0.99e-6, -5e-3, 0)
    with pytest.raises(MeasureError):
        settling_time(time, np.sin(time * 2e8) * 5e-3 + value, 0, 1e-6, 1e-3)


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 1, 11)
    assert window_mean(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        window_mean(time, time, 0.5, 1.5)


# walk

def walk_inputs(extra):
    pin = {"off": 1e-6}
    element = {}
    for index, name in enumerate(ELEMENTS):
        element[name] = 50e-9 * (1 << index if index < 4 else 16)
        pin[name] = pin["off"] + element[name] + extra.get(name, 0)
    return pin, element


@pytest.mark.parametrize("extra", [{"B1": 4e-9, "U7": -2e-9}, {"U7": 4e-9, "B1": -2e-9}])
def test_walk_error_worst_in_both_orders(extra):
    pin, element = walk_inputs(extra)
    errors = walk_errors(pin, element, 50e-9)
    assert worst(errors.values()) == pytest.approx(0.08)
    assert errors[min(extra, key=extra.get)] == pytest.approx(-0.04)


def test_walk_with_a_missing_step_fails():
    pin, element = walk_inputs({})
    del pin["U15"]
    with pytest.raises(MeasureError, match="U15"):
        walk_errors(pin, element, 50e-9)


def test_selection_catches_a_crossed_element():
    expected = {"off": None, "U1": "U1", "U2": "U2"}
    good = {"off": set(), "U1": {"U1"}, "U2": {"U2"}}
    crossed = {"off": set(), "U1": {"U2"}, "U2": {"U1"}}
    assert selection_errors(good, expected) == []
    assert selection_errors(crossed, expected) == ["U1", "U2"]
    assert selection_errors({"off": {"B0?"}}, {"off": None}) == ["off"]


# bench figures from synthetic tables

def ramp_run(volts, settle=20e-9):
    """The ramp bench's transient: each code of ramp_order() held RAMP_HOLD, reached with a short
    exponential from the previous code."""
    hold = benches.RAMP_HOLD
    order = benches.ramp_order()
    time = np.arange(0, len(order) * hold + 1e-12, 5e-9)
    vout = np.zeros_like(time)
    previous = volts[order[0]]
    for step, code in enumerate(order):
        inside = (time >= step * hold) & (time <= (step + 1) * hold)
        elapsed = time[inside] - step * hold
        vout[inside] = volts[code] + (previous - volts[code]) * np.exp(-elapsed / settle)
        previous = volts[code]
    return time, vout


def test_ramp_figures(tmp_path):
    codes, volts = ramp_with_step(1)
    time, vout = ramp_run(volts)
    write_vectors(tmp_path / "ramp.txt", time, [vout])
    values = figures.ramp_figures(tmp_path)
    assert values["dnl_lsb"] == pytest.approx(0.3, abs=0.005)
    assert values["lsb_mv"] == pytest.approx(2.0, abs=0.01)


def test_ramp_transfer_reads_each_code_at_the_end_of_its_hold(tmp_path):
    codes, volts = ramp_with_step(-1)
    time, vout = ramp_run(volts, settle=50e-9)
    write_vectors(tmp_path / "ramp.txt", time, [vout])
    assert figures.ramp_transfer(tmp_path) == pytest.approx(list(volts), abs=1e-6)


def test_ramp_transfer_sees_a_code_that_has_not_settled(tmp_path):
    codes, volts = ramp_with_step(1)
    time, vout = ramp_run(volts)
    late = benches.ramp_order().index(200)
    end = (late + 1) * benches.RAMP_HOLD
    vout[(time > end - 2 * benches.RAMP_READ) & (time < end)] += 1e-3
    write_vectors(tmp_path / "ramp.txt", time, [vout])
    assert figures.ramp_transfer(tmp_path)[200] == pytest.approx(volts[200] + 1e-3, abs=1e-4)


def test_ramp_figures_refuse_a_short_run(tmp_path):
    codes, volts = ramp_with_step(1)
    time, vout = ramp_run(volts)
    keep = time < 200e-6
    write_vectors(tmp_path / "ramp.txt", time[keep], [vout[keep]])
    with pytest.raises(MeasureError):
        figures.ramp_figures(tmp_path)


def test_ramp_order_changes_one_element_a_step():
    order = benches.ramp_order()
    assert sorted(order) == list(range(256))
    levels = benches.element_levels(order)
    for step in range(1, 256):
        assert sum(element[step] != element[step - 1] for element in levels) == 1


def test_ramp_inputs_follow_the_order():
    text = benches.ramp_stimulus()
    assert sum(line.startswith("VD") for line in text.splitlines()) == 19
    b1 = next(line for line in text.splitlines() if line.startswith("VD1 "))
    # B1 first turns on at the third code of the order (0, 1, 3)
    assert b1.startswith("VD1 d1_drive 0 PWL(0 {vddd*0} 1.99e-06 {vddd*0} 2.01e-06 {vddd*1}")


def test_ramp_deck_runs_as_long_as_the_figures_read():
    deck = (Path(__file__).resolve().parents[1] / "benches" / "ramp.sp").read_text()
    stop = re.search(r"^tran \S+ (\S+)u", deck, re.M).group(1)
    assert float(stop) * 1e-6 == pytest.approx(benches.ramp_stop())


def codes_waveform(bow):
    time = np.arange(0, benches.codes_stop() + 10e-9, 2e-9)
    vout = np.zeros_like(time)
    for index, code in enumerate(benches.CODES):
        start = benches.codes_end(index) - benches.CODE_PERIOD + 5e-9
        level = 2e-3 * (code + bow * np.sin(np.pi * code / 255))
        vout[time >= start] = level
    return time, vout


def test_codes_figures(tmp_path):
    write_vectors(tmp_path / "codes.txt", *codes_waveform(0.4)[:1], [codes_waveform(0.4)[1]])
    values = figures.codes_figures(tmp_path)
    assert values["inl_lsb"] == pytest.approx(0.4, abs=0.01)
    assert values["lsb_mv"] == pytest.approx(2.0, abs=0.01)


def step_table(race_move=0.0, hold_move=0.0, glitch=0.0, droop=0.02):
    """A synthetic step run: the output settles with TAU after the release, then the race and hold steps."""
    period = benches.CODE_PERIOD
    time = np.arange(0, benches.STEP_END, 1e-9)
    clk = np.where((time % period) >= period / 2, 1.2, 0.0)
    release = benches.STEP_AT + period
    vout = 254e-3 + 2e-3 * (time >= release) * (1 - np.exp(-np.clip(time - release, 0, None) / TAU))
    vout[time >= release + period] = 254e-3
    vout[(time > release + 300e-9) & (time < release + 303e-9)] += glitch
    vout[(time > benches.RACE_AT + 50e-9) & (time < benches.RACE_AT + 60e-9)] += race_move
    vout[time > benches.HOLD_AT + 0.5 * period + 10e-9] += hold_move
    line = 0.6 - 0.1 * ((time > release) & (time < release + 20e-9))
    vswh = 0.9 - droop * ((time > release + 2e-9) & (time < release + 30e-9))
    return {"time": time, "outn": vout / 2, "outp": -vout / 2, "clk": clk, figures.STEP_LINE: line,
            figures.STEP_VSWH: vswh}


@pytest.mark.parametrize("hold_move", [0.0, -2e-3])
def test_step_figures(tmp_path, hold_move):
    write_named(tmp_path / "step.txt", step_table(3e-3, hold_move))
    values = figures.step_figures(tmp_path)
    assert values["hold_mv"] == pytest.approx(abs(hold_move) * 1e3, abs=0.01)
    assert values["settle_ns"] == pytest.approx(TAU * math.log(2) * 1e9, abs=2)
    assert values["early_mv"] == pytest.approx(3.0, abs=0.01)
    assert values["cs_dip_mv"] == pytest.approx(100, abs=0.5)
    assert values["vswh_droop_mv"] == pytest.approx(20, abs=0.01)
    assert values["glitch_mv"] == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("glitch", [5e-3, -7e-3])
def test_step_glitch_from_the_settled_value(tmp_path, glitch):
    write_named(tmp_path / "step.txt", step_table(glitch=glitch))
    assert figures.step_figures(tmp_path)["glitch_mv"] == pytest.approx(abs(glitch) * 1e3, abs=0.01)


def test_step_without_the_switch_rail_fails(tmp_path):
    table = step_table()
    del table[figures.STEP_VSWH]
    write_named(tmp_path / "step.txt", table)
    with pytest.raises(MeasureError, match="VSWH"):
        figures.step_figures(tmp_path)


def test_fs_figures(tmp_path):
    write_vectors(tmp_path / "fs.txt", [0, 1] * 3, [[1.07, 1.07, 1.02, 1.02, 1.12, 1.12], [-1e-6] * 6,
                                                    [11.75e-6, 11.75e-6, 11.76e-6, 11.76e-6, 11.74e-6, 11.74e-6]])
    values = figures.fs_figures(tmp_path)
    assert values["ifs_ua"] == pytest.approx(12.75)
    assert values["hold_shift_pct"] == pytest.approx(100 * 0.01 / 12.75)


def test_fs_figures_refuse_a_falling_current(tmp_path):
    write_vectors(tmp_path / "fs.txt", [0, 1] * 3, [[1.07] * 6, [11e-6] * 6, [1e-6] * 6])
    with pytest.raises(MeasureError):
        figures.fs_figures(tmp_path)


def array_netlist():
    """A cut-down array: one cascode and unit under each element line."""
    ports = " ".join(ELEMENTS)
    lines = [f".subckt array VSS VBN VBC {ports}"]
    for index, element in enumerate(ELEMENTS):
        lines.append(f"XMC_{index}_ {element} VBC TAIL_{index}_ VSS sg13_lv_nmos w=1u l=4u")
        lines.append(f"XMS_{index}_ TAIL_{index}_ VBN VSS VSS sg13_lv_nmos w=1u l=40u")
    return "\n".join(lines + [".ends"]) + "\n"


def power_table(worst_element, worst_volts, celsius=27.0):
    time = np.linspace(0, benches.POWER_END, 8051)
    table = {"time": time, "vdda#branch": np.full_like(time, -13e-6), "vddd#branch": np.full_like(time, -1e-6),
             "viref#branch": np.full_like(time, -1.6e-6), "celsius": np.full_like(time, celsius),
             "vddd": np.full_like(time, 1.2), "xdut.vddl": np.full_like(time, 1.199)}
    for index, element in enumerate(ELEMENTS):
        line = np.full_like(time, 0.45)
        if element == worst_element:
            line[(time > 3e-6) & (time < 3.1e-6)] = 0.1 + worst_volts
        table[f"{benches.POWER_ANALOG}.line_{element.lower()}"] = line
        table[f"{benches.POWER_ANALOG}.xarray.tail_{index}_"] = np.full_like(time, 0.1)
    return table


@pytest.mark.parametrize("first, second", [("B1", "U9"), ("U9", "B1")])
def test_power_figures(tmp_path, first, second):
    (tmp_path / "array.spice").write_text(array_netlist())
    table = power_table(first, 0.2)
    table[f"{benches.POWER_ANALOG}.line_{second.lower()}"][100:110] = 0.1 + 0.25
    write_named(tmp_path / "power.txt", table)
    values = figures.power_figures(tmp_path, tmp_path / "array.spice")
    assert values["idd_ua"] == pytest.approx(15.6)
    assert values["iddd_ua"] == pytest.approx(1.0)
    thermal = 4 * 1.380649e-23 * 300.15 / 1.602176634e-19
    assert values["line_margin_mv"] == pytest.approx((0.2 - thermal) * 1e3, abs=0.01)
    assert values["vddl_droop_mv"] == pytest.approx(1, rel=1e-6)


@pytest.mark.parametrize("first, second", [(1.5e-6, 4.5e-6), (4.5e-6, 1.5e-6)])
def test_vddl_droop_is_the_deepest_dip(tmp_path, first, second):
    (tmp_path / "array.spice").write_text(array_netlist())
    table = power_table("B1", 0.2)
    time = table["time"]
    table["xdut.vddl"][np.abs(time - first) < 5e-9] = 1.2 - 0.04
    table["xdut.vddl"][np.abs(time - second) < 5e-9] = 1.2 - 0.025
    # the pulses that clear HOLD come before the toggling and do not count
    table["xdut.vddl"][np.abs(time - 0.1e-6) < 5e-9] = 1.0
    write_named(tmp_path / "power.txt", table)
    assert figures.power_figures(tmp_path, tmp_path / "array.spice")["vddl_droop_mv"] == pytest.approx(40, rel=1e-6)


def test_power_figures_refuse_a_missing_vddl(tmp_path):
    (tmp_path / "array.spice").write_text(array_netlist())
    table = power_table("B1", 0.2)
    del table["xdut.vddl"]
    write_named(tmp_path / "power.txt", table)
    with pytest.raises(MeasureError, match="vddl"):
        figures.power_figures(tmp_path, tmp_path / "array.spice")


def test_power_figures_refuse_a_missing_unit_drain(tmp_path):
    (tmp_path / "array.spice").write_text(array_netlist())
    table = power_table("B0", 0.2)
    del table[f"{benches.POWER_ANALOG}.xarray.tail_7_"]
    write_named(tmp_path / "power.txt", table)
    with pytest.raises(MeasureError, match="tail_7_"):
        figures.power_figures(tmp_path, tmp_path / "array.spice")


def test_power_figures_refuse_an_array_without_cascodes(tmp_path):
    (tmp_path / "array.spice").write_text(array_netlist().replace(" VBC TAIL_3_", " VBN TAIL_3_"))
    write_named(tmp_path / "power.txt", power_table("B0", 0.2))
    with pytest.raises(MeasureError, match="B3"):
        figures.power_figures(tmp_path, tmp_path / "array.spice")


def test_power_figures_refuse_a_short_run(tmp_path):
    (tmp_path / "array.spice").write_text(array_netlist())
    table = power_table("B0", 0.2)
    keep = table["time"] < 3.5e-6
    write_named(tmp_path / "power.txt", {name: vector[keep] for name, vector in table.items()})
    with pytest.raises(MeasureError, match="whole"):
        figures.power_figures(tmp_path, tmp_path / "array.spice")


def write_named(path, vectors):
    names = list(vectors)
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        for index in range(len(vectors[names[0]])):
            stream.write(" ".join(f"{vectors[name][index]:.12e}" for name in names) + "\n")


def walk_table(crossed):
    """A synthetic walk: the sequencer's outputs, the tester's pin, the probed element currents and
    the switch gates of every step."""
    clock, vddd = benches.WALK_CLOCK, 1.2
    steps = [("off", 0, False)] + [(name, *walk_step_code(name)) for name in ELEMENTS]
    time = np.arange(0, benches.WALK_TEST + (len(steps) + 4) * benches.WALK_HOLD * clock, 5e-9)
    table = {"time": time, "vforce#branch": np.full_like(time, -1e-6)}
    names = ["xdut.tsel", "xdut.onehot"] + [f"xdut.t{bit}" for bit in range(8)]
    table.update({name: np.zeros_like(time) for name in names})
    for index, element in enumerate(ELEMENTS):
        current = 50e-9 * (1 << index if index < 4 else 16)
        table[benches.sense_current(element)] = np.full_like(time, current)
        table[f"{benches.WALK_CORE}.gp{index}"] = np.zeros_like(time)
        table[f"{benches.WALK_CORE}.gn{index}"] = np.full_like(time, vddd)
    first = benches.WALK_TEST + 3 * clock
    for number, (name, code, onehot) in enumerate(steps):
        start = first + number * benches.WALK_HOLD * clock
        held = (time >= start) & (time < start + benches.WALK_HOLD * clock)
        analog = (time >= start + 1.5 * clock) & (time < start + (benches.WALK_HOLD + 1.5) * clock)
        table["xdut.tsel"][held] = vddd
        table["xdut.onehot"][held] = vddd * onehot
        for bit in range(8):
            table[f"xdut.t{bit}"][held] = vddd * ((code >> bit) & 1)
        if name == "off":
            continue
        index = ELEMENTS.index(name)
        on = crossed.get(index, index)
        current = table[benches.sense_current(name)][0]
        table["vforce#branch"][analog] -= current + (2e-9 if name == "U3" else 0)
        table[f"{benches.WALK_CORE}.gp{on}"][analog], table[f"{benches.WALK_CORE}.gn{on}"][analog] = vddd, 0
    return table


def test_walk_figures(tmp_path):
    write_named(tmp_path / "walk.txt", walk_table({}))
    values = figures.walk_figures(tmp_path)
    lsb = sum(50e-9 * (1 << index if index < 4 else 16) for index in range(19)) / 255
    assert values["err_lsb"] == pytest.approx(2e-9 / lsb, rel=0.01)
    assert values["lsb_na"] == pytest.approx(50, rel=0.01)
    assert values["select_errors"] == 0


def test_walk_error_takes_its_sign_from_the_pin(tmp_path):
    table = walk_table({})
    table["vforce#branch"] = -2e-6 - (table["vforce#branch"] + 1e-6)
    write_named(tmp_path / "walk.txt", table)
    # the pin now falls where an element turns on, so every element reads twice its current low
    assert figures.walk_figures(tmp_path)["err_lsb"] == pytest.approx(2 * 16 + 2e-9 / 50e-9, rel=0.01)


def test_walk_figures_catch_crossed_unary_elements(tmp_path):
    write_named(tmp_path / "walk.txt", walk_table({4: 5, 5: 4}))
    assert figures.walk_figures(tmp_path)["select_errors"] == 2


def test_walk_figures_refuse_a_short_run(tmp_path):
    table = walk_table({})
    keep = table["time"] < benches.WALK_TEST + 30 * benches.WALK_CLOCK
    write_named(tmp_path / "walk.txt", {name: vector[keep] for name, vector in table.items()})
    with pytest.raises(MeasureError, match="not seen"):
        figures.walk_figures(tmp_path)


def test_walk_figures_refuse_a_missing_probe(tmp_path):
    table = walk_table({})
    del table[benches.sense_current("U7")]
    write_named(tmp_path / "walk.txt", table)
    with pytest.raises(MeasureError, match="vsense_u7"):
        figures.walk_figures(tmp_path)


def exit_table(delay, between=None):
    """Gates of a walk exit: U15 alone until `delay` clocks after TEST falls, then the firmware
    code's thermometer, with an optional wrong state `between` for the clock before."""
    clock, vddd = benches.WALK_CLOCK, 1.2
    time = np.arange(0, benches.WALK_END, 1e-9)
    fall = benches.EXIT_AT
    table = {"time": time, "test": np.where((time > benches.WALK_TEST) & (time < fall), vddd, 0.0),
             "clk": np.where(np.mod(time, clock) >= clock / 2, vddd, 0.0)}
    final = benches.thermometer(benches.EXIT_CODE)
    for index, element in enumerate(ELEMENTS):
        on = np.where(time < fall + delay * clock, element == benches.EXIT_STEP, element in final)
        if between is not None:
            middle = (time >= fall + (delay - 1) * clock) & (time < fall + delay * clock)
            on = np.where(middle, element in between, on)
        table[f"{benches.WALK_CORE}.gp{index}"] = vddd * on
        table[f"{benches.WALK_CORE}.gn{index}"] = vddd * (1 - on)
    return table


@pytest.mark.parametrize("delay", [2.6, 3.9])
def test_walk_exit_within_four_clocks(tmp_path, delay):
    write_named(tmp_path / "walk.txt", exit_table(delay))
    values = figures.walkexit_figures(tmp_path)
    assert values["exit_errors"] == 0
    assert values["exit_clocks"] == pytest.approx(delay, abs=0.01)


def test_walk_exit_late_counts_every_element_still_wrong(tmp_path):
    write_named(tmp_path / "walk.txt", exit_table(4.6))
    values = figures.walkexit_figures(tmp_path)
    # B0, B1 and U1 to U12 are on at 0xC3, and U15 is still on
    assert values["exit_errors"] == 15
    assert values["exit_clocks"] == pytest.approx(4.6, abs=0.01)


def test_walk_exit_catches_the_firmware_code_taken_one_hot(tmp_path):
    write_named(tmp_path / "walk.txt", exit_table(4.5, between={"B0", "B1", "U12"}))
    # the one-hot decode of 0xC3 leaves U1 to U11 off after the bound
    assert figures.walkexit_figures(tmp_path)["exit_errors"] == 11


def test_walk_exit_that_never_ends_prints_no_latency(tmp_path):
    table = exit_table(2.0)
    table[f"{benches.WALK_CORE}.gp3"][-5:] = 1.2
    table[f"{benches.WALK_CORE}.gn3"][-5:] = 0.0
    write_named(tmp_path / "walk.txt", table)
    values = figures.walkexit_figures(tmp_path)
    assert values["exit_errors"] == 1 and "exit_clocks" not in values


def test_walk_exit_refuses_a_walk_not_in_its_step(tmp_path):
    table = exit_table(2.0)
    table[f"{benches.WALK_CORE}.gp18"][:] = 0.0
    table[f"{benches.WALK_CORE}.gn18"][:] = 1.2
    write_named(tmp_path / "walk.txt", table)
    with pytest.raises(MeasureError, match="U15"):
        figures.walkexit_figures(tmp_path)


def test_walk_exit_refuses_a_missing_test_input(tmp_path):
    table = exit_table(2.0)
    del table["test"]
    write_named(tmp_path / "walk.txt", table)
    with pytest.raises(MeasureError, match="test"):
        figures.walkexit_figures(tmp_path)


def test_stimuli_are_written(tmp_path):
    benches.write_stimuli(tmp_path, array_netlist())
    text = (tmp_path / "codes.spice").read_text()
    assert text.count("PWL(") == 10 and "VCLK" in text and "VEDGE" in text and "VPREROLL" in text
    assert "VTEST" in (tmp_path / "walk.spice").read_text()
    assert "wake_stop" in (tmp_path / "wake.spice").read_text() and "pd_stop" in (tmp_path / "pd.spice").read_text()
    power = (tmp_path / "power.spice").read_text()
    assert power.count(f"{benches.POWER_ANALOG}.xarray.tail_") == 19 and "line_u15)" in power


def test_step_breakpoints_cover_the_settling_window():
    line = next(line for line in benches.step_stimulus().splitlines() if line.startswith("VBREAK"))
    times = [float(word) for word in line[line.index("(") + 1:-1].split()[0::2]]
    release = benches.STEP_AT + benches.CODE_PERIOD
    inside = [time for time in times if release <= time <= release + benches.SETTLE_WINDOW]
    assert max(np.diff(inside)) <= benches.BREAK_SPACING * 1.001
    assert inside[0] == release and inside[-1] >= release + benches.SETTLE_WINDOW - benches.BREAK_SPACING


def test_walk_exit_falls_in_its_step_after_the_sampling_edge():
    clock = benches.WALK_CLOCK
    step = benches.WALK_STEPS.index(benches.EXIT_STEP)
    start = benches.WALK_FIRST + step * benches.WALK_HOLD * clock
    assert start + clock < benches.EXIT_AT < start + (benches.WALK_HOLD - 1) * clock
    assert 0 < benches.EXIT_AT % clock < 0.1 * clock


# command line

def test_command_prints_figures(tmp_path, capsys):
    from taffeta.figures import main
    codes, volts = ramp_with_step(1)
    time, vout = ramp_run(volts)
    write_vectors(tmp_path / "ramp.txt", time, [vout])
    (tmp_path / "run.log").write_text("Using KLU as Direct Linear Solver\n")
    assert main(["ramp", str(tmp_path)]) == 0
    assert "dnl_lsb = 0.29" in capsys.readouterr().out


def test_command_fails_without_a_table(tmp_path, monkeypatch):
    from taffeta.figures import main
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    (tmp_path / "run.log").write_text("Using KLU as Direct Linear Solver\n")
    assert main(["ramp", str(tmp_path)]) == 1
    assert main(["ramp"]) == 2
    assert main(["nobench", str(tmp_path)]) == 2


def test_fs_figures_refuse_two_holds(tmp_path):
    write_vectors(tmp_path / "fs.txt", [0, 1] * 2, [[1.07] * 4, [1e-6] * 4, [13e-6] * 4])
    with pytest.raises(MeasureError, match="three hold"):
        figures.fs_figures(tmp_path)


def test_step_ignores_the_next_clock_edge(tmp_path):
    table = step_table()
    next_edge = benches.STEP_AT + 1.5 * benches.CODE_PERIOD
    table["outn"][(table["time"] > next_edge) & (table["time"] < next_edge + 5e-9)] += 3e-3
    write_named(tmp_path / "step.txt", table)
    values = figures.step_figures(tmp_path)
    assert values["settle_ns"] == pytest.approx(TAU * math.log(2) * 1e9, abs=2)
    assert values["glitch_mv"] == pytest.approx(2.0, abs=0.01)


def test_walk_exit_refuses_a_missing_clock(tmp_path):
    table = exit_table(2.0)
    del table["clk"]
    write_named(tmp_path / "walk.txt", table)
    with pytest.raises(MeasureError, match="clk"):
        figures.walkexit_figures(tmp_path)
