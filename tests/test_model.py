import math

import numpy as np
import pytest

from taffeta import blocks
from taffeta.measure import ELEMENTS, MeasureError, linearity
from taffeta.model import (
    WEIGHTS, Converter, Side, element_sums, linear_gradient_inl, output_voltage, positions,
    quadratic_gradient_inl, read_placement, sfdr_db, sfdr_dbc, static_figures, tone_codes, transfer,
)

UNIT = 50e-9
LOAD = 20e3


def tone(cycles, length=4096, amplitude=1.0):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(length) / length)


def converter(units=None, p_resistance=None, noise=0.0):
    """A converter of ideal units with the element sizes (in units) given, the P side's output
    resistances given, and V0 at VDDA."""
    units = np.array(WEIGHTS if units is None else units, dtype=float)
    p_resistance = np.full(len(ELEMENTS), math.inf) if p_resistance is None else np.asarray(p_resistance)
    return Converter(vdda=1.2, v0=1.2,
                     p=Side(current=units * UNIT, resistance=p_resistance, load=LOAD),
                     n=Side(current=units * UNIT, resistance=np.full(len(ELEMENTS), math.inf), load=LOAD),
                     noise={"00": noise, "80": noise, "ff": noise})


# spectrum

def test_a_planted_spur_is_read_back():
    record = tone(127) + 10 ** (-60 / 20) * tone(381)
    assert sfdr_db(record, 127) == pytest.approx(60.0, abs=0.1)


@pytest.mark.parametrize("levels", [(-60, -70), (-70, -60)])
def test_the_largest_of_two_spurs_counts(levels):
    record = tone(127) + 10 ** (levels[0] / 20) * tone(50) + 10 ** (levels[1] / 20) * tone(635)
    assert sfdr_db(record, 127) == pytest.approx(60.0, abs=0.1)


def test_dc_is_left_out():
    assert sfdr_db(5 + tone(127) + 1e-3 * tone(381), 127) == pytest.approx(60.0, abs=0.1)


def test_a_tone_off_its_bin_leaks_into_its_neighbours():
    assert abs(sfdr_db(tone(127.5), 127)) < 1.0


@pytest.mark.parametrize("record, tone_bin", [
    (np.array([]), 127),
    (np.zeros(4096), 127),
    (np.concatenate([tone(127)[:-1], [math.nan]]), 127),
    (np.ones((64, 64)), 3),
    (tone(127), 2048),
    (tone(127), 0),
])
def test_an_empty_or_garbled_record_is_refused(record, tone_bin):
    with pytest.raises(MeasureError):
        sfdr_db(record, tone_bin)


def test_quantised_tone_of_an_ideal_converter():
    codes = tone_codes()
    assert codes.min() == 0 and codes.max() == 255
    assert 64 < sfdr_dbc(converter(), seed=1) < 72


def test_noise_lowers_the_sfdr_and_follows_the_seed():
    quiet = sfdr_dbc(converter(), seed=1)
    noisy = converter(noise=3 * 2 * LOAD * UNIT)
    assert sfdr_dbc(noisy, seed=1) < quiet - 10
    assert sfdr_dbc(noisy, seed=1) == sfdr_dbc(noisy, seed=1)
    assert sfdr_dbc(noisy, seed=1) != sfdr_dbc(noisy, seed=2)


def test_missing_noise_is_refused():
    incomplete = converter()
    del incomplete.noise["80"]
    with pytest.raises(MeasureError):
        sfdr_dbc(incomplete, seed=1)


# static transfer

def test_ideal_converter():
    figures = static_figures(transfer(converter()))
    assert figures["lsb"] == pytest.approx(2 * LOAD * UNIT)
    assert abs(figures["dnl"]) < 1e-9 and abs(figures["inl"]) < 1e-9


def test_b3_short_of_one_unit():
    units = np.array(WEIGHTS, dtype=float)
    units[3] = 7
    figures = static_figures(transfer(converter(units)))
    lsb = 254 / 255
    dnl, _, _ = linearity(range(256), transfer(converter(units)))
    assert dnl[8] == pytest.approx(-1.0, abs=1e-6)
    assert dnl[16] == pytest.approx((16 - 14) / lsb - 1, abs=1e-6)
    assert figures["dnl_code"] % 32 == 16
    assert figures["dnl"] == pytest.approx((16 - 14) / lsb - 1, abs=1e-6)


@pytest.mark.parametrize("error", [0.5, -0.5])
def test_u8_error_gives_a_dnl_of_its_sign_at_0x80(error):
    units = np.array(WEIGHTS, dtype=float)
    units[ELEMENTS.index("U8")] += error
    dnl, _, _ = linearity(range(256), transfer(converter(units)))
    lsb = (255 + error) / 255
    assert dnl[128] == pytest.approx((16 + error - 15) / lsb - 1, abs=1e-6)
    assert math.copysign(1, dnl[128]) == math.copysign(1, error)


