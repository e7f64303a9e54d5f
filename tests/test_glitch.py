import numpy as np
import pytest

from taffeta import benches, figures
from taffeta.measure import MeasureError, glitch_impulse, tail_tau

from test_measure import TAU, step_table, write_named


def kicked_table(kick, glitch=0.0):
    """The synthetic step with `kick` volts more at the release, decaying through the output pole.
    Its clock has 2 ns edges centred on the half periods, so CLK falls through VDDD/2 exactly where
    the step starts."""
    table = step_table(glitch=glitch)
    time = table["time"]
    half = benches.CODE_PERIOD / 2
    corners = np.arange(0, benches.STEP_END + half, half)
    levels = np.arange(corners.size) % 2 * 1.2
    table["clk"] = np.interp(time, np.repeat(corners, 2) + np.tile([-1e-9, 1e-9], corners.size),
                             np.repeat(np.roll(levels, 1), 2) * np.tile([1, 0], corners.size)
                             + np.repeat(levels, 2) * np.tile([0, 1], corners.size))
    release = benches.STEP_AT + benches.CODE_PERIOD
    after = (time >= release) & (time < release + benches.CODE_PERIOD)
    extra = np.where(after, kick * np.exp(-np.clip(time - release, 0, None) / TAU), 0.0)
    table["outn"] = table["outn"] + extra / 2
    table["outp"] = table["outp"] - extra / 2
    return table


def test_a_first_order_step_has_no_glitch_impulse(tmp_path):
    write_named(tmp_path / "step.txt", kicked_table(0.0))
    values = figures.step_figures(tmp_path)
    assert values["tau_ns"] == pytest.approx(TAU * 1e9, rel=0.01)
    assert values["glitch_nvs"] < 0.001


@pytest.mark.parametrize("kick", [1e-3, -0.5e-3])
def test_glitch_impulse_of_a_charge_kick(tmp_path, kick):
    write_named(tmp_path / "step.txt", kicked_table(kick))
    values = figures.step_figures(tmp_path)
    assert values["tau_ns"] == pytest.approx(TAU * 1e9, rel=0.01)
    assert values["glitch_nvs"] == pytest.approx(abs(kick) * TAU * 1e9, rel=0.03)


@pytest.mark.parametrize("glitch", [5e-3, -5e-3])
def test_glitch_impulse_of_a_late_pulse(tmp_path, glitch):
    write_named(tmp_path / "step.txt", kicked_table(0.0, glitch=glitch))
    # the pulse covers two points of the 1 ns grid, so the trapezoid gives it 2 ns
    assert figures.step_figures(tmp_path)["glitch_nvs"] == pytest.approx(abs(glitch) * 2e-9 * 1e9, rel=0.05)


@pytest.mark.parametrize("sign", [1, -1])
def test_glitch_impulse_counts_both_lobes_of_either_step(sign):
    time = np.arange(0, 500e-9, 0.25e-9)
    ideal = sign * 2e-3 * (1 - np.exp(-time / TAU))
    lobes = np.where((time > 100e-9) & (time <= 110e-9), 1e-3, 0.0) - np.where((time > 200e-9) & (time <= 204e-9),
                                                                            2e-3, 0.0)
    area = glitch_impulse(time, ideal + lobes, 0, 450e-9, 0.0, sign * 2e-3, TAU)
    assert area == pytest.approx(10e-9 * 1e-3 + 4e-9 * 2e-3, rel=0.03)


def test_tail_tau_refuses_a_tail_that_crosses_or_grows():
    time = np.linspace(0, 200e-9, 401)
    with pytest.raises(MeasureError, match="crosses"):
        tail_tau(time, 1e-3 * np.cos(time / 30e-9), 0, 200e-9, 0.0)
    with pytest.raises(MeasureError, match="decay"):
        tail_tau(time, 1e-3 * np.exp(time / 100e-9), 0, 200e-9, 0.0)
    with pytest.raises(MeasureError, match="few points"):
        tail_tau(time, time, 300e-9, 400e-9, 0.0)


def test_glitch_impulse_refuses_a_window_outside_the_run():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasureError):
        glitch_impulse(time, time, 50e-9, 150e-9, 0.0, 1.0, TAU)
    with pytest.raises(MeasureError):
        glitch_impulse(time, time, 0, 100e-9, 0.0, 1.0, 0.0)


def test_step_with_a_glitch_that_never_decays_fails(tmp_path):
    table = step_table()
    release = benches.STEP_AT + benches.CODE_PERIOD
    time = table["time"]
    ring = (time > release) & (time < release + 200e-9)
    table["outn"][ring] += 2e-3 * np.sin((time[ring] - release) / 10e-9)
    write_named(tmp_path / "step.txt", table)
    with pytest.raises(MeasureError):
        figures.step_figures(tmp_path)
