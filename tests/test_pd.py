import math
from pathlib import Path

import numpy as np
import pytest

from taffeta import benches, blocks, figures
from taffeta.benches import ELEMENTS, PD_AVERAGE, PD_END, WAKE_CORE, WAKE_END, WAKE_RISES, WAKE_UP
from taffeta.measure import MeasureError
from test_measure import ramp_run, ramp_with_step, write_named, write_vectors

FULL = 0.51   # 0xFF on the nominal LSB
VDD = 1.2


# power-down current

def pd_table(vdda=40e-9, vddd=10e-9, clock=True):
    time = np.linspace(0, PD_END, 30001)
    # the supplies deliver current, so their branch currents are negative
    spike = np.where(np.abs(time - 1.5e-6) < 2e-9, -1e-6, 0.0)
    return {"time": time, "vdda#branch": np.full_like(time, -vdda), "vddd#branch": -vddd + spike,
            "clk": np.where((time % 1e-6 > 0.5e-6) & clock, VDD, 0.0), "pd": np.full_like(time, VDD),
            "xdut.vddl": np.full_like(time, 0.01)}


def run_pd(tmp_path, **table):
    write_named(tmp_path / "pd.txt", pd_table(**table))
    return figures.pd_figures(tmp_path)


def test_power_down_current_adds_both_supplies(tmp_path):
    values = run_pd(tmp_path, vdda=40e-9, vddd=10e-9)
    # the 1 uA, 4 ns spike on VDDD adds 2 nA over the two periods
    assert values["idd_ua"] == pytest.approx(0.052, rel=0.01)
    assert values["idda_ua"] == pytest.approx(0.04, rel=1e-6)
    values = run_pd(tmp_path, vdda=10e-9, vddd=70e-9)
    assert values["idd_ua"] == pytest.approx(0.082, rel=0.01)
    assert values["idda_ua"] == pytest.approx(0.01, rel=1e-6)
    assert values["vddl_mv"] == pytest.approx(10, rel=1e-6)


def test_power_down_current_of_the_wrong_sign_fails(tmp_path):
    with pytest.raises(MeasureError, match="backwards"):
        run_pd(tmp_path, vdda=-40e-9, vddd=-10e-9)
    with pytest.raises(MeasureError, match="backwards"):
        run_pd(tmp_path, vdda=-40e-9, vddd=100e-9)


def test_power_down_current_without_a_clock_fails(tmp_path):
    with pytest.raises(MeasureError, match="CLK"):
        run_pd(tmp_path, clock=False)


def test_a_pd_run_cut_short_fails(tmp_path):
    table = pd_table()
    keep = table["time"] < PD_AVERAGE[1] - 0.5e-6
    write_named(tmp_path / "pd.txt", {name: vector[keep] for name, vector in table.items()})
    with pytest.raises(MeasureError, match="before"):
        figures.pd_figures(tmp_path)


def test_a_missing_supply_fails(tmp_path):
    table = pd_table()
    del table["vddd#branch"]
    write_named(tmp_path / "pd.txt", table)
    with pytest.raises(MeasureError):
        figures.pd_figures(tmp_path)


# wake-up

def wake_table(tau=8e-6, bump=0.0, full=FULL, drift=0.0, gate_dip=0.0, gate_dip_at=None, rise=10e-9,
               release=WAKE_RISES[1]):
    marks = [WAKE_UP, WAKE_UP + rise, release]
    time = np.unique(np.concatenate((np.linspace(0, WAKE_END, 44001),
                                     np.linspace(WAKE_UP - 10e-9, WAKE_UP + 100e-9, 551), marks)))
    since = np.clip(time - release, 0, None)
    vout = full * (1 - np.exp(-since / tau)) + bump * np.exp(-((since - 20e-6) / 2e-6) ** 2)
    vout += drift * (time / WAKE_END) ** 8
    vout[time < release] = 2e-5
    # VDDL rises linearly over `rise` after PD falls, drawing 3 mA meanwhile
    vddl = np.clip((time - WAKE_UP) / rise, 0, 1) * VDD
    inrush = np.where((time > WAKE_UP) & (time < WAKE_UP + rise), 3e-3, 1e-6)
    table = {"time": time, "outp": 1.2 - vout / 2, "outn": 1.2 + vout / 2,
             "pd": VDD * np.clip((WAKE_UP + 1e-9 - time) / 2e-9, 0, 1), "vddd": np.full_like(time, VDD), "vddd#branch": -inrush,
             "xdut.vddl": vddl, "xdut.xconverter.hold": np.where(time < release, VDD, 0.0),
             f"{WAKE_CORE}.vswh": np.full_like(time, 0.95)}
    for side in ("gp", "gn"):
        for index in range(len(ELEMENTS)):
            table[f"{WAKE_CORE}.{side}{index}"] = np.where(time < release, 0.95, 0.0)
    if gate_dip_at is not None:
        gate = table[f"{WAKE_CORE}.{gate_dip_at}"]
        gate[(time > WAKE_UP) & (time < WAKE_UP + 50e-9)] -= gate_dip
    return table