def test_one_output_with_its_output_resistance():
    side = Side(current=np.array([1e-6]), resistance=np.array([1e6]), load=100e3)
    volts = output_voltage(side, [1], vdda=1.2, v0=1.0)
    assert volts == pytest.approx(1.2 / 1.1)
    assert volts == pytest.approx(1.2 - 100e3 * (1e-6 + (volts - 1.0) / 1e6))


def test_output_resistance_bows_the_transfer():
    # every P-side unit has conductance g, so I_P = n I_u / (1 + n a) with a = g R_L; the N side is
    # ideal and only doubles the LSB
    unit_resistance = 325e6
    a = LOAD / unit_resistance
    figures = static_figures(transfer(converter(p_resistance=unit_resistance / np.array(WEIGHTS, dtype=float))))

    def current(n):
        return n / (1 + n * a)

    lsb = (current(255) + 255) / 255
    expected = {n: (current(n) - n * current(255) / 255) / lsb for n in range(256)}
    assert figures["inl_all"][128] == pytest.approx(expected[128], rel=1e-6)
    assert figures["inl"] == pytest.approx(max(expected.values()), rel=1e-6)
    assert figures["inl"] == pytest.approx(a * 127.5 ** 2 / 2, rel=0.02)
    assert figures["inl"] > 0.4


# gradients

def test_element_sums_scale_each_unit():
    cells = [("B0", 1.0, 0.0), ("U1", -1.0, 0.0), ("U1", 1.0, 0.0), ("DUMMY", 2.0, 0.0)]
    sums = element_sums(cells, lambda x, y: 1 + 0.1 * x)
    assert sums[0] == pytest.approx(1.1)
    assert sums[ELEMENTS.index("U1")] == pytest.approx(2.0)
    assert sum(sums) == pytest.approx(3.1)


def hand_cells():
    """Every unit at the centre except U8's, 1 um to the right, and the dummy 2 um to the left."""
    cells = []
    for element, weight in zip(ELEMENTS, WEIGHTS):
        cells += [(element, 1.0 if element == "U8" else 0.0, 0.0)] * weight
    return cells + [("DUMMY", -2.0, 0.0)]


def inl_of_u8_error(error):
    worst = 0.0
    for n in range(256):
        inl = (n + error * (n >= 128)) * 255 / (255 + error) - n
        worst = max(worst, abs(inl))
    return worst


def test_linear_gradient_on_a_hand_table():
    # The cells span 3 um in x, so U8, 1 um from the centre, moves by a third of the gradient, up or
    # down with the direction. U8 low is the worse.
    error = 16 * 0.01 / 3
    assert linear_gradient_inl(hand_cells(), 0.01) == pytest.approx(inl_of_u8_error(-error), rel=1e-6)
    assert inl_of_u8_error(-error) > inl_of_u8_error(error)


def test_quadratic_gradient_on_a_hand_table():
    # the dummy sets the corner at 2 um, so U8 at 1 um gains a quarter of the gradient
    assert quadratic_gradient_inl(hand_cells(), 0.01) == pytest.approx(inl_of_u8_error(16 * 0.01 / 4), rel=1e-6)


def test_a_common_centroid_table_cancels_a_linear_gradient():
    cells = positions(read_placement("layout/placement.txt"))
    assert len(cells) == 256
    assert linear_gradient_inl(cells, 0.01) < 0.005
    assert quadratic_gradient_inl(cells, 0.01) < 0.1


def test_a_table_without_extent_is_refused():
    with pytest.raises(MeasureError):
        linear_gradient_inl([("U8", 0.0, 0.0)] * 2, 0.01)
    with pytest.raises(MeasureError):
        quadratic_gradient_inl([("U8", 0.0, 0.0)] * 2, 0.01)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("B0", "U1", 1),
    lambda text: text.replace("B2", "B9", 1),
    lambda text: text.replace("U2 ", "", 1),
])
def test_a_wrong_placement_table_is_refused(tmp_path, edit):
    path = tmp_path / "placement.txt"
    path.write_text(edit(open("layout/placement.txt").read()))
    with pytest.raises(MeasureError):
        read_placement(path)


def test_a_missing_placement_table_is_refused(tmp_path):
    with pytest.raises(MeasureError):
        read_placement(tmp_path / "placement.txt")


# block simulations

