import math

import klayout.db as kdb
import pytest

from taffeta.latchup import cell_regions, check_file, main, read_layout
from taffeta.measure import MeasureError

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)


# drawing

def nplus(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top))]


def tie(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top)), (PSD, (left, bottom, right, top))]


def draw(path, cells, children=None):
    """Write cells of (layer, box in um) shapes; children places named cells in a parent at offsets in um."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    for name, shapes in cells.items():
        cell = layout.create_cell(name)
        for layer, box in shapes:
            cell.shapes(layout.layer(*layer)).insert(kdb.DBox(*box))
    for parent, placements in (children or {}).items():
        for child, x, y in placements:
            instance = kdb.DCellInstArray(layout.cell(child).cell_index(), kdb.DTrans(kdb.DVector(x, y)))
            layout.cell(parent).insert(instance)
    path = path / "block.gds"
    layout.write(str(path))
    return path


# known answers

def test_strip_tied_at_one_end(tmp_path):
    path = draw(tmp_path, {"strip": nplus(0, 0, 50, 1) + tie(-3, -1, -1, 2)})
    result = check_file(path, "strip")
    assert not result.passes
    assert len(result.beyond) == 1
    left, bottom, right, top = result.beyond[0]
    assert left == pytest.approx(19.0, abs=0.1)
    assert (bottom, right, top) == pytest.approx((0, 50, 1))
    assert result.largest_um == pytest.approx(51.0, abs=0.1)
    assert not result.capped


def test_distance_past_the_cap_is_reported_as_such(tmp_path, capsys):
    path = draw(tmp_path, {"strip": nplus(0, 0, 250, 1) + tie(-3, -1, -1, 2)})
    result = check_file(path, "strip")
    assert result.capped and not result.passes
    assert main([str(path), "strip"]) == 1
    assert "tie more than 200 um" in capsys.readouterr().out


def test_strip_tied_at_both_ends(tmp_path):
    path = draw(tmp_path, {"strip": nplus(0, 0, 36, 1) + tie(-3, -1, -1, 2) + tie(37, -1, 39, 2)})
    result = check_file(path, "strip")
    assert result.passes
    assert result.largest_um == pytest.approx(19.0, abs=0.1)


def test_middle_of_a_long_strip_is_caught(tmp_path):
    path = draw(tmp_path, {"strip": nplus(0, 0, 50, 1) + tie(-3, -1, -1, 2) + tie(51, -1, 53, 2)})
    result = check_file(path, "strip")
    assert len(result.beyond) == 1
    left, _, right, _ = result.beyond[0]
    assert (left, right) == pytest.approx((19.0, 31.0), abs=0.1)
    assert result.largest_um == pytest.approx(26.0, abs=0.1)


def test_ties_in_placed_cells_count(tmp_path):
    cells = {"strip": nplus(0, 0, 36, 1), "tap": tie(0, 0, 2, 3)}
    path = draw(tmp_path, cells, {"strip": [("tap", -3, -1), ("tap", 37, -1)]})
    result = check_file(path, "strip")
    assert result.passes
    assert result.largest_um == pytest.approx(19.0, abs=0.1)


@pytest.mark.parametrize("near_first", [True, False])
def test_worst_strip_is_found_in_either_order(tmp_path, near_first):
    near = nplus(0, 0, 12, 1) + tie(-3, -1, -1, 2)
    far = nplus(0, 10, 17, 11) + tie(-3, 9, -1, 12)
    if not near_first:
        near = nplus(0, 10, 12, 11) + tie(-3, 9, -1, 12)
        far = nplus(0, 0, 17, 1) + tie(-3, -1, -1, 2)
    shapes = near + far if near_first else far + near
    result = check_file(draw(tmp_path, {"pair": shapes}), "pair")
    assert result.passes
    assert result.largest_um == pytest.approx(18.0, abs=0.1)


# wells

def test_wells_and_blocks_decide_what_counts(tmp_path):
    shapes = (nplus(0, 0, 10, 1) + tie(-32, -1, -30, 2)
              + [(NWELL, (11.5, -5, 120, 6))] + tie(12, -1, 14, 2) + nplus(100, 0, 110, 1)
              + [(PWELL_BLOCK, (-40, 50, 40, 60))] + nplus(-35, 52, 35, 53)
              + [(NSD_BLOCK, (-40, 70, 40, 80))] + nplus(-35, 72, 35, 73))
    result = check_file(draw(tmp_path, {"wells": shapes}), "wells")
    assert result.largest_um == pytest.approx(40.0, abs=0.1)
    assert len(result.beyond) == 1
    assert result.beyond[0] == pytest.approx((0, 0, 10, 1))


def test_tie_inside_nwell_is_no_tie(tmp_path):
    shapes = nplus(0, 0, 10, 1) + [(NWELL, (11.5, -5, 20, 6))] + tie(12, -1, 14, 2)
    path = draw(tmp_path, {"wells": shapes})
    with pytest.raises(MeasureError, match="no substrate tie"):
        check_file(path, "wells")


# distance at a corner

def test_straight_distance_below_the_limit_passes(tmp_path):
    path = draw(tmp_path, {"straight": tie(-2, -2, 0, 0) + nplus(19.8, -1.1, 19.9, -1.0)})
    result = check_file(path, "straight")
    assert result.passes
    assert result.largest_um == pytest.approx(19.9, abs=0.1)


def test_diagonal_distance_beyond_the_limit_fails(tmp_path):
    corner = 14.2
    path = draw(tmp_path, {"diagonal": tie(-2, -2, 0, 0) + nplus(corner, corner, corner + 0.1, corner + 0.1)})
    result = check_file(path, "diagonal")
    assert len(result.beyond) == 1
    assert result.largest_um == pytest.approx(math.hypot(corner + 0.1, corner + 0.1), abs=0.1)

    # a square growth of the tie by the limit would have covered the part
    layout = read_layout(path)
    diffusion, ties = cell_regions(layout, "diagonal")
    assert (diffusion - ties.sized(round(20.0 / layout.dbu))).is_empty()


# what cannot be judged

def test_missing_file_fails(tmp_path, capsys):
    with pytest.raises(MeasureError, match="missing"):
        check_file(tmp_path / "absent.gds", "strip")
    assert main([str(tmp_path / "absent.gds"), "strip"]) == 1
    assert "missing" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"no stream here\n" * 20)
    with pytest.raises(MeasureError, match="cannot be read"):
        check_file(path, "strip")


def test_missing_cell_fails(tmp_path):
    path = draw(tmp_path, {"strip": nplus(0, 0, 10, 1) + tie(-3, -1, -1, 2)})
    with pytest.raises(MeasureError, match="no cell nokit"):
        check_file(path, "nokit")


def test_cell_without_nplus_fails(tmp_path):
    path = draw(tmp_path, {"taps": tie(0, 0, 2, 2)})
    with pytest.raises(MeasureError, match="no N\\+ Activ"):
        check_file(path, "taps")


def test_cell_without_ties_fails(tmp_path):
    path = draw(tmp_path, {"bare": nplus(0, 0, 10, 1)})
    with pytest.raises(MeasureError, match="no substrate tie"):
        check_file(path, "bare")


# command

def test_command_exit_status(tmp_path, capsys):
    cells = {"good": nplus(0, 0, 10, 1) + tie(-3, -1, -1, 2), "long": nplus(0, 0, 50, 1) + tie(-3, -1, -1, 2)}
    path = str(draw(tmp_path, cells))
    assert main([path, "good"]) == 0
    assert "good: largest N+ Activ distance to a substrate tie 11.0" in capsys.readouterr().out
    assert main([path, "good", path, "long"]) == 1
    output = capsys.readouterr().out
    assert "long: largest N+ Activ distance to a substrate tie 51.0" in output and "1 parts beyond" in output
    assert main([path, "good", path, "nokit"]) == 1
    assert "no cell nokit" in capsys.readouterr().err
    assert main([path]) == 2
