import json

import pytest

from taffeta import seqbench
from taffeta.model import walk_codes
from taffeta.seqcheck import ResultsError, Sample, check_trace, count_unknown, read_results, write_results

HOLD = 4


def idle(count, test=0, reset_n=1):
    return [Sample(test, reset_n, 0, 0, 0, 0) for _ in range(count)]


def walking(steps, test=1, hold=HOLD):
    return [Sample(test, 1, code, 1, int(onehot), 1) for code, onehot in steps for _ in range(hold)]


def walk_trace(steps=None, hold=HOLD):
    """TEST rises at clock 3, the walk starts three clocks later, TEST falls after the end."""
    steps = walk_codes() if steps is None else steps
    return idle(3) + idle(3, test=1) + walking(steps, hold=hold) + idle(5, test=1) + idle(6)


def exit_trace(clocks_on):
    """TEST falls at the tenth step and the walk runs on for clocks_on clocks."""
    steps = walk_codes()
    trace = idle(3) + idle(3, test=1) + walking(steps[:10])
    trace[-1] = trace[-1]._replace(test=0)
    trace += walking(steps[10:], test=0)[:clocks_on]
    return trace + idle(8)


def test_correct_walk_passes():
    assert check_trace(walk_trace(), HOLD) == []
    assert check_trace(walk_trace(hold=2), 2) == []


def test_wrong_hold_fails():
    assert check_trace(walk_trace(hold=2), HOLD)


def test_skipped_u15_fails():
    steps = [step for step in walk_codes() if step != (0xF0, True)]
    failures = check_trace(walk_trace(steps), HOLD)
    assert "step 19 (T=0xf0 one-hot)" in failures[0]


def test_swapped_steps_fail():
    steps = walk_codes()
    steps[2], steps[3] = steps[3], steps[2]
    failures = check_trace(walk_trace(steps), HOLD)
    assert len(failures) == 2
    assert "step 2 " in failures[0] and "step 3 " in failures[1]


def test_short_step_fails():
    trace = walk_trace()
    del trace[6 + 7 * HOLD]
    failures = check_trace(trace, HOLD)
    assert "step 7 " in failures[0]


def test_late_start_fails():
    trace = walk_trace()
    assert check_trace(trace[:5] + idle(1, test=1) + trace[5:], HOLD)


def test_walk_must_end():
    steps = walk_codes()
    trace = idle(3) + idle(3, test=1) + walking(steps + steps[-1:]) + idle(4)
    assert any("not ended" in failure for failure in check_trace(trace, HOLD))


@pytest.mark.parametrize("clocks_on, fails", [(0, False), (1, False), (2, False), (3, True), (4, True)])
def test_exit_within_three_clocks(clocks_on, fails):
    failures = check_trace(exit_trace(clocks_on), HOLD)
    assert bool(failures) == fails
    if fails:
        assert "3 clocks after TEST fell" in failures[0]


def test_onehot_after_tsel_fails():
    trace = exit_trace(2)
    fall = 6 + 10 * HOLD - 1
    trace[fall + 3] = Sample(0, 1, 0xC0, 0, 1, 0)
    assert check_trace(trace, HOLD)


def test_walk_resumed_after_exit_fails():
    trace = exit_trace(0)
    fall = 6 + 10 * HOLD - 1
    trace[fall + 2] = Sample(0, 1, 0xC0, 1, 1, 1)
    assert check_trace(trace, HOLD)


def test_pulse_and_restart():
    pulse = idle(3) + idle(1, test=1) + idle(2) + walking([(0, False)], test=0, hold=1) + idle(5)
    assert check_trace(pulse + walk_trace(), HOLD) == []
    stuck = idle(3) + idle(1, test=1) + idle(2) + walking([(0, False)], test=0, hold=3) + idle(5)
    assert check_trace(stuck, HOLD)


def test_reset_must_clear():
    trace = walk_trace()[:30]
    for index in range(25, 28):
        trace[index] = trace[index]._replace(reset_n=0)
    assert "reset did not clear" in check_trace(trace, HOLD)[0]
    trace[26:] = idle(2, test=1, reset_n=0) + idle(3, test=1) + walking(walk_codes()[:3])
    trace[25] = trace[25]._replace(reset_n=0)
    assert check_trace(trace, HOLD) == []


