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
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
.subckt sg13g2_dfrbp_1 Q Q_N CLK D
+ RESET_B VDD VSS
XN0 Q D VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
* Cell name: sg13g2_fill_2
.subckt sg13g2_fill_2 VDD VSS
.ends
"""

DIRECTIONS = {"sg13g2_inv_1": {"Y": "output", "A": "input"},
              "sg13g2_dfrbp_1": {"Q": "output", "Q_N": "output", "CLK": "input", "D": "input",
                                 "RESET_B": "input"}}
CASES = Path(__file__).resolve().parent / "cases"
SPEF = (CASES / "gl2spice_top.spef").read_text()


def module(body, ports="a, y"):
    return f"module top({ports});\n  input a;\n  output y;\n{body}\nendmodule\n"


def cards(text):
    return [line for line in text.split("\n") if line and not line.startswith("*")]

# a, step[2] and y in the SPEF case
CHAIN = module("  wire [3:0] step;\n"
               "  sg13g2_inv_1 u (.A(a), .Y(step[2]));\n"
               "  sg13g2_inv_1 v (.A(step[2]), .Y(y));\n"
               "  sg13g2_fill_2 FILLER_0_0 ();")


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


def test_real_kit_fill_cells_hold_no_device():
    kit = (Path(os.environ["PDK_ROOT"]) / gl2spice.KIT_SPICE).read_text()
    empty = gl2spice.empty_kit_cells(kit)
    assert {"sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_fill_4", "sg13g2_fill_8"} <= empty
    assert not empty & {"sg13g2_inv_1", "sg13g2_antennanp", "sg13g2_decap_4", "sg13g2_tiehi"}


def test_real_liberty_directions():
    liberty = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    directions = gl2spice.read_directions(liberty.read_text())
    assert directions["sg13g2_inv_1"] == {"Y": "output", "A": "input"}
    assert directions["sg13g2_dfrbp_1"]["Q_N"] == "output"


# ---------------------------------------------------------------- routed netlists
def test_fill_cells_are_left_out_and_counted():
    text = gl2spice.convert(CHAIN, KIT)
    assert cards(text) == [
        ".subckt top a y vddp vss",
        "xu step_2 a vddp vss sg13g2_inv_1",
        "xv y step_2 vddp vss sg13g2_inv_1",
        ".ends top",
    ]
    assert "* top: kit cells with no device are left out: 1 sg13g2_fill_2" in text


def test_name_and_port_order():
    lines = cards(gl2spice.convert(CHAIN, KIT, name="top_fast", ports=["y", "a"]))
    assert lines[0] == ".subckt top_fast y a vddp vss"
    assert lines[-1] == ".ends top_fast"


def test_port_order_of_another_module_fails():
    with pytest.raises(gl2spice.NetlistError, match="does not list its ports"):
        gl2spice.convert(CHAIN, KIT, ports=["y", "a", "b"])


def test_port_order_read_from_a_header():
    header = "/* Generated */\n(* top = 1 *)\nmodule sequencer(clk, rst_n, pd);\n  input clk;\nendmodule\n"
    assert gl2spice.header_ports(header) == ["clk", "rst_n", "pd"]


def test_open_output_gets_its_own_node():
    verilog = module("  sg13g2_inv_1 u (.A(a), .Y(y));\n  sg13g2_inv_1 clkload0 (.A(y));")
    text = gl2spice.convert(verilog, KIT, directions=DIRECTIONS)
    assert cards(text)[2] == "xclkload0 nc_clkload0_y y vddp vss sg13g2_inv_1"
    assert "open outputs, each on a node of its own: clkload0/Y" in text


@pytest.mark.parametrize("body", [
    "  sg13g2_inv_1 u (.Y(y));",
    "  sg13g2_inv_1 u (.A(), .Y(y));",
])
def test_open_input_fails(body):
    with pytest.raises(gl2spice.NetlistError, match="leaves its input pin A open"):
        gl2spice.convert(module(body), KIT, directions=DIRECTIONS)


def test_spef_capacitance_known_answer():
    design, nets = gl2spice.read_spef(SPEF)
    assert design == "top"
    assert nets == {"a": pytest.approx(1.2e-15), "step[2]": pytest.approx(2.53e-15), "y": pytest.approx(0.4e-15)}


def test_spef_capacitors_follow_the_nets():
    lines = cards(gl2spice.convert(CHAIN, KIT, spef=gl2spice.read_spef(SPEF)))
    assert lines[3:6] == ["cspef_a a vss 1.2000f", "cspef_step_2 step_2 vss 2.5300f", "cspef_y y vss 0.4000f"]
    assert lines[-1] == ".ends top"


def test_spef_in_femtofarads():
    _, nets = gl2spice.read_spef(SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    assert nets["step[2]"] == pytest.approx(2.53e-18)


@pytest.mark.parametrize("spef, message", [
    (SPEF.replace('*DESIGN "top"', '*DESIGN "other"'), "of other, the netlist of top"),
    (SPEF.replace("*3 step\\[2\\]", "*3 step\\[1\\]"), "step\\[1\\] are not in the netlist"),
    (SPEF.replace("*D_NET *3 0.00253", "*D_NET *9 0.00253"), "not in the name map"),
    (SPEF.replace("*D_NET *2 0.0004", "*D_NET *3 0.0004"), "listed twice"),
    (SPEF.replace("*D_NET *3 0.00253", "*D_NET *3 O.00253"), "capacitance 'O.00253'"),
    (SPEF.replace("*D_NET *3 0.00253", "*D_NET *3 -0.00253"), "capacitance -0.00253"),
    (SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 XF"), "unit XF is unknown"),
    (SPEF.replace("*C_UNIT 1 PF\n", ""), "no single design and capacitance unit"),
])
def test_bad_spef_fails(spef, message):
    with pytest.raises(gl2spice.NetlistError, match=message):
        gl2spice.convert(CHAIN, KIT, spef=gl2spice.read_spef(spef))


def test_net_without_spef_capacitance_fails():
    spef = SPEF.split("*D_NET *3")[0]
    with pytest.raises(gl2spice.NetlistError, match=r"nets step\[2\], y have no SPEF capacitance"):
        gl2spice.convert(CHAIN, KIT, spef=gl2spice.read_spef(spef))


def test_main_writes_the_routed_view(tmp_path):
    (tmp_path / "kit.spice").write_text(KIT)
    (tmp_path / "routed.v").write_text(CHAIN)
    (tmp_path / "top.spef").write_text(SPEF)
    (tmp_path / "synth.v").write_text("module top(y, a);\nendmodule\n")
    assert gl2spice.main([str(tmp_path / "routed.v"), str(tmp_path / "top_fast.spice"), "--kit",
                          str(tmp_path / "kit.spice"), "--name", "top_fast", "--ports-from",
                          str(tmp_path / "synth.v"), "--spef", str(tmp_path / "top.spef")]) == 0
    text = (tmp_path / "top_fast.spice").read_text()
    assert text.split("\n")[1] == "* top_fast.spice  gate-level netlist on kit cells"
    assert ".subckt top_fast y a vddp vss" in text
    assert "cspef_step_2 step_2 vss 2.5300f" in text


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
