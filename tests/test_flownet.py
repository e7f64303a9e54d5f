from pathlib import Path

import pytest

from taffeta.flownet import NetlistError, block_source, main, read_final, sequencer_spice, split_block

CASES = Path(__file__).parent / "cases" / "flownet"


def case(name):
    return (CASES / name).read_text()


def split(final):
    return split_block(case("kit.v"), case("kit.spice"), final, case("inreg.spice"), case("decoder.spice"))


# block source

def test_block_source_joins_leaves_on_shared_ports():
    source = block_source(case("kit.v"), case("kit.spice"), case("inreg.spice"), case("decoder.spice"))
    assert "  sg13g2_dfrbpq_1 XREG1 (.Q(reg1), .CLK(CLK), .D(D1), .RESET_B(R));" in source
    assert "  output logic CODE0," in source
    top = source[source.index("module register_decoder"):]
    assert "  input logic CLK," in top and "  output logic U1\n" in top
    assert "CODE0" not in top.split(");")[0]
    assert ".CODE1(code1)" in top and ".OH(oh)" in top


def test_block_source_refuses_unknown_cell():
    decoder = case("decoder.spice").replace("sg13g2_and2_1", "sg13g2_and9_1")
    with pytest.raises(NetlistError, match="not a kit cell"):
        block_source(case("kit.v"), case("kit.spice"), case("inreg.spice"), decoder)


# register block

def test_split_gives_hand_netlists_back():
    texts = split(case("block_final.v"))
    inreg = texts["inreg"].splitlines()
    assert inreg[1] == ".subckt inreg VDDL VSS CLK D0 D1 CODE0 CODE1 OH R"
    assert "XREG1 reg1 CLK D1 R VDDL VSS sg13g2_dfrbpq_1" in inreg
    assert "XOH OH reg0 VDDL VSS sg13g2_buf_1" in inreg
    assert "XU1 U1 CODE1 OH VDDL VSS sg13g2_and2_1" in texts["decoder"].splitlines()


def test_added_buffer_fails():
    final = case("block_final.v").replace("endmodule", " sg13g2_buf_1 rebuffer1 (.A(D0),\n    .X(D0b));\nendmodule")
    with pytest.raises(NetlistError, match="added sg13g2_buf_1 rebuffer1"):
        split(final)


def test_resized_cell_fails():
    final = case("block_final.v").replace("sg13g2_buf_1 \\u_decoder.XB0", "sg13g2_buf_2 \\u_decoder.XB0")
    with pytest.raises(NetlistError, match="XB0 is sg13g2_buf_2"):
        split(final)


def test_removed_cell_fails():
    final = case("block_final.v").replace(" sg13g2_buf_1 \\u_decoder.XB0  (.A(code0),\n    .X(B0));\n", "")
    with pytest.raises(NetlistError, match="lost sg13g2_buf_1"):
        split(final)


def test_swapped_inputs_fail():
    final = case("block_final.v").replace(".D(D0)", ".D(D1)", 1).replace(".D(D1),\n    .Q(\\u_inreg.reg1", ".D(D0),\n    .Q(\\u_inreg.reg1")
    assert final != case("block_final.v")
    with pytest.raises(NetlistError, match="port D0 on D1"):
        split(final)


def test_garbled_final_netlist_fails():
    with pytest.raises(NetlistError):
        split(case("block_final.v").replace("endmodule", ""))
    with pytest.raises(NetlistError):
        split("")


def test_missing_final_netlist_exits_non_zero(tmp_path, capsys):
    result = main(["flownet", "split", str(CASES / "kit.v"), str(CASES / "kit.spice"), str(tmp_path / "6_final.v"),
                   str(CASES / "inreg.spice"), str(CASES / "decoder.spice"), str(tmp_path)])
    assert result == 1
    assert "missing" in capsys.readouterr().err
    assert not (tmp_path / "inreg.spice").exists()


# sequencer

def test_read_final_bus_bits_and_escaped_names():
    name, ports, instances = read_final(case("sequencer_final.v"))
    assert name == "sequencer"
    assert ports == ["CLK", "Q0", "Q1"]
    assert instances["Q[0]$_DFF_PN0_"] == ("sg13g2_dfrbpq_1", {"CLK": "CLK", "D": "net1", "Q": "Q0", "RESET_B": "net1"})
    assert instances["_3_"][1]["B"] == ""


def test_sequencer_spice_in_kit_order_on_the_supply():
    text = sequencer_spice(case("kit.spice"), case("sequencer_final.v"), ["VDDL", "VSS", "CLK", "Q0", "Q1"])
    lines = text.splitlines()
    assert lines[1] == ".subckt sequencer VDDL VSS CLK Q0 Q1"
    assert "XQ_0___DFF_PN0_ Q0 CLK net1 net1 VDDL VSS sg13g2_dfrbpq_1" in lines
    assert "Xoutput2 Q1 Q0 VDDL VSS sg13g2_buf_1" in lines
    assert "X_3_ net1 Q1 open__3__B VDDL VSS sg13g2_and2_1" in lines


def test_sequencer_with_other_ports_fails():
    with pytest.raises(NetlistError, match="ports of sequencer"):
        sequencer_spice(case("kit.spice"), case("sequencer_final.v"), ["VDDL", "VSS", "CLK", "Q0", "Q1", "BUSY"])
