import pytest

from taffeta.measure import MeasureError
from taffeta.spread import main, sample_values, spread


def write_runs(folder, texts):
    for index, text in enumerate(texts, 1):
        run = folder / f"tt_sample_{index}"
        run.mkdir()
        (run / "run.log").write_text(text)


def test_spread_of_known_values():
    mean, sigma, ratio = spread([49.0, 51.0, 50.0])
    assert mean == pytest.approx(50.0)
    assert sigma == pytest.approx(1.0)
    assert ratio == pytest.approx(0.02)


def test_samples_are_read_in_order(tmp_path):
    write_runs(tmp_path, [f"noise\nunit_na = {value}\n" for value in (51.0, 49.0, 50.0, 52.0, 48.0, 50.0, 50.5, 49.5,
                                                                   50.2, 49.8, 51.5)])
    values = sample_values(tmp_path, "unit_na")
    assert values[:2] == [51.0, 49.0] and values[9:] == [49.8, 51.5]


@pytest.mark.parametrize("texts", [["unit_na = 50\n", "nothing here\n"], ["unit_na = 50\n", "unit_na = abc\n"],
                                   ["unit_na = 50\nunit_na = 51\n"]])
def test_garbled_runs_fail(tmp_path, texts):
    write_runs(tmp_path, texts)
    with pytest.raises(MeasureError):
        sample_values(tmp_path, "unit_na")


def test_missing_runs_fail(tmp_path, capsys):
    assert main([str(tmp_path), "unit_na"]) == 1
    with pytest.raises(MeasureError):
        spread([50.0])


def test_command_prints_the_ratio(tmp_path, capsys):
    write_runs(tmp_path, ["unit_na = 49\n", "unit_na = 51\n", "unit_na = 50\n"])
    assert main([str(tmp_path), "unit_na"]) == 0
    assert "sigma_over_mean_pct = 2" in capsys.readouterr().out
