import math

import numpy as np
import pytest

from taffeta import benches, figures
from taffeta.measure import MeasureError

from test_measure import write_named


FULL_SCALE = 0.51


def fsstep_table(rise_tau, fall_tau, scale=FULL_SCALE, late=0.0):
    """A synthetic full-scale run: each step settles exponentially from its releasing clock fall."""
    period = benches.CODE_PERIOD
    time = np.arange(0, benches.FS_END, 0.5e-9)
    clk = np.where((time % period) >= period / 2, 1.2, 0.0)
    up, down = benches.fs_releases()
    vout = np.full(time.shape, -scale / 2)
    rising = (time >= up) & (time < down)
    vout[rising] += scale * (1 - np.exp(-(time[rising] - up) / rise_tau))
    falling = time >= down
    start = vout[np.flatnonzero(rising)[-1]]
    vout[falling] = -scale / 2 + (start + scale / 2) * np.exp(-(time[falling] - down) / fall_tau)
    vout[(time > up + 350e-9) & (time < up + 352e-9)] += late
    return {"time": time, "outn": vout / 2, "outp": -vout / 2, "clk": clk}


# The settled value is read over the window's last tenth, where a 47 ns tail is still 0.06 mV off,
# so the slower step reads about 1 % short of tau ln 510.
@pytest.mark.parametrize("rise_tau, fall_tau", [(40e-9, 47e-9), (47e-9, 40e-9)])
def test_fsstep_takes_the_slower_step(tmp_path, rise_tau, fall_tau):
    write_named(tmp_path / "fsstep.txt", fsstep_table(rise_tau, fall_tau))
    values = figures.fsstep_figures(tmp_path)
    assert values["rise_ns"] == pytest.approx(rise_tau * math.log(510) * 1e9, rel=0.015)
    assert values["fall_ns"] == pytest.approx(fall_tau * math.log(510) * 1e9, rel=0.015)
    assert values["settle_ns"] == pytest.approx(max(values["rise_ns"], values["fall_ns"]))
    assert values["settle_ns"] == pytest.approx(47e-9 * math.log(510) * 1e9, rel=0.015)
    assert values["rise_mv"] == pytest.approx(510, abs=0.1)
    assert values["fall_mv"] == pytest.approx(-510, abs=0.1)


def test_fsstep_sees_a_late_excursion(tmp_path):
    write_named(tmp_path / "fsstep.txt", fsstep_table(40e-9, 40e-9, late=3e-3))
    assert figures.fsstep_figures(tmp_path)["settle_ns"] == pytest.approx(352, abs=1)


def test_fsstep_refuses_a_lost_code(tmp_path):
    write_named(tmp_path / "fsstep.txt", fsstep_table(40e-9, 40e-9, scale=0.25))
    with pytest.raises(MeasureError, match="full-scale"):
        figures.fsstep_figures(tmp_path)


def test_fsstep_refuses_a_step_that_does_not_settle(tmp_path):
    write_named(tmp_path / "fsstep.txt", fsstep_table(40e-9, 200e-9))
    with pytest.raises(MeasureError, match="band"):
        figures.fsstep_figures(tmp_path)


def test_fsstep_refuses_a_missing_clock(tmp_path):
    table = fsstep_table(40e-9, 40e-9)
    del table["clk"]
    write_named(tmp_path / "fsstep.txt", table)
    with pytest.raises(MeasureError, match="clk"):
        figures.fsstep_figures(tmp_path)


@pytest.mark.parametrize("text", ["", "time outn outp clk\n0 1 2\n", "time outn outp clk\n0 1 x 2\n"])
def test_fsstep_refuses_a_garbled_table(tmp_path, text):
    (tmp_path / "fsstep.txt").write_text(text)
    with pytest.raises(MeasureError):
        figures.fsstep_figures(tmp_path)


def test_fsstep_refuses_a_missing_table(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        figures.fsstep_figures(tmp_path)


def test_fsstep_moves_d_between_clock_edges_and_breaks_both_windows():
    period = benches.CODE_PERIOD
    for time, _ in benches.FS_EVENTS[1:]:
        assert 0.1 * period < time % (period / 2) < 0.4 * period
    text = benches.fsstep_stimulus()
    line = next(line for line in text.splitlines() if line.startswith("VBREAK"))
    times = np.array([float(word) for word in line[line.index("(") + 1:-1].split()[0::2]])
    for release in benches.fs_releases():
        inside = times[(times >= release) & (times <= release + benches.SETTLE_WINDOW)]
        assert inside[0] == release and max(np.diff(inside)) <= benches.BREAK_SPACING * 1.001
    assert benches.FS_END > max(benches.fs_releases()) + benches.SETTLE_WINDOW


def test_fsstep_breaks_every_clock_and_data_edge():
    text = benches.fsstep_stimulus()
    line = next(line for line in text.splitlines() if line.startswith("VEDGE"))
    times = np.array([float(word) for word in line[line.index("(") + 1:-1].split()[0::2]])
    period, edge = benches.CODE_PERIOD, benches.EDGE
    starts = np.arange(period / 2 - edge / 2, benches.FS_END, period / 2)
    assert len(starts) == 8
    data = [time - edge / 2 for time, _ in benches.FS_EVENTS[1:]]
    assert data == pytest.approx([1.25e-6 - 1e-9, 3.25e-6 - 1e-9])
    for start in list(starts) + data:
        before, after = benches.EDGE_WINDOW
        inside = times[(times >= start - before - 1e-15) & (times <= start + after + 1e-15)]
        assert inside.size >= 10 and max(np.diff(inside)) <= benches.EDGE_SPACING * 1.01
        assert inside[0] <= start - 0.25e-9 and inside[-1] >= start + edge + 0.25e-9