def write_sweep(path, side, currents, resistances, load, vdda=1.2):
    """The table the block deck writes: both outputs held at two drops, every element on `side`."""
    names = blocks.sensed()
    rows = []
    for drop_n in blocks.HOLD_DROPS:
        for drop_p in blocks.HOLD_DROPS:
            v_p, v_n = vdda - drop_p, vdda - drop_n
            held = v_p if side == "p" else v_n
            values = {"v(vdda)": vdda, "v(outp)": v_p, "v(outn)": v_n,
                      "i(vload_p)": (vdda - v_p) / load, "i(vload_n)": (vdda - v_n) / load}
            for line, current, resistance in zip(blocks.nets("line"), currents, resistances):
                values[f"i(v{line})"] = current + (held - (vdda - 0.13)) / resistance
            rows.append(f"{drop_p:.6e} " + " ".join(f"{values[name]:.12e}" for name in names))
    path.write_text(" v-sweep " + " ".join(names) + "\n" + "\n".join(rows) + "\n")


def write_noise(folder, values):
    for name, value in values.items():
        (folder / f"noise_{name}.txt").write_text(f"onoise_total = {value}\n")


def block_run(folder):
    currents = np.array(WEIGHTS) * UNIT
    resistances = 7e9 / np.array(WEIGHTS)
    write_sweep(folder / "blocks_ff.txt", "p", currents, resistances, 20e3)
    write_sweep(folder / "blocks_00.txt", "n", currents * 1.01, resistances * 2, 21e3)
    write_noise(folder, {"00": 3.4e-5, "80": 2.7e-5, "ff": 3.3e-5})
    return currents, resistances


def test_block_runs_are_read_back(tmp_path):
    currents, resistances = block_run(tmp_path)
    read = blocks.read_blocks(tmp_path)
    assert read.vdda == pytest.approx(1.2) and read.v0 == pytest.approx(1.07)
    assert read.p.current == pytest.approx(currents, rel=1e-9)
    assert read.p.resistance == pytest.approx(resistances, rel=1e-6)
    assert read.n.current == pytest.approx(currents * 1.01, rel=1e-9)
    assert read.n.resistance == pytest.approx(resistances * 2, rel=1e-6)
    assert read.p.load == pytest.approx(20e3) and read.n.load == pytest.approx(21e3)
    assert read.noise == {"00": 3.4e-5, "80": 2.7e-5, "ff": 3.3e-5}


@pytest.mark.parametrize("damage", [
    lambda folder: (folder / "blocks_00.txt").unlink(),
    lambda folder: (folder / "noise_80.txt").unlink(),
    lambda folder: (folder / "noise_ff.txt").write_text("onoise_total = nan\n"),
    lambda folder: (folder / "noise_ff.txt").write_text("onoise_total = 1e-5\nonoise_total = 2e-5\n"),
    lambda folder: (folder / "noise_00.txt").write_text("Warning: vector onoise_total is not available\n"),
    lambda folder: (folder / "blocks_ff.txt").write_text(
        (folder / "blocks_ff.txt").read_text().replace("i(vline_u8)", "i(vline_x8)")),
    lambda folder: (folder / "blocks_ff.txt").write_text(
        (folder / "blocks_ff.txt").read_text().replace("e-07", "e-O7", 1)),
])
def test_damaged_block_runs_are_refused(tmp_path, damage):
    block_run(tmp_path)
    damage(tmp_path)
    with pytest.raises(MeasureError):
        blocks.read_blocks(tmp_path)


def test_a_load_that_rises_with_its_current_is_refused(tmp_path):
    currents, resistances = block_run(tmp_path)
    write_sweep(tmp_path / "blocks_ff.txt", "p", currents, resistances, -20e3)
    with pytest.raises(MeasureError):
        blocks.read_blocks(tmp_path)


def scale_point(path, point, factor):
    """Scale every element current at one point of a written sweep."""
    head, *rows = path.read_text().splitlines()
    words = rows[point].split()
    for index, name in enumerate(head.split()):
        if name.startswith("i(vline_"):
            words[index] = f"{float(words[index]) * factor:.12e}"
    rows[point] = " ".join(words)
    path.write_text("\n".join([head] + rows) + "\n")


@pytest.mark.parametrize("table, point, factor", [
    ("blocks_ff.txt", 0, 1.046),
    ("blocks_ff.txt", 2, 1.046),
    ("blocks_ff.txt", 0, 0.998),
    ("blocks_00.txt", 3, 1.002),
    ("blocks_00.txt", 1, 0.998),
])
def test_a_point_that_settled_elsewhere_is_refused(tmp_path, table, point, factor):
    block_run(tmp_path)
    scale_point(tmp_path / table, point, factor)
    with pytest.raises(MeasureError, match="i\\(vline_b0\\) differs"):
        blocks.read_blocks(tmp_path)


def test_a_first_point_off_by_the_yield_runs_amount_is_named(tmp_path):
    block_run(tmp_path)
    scale_point(tmp_path / "blocks_ff.txt", 0, 839.7 / 802.8)
    with pytest.raises(MeasureError, match="differs by 4.5 % at outp = VDDA - 0 V"):
        blocks.read_blocks(tmp_path)


