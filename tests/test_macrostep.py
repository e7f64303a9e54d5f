import math

import pytest

from taffeta import benches, figures
from taffeta.measure import MeasureError

from test_measure import TAU, step_table, write_named


def macro_table(glitch=0.0):
    """The synthetic step cut to the macro bench's length, with only the pins it saves."""
    table = step_table(glitch=glitch)
    keep = table["time"] < benches.MACRO_STEP_END
    return {name: table[name][keep] for name in ("time", "outn", "outp", "clk")}


def test_macro_step_settles_with_the_output_pole(tmp_path):
    write_named(tmp_path / "macrostep.txt", macro_table())
    values = figures.macrostep_figures(tmp_path)
    assert values["settle_ns"] == pytest.approx(TAU * math.log(2) * 1e9, abs=2)
    assert values["glitch_mv"] == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("glitch", [5e-3, -7e-3])
def test_macro_step_glitch_from_the_settled_value(tmp_path, glitch):
    write_named(tmp_path / "macrostep.txt", macro_table(glitch))
    assert figures.macrostep_figures(tmp_path)["glitch_mv"] == pytest.approx(abs(glitch) * 1e3, abs=0.01)


def test_macro_step_stimulus_ends_after_the_settling_window():
    text = benches.macrostep_stimulus()
    assert f"macrostep_stop = {benches.MACRO_STEP_END:.6g}" in text
    assert benches.MACRO_STEP_END > benches.STEP_AT + benches.CODE_PERIOD + benches.SETTLE_WINDOW


def test_macro_step_without_its_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        figures.macrostep_figures(tmp_path)


def test_macro_step_without_the_clock_fails(tmp_path):
    table = macro_table()
    del table["clk"]
    write_named(tmp_path / "macrostep.txt", table)
    with pytest.raises(MeasureError, match="clk"):
        figures.macrostep_figures(tmp_path)


def test_macro_step_with_a_garbled_row_fails(tmp_path):
    write_named(tmp_path / "macrostep.txt", macro_table())
    lines = (tmp_path / "macrostep.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / "macrostep.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        figures.macrostep_figures(tmp_path)


def test_macro_step_cut_before_the_release_fails(tmp_path):
    table = macro_table()
    keep = table["time"] < benches.STEP_AT + 0.9 * benches.CODE_PERIOD
    write_named(tmp_path / "macrostep.txt", {name: vector[keep] for name, vector in table.items()})
    with pytest.raises(MeasureError):
        figures.macrostep_figures(tmp_path)
