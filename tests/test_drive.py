import math
import re
from pathlib import Path

import numpy as np
import pytest

from taffeta import benches, figures
from taffeta.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
FULL_SCALE = 12.75e-6


def write_vectors(path, scale, vectors):
    with open(path, "w") as stream:
        for index, value in enumerate(scale):
            stream.write(" ".join(f"{value:.12e} {vector[index]:.12e}" for vector in vectors) + "\n")


def step_response(time, zeta, omega):
    """Unit step response of a second-order loop, starting at REF_STEP_AT."""
    t = np.clip(time - benches.REF_STEP_AT, 0, None)
    if zeta < 1:
        damped = omega * math.sqrt(1 - zeta ** 2)
        phase = math.acos(zeta)
        return 1 - np.exp(-zeta * omega * t) * np.sin(damped * t + phase) / math.sqrt(1 - zeta ** 2)
    return 1 - np.exp(-omega * t)


def refstep_table(tmp_path, response, stop=None):
    time = np.arange(0, (stop or benches.REF_END) + 1e-9, 10e-9)
    current = FULL_SCALE * (1 + benches.REF_STEP * response(time))
    write_vectors(tmp_path / "refstep.txt", time, [current])


@pytest.mark.parametrize("zeta, expected", [(0.4, 25.38), (0.6, 9.48)])
def test_refstep_overshoot_of_a_second_order_loop(tmp_path, zeta, expected):
    refstep_table(tmp_path, lambda time: step_response(time, zeta, 2 * math.pi * 200e3))
    values = figures.refstep_figures(tmp_path)
    assert values["overshoot_pct"] == pytest.approx(expected, abs=0.1)
    assert values["step_pct"] == pytest.approx(10, abs=0.01)


def test_refstep_first_order_has_no_overshoot_and_settles_in_4_6_tau(tmp_path):
    tau = 2e-6
    refstep_table(tmp_path, lambda time: 1 - np.exp(-np.clip(time - benches.REF_STEP_AT, 0, None) / tau))
    values = figures.refstep_figures(tmp_path)
    assert values["overshoot_pct"] == pytest.approx(0, abs=0.01)
    assert values["settle_us"] == pytest.approx(tau * math.log(1 / benches.REF_BAND) * 1e6, rel=0.01)


def two_bumps(first, second):
    def response(time):
        value = (time >= benches.REF_STEP_AT + 10e-9).astype(float)
        value[(time > 8e-6) & (time < 8.5e-6)] += first
        value[(time > 12e-6) & (time < 12.5e-6)] += second
        return value
    return response


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)])
def test_refstep_takes_the_larger_of_two_bumps(tmp_path, first, second):
    refstep_table(tmp_path, two_bumps(first, second))
    values = figures.refstep_figures(tmp_path)
    assert values["overshoot_pct"] == pytest.approx(30, abs=0.5)
    assert values["settle_us"] == pytest.approx(12.5 - 5, abs=0.05)


def test_refstep_refuses_a_short_run(tmp_path):
    refstep_table(tmp_path, lambda time: step_response(time, 1, 1e6), stop=30e-6)
    with pytest.raises(MeasureError):
        figures.refstep_figures(tmp_path)


def test_refstep_refuses_a_current_that_does_not_follow_the_reference(tmp_path):
    refstep_table(tmp_path, lambda time: -step_response(time, 1, 1e6))
    with pytest.raises(MeasureError, match="moved by"):
        figures.refstep_figures(tmp_path)
    refstep_table(tmp_path, lambda time: 2 * step_response(time, 1, 1e6))
    with pytest.raises(MeasureError, match="moved by"):
        figures.refstep_figures(tmp_path)


def test_refstep_refuses_a_loop_still_ringing_at_the_end(tmp_path):
    refstep_table(tmp_path, lambda time: step_response(time, 0.01, 2 * math.pi * 300e3))
    with pytest.raises(MeasureError):
        figures.refstep_figures(tmp_path)


@pytest.mark.parametrize("text", ["", "1 2\n3 x\n", "0 1 2\n"])
def test_refstep_refuses_a_garbled_table(tmp_path, text):
    (tmp_path / "refstep.txt").write_text(text)
    with pytest.raises(MeasureError):
        figures.refstep_figures(tmp_path)


def test_refstep_deck_runs_as_long_as_the_figures_read():
    deck = (ROOT / "benches" / "refstep.sp").read_text()
    stop = re.search(r"^tran \S+ (\S+)u", deck, re.M).group(1)
    assert float(stop) * 1e-6 == pytest.approx(benches.REF_END)


def test_refstep_stimulus_steps_ten_percent():
    text = benches.refstep_stimulus()
    values = [float(word) for word in re.search(r"PWL\((.*)\)", text).group(1).split()]
    assert values[-1] / values[1] == pytest.approx(1.1)
    assert values[-2] - values[-4] == pytest.approx(benches.REF_EDGE)
