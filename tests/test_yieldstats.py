import math

import numpy as np
import pytest

from taffeta import yieldstats
from taffeta.measure import MeasureError
from taffeta.model import WEIGHTS, Converter, Side
from taffeta.yieldstats import carry_dnl, carry_sigma, check_sweeps, corner_values, main, predicted, read_limits, statistics_of

UNIT = 50e-9

LIMITS = """
[[spec]]
name = "dnl"
max = 0.5

[[spec]]
name = "inl"
max = 1.0
"""


def write_samples(folder, corner, pairs):
    for sample, (dnl, inl) in enumerate(pairs, 1):
        run = folder / f"{corner}_sample_{sample}"
        run.mkdir()
        (run / "command.log").write_text(f"dnl_lsb = {dnl}\ndnl_signed_lsb = -{dnl}\ninl_lsb = {inl}\nsfdr_dbc = 67\n")


def arguments(folder, corners="tt", samples=3):
    limits = folder / "limits.toml"
    limits.write_text(LIMITS)
    return [str(folder), "--corners", corners, "--samples", str(samples), "--limits", str(limits),
            "--unit-sigma-pct", "1.0"]


def test_statistics_of_known_values():
    row = statistics_of([0.1, 0.2, 0.3])
    assert row["mean"] == pytest.approx(0.2)
    assert row["sigma"] == pytest.approx(0.1)
    assert row["three_sigma"] == pytest.approx(0.5)
    assert row["worst"] == pytest.approx(0.3)


def test_samples_are_read_per_corner(tmp_path):
    write_samples(tmp_path, "tt", [(0.10, 0.20), (0.12, 0.22), (0.14, 0.24)])
    write_samples(tmp_path, "slow", [(0.30, 0.40), (0.32, 0.42), (0.34, 0.44)])
    values = corner_values(tmp_path, "slow", 3)
    assert values["dnl"] == [0.30, 0.32, 0.34]
    assert values["inl"] == [0.40, 0.42, 0.44]


def test_command_prints_the_table(tmp_path, capsys):
    write_samples(tmp_path, "tt", [(0.1, 0.3), (0.2, 0.4), (0.3, 0.5)])
    assert main(arguments(tmp_path)) == 0
    out = capsys.readouterr().out
    assert "| tt | 3 | DNL | 0.2000 | 0.1000 | 0.5000 | 0.3000 | 0.5 |" in out
    assert "| tt | 3 | INL | 0.4000 | 0.1000 | 0.7000 | 0.5000 | 1 |" in out


def test_three_sigma_over_the_limit_fails(tmp_path, capsys):
    write_samples(tmp_path, "tt", [(0.1, 0.3), (0.3, 0.4), (0.5, 0.5)])
    assert main(arguments(tmp_path)) == 1
    assert "DNL at tt" in capsys.readouterr().err


def test_missing_sample_fails(tmp_path, capsys):
    write_samples(tmp_path, "tt", [(0.1, 0.3), (0.2, 0.4), (0.3, 0.5)])
    (tmp_path / "tt_sample_2" / "command.log").unlink()
    with pytest.raises(MeasureError):
        corner_values(tmp_path, "tt", 3)
    with pytest.raises(MeasureError, match="missing"):
        corner_values(tmp_path, "tt", 4)
    assert main(arguments(tmp_path, corners="tt,fast")) == 1


def test_the_first_samples_are_summarised(tmp_path):
    write_samples(tmp_path, "tt", [(0.1, 0.3), (0.2, 0.4), (0.3, 0.5)])
    assert corner_values(tmp_path, "tt", 2)["dnl"] == [0.1, 0.2]


@pytest.mark.parametrize("text", ["dnl_lsb = 0.1\n", "dnl_lsb = abc\ninl_lsb = 0.2\n",
                                  "dnl_lsb = 0.1\ndnl_lsb = 0.1\ninl_lsb = 0.2\n", "dnl_lsb = nan\ninl_lsb = 0.2\n",
                                  "dnl_lsb = -0.1\ninl_lsb = 0.2\n", ""])
def test_garbled_sample_fails(tmp_path, text):
    write_samples(tmp_path, "tt", [(0.1, 0.3), (0.2, 0.4)])
    (tmp_path / "tt_sample_2" / "command.log").write_text(text)
    with pytest.raises(MeasureError):
        corner_values(tmp_path, "tt", 2)


def test_limits_are_the_locked_rows(tmp_path):
    assert read_limits("signoff/taffeta.limits.toml") == {"dnl": 0.5, "inl": 1.0}
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "dnl"\nmax = 0.5\n')
    with pytest.raises(MeasureError, match="inl"):
        read_limits(path)
    with pytest.raises(MeasureError):
        read_limits(tmp_path / "none.toml")