def test_a_spread_within_the_limit_is_read(tmp_path):
    currents, _ = block_run(tmp_path)
    scale_point(tmp_path / "blocks_ff.txt", 0, 1.0005)
    read = blocks.read_blocks(tmp_path)
    assert read.p.current == pytest.approx(currents * 1.000125, rel=1e-6)


@pytest.mark.parametrize("damage", [
    lambda path: path.write_text(path.read_text().replace("1.200000000000e+00 1.200000000000e+00 1.200000000000e+00",
                                                          "1.200000000000e+00 1.190000000000e+00 1.200000000000e+00", 1)),
    lambda path: path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n"),
    lambda path: scale_point(path, 1, math.nan),
])
def test_a_sweep_that_cannot_be_checked_is_refused(tmp_path, damage):
    block_run(tmp_path)
    damage(tmp_path / "blocks_ff.txt")
    with pytest.raises(MeasureError):
        blocks.read_blocks(tmp_path)


def test_the_block_deck_places_the_core_first_in_its_order():
    deck = blocks.block_deck("header.spice", "cells.spice")
    lines = [line.split()[0] for line in deck.splitlines() if line[:1] and line[:1] in "xXvViIrR"]
    assert [name for name in lines if name[0] in "xX"] == ["xbias", "xarray", "xswitches", "xrload"]
    assert lines.index("xbias") < min(index for index, name in enumerate(lines) if name[0] in "rR" and name != "Riref")
    assert deck.count("alter rgp0_vswh") == 4


def test_the_block_deck_lets_a_transient_operating_point_settle():
    deck = blocks.block_deck("header.spice", "cells.spice")
    assert "\noptran 1 1 1 10u 1m 0\n" in deck
    assert deck.index("optran") < deck.index("\ndc ")


RAMP = """* ramp
.include $ROOT/spice/analog.spice
Xdut vdda 0 iref vswh outp outn analog
Xdrivers vddd 0 vswh drivers
.control
save v(outp) v(outn)
tran 1n 256u 0 1u
wrdata ramp.txt vout
.endc
.end
"""


def test_the_ramp_deck_gets_the_cascode_sums(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "ramp.sp").write_text(RAMP)
    netlist = tmp_path / "cells.spice"
    text = [".subckt array VSS VBN VBC " + " ".join(ELEMENTS)]
    for index, element in enumerate(ELEMENTS):
        text.append(f"X{2 * index} tail_{index} VBC {element} VSS sg13_lv_nmos w=1u l=4u")
        text.append(f"X{2 * index + 1} tail_{index} VBN VSS VSS sg13_lv_nmos w=1u l=40u")
    text.append(f"X99 VSS VBC tail_dummy VSS sg13_lv_nmos w=1u l=4u")
    netlist.write_text("\n".join(text + [".ends"]) + "\n")
    deck = blocks.ramp_deck(tmp_path, "header.spice", netlist)
    assert f".include {tmp_path}/spice/analog.spice" in deck
    assert "let probe_u8 = @n.xdut.xarray.x22.nsg13_lv_nmos[ids]\n" in deck
    assert "x99" not in deck and "x1." not in deck
    assert deck.index("save @n.xdut") < deck.index("tran ") < deck.index("wrdata ramp_probe.txt")


def test_a_ramp_deck_without_the_core_is_refused(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "ramp.sp").write_text(RAMP.replace(" analog\n", " core\n"))
    with pytest.raises(MeasureError):
        blocks.ramp_deck(tmp_path, "header.spice", tmp_path / "cells.spice")


@pytest.mark.parametrize("log, status", [("Using KLU as Direct Linear Solver\n", 0),
                                         ("Using SPARSE 1.3 as Direct Linear Solver\n", 1), (None, 1)])
def test_the_agree_bench_refuses_a_ramp_run_that_did_not_use_klu(tmp_path, monkeypatch, capsys, log, status):
    def fake_ramp_run(deck):
        assert deck.name == "ramp_run.sp"
        if log is not None:
            deck.with_suffix(".log").write_text(log)

    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setattr(blocks, "simulate_blocks", lambda folder, header, netlist: converter())
    monkeypatch.setattr(blocks, "ramp_deck", lambda root, header, netlist: "* ramp\n.end\n")
    monkeypatch.setattr(blocks, "simulate", fake_ramp_run)
    monkeypatch.setattr(blocks, "agree_figures", lambda folder, model: {"inl_err_lsb": 0.006})
    assert blocks.main(["agree"]) == status
    assert ("inl_err_lsb = " in capsys.readouterr().out) == (status == 0)