def run_wake(tmp_path, **table):
    write_named(tmp_path / "wake.txt", wake_table(**table))
    return figures.wake_figures(tmp_path)


def test_wake_of_an_exponential(tmp_path):
    values = run_wake(tmp_path, tau=8e-6)
    release = WAKE_RISES[1] - WAKE_UP
    assert values["wake_us"] == pytest.approx((release + 8e-6 * math.log(FULL / 1e-3)) * 1e6, rel=0.01)
    assert values["overshoot_lsb"] == pytest.approx(0, abs=1e-3)
    assert values["settled_mv"] == pytest.approx(FULL * 1e3, rel=1e-3)
    assert values["hold_release_us"] == pytest.approx(release * 1e6, rel=1e-3)


def test_supply_rise_and_inrush(tmp_path):
    values = run_wake(tmp_path, rise=20e-9)
    assert values["vddl_rise_ns"] == pytest.approx(18, rel=0.02)
    assert values["inrush_ma"] == pytest.approx(3, rel=1e-6)
    values = run_wake(tmp_path, rise=40e-9)
    assert values["vddl_rise_ns"] == pytest.approx(36, rel=0.02)


def test_output_and_gates_while_held(tmp_path):
    values = run_wake(tmp_path)
    assert values["hold_zero_mv"] == pytest.approx(0.02, rel=1e-6)
    assert values["hold_gates_mv"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("first, second", [("gp3", "gn12"), ("gn12", "gp3")])
def test_the_lowest_gate_while_held(tmp_path, first, second):
    table = wake_table(gate_dip=0.03, gate_dip_at=first)
    table[f"{WAKE_CORE}.{second}"][(table["time"] > WAKE_UP) & (table["time"] < WAKE_UP + 20e-9)] -= 0.01
    write_named(tmp_path / "wake.txt", table)
    assert figures.wake_figures(tmp_path)["hold_gates_mv"] == pytest.approx(30, rel=1e-6)


def test_overshoot_beyond_the_settled_level(tmp_path):
    values = run_wake(tmp_path, tau=2e-6, bump=0.02)
    assert values["overshoot_lsb"] == pytest.approx(10, rel=0.01)
    assert values["wake_us"] > 20


def test_an_output_still_moving_at_the_end_fails(tmp_path):
    with pytest.raises(MeasureError, match="moves"):
        run_wake(tmp_path, drift=5e-3)


def test_an_output_that_never_wakes_fails(tmp_path):
    with pytest.raises(MeasureError, match="full scale"):
        run_wake(tmp_path, full=0.0)


def test_a_wake_run_cut_short_fails(tmp_path):
    table = wake_table()
    keep = table["time"] < WAKE_END - 20e-6
    write_named(tmp_path / "wake.txt", {name: vector[keep] for name, vector in table.items()})
    with pytest.raises(MeasureError, match="before"):
        figures.wake_figures(tmp_path)


def test_a_wake_run_without_a_gate_fails(tmp_path):
    table = wake_table()
    del table[f"{WAKE_CORE}.gn18"]
    write_named(tmp_path / "wake.txt", table)
    with pytest.raises(MeasureError):
        figures.wake_figures(tmp_path)


def test_vddl_that_never_collapsed_fails(tmp_path):
    table = wake_table()
    table["xdut.vddl"] = np.full_like(table["time"], VDD)
    write_named(tmp_path / "wake.txt", table)
    with pytest.raises(MeasureError, match="rising"):
        figures.wake_figures(tmp_path)


# stimuli

def pwl_times(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name))
    return np.array([float(word) for word in line[line.index("(") + 1:-1].split()[0::2]])