def test_prediction_from_the_unit_spread():
    figures, carry = predicted(0.01, draws=4000)
    assert carry == pytest.approx(math.sqrt(31) * 0.01)
    # the worst of the fifteen major carries lies near two of their sigmas
    assert 1.5 * carry < figures["dnl"]["mean"] < 2.5 * carry
    doubled, _ = predicted(0.02, draws=4000)
    assert doubled["dnl"]["mean"] == pytest.approx(2 * figures["dnl"]["mean"], rel=0.05)
    assert doubled["inl"]["mean"] == pytest.approx(2 * figures["inl"]["mean"], rel=0.05)
    with pytest.raises(MeasureError):
        predicted(0.0)


def test_histogram_is_written(tmp_path):
    write_samples(tmp_path, "tt", [(0.1, 0.3), (0.2, 0.4), (0.3, 0.5)])
    picture = tmp_path / "yield.png"
    assert main(arguments(tmp_path) + ["--plot", str(picture), "--label", "test"]) == 0
    assert picture.stat().st_size > 1000


def converter_with(u1_extra_lsb):
    """Ideal elements and loads, with U1 off its 16 units by the given fraction of an LSB."""
    currents = np.array(WEIGHTS, dtype=float) * UNIT
    currents[4] += u1_extra_lsb * UNIT
    side = Side(current=currents, resistance=np.full(len(WEIGHTS), np.inf), load=20e3)
    return Converter(vdda=1.2, v0=1.07, p=side, n=side)


def test_carry_dnl_of_a_long_unary_element():
    dnl = carry_dnl(converter_with(0.1))
    assert dnl[0] == pytest.approx(0.1, abs=1e-3)
    assert max(abs(value) for value in dnl[1:]) < 1e-3


def test_carry_sigma_pools_the_carries(tmp_path, monkeypatch):
    drawn = {"tt_sample_1": 0.1, "tt_sample_2": -0.1}
    monkeypatch.setattr(yieldstats, "read_blocks", lambda folder: converter_with(drawn[folder.name]))
    monkeypatch.setattr(yieldstats, "check_sweeps", lambda folder: None)
    assert carry_sigma(tmp_path, "tt", 2) == pytest.approx(np.sqrt(0.02 / 15), rel=0.02)


def test_carry_sigma_needs_the_block_runs(tmp_path):
    write_samples(tmp_path, "tt", [(0.1, 0.3), (0.2, 0.4)])
    with pytest.raises(MeasureError):
        carry_sigma(tmp_path, "tt", 2)
    assert main(arguments(tmp_path, samples=2) + ["--carries"]) == 1


def write_sweep(path, side, first_point_factor=1.0):
    rows = []
    for index, (v_p, v_n) in enumerate([(1.08, 1.08), (0.82, 1.08), (1.08, 0.82), (0.82, 0.82)]):
        held = v_p if side == "p" else v_n
        current = (800e-9 + (held - 0.95) * 1e-10) * (first_point_factor if index == 0 else 1.0)
        rows.append(f"{index} 1.08 {v_p} {v_n} {current:.9e} {current / 16:.9e}")
    path.write_text(" v-sweep v(vdda) v(outp) v(outn) i(vline_u8) i(vline_b0)\n" + "\n".join(rows) + "\n")


def test_sound_sweeps_pass(tmp_path):
    write_sweep(tmp_path / "blocks_ff.txt", "p")
    write_sweep(tmp_path / "blocks_00.txt", "n")
    check_sweeps(tmp_path)


def test_a_first_point_that_settled_elsewhere_fails(tmp_path):
    write_sweep(tmp_path / "blocks_ff.txt", "p", first_point_factor=1.046)
    write_sweep(tmp_path / "blocks_00.txt", "n")
    with pytest.raises(MeasureError, match="i\\(vline_u8\\)"):
        check_sweeps(tmp_path)
    (tmp_path / "blocks_00.txt").unlink()
    write_sweep(tmp_path / "blocks_ff.txt", "p")
    with pytest.raises(MeasureError):
        check_sweeps(tmp_path)


def test_a_sample_left_out_is_named(tmp_path, capsys):
    write_samples(tmp_path, "tt", [(0.1, 0.3), (0.2, 0.4), (0.3, 0.5), (0.9, 0.9)])
    assert main(arguments(tmp_path, samples=4) + ["--leave-out", "tt:4"]) == 0
    out = capsys.readouterr().out
    assert "| tt | 3 | DNL | 0.2000 | 0.1000 | 0.5000 | 0.3000 | 0.5 |" in out
    assert "left out: tt sample 4" in out
    assert main(arguments(tmp_path, samples=4) + ["--leave-out", "tt:5"]) == 1
    assert main(arguments(tmp_path, samples=4) + ["--leave-out", "slow:1"]) == 1