def test_unknown_outputs_counted():
    trace = walk_trace()
    assert count_unknown(trace) == 0
    trace[20] = trace[20]._replace(code=None)
    trace[1] = trace[1]._replace(tsel=None, busy=None)
    assert count_unknown(trace) == 3
    assert len(check_trace(trace, HOLD)) == 2


def test_short_low_test_is_refused():
    trace = idle(3) + idle(3, test=1) + walking(walk_codes()[:2]) + idle(1) + idle(6, test=1)
    with pytest.raises(ValueError):
        check_trace(trace, HOLD)


# results file
def test_results_round_trip(tmp_path):
    path = tmp_path / "results.json"
    trace = walk_trace()[:20] + [Sample(0, 1, None, None, 0, 1)]
    write_results(path, HOLD, {"walk": trace, "other": idle(2)})
    hold, traces = read_results(path, ["walk", "other"])
    assert hold == HOLD and traces["walk"] == trace


def test_missing_results_fail(tmp_path):
    with pytest.raises(ResultsError):
        read_results(tmp_path / "none.json", ["walk"])
    write_results(tmp_path / "results.json", HOLD, {"walk": idle(2)})
    with pytest.raises(ResultsError):
        read_results(tmp_path / "results.json", ["walk", "drop_u15"])


@pytest.mark.parametrize("text", [
    "",
    "{",
    '{"hold": 4}',
    '{"hold": 0, "tests": {"walk": [[0, 1, 0, 0, 0, 0]]}}',
    '{"hold": 4, "tests": {"walk": []}}',
    '{"hold": 4, "tests": {"walk": [[0, 1, 0, 0, 0]]}}',
    '{"hold": 4, "tests": {"walk": [[0, 1, 256, 0, 0, 0]]}}',
    '{"hold": 4, "tests": {"walk": [[0, 1, 0, 2, 0, 0]]}}',
    '{"hold": 4, "tests": {"walk": [[0, 1, 0, "x", 0, 0]]}}',
    '{"hold": 4, "tests": {"walk": [[null, 1, 0, 0, 0, 0]]}}',
    '{"hold": 4, "tests": {"walk": [[0, 1, 0, true, 0, 0]]}}',
])
def test_garbled_results_fail(tmp_path, text):
    path = tmp_path / "results.json"
    path.write_text(text)
    with pytest.raises(ResultsError):
        read_results(path, ["walk"])


# the command
def test_judge_counts_failures_and_unknowns(tmp_path):
    steps = [step for step in walk_codes() if step != (0xF0, True)]
    traces = {name: idle(4) for name in seqbench.TESTS}
    traces["walk"] = walk_trace(steps)
    traces["reset_clock_running"] = idle(2) + [Sample(0, 1, None, 0, 0, 0)]
    write_results(tmp_path / "results.json", HOLD, traces)
    failures, unknown = seqbench.judge(tmp_path / "results.json", HOLD)
    assert unknown == 1
    assert len(failures) == len(check_trace(traces["walk"], HOLD)) > 0
    with pytest.raises(ResultsError):
        seqbench.judge(tmp_path / "results.json", 2)


def test_rtl_hold(tmp_path):
    assert seqbench.rtl_hold() >= 1
    source = tmp_path / "sequencer.sv"
    source.write_text("module sequencer #(parameter int HOLD = 7) ();\nendmodule\n")
    assert seqbench.rtl_hold(source) == 7
    source.write_text("module sequencer ();\nendmodule\n")
    with pytest.raises(seqbench.BenchError):
        seqbench.rtl_hold(source)


def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(seqbench, "SYNTHESISED", tmp_path / "sequencer.v")
    assert seqbench.main(["--dir", str(tmp_path)]) != 0
    assert "failures" not in capsys.readouterr().out


def test_broken_simulation_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module sequencer (input CLK;\n")
    with pytest.raises(seqbench.BenchError, match="exit code"):
        seqbench.run_simulation([broken], tmp_path / "rtl", HOLD)


def test_timeout_fails(tmp_path):
    with pytest.raises(seqbench.BenchError, match="timed out"):
        seqbench.run_simulation([seqbench.RTL], tmp_path / "rtl", HOLD, timeout=0.001)

