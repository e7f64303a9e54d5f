import math

import numpy as np
import pytest

from taffeta import benches, figures
from taffeta.benches import PD_AVERAGE, PD_DOWN, PD_END, PD_UP
from taffeta.measure import MeasureError
from test_measure import write_named

FULL = 0.51   # 0xFF on the nominal LSB


def pd_table(tau=8e-6, bump=0.0, vdda=40e-9, vddd=10e-9, end_shift=0.0, full=FULL):
    time = np.unique(np.concatenate((np.linspace(0, PD_END, 40001), [PD_DOWN, PD_UP])))
    vout = np.where(time < PD_DOWN, full, 0.0)
    waking = time >= PD_UP
    since = time[waking] - PD_UP
    vout[waking] = (full + end_shift) * (1 - np.exp(-since / tau)) + bump * np.exp(-((since - 20e-6) / 2e-6) ** 2)
    down = (time > PD_DOWN + 1e-6) & (time < PD_UP)
    # the supplies deliver current, so their branch currents are negative
    return {"time": time, "outp": 1.2 - vout / 2, "outn": 1.2 + vout / 2,
            "vdda#branch": np.where(down, -vdda, -16e-6), "vddd#branch": np.where(down, -vddd, -1e-6)}


def run(tmp_path, **table):
    write_named(tmp_path / "pd.txt", pd_table(**table))
    return figures.pd_figures(tmp_path)


def test_wake_of_an_exponential(tmp_path):
    values = run(tmp_path, tau=8e-6)
    assert values["wake_us"] == pytest.approx(8 * math.log(FULL / 1e-3), rel=0.01)
    assert values["overshoot_lsb"] == pytest.approx(0, abs=1e-6)
    assert values["return_lsb"] == pytest.approx(0, abs=0.01)


def test_power_down_current_adds_both_supplies(tmp_path):
    values = run(tmp_path, vdda=40e-9, vddd=10e-9)
    assert values["idd_ua"] == pytest.approx(0.05, rel=1e-6)
    assert values["idda_ua"] == pytest.approx(0.04, rel=1e-6)
    values = run(tmp_path, vdda=10e-9, vddd=70e-9)
    assert values["idd_ua"] == pytest.approx(0.08, rel=1e-6)
    assert values["idda_ua"] == pytest.approx(0.01, rel=1e-6)


def test_power_down_current_of_the_wrong_sign_fails(tmp_path):
    with pytest.raises(MeasureError, match="backwards"):
        run(tmp_path, vdda=-40e-9, vddd=-10e-9)
    with pytest.raises(MeasureError, match="backwards"):
        run(tmp_path, vdda=-40e-9, vddd=100e-9)


def test_overshoot_beyond_the_level_before_power_down(tmp_path):
    values = run(tmp_path, tau=2e-6, bump=0.02)
    assert values["overshoot_lsb"] == pytest.approx(10, rel=0.01)
    assert values["wake_us"] > 20


def test_a_code_that_does_not_come_back_never_wakes(tmp_path):
    values = run(tmp_path, tau=2e-6, end_shift=-6e-3)
    assert values["return_lsb"] == pytest.approx(3, rel=0.01)
    assert values["wake_us"] == pytest.approx((PD_END - PD_UP) * 1e6, rel=1e-3)


def test_a_run_cut_short_fails(tmp_path):
    table = pd_table()
    keep = table["time"] < PD_UP + 50e-6
    write_named(tmp_path / "pd.txt", {name: vector[keep] for name, vector in table.items()})
    with pytest.raises(MeasureError, match="before"):
        figures.pd_figures(tmp_path)


def test_an_output_not_at_full_scale_before_power_down_fails(tmp_path):
    with pytest.raises(MeasureError, match="full scale"):
        run(tmp_path, full=0.05)


def test_a_missing_supply_fails(tmp_path):
    table = pd_table()
    del table["vddd#branch"]
    write_named(tmp_path / "pd.txt", table)
    with pytest.raises(MeasureError):
        figures.pd_figures(tmp_path)


def test_stimulus_stops_the_clock_before_waking(tmp_path):
    text = benches.pd_stimulus()
    clock = next(line for line in text.splitlines() if line.startswith("VCLK"))
    times = [float(word) for word in clock[clock.index("(") + 1:-1].split()[0::2]]
    assert benches.PD_CLOCK_STOP <= max(times) < benches.PD_CLOCK_STOP + benches.EDGE
    assert max(times) < PD_UP
    rises = [time for time in times if abs(time % benches.CODE_PERIOD - (0.5e-6 - benches.EDGE / 2)) < 1e-12]
    assert len(rises) == int(benches.PD_CLOCK_STOP / benches.CODE_PERIOD)
    power_down = next(line for line in text.splitlines() if line.startswith("VPD"))
    edges = [float(word) for word in power_down[power_down.index("(") + 1:-1].split()[0::2]][1:]
    assert edges[0] < PD_DOWN < edges[1] and edges[2] < PD_UP < edges[3]
    assert PD_DOWN < PD_AVERAGE[0] and PD_AVERAGE[1] <= benches.PD_CLOCK_STOP


def test_step_is_held_fine_around_every_clock_edge():
    text = benches.pd_stimulus()
    line = next(line for line in text.splitlines() if line.startswith("VBREAK"))
    breaks = np.array([float(word) for word in line[line.index("(") + 1:-1].split()[0::2]])
    assert np.all(np.diff(breaks) > 0)
    edges = [benches.CODE_PERIOD / 2 + index * benches.CODE_PERIOD / 2
             for index in range(int(2 * benches.PD_CLOCK_STOP / benches.CODE_PERIOD))]
    for edge in edges + [PD_DOWN, PD_UP]:
        near = breaks[(breaks > edge - 50e-9) & (breaks < edge + 150e-9)]
        assert near.size >= 19 and np.max(np.diff(near)) <= benches.PD_EDGE_STEP * 1.001
    assert breaks.max() < PD_UP + 1e-6
