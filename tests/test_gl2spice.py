# ------------------------------------------------------------------------
# test_gl2spice.py  known answers and bad input for gl2spice
# ------------------------------------------------------------------------
import importlib.util
import os
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "gl2spice.py"
spec = importlib.util.spec_from_file_location("gl2spice", SCRIPT)
gl2spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gl2spice)

KIT = """
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
.subckt sg13g2_nor2b_1 Y A B_N VDD VSS
.ends
.subckt sg13g2_dfrbp_1 Q Q_N CLK D
+ RESET_B VDD VSS
.ends
"""


def module(body, ports="a, y"):
    return f"module top({ports});\n  input a;\n  output y;\n{body}\nendmodule\n"


def cards(text):
    return [line for line in text.split("\n") if line and not line.startswith("*")]


# ---------------------------------------------------------------- known answers
def test_pins_follow_the_kit_order():
    verilog = module("  sg13g2_nor2b_1 _5_ (\n    .Y(y),\n    .B_N(b),\n    .A(a)\n  );", "a, b, y")
    assert cards(gl2spice.convert(verilog, KIT)) == [
        ".subckt top a b y vddp vss",
        "x_5_ y a b vddp vss sg13g2_nor2b_1",
        ".ends top",
    ]


def test_supply_names_are_taken_from_the_options():
    verilog = module("  sg13g2_inv_1 u (.A(a), .Y(y));")
    assert cards(gl2spice.convert(verilog, KIT, "vdd", "gnd"))[1] == "xu y a vdd gnd sg13g2_inv_1"


def test_bus_bits_escapes_and_continuation_lines():
    verilog = module("  wire [3:0] step;\n"
                     "  sg13g2_dfrbp_1 \\count.reg[2] (.CLK(a), .D(step[3]), .Q(step[2]), .Q_N(), .RESET_B(a));\n"
                     "  sg13g2_inv_1 u (.A(step[2]), .Y(y));")
    lines = cards(gl2spice.convert(verilog, KIT))
    assert lines[1] == "xcount_reg_2_ step_2 nc__count_reg_2__q_n a step_3 a vddp vss sg13g2_dfrbp_1"
    assert lines[2] == "xu y step_2 vddp vss sg13g2_inv_1"


def test_real_kit_inverter_order():
    kit = Path(os.environ["PDK_ROOT"]) / gl2spice.KIT_SPICE
    ports = gl2spice.read_kit_ports(kit.read_text())
    assert ports["sg13g2_inv_1"] == ["Y", "A", "VDD", "VSS"]
    assert ports["sg13g2_lgcp_1"] == ["GCLK", "CLK", "GATE", "VDD", "VSS"]


# ---------------------------------------------------------------- bad input
@pytest.mark.parametrize("body, message", [
    ("  sg13g2_nand9_1 u (.A(a), .Y(y));", "does not hold"),
    ("  sg13g2_inv_1 u (.A(a), .Z(y));", "has no pin Z"),
    ("  sg13g2_inv_1 u (.A(a));", "leaves pin Y out"),
    ("  sg13g2_inv_1 u (.A(1'h0), .Y(y));", "not a single net"),
    ("  sg13g2_inv_1 u (.A({a, a}), .Y(y));", "not a single net"),
    ("  sg13g2_inv_1 u (.A(a), .A(a), .Y(y));", "connected twice"),
    ("  assign y = a;", "joins two nets"),
    ("  wire a_1;\n  wire [1:0] a;\n  sg13g2_inv_1 u (.A(a[1]), .Y(a_1));\n  sg13g2_inv_1 v (.A(a_1), .Y(y));",
     "both become the node"),
])
def test_bad_netlists_fail(body, message):
    with pytest.raises(gl2spice.NetlistError, match=message):
        gl2spice.convert(module(body), KIT)


@pytest.mark.parametrize("verilog", [
    "",
    "module top(a);\n  input a;\n",
    "garbage\nmodule top(a);\nendmodule\n",
])
def test_garbled_files_fail(verilog):
    with pytest.raises(gl2spice.NetlistError):
        gl2spice.convert(verilog, KIT)


def test_empty_kit_fails():
    with pytest.raises(gl2spice.NetlistError, match="no .subckt"):
        gl2spice.convert(module("  sg13g2_inv_1 u (.A(a), .Y(y));"), "* nothing\n")


def test_missing_input_file_fails(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    assert gl2spice.main([str(tmp_path / "absent.v"), str(tmp_path / "out.spice"), "--kit", str(kit)]) == 1
    assert not (tmp_path / "out.spice").exists()
