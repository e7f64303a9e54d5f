import subprocess
import sys
from pathlib import Path

import pytest

from taffeta import benches
from taffeta.measure import ELEMENTS

ROOT = Path(__file__).resolve().parent.parent
LINES = " ".join(f"line_{element.lower()}" for element in ELEMENTS)
GATES = " ".join(f"GP{index}" for index in range(19)) + " " + " ".join(f"GN{index}" for index in range(19))


def levels(switch_lines=LINES):
    return {
        "analog": f"""* analog
.subckt analog VDDA VSS IREF OUTP OUTN {GATES}
xbias VDDA VSS IREF vbn vbc bias
xarray VSS vbn vbc {LINES} array
xswitches VSS OUTP OUTN {switch_lines}
+ {GATES} switches
cwire_line_b0 line_b0 VSS 50f
.ends analog
""",
        "core": ".subckt core VDDA VSS\nxanalog VDDA VSS analog\nxlatch0 VDDD VSS latchdrv\n.ends core\n",
        "converter": ".subckt converter VDDA VSS\nxcore VDDA VSS core\n.ends converter\n",
        "taffeta": (".subckt taffeta VDDA VDDD VSS CLK RST_N TEST BUSY\n"
                    "xconverter VDDA VSS converter\n"
                    "xsequencer VDDD VSS CLK RST_N TEST t0 t1 t2 t3 t4 t5 t6 t7 tsel onehot BUSY sequencer\n"
                    ".ends taffeta\n"),
    }


BUILT = {
    "array": f".subckt array VSS VBN VBC {' '.join(ELEMENTS)}\n.ends\n",
    "switches": f".subckt switches VSS OUTP OUTN {' '.join(ELEMENTS)}\n+ {GATES}\n.ends\n",
    "sequencer": ".subckt sequencer VDDD VSS CLK RST_N TEST T0 T1 T2 T3 T4 T5 T6 T7 TSEL ONEHOT BUSY\n.ends\n",
}

VERILOG = """module sequencer(CLK, T, RST_N, TEST, TSEL, ONEHOT, BUSY);
  input CLK;
  output [7:0] T;
  input RST_N;
  input TEST;
  output TSEL;
  output ONEHOT;
  output BUSY;
endmodule
"""


def test_walk_top_senses_every_element_line():
    text = benches.walk_top(levels(), BUILT, VERILOG)
    lines = text.splitlines()
    sources = [line for line in lines if line.startswith("vsense_")]
    assert sources == [f"vsense_{name} line_{name}_switch line_{name} 0" for name in (e.lower() for e in ELEMENTS)]
    switches = next(line for line in lines if line.startswith("xswitches"))
    assert switches.split()[4:23] == [f"line_{element.lower()}_switch" for element in ELEMENTS]
    assert switches.split()[-1] == "switches" and "GN18" in switches
    array = next(line for line in lines if line.startswith("xarray"))
    assert "line_b0_switch" not in array
    assert "xanalog VDDA VSS analog_walk" in lines and "xcore VDDA VSS core_walk" in lines
    assert ".subckt taffeta_walk VDDA VDDD VSS CLK RST_N TEST BUSY" in lines
    assert not any(line.endswith(" sequencer") for line in lines)


def test_walk_top_keeps_the_sequencer_port_order():
    lines = benches.walk_top(levels(), BUILT, VERILOG).splitlines()
    cosim = next(line for line in lines if line.startswith("asequencer "))
    outputs = cosim[cosim.index("] [") + 3:cosim.rindex("]")].split()
    assert outputs == [f"sequencer_t{bit}" for bit in range(7, -1, -1)] + ["sequencer_tsel", "sequencer_onehot",
                                                                          "sequencer_busy"]
    sampler = next(line for line in lines if line.startswith("asequencer_in "))
    assert sampler.startswith("asequencer_in [CLK RST_N TEST] [sequencer_clk sequencer_rst_n sequencer_test]")
    assert "rsequencer_t3 sequencer_t3_drive t3 1k" in lines
    assert "rsequencer_busy sequencer_busy_drive BUSY 1k" in lines


def test_walk_top_refuses_crossed_element_lines():
    crossed = LINES.replace("line_u1 line_u2", "line_u2 line_u1")
    with pytest.raises(ValueError, match="U1"):
        benches.walk_top(levels(crossed), BUILT, VERILOG)


def test_walk_top_refuses_a_sequencer_port_it_cannot_place():
    with pytest.raises(ValueError, match="SCAN"):
        benches.walk_top(levels(), BUILT, VERILOG.replace("input TEST;", "input TEST;\n  input SCAN;"))


def test_walk_top_refuses_a_level_without_its_instance():
    broken = levels()
    broken["core"] = broken["core"].replace(" analog\n", " analog_other\n")
    with pytest.raises(ValueError, match="analog"):
        benches.walk_top(broken, BUILT, VERILOG)


def test_walk_top_of_the_project_levels():
    spice = {name: (ROOT / "spice" / f"{name}.spice").read_text() for name in ("analog", "core", "converter",
                                                                               "taffeta")}
    text = benches.walk_top(spice, BUILT, VERILOG)
    assert text.count("vsense_") == 19 and ".ends taffeta_walk" in text


def test_unit_drains_follow_the_cascodes():
    array = (".subckt array VSS VBN VBC " + " ".join(ELEMENTS) + "\n"
             + "".join(f"XMC_{k}_ {element} VBC TAIL_{k}_ VSS sg13_lv_nmos w=1u l=4u\n"
                       for k, element in enumerate(ELEMENTS))
             + "XMC_19_ U15 VBC TAIL_19_ VSS sg13_lv_nmos w=1u l=4u\nXMS_0_ TAIL_0_ VBN VSS VSS sg13_lv_nmos\n.ends\n")
    drains = benches.unit_drains(array)
    assert drains["B0"] == ["tail_0_"] and drains["U15"] == ["tail_18_", "tail_19_"]


# functional copy of the cell Verilog

CELL = """`timescale 1ns/10ps
module sg13g2_dfrbpq_1 (Q, CLK, D, RESET_B);
\toutput Q;
\tinput CLK, D, RESET_B;
\treg notifier;
\twire delayed_D, delayed_RESET_B, delayed_CLK;
\tnot (int_fwire_r, delayed_RESET_B);
\tihp_dff_r (int_fwire_IQ, notifier, delayed_CLK, delayed_D, int_fwire_r, xcr_0);
\tspecify
\t\t$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
\tendspecify
endmodule
"""


def load_functional():
    sys.path.insert(0, str(ROOT / "synth"))
    try:
        import functional_cells
    finally:
        sys.path.pop(0)
    return functional_cells


def test_functional_cells_drop_specify_and_drive_the_delayed_inputs():
    text = load_functional().functional(CELL)
    assert "specify" not in text and "$setuphold" not in text
    for name in ("D", "RESET_B", "CLK"):
        assert f"assign delayed_{name} = {name};" in text


def test_functional_cells_refuse_a_library_without_specify():
    with pytest.raises(ValueError, match="specify"):
        load_functional().functional(CELL.replace("specify", "// timing"))


def test_functional_cells_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "synth" / "functional_cells.py"), str(tmp_path / "none.v"),
                             str(tmp_path / "out.v")], capture_output=True, text=True)
    assert result.returncode != 0
