"""Gate-level Verilog to SPICE tests."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "layout"))
import verilog_to_spice as v2s  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases" / "verilog_to_spice"
KIT = ["--kit-spice", str(CASES / "cells.spice"), "--kit-lef", str(CASES / "cells.lef")]


def run(tmp_path, verilog, *extra, top="blk"):
    source = tmp_path / "in.v"
    source.write_text(verilog)
    out = tmp_path / "out.spice"
    code = v2s.main([str(source), "--top", top, "--out", str(out), *KIT, *extra])
    return code, out.read_text() if out.exists() else ""


def routed(tmp_path, *extra):
    return run(tmp_path, (CASES / "routed.v").read_text(), *extra)


def lines(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line and line[0] in "xr"}


def test_ports_follow_rtl_header(tmp_path):
    code, text = routed(tmp_path, "--ports-from", str(CASES / "header.sv"))
    assert code == 0
    assert ".subckt blk clk rst_n din_1 din_0 copy dout_1 dout_0 zero flag_out VDD VSS" in text


def test_ports_default_to_netlist_order(tmp_path):
    _, text = routed(tmp_path)
    assert ".subckt blk clk rst_n din_1 din_0 dout_1 dout_0 flag_out zero copy VDD VSS" in text


def test_pins_in_kit_order_with_constants_on_supplies(tmp_path):
    # nand2: Y A B VDD VSS, B tied high; the escaped instance and net names are flattened
    found = lines(routed(tmp_path)[1])
    assert found["xu0_g_3"] == ["flag_out", "_0_", "VDD", "VDD", "VSS", "sg13g2_nand2_1"]
    assert found["x_1_"] == ["_0_", "din_0", "VDD", "VSS", "sg13g2_inv_1"]


def test_assigns_join_nets_and_tie_ports(tmp_path):
    found = lines(routed(tmp_path, "--ports-from", str(CASES / "header.sv"))[1])
    # dout[1] is the flip-flop's own output, and copy takes dout[0]'s flip-flop
    assert found["x_2_"][0] == "dout_1"
    assert found["xdout_reg_0___DFF_"][0] == "copy"
    ties = sorted(tuple(words[:2]) for name, words in found.items() if name.startswith("rtie"))
    assert ties == [("dout_0", "copy"), ("zero", "VSS")]


def test_open_outputs_get_their_own_nodes(tmp_path):
    found = lines(routed(tmp_path)[1])
    assert found["xdout_reg_0___DFF_"][1] == "dout_reg_0___DFF___Q_N"
    assert found["x_2_"][1] == "_2___Q_N"


def test_physical_cells_mapped_or_counted(tmp_path, capsys):
    _, text = routed(tmp_path)
    printed = capsys.readouterr().out
    assert "xFILLER_0_0 VDD VSS sg13g2_decap_4" in text
    assert "FILLER_0_4" not in text and "TAP_0" not in text
    assert "skipped 2 sg13g2_fill_1" in printed
    assert "skipped 1 sg13g2_tap_1" in printed
    assert "blk: 5 cells" in printed


YOSYS = """
module blk(clk, a, y, KEY, key);
  input clk;
  wire clk;
  input [2:0] a;
  wire [2:0] a;
  output [1:0] y;
  wire [1:0] y;
  output KEY;
  input key;
  wire [1:0] _0_;
  sg13g2_inv_1 _1_ (.A(a[2]), .Y(_0_[1]));
  sg13g2_nand2_1 _2_ (.A(a[1]), .B(a[0]), .Y(_0_[0]));
  sg13g2_inv_1 _3_ (.A(key), .Y(KEY));
  assign {y[1], y[0]} = {_0_[1], 1'b1};
endmodule
"""


def test_yosys_style_with_concatenation_and_clashing_case(tmp_path):
    code, text = run(tmp_path, YOSYS)
    assert code == 0
    found = lines(text)
    assert ".subckt blk clk a_2 a_1 a_0 y_1 y_0 KEY key__2 VDD VSS" in text
    assert found["x_1_"] == ["y_1", "a_2", "VDD", "VSS", "sg13g2_inv_1"]
    assert found["x_3_"] == ["KEY", "key__2", "VDD", "VSS", "sg13g2_inv_1"]
    assert ["y_0", "VDD", "1m"] in found.values()


@pytest.mark.parametrize("change, message", [
    ("sg13g2_inv_1 _3_", "sg13g2_xor9_1 _3_"),
    (".B(a[0])", ".B()"),
    (".A(a[1])", ".A(b[1])"),
    (".A(a[1])", ".A(a[4])"),
    (".B(a[0])", ".B(1'bx)"),
    (".B(a[0])", ".B(a[1:0])"),
    (".B(a[0])", ".C(a[0])"),
])
def test_unmappable_cells_and_nets_fail(tmp_path, capsys, change, message):
    code, _ = run(tmp_path, YOSYS.replace(change, message))
    assert code == 1
    assert "verilog_to_spice:" in capsys.readouterr().err


def test_port_order_must_name_the_same_ports(tmp_path, capsys):
    header = tmp_path / "header.sv"
    header.write_text("module blk (input logic clk, input logic [2:0] a, output logic [1:0] y);\nendmodule\n")
    code, _ = run(tmp_path, YOSYS, "--ports-from", str(header))
    assert code == 1
    assert "KEY key" in capsys.readouterr().err


def test_hierarchy_fails(tmp_path, capsys):
    code, _ = run(tmp_path, YOSYS.replace("sg13g2_inv_1 _3_", "inner _3_") + "module inner(A, Y);\n"
                  "input A;\noutput Y;\nendmodule\n")
    assert code == 1
    assert "flatten" in capsys.readouterr().err


def test_constants_of_every_base():
    assert v2s.constant_bits("1'b1") == ["1"]
    assert v2s.constant_bits("4'hA") == ["1", "0", "1", "0"]
    assert v2s.constant_bits("3'd2") == ["0", "1", "0"]
    assert v2s.constant_bits("2'bx") == ["x", "x"]
    assert v2s.constant_bits("6'o17") == ["0", "0", "1", "1", "1", "1"]