def assert_edge_covered(breaks, start):
    """Breakpoints at most EDGE_SPACING apart from before the edge starts until after it ends."""
    near = breaks[(breaks > start - 2e-9) & (breaks < start + benches.EDGE + 2e-9)]
    assert near.size >= 10 and np.max(np.diff(near)) <= benches.EDGE_SPACING * 1.001
    assert near[0] <= start - 0.25e-9 and near[-1] >= start + benches.EDGE + 0.25e-9


def test_pd_run_starts_in_power_down_with_the_clock_running():
    text = benches.pd_stimulus()
    assert "VPD pd_drive 0 PWL(0 {vddd})" in text
    clock = pwl_times(text, "VCLK")
    rises = clock[1::4] + benches.EDGE / 2
    assert len(rises) == benches.PD_PERIODS and rises[0] == pytest.approx(benches.CODE_PERIOD / 2)
    assert PD_AVERAGE[0] >= rises[0] and PD_AVERAGE[1] <= PD_END
    edges = pwl_times(text, "VEDGE")
    for edge in np.arange(1, 2 * benches.PD_PERIODS + 1) * benches.CODE_PERIOD / 2:
        assert_edge_covered(edges, edge - benches.EDGE / 2)


def test_wake_clock_rises_twice_after_power_down_ends():
    text = benches.wake_stimulus()
    down = pwl_times(text, "VPD")
    assert down[1] < WAKE_UP < down[2]
    rises = pwl_times(text, "VCLK")[1::4] + benches.EDGE / 2
    assert len(rises) == 3 and rises[0] > WAKE_UP + 100e-9 and rises[-1] < WAKE_UP + 5e-6
    assert WAKE_END - WAKE_UP > 100e-6
    breaks = pwl_times(text, "VBREAK")
    near = breaks[(breaks >= WAKE_UP) & (breaks <= WAKE_UP + 30e-9)]
    assert near.size >= 150 and np.max(np.diff(near)) <= benches.WAKE_SUPPLY_STEP * 1.001


@pytest.mark.parametrize("make", [benches.codes_stimulus, benches.step_stimulus, benches.fsstep_stimulus])
def test_converter_benches_clear_hold_before_the_first_code(make):
    text = make()
    pulses = pwl_times(text, "VPREROLL")
    rises = pulses[1::4] + benches.EDGE / 2
    assert len(rises) == 2 and rises[-1] + benches.PREROLL_WIDTH < benches.CODE_PERIOD / 2 - 100e-9
    edges = pwl_times(text, "VEDGE")
    for edge in benches.preroll_edges():
        assert_edge_covered(edges, edge - benches.EDGE / 2)


# solver

def test_every_deck_that_sets_klu_is_checked_and_no_other():
    root = Path(__file__).resolve().parent.parent
    setting = {deck.stem for deck in (root / "benches").glob("*.sp") if ".options klu" in deck.read_text()}
    # the pin timing command checks each of its own runs with the same check
    assert setting == figures.KLU_BENCHES | {"pintime"}
    assert "check_solver(" in (root / "taffeta" / "pintime.py").read_text()
    assert "ramp" in setting
    # KLU breaks .noise, so the model's and the agree bench's block simulations stay on Sparse
    assert "noise " in blocks.block_deck("header.spice", "cells.spice")
    assert "klu" not in blocks.block_deck("header.spice", "cells.spice").lower()


def write_pd(folder):
    write_named(folder / "pd.txt", pd_table())


def write_ramp(folder):
    time, vout = ramp_run(ramp_with_step(1)[1])
    write_vectors(folder / "ramp.txt", time, [vout])


@pytest.mark.parametrize("bench, write, figure", [("pd", write_pd, "idd_ua"), ("ramp", write_ramp, "dnl_lsb")])
@pytest.mark.parametrize("log, status", [("Using KLU as Direct Linear Solver\n", 0),
                                         ("Using SPARSE 1.3 as Direct Linear Solver\n", 1), (None, 1)])
def test_a_klu_run_must_say_so(tmp_path, capsys, bench, write, figure, log, status):
    write(tmp_path)
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    assert figures.main([bench, str(tmp_path)]) == status
    assert (f"{figure} = " in capsys.readouterr().out) == (status == 0)
