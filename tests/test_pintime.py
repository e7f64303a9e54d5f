import numpy as np
import pytest

from taffeta import pintime
from taffeta.benches import EDGE, thermometer
from taffeta.measure import ELEMENTS, MeasureError

VSWH = 0.97


def gates(code, vswh=VSWH):
    on = thermometer(code)
    gp = [vswh if element in on else 0.0 for element in ELEMENTS]
    gn = [0.0 if element in on else vswh for element in ELEMENTS]
    return gp, gn


def threshold_test(thresholds):
    def test(values):
        return {name: values[name] >= thresholds[name] for name in values}
    return test


# bisection

def test_bisect_finds_each_threshold_to_the_resolution():
    thresholds = {"setup": 0.437e-9, "hold": -0.213e-9, "high": 1.3e-9}
    brackets = {name: (-10.24e-9, 30.72e-9) for name in thresholds}
    found = pintime.bisect(threshold_test(thresholds), brackets, 11)
    for name, threshold in thresholds.items():
        assert threshold <= found[name] < threshold + 20e-12


def test_bisect_counts_one_run_a_step():
    runs = []

    def test(values):
        runs.append(values)
        return {name: values[name] >= 1e-9 for name in values}

    pintime.bisect(test, {"setup": (-10.24e-9, 30.72e-9)}, 11)
    assert len(runs) == 11


def test_bisect_fails_when_nothing_passes():
    never = lambda values: {name: False for name in values}
    with pytest.raises(MeasureError, match="above the bracket"):
        pintime.bisect(never, {"setup": (0.0, 1e-9)}, 6)


def test_bisect_fails_when_nothing_fails():
    always = lambda values: {name: True for name in values}
    with pytest.raises(MeasureError, match="below the bracket"):
        pintime.bisect(always, {"setup": (0.0, 1e-9)}, 6)


def test_bisect_fails_when_a_quantity_is_not_judged():
    with pytest.raises(MeasureError, match="judged no hold"):
        pintime.bisect(lambda values: {"setup": True}, {"setup": (0.0, 1e-9), "hold": (0.0, 1e-9)}, 3)


# the code check

def test_gates_right_for_the_code_they_show():
    assert pintime.gates_right(*gates(0x5A), VSWH, 0x5A)
    assert pintime.gates_right(*gates(0x00), VSWH, 0x00)
    assert pintime.gates_right(*gates(0xFF), VSWH, 0xFF)


def test_gates_wrong_for_another_code_or_swapped_sides():
    assert not pintime.gates_right(*gates(0x5A), VSWH, 0xA5)
    assert not pintime.gates_right(*gates(0x7F), VSWH, 0x80)
    gp, gn = gates(0xFF)
    assert not pintime.gates_right(gn, gp, VSWH, 0xFF)


def test_gates_wrong_when_a_pair_is_held_or_half_way():
    gp, gn = gates(0x80)
    held = list(gn)
    held[7] = VSWH
    assert not pintime.gates_right(gp, held, VSWH, 0x80)
    gp[4] = 0.5 * VSWH
    assert not pintime.gates_right(gp, gn, VSWH, 0x80)


def test_gates_garbled_fail():
    gp, gn = gates(0x00)
    with pytest.raises(MeasureError):
        pintime.gates_right(gp[:-1], gn, VSWH, 0x00)
    with pytest.raises(MeasureError):
        pintime.gates_right(gp, gn, float("nan"), 0x00)


def run_vectors(codes_at, stop=2e-6):
    """A table as the deck writes it, showing codes_at[i][1] from codes_at[i][0] on."""
    time = np.linspace(0.0, stop, 2001)
    vectors = {"scale": time, f"{pintime.CORE}.vswh": np.full_like(time, VSWH)}
    for index in range(len(ELEMENTS)):
        for side in ("gp", "gn"):
            vectors[f"{pintime.CORE}.{side}{index}"] = np.zeros_like(time)
    for start, code in codes_at:
        gp, gn = gates(code)
        for index in range(len(ELEMENTS)):
            vectors[f"{pintime.CORE}.gp{index}"][time >= start] = gp[index]
            vectors[f"{pintime.CORE}.gn{index}"][time >= start] = gn[index]
    return vectors


def test_judge_passes_and_fails_per_quantity():
    checks = [("setup", 0.5e-6, 0xFF), ("setup", 0.9e-6, 0x00), ("hold", 1.5e-6, 0xFF)]
    vectors = run_vectors([(0.0, 0x00), (0.4e-6, 0xFF), (0.8e-6, 0x00), (1.4e-6, 0x00)])
    assert pintime.judge(vectors, checks) == {"setup": True, "hold": False}


def test_judge_garbled_table_fails():
    vectors = run_vectors([(0.0, 0x00)])
    del vectors[f"{pintime.CORE}.gn18"]
    with pytest.raises(MeasureError, match="gn18"):
        pintime.judge(vectors, [("setup", 0.5e-6, 0x00)])
    with pytest.raises(MeasureError, match="outside the run"):
        pintime.judge(run_vectors([(0.0, 0x00)]), [("setup", 3e-6, 0x00)])


# stimulus

def test_timeline_moves_d_and_clk_by_the_values():
    values = {"setup": 0.7e-9, "hold": -0.3e-9, "high": 1.1e-9, "low": 2.3e-9, "pd_setup": 12e-9}
    transitions, events, pd_fall, checks, stop = pintime.timeline(values)
    rises = [time for time, rising in transitions if rising]
    falls = [time for time, rising in transitions if not rising]
    assert pd_fall == pytest.approx(rises[0] - 12e-9)
    assert any(time == pytest.approx(rises[3] - 0.7e-9) for time, _ in events)
    assert any(time == pytest.approx(rises[5] - 0.3e-9) for time, _ in events)
    assert rises[9] + 1.1e-9 in [pytest.approx(fall) for fall in falls]
    assert rises[13] - 2.3e-9 in [pytest.approx(fall) for fall in falls]
    assert sorted({name for name, _, _ in checks}) == sorted(pintime.QUANTITIES)
    assert all(time < stop for _, time, _ in checks)


def test_short_pulse_keeps_its_slopes_and_loses_height():
    points = pintime.clock_points([(100e-9, True), (100e-9 + EDGE / 2, False)])
    peak = max(float(level.strip("{}").split("*")[1]) for _, level in points)
    assert peak == pytest.approx(0.75)
    points = pintime.clock_points([(100e-9, True), (100e-9 - EDGE, False)])
    assert max(float(level.strip("{}").split("*")[1]) for _, level in points) == pytest.approx(0.0)
    times = [time for time, _ in points]
    assert times == sorted(times) and len(set(times)) == len(times)
