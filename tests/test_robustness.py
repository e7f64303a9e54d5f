from pathlib import Path

import pytest

from taffeta.robustness import main, run_state, summary

CASES = Path(__file__).parent / "cases" / "robustness"


def test_a_finished_run_ended():
    assert run_state(CASES / "step" / "P1" / "run.log") == ("ended", "")


def test_a_stop_gives_its_time_and_node():
    assert run_state(CASES / "step" / "P2" / "run.log") == ("stopped", "at 1.4997 us, node iref")


def test_a_failed_operating_point_is_not_a_normal_end():
    state, detail = run_state(CASES / "fsstep" / "P1" / "run.log")
    assert state == "failed" and "op failed" in detail


def test_a_log_cut_short_is_not_a_normal_end():
    assert run_state(CASES / "fsstep" / "P2" / "run.log")[0] == "failed"


def test_a_missing_log_is_reported(tmp_path):
    assert run_state(tmp_path / "run.log")[0] == "missing"


@pytest.mark.parametrize("points", [["P1", "P2"], ["P2", "P1"]])
def test_summary_counts_every_run(points):
    lines, bad = summary(CASES, ["step", "fsstep"], points)
    assert bad == 3
    assert lines[-1] == "ended 1, failed 2, stopped 1"
    assert sum("stopped (at 1.4997 us, node iref)" in line for line in lines) == 1


def test_command_fails_unless_every_run_ended(tmp_path, capsys):
    assert main([str(CASES), "step", "P1"]) == 0
    assert main([str(CASES), "step", "P1,P2"]) == 1
    assert main([str(CASES), "step", "P3"]) == 1
    assert main([str(CASES), "step"]) == 2
    assert "missing" in capsys.readouterr().out
