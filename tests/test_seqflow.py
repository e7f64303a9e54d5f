from pathlib import Path

import pytest

import taffeta.seqflow as seqflow
from taffeta.seqflow import (ReportError, cell_usage, main, missing_kit_cells, pin_rows, read, route_violations,
                             worst_slacks)

CASES = Path(__file__).parent / "cases" / "seqflow"


def case(name):
    return read(CASES / name)


# route violations

def test_clean_route_reads_last_iteration():
    assert route_violations(case("route_clean.log")) == 0


def test_violations_left_add_drc_and_antenna_nets():
    assert route_violations(case("route_left.log")) == 3 + 2


@pytest.mark.parametrize("name", ["route_no_antenna.log", "route_cut.log"])
def test_incomplete_route_log_fails(name):
    with pytest.raises(ReportError):
        route_violations(case(name))


# slack

def test_negative_hold_keeps_its_sign():
    setup, hold = worst_slacks(case("slack_setup_first.rpt"))
    assert setup == pytest.approx(29.5335)
    assert hold == pytest.approx(-0.042)
    assert min(setup, hold) == pytest.approx(-0.042)


def test_setup_and_hold_in_either_order():
    setup, hold = worst_slacks(case("slack_hold_first.rpt"))
    assert setup == pytest.approx(-1.25)
    assert hold == pytest.approx(0.1255)
    assert min(setup, hold) == pytest.approx(-1.25)


@pytest.mark.parametrize("name", ["slack_no_paths.rpt", "slack_garbled.rpt", "slack_no_hold.rpt"])
def test_bad_timing_report_fails(name):
    with pytest.raises(ReportError):
        worst_slacks(case(name))


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError):
        read(tmp_path / "slow.rpt")


# cells

def test_cell_count_leaves_out_fill():
    cells, area = cell_usage(case("final_report.log"))
    assert cells == 1922 - 1696
    assert area == pytest.approx(3123)


def test_cell_usage_without_table_fails():
    with pytest.raises(ReportError):
        cell_usage(case("route_clean.log"))


def test_kit_cells_found():
    assert missing_kit_cells(case("final_kept.v")) == []


def test_resized_delay_is_reported():
    assert missing_kit_cells(case("final_resized.v")) == ["u_hold_delay (sg13g2_dlygate4sd3_1)"]


# pins

def test_pin_rows_read_centre_and_size():
    rows = pin_rows(case("pins.txt"))
    assert rows[0] == ("sequencer", "CLK", "Metal2", 71.52, 90.32, 0.2, 0.8)
    assert ("register_decoder", "U15", "Metal2", 113.76, 16.4, 0.2, 0.8) in rows
    assert len(rows) == 4


@pytest.mark.parametrize("text", ["block pin layer x y width height\n",
                                  "block pin layer x y width height\nsequencer CLK Metal2 71.52 x 0.2 0.8\n",
                                  "block pin layer x y width height\nsequencer CLK Metal2 71.52\n"])
def test_empty_or_garbled_pin_table_fails(text):
    with pytest.raises(ReportError):
        pin_rows(text)


# the flow itself

def test_failing_flow_exits_non_zero(tmp_path, monkeypatch, capsys):
    flow_home = tmp_path / "flow"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("finish:\n\t@echo no flow here; exit 3\n")
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    assert main(["seqflow", "flow", "sequencer", str(tmp_path / "work")]) == 1
    assert "make failed with 2" in capsys.readouterr().err
    assert not (tmp_path / "work" / "6_final.v").exists()


def test_judging_without_a_routed_block_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(seqflow, "BUILT", tmp_path / "flow")
    assert main(["seqflow", str(tmp_path / "timing")]) == 1
    captured = capsys.readouterr()
    assert "route_violations" not in captured.out
    assert "missing" in captured.err


def test_unknown_block_fails(tmp_path):
    assert main(["seqflow", "flow", "adder", str(tmp_path / "work")]) == 1
