# ==============================================================================
# test_netlist.py  Kit pin orders and the netlist converters
# ==============================================================================

import subprocess
from pathlib import Path

import pytest

from yamgate import netlist, sim
from yamgate.netlist import NetlistError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VERILOG = sim.KIT / "libs.ref/sg13g2_stdcell/verilog"


@pytest.fixture(scope="module")
def orders():
    return netlist.pin_orders()


# ------------------------------------------------------------------------------
# Pin orders
# ------------------------------------------------------------------------------

def test_pin_orders_of_the_kit(orders):
    assert orders["sg13g2_mux2_1"] == ["X", "A0", "A1", "S", "VDD", "VSS"]
    assert orders["sg13g2_dlhr_1"] == ["Q", "Q_N", "D", "GATE", "RESET_B", "VDD", "VSS"]
    assert orders["sg13g2_dlhrq_1"] == ["Q", "D", "GATE", "RESET_B", "VDD", "VSS"]
    assert orders["sg13g2_lgcp_1"] == ["GCLK", "CLK", "GATE", "VDD", "VSS"]
    assert orders["sg13g2_tiehi"] == ["L_HI", "VDD", "VSS"]


def test_pin_orders_fail_on_a_file_without_cells(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(NetlistError):
        netlist.pin_orders(empty)
    with pytest.raises(OSError):
        netlist.pin_orders(tmp_path / "missing.spice")


# ------------------------------------------------------------------------------
# SPICE to Verilog
# ------------------------------------------------------------------------------

SMALL_SPICE = """\
* two cells and a wire load
.subckt pair a b
+ y vddd vss
Xnand  mid  a    b    vddd  vss  sg13g2_nand2_1
Xinv   y    mid  vddd  vss  sg13g2_inv_1
XC     mid  vss  cparasitic  c=2f
.ends pair
"""


def test_verilog_keeps_order_and_drops_supplies(orders):
    text = netlist.spice_to_verilog(SMALL_SPICE, "pair", orders)
    assert "module pair (\n  a,\n  b,\n  y\n);" in text
    assert "input  a;" in text and "input  b;" in text and "output y;" in text
    assert "wire mid;" in text
    assert "sg13g2_nand2_1 Xnand (.Y(mid), .A(a), .B(b));" in text
    assert "sg13g2_inv_1 Xinv (.Y(y), .A(mid));" in text
    assert "vdd" not in text.split("module", 1)[1] and "cparasitic" not in text


@pytest.mark.parametrize("broken, reason", [
    (SMALL_SPICE.replace("sg13g2_inv_1", "sg13g2_inv_9"), "not a kit cell"),
    (SMALL_SPICE.replace("y    mid  vddd", "y    mid"), "nets"),
    (SMALL_SPICE.replace("Xinv   y ", "Xinv   mid "), "two drivers"),
    (SMALL_SPICE.replace(".ends pair", ""), "no .ends"),
    (SMALL_SPICE.replace("b    vddd  vss  sg13g2_nand2_1", "vss  vddd  vss  sg13g2_nand2_1"),
     "supply"),
    ("+ a b\n" + SMALL_SPICE, "continuation"),
])
def test_verilog_rejects_broken_netlists(orders, broken, reason):
    with pytest.raises(NetlistError, match=reason):
        netlist.spice_to_verilog(broken, "pair", orders)


def test_verilog_needs_the_subcircuit(orders):
    with pytest.raises(NetlistError, match="no subcircuit"):
        netlist.spice_to_verilog(SMALL_SPICE, "ytrim", orders)


def ytrim_bench(tmp_path, orders, stimulus):
    """Compile ytrim with the kit's models and a stimulus, run it, return stdout."""
    module = tmp_path / "ytrim.v"
    module.write_text(netlist.spice_to_verilog((ROOT / "spice/ytrim.spice").read_text(),
                                               "ytrim", orders))
    bench = tmp_path / "bench.v"
    bench.write_text(stimulus)
    binary = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(VERILOG / "sg13g2_udp.v"),
                    str(VERILOG / "sg13g2_stdcell.v"), str(module), str(bench)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    return result.stdout


YTRIM_STIMULUS = """\
`timescale 1ns/10ps
module bench;
  reg rx_clk = 0, ddin_b = 0, trim_load = 0, rst_n = 0, cal_en = 0, ref_clk = 0, cal_load = 0;
  reg track = 0, stby = 0, pd = 0;
  reg [7:0] trim_in = 8'h00, cal_code = 8'h00;
  wire rx_data, cal_ref_clk, cal_ring_clk, search, cal_track, cal_rx_data, cal_stby, cal_pd;
  wire [7:0] trim_out, c, cal_held;
  ytrim dut (rx_clk, ddin_b, rx_data,
    trim_in[0], trim_in[1], trim_in[2], trim_in[3], trim_in[4], trim_in[5], trim_in[6], trim_in[7],
    trim_load, rst_n,
    trim_out[0], trim_out[1], trim_out[2], trim_out[3], trim_out[4], trim_out[5], trim_out[6], trim_out[7],
    cal_en, track, stby, pd, search, ref_clk, c[0], c[1], c[2], c[3], c[4], c[5], c[6], c[7],
    cal_code[0], cal_code[1], cal_code[2], cal_code[3], cal_code[4], cal_code[5], cal_code[6], cal_code[7],
    cal_load, cal_ref_clk, cal_ring_clk, cal_track,
    cal_held[0], cal_held[1], cal_held[2], cal_held[3], cal_held[4], cal_held[5], cal_held[6], cal_held[7],
    cal_rx_data, cal_stby, cal_pd);
  initial begin
    #10 $display("reset %0d %0d %b", trim_out, c, rx_data);
    rst_n = 1; trim_in = 8'd146;
    #10 trim_load = 1; #10 trim_load = 0;
    #10 $display("load %0d %0d", trim_out, c);
    cal_code = 8'h2B; #10 cal_load = 1; #10 cal_load = 0;
    #10 $display("ignored %0d %0d", trim_out, c);
    cal_en = 1; #10 $display("gate %0d %0d", trim_out, c);
    cal_load = 1; #10 cal_load = 0; #10 cal_en = 0;
    #10 $display("cal %0d %0d", trim_out, c);
    cal_en = 1; cal_code = 8'hD4;
    #10 cal_load = 1; #5 cal_en = 0; #1 cal_code = 8'h00; #4 cal_load = 0;
    #10 $display("cut %0d %0d", trim_out, c);
    track = 1; stby = 1; pd = 1; #10 $display("isolated %0d %b%b%b%b", cal_held, cal_track, cal_rx_data, cal_stby, cal_pd);
    cal_en = 1; cal_code = 8'd213; #10 $display("track %0d %0d %0d %b %b%b%b", trim_out, c, cal_held, search, cal_track, cal_stby, cal_pd);
    cal_load = 1; #10 cal_load = 0; #10 $display("step %0d %0d %0d", trim_out, c, cal_held);
    $finish;
  end
endmodule
"""


def test_ytrim_verilog_runs_on_the_kit_models(tmp_path, orders):
    lines = ytrim_bench(tmp_path, orders, YTRIM_STIMULUS).split("\n")
    assert "reset 109 109 1" in lines
    assert "load 146 146" in lines
    assert "ignored 146 146" in lines
    assert "gate 146 43" in lines
    assert "cal 43 43" in lines
    assert "cut 212 212" in lines
    assert "isolated 0 0000" in lines
    assert "track 212 212 212 0 111" in lines
    assert "step 213 213 213" in lines


# ------------------------------------------------------------------------------
# Yosys Verilog to SPICE
# ------------------------------------------------------------------------------

def small_spice(orders, text=None):
    text = text if text is not None else (CASES / "yosys_small.v").read_text()
    return netlist.yosys_to_spice(text, "small", orders).splitlines()


def test_spice_ports_follow_the_module_with_buses_ascending(orders):
    lines = small_spice(orders)
    assert ".subckt small clk rst_n code0 code1 code2 done spare vddc" in lines
    assert "+ vss" in lines
    assert lines[-1] == ".ends small"


def test_spice_merges_assigned_nets_under_the_port_name(orders):
    lines = small_spice(orders)
    assert "X_2_  code0  _0_  clk  _0_  rst_n  vddc  vss  sg13g2_dfrbp_1" in lines
    assert "X_3_  code1  clk  _1_  rst_n  vddc  vss  sg13g2_dfrbpq_1" in lines
    assert "X_4_  _1_  code0  code1  vddc  vss  sg13g2_xor2_1" in lines


def test_spice_drives_constants_from_tie_cells(orders):
    lines = small_spice(orders)
    assert "Xtie1  code2  vddc  vss  sg13g2_tielo" in lines
    assert "Xtie2  spare  vddc  vss  sg13g2_tiehi" in lines
    assert "Xconst1  const1  vddc  vss  sg13g2_tiehi" in lines
    assert "X_5_  done  code1  const1  vddc  vss  sg13g2_and2_1" in lines


def test_spice_gives_an_open_output_its_own_net(orders):
    text = (CASES / "yosys_small.v").read_text().replace(".Q_N(_0_)", ".Q_N()")
    text = text.replace(".D(_0_)", ".D(_1_)")
    lines = small_spice(orders, text)
    assert "X_2_  code0  open1  clk  _1_  rst_n  vddc  vss  sg13g2_dfrbp_1" in lines


@pytest.mark.parametrize("old, new, reason", [
    ("sg13g2_xor2_1", "sg13g2_xor9_1", "not a kit cell"),
    (".CLK(clk),\n    .D(_1_)", ".CLK(clk),\n    .D(_7_)", "not declared"),
    ("endmodule", "", "no endmodule"),
    (".A(\\count.q [0])", ".A()", "not connected"),
    ("assign spare = 1'b1;", "assign spare = done;", "same net"),
    ("assign spare = 1'b1;", "assign spare = 1'bx;", "undefined"),
    (".B(\\count.q [1]),", ".B(\\count.q [1:0]),", "2 bits"),
    (".RESET_B(rst_n)\n  );\n  sg13g2_xor2_1", ".RESET_B(rst_n),\n    .SET_B(rst_n)\n  );\n  sg13g2_xor2_1",
     "lacks"),
])
def test_spice_rejects_broken_netlists(orders, old, new, reason):
    text = (CASES / "yosys_small.v").read_text()
    assert old in text
    with pytest.raises(NetlistError, match=reason):
        small_spice(orders, text.replace(old, new, 1))


def test_spice_needs_the_module(orders):
    with pytest.raises(NetlistError, match="no module"):
        netlist.yosys_to_spice((CASES / "yosys_small.v").read_text(), "ycal", orders)
