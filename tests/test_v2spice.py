"""Gate netlist to SPICE: pins map by name, whatever their order in the instance or the kit's subcircuit."""
import pytest

from v2spice import NetlistError, to_spice

KIT = {"sg13g2_dfrbp_1": ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"],
       "sg13g2_inv_1": ["Y", "A", "VDD", "VSS"]}

NET = """module top(a, clk, q);
  input a; wire a; input clk; wire clk;
  output [1:0] q; wire [1:0] q; wire n1;
  sg13g2_inv_1 _1_ ( .Y(n1), .A(a) );
  sg13g2_dfrbp_1 _2_ ( .RESET_B(a), .D(n1), .CLK(clk), .Q_N(q[0]), .Q(q[1]) );
endmodule
"""


def test_pins_mapped_by_name():
    out = to_spice(NET, KIT)
    lines = out.splitlines()
    assert ".subckt top a clk q_1 q_0 VDD VSS" in lines
    assert "X1 n1 a VDD VSS sg13g2_inv_1" in lines
    assert "X2 q_1 q_0 clk n1 a VDD VSS sg13g2_dfrbp_1" in lines


@pytest.mark.parametrize("bad", [
    NET.replace("sg13g2_inv_1 _1_", "sg13g2_nokit_1 _1_"),             # cell not in the kit
    NET.replace(".A(a)", ".A(a), .B(a)"),                              # pin the cell lacks
    NET.replace(", .Q(q[1])", ""),                                     # pin left unconnected
    NET.replace("endmodule", "assign q[0] = a;\nendmodule"),          # an assign
])
def test_bad_netlists_fail(bad):
    with pytest.raises(NetlistError):
        to_spice(bad, KIT)


def test_escaped_hierarchical_names():
    net = NET.replace("wire n1;", "wire \\u_g.n1 ;").replace("(n1)", "(\\u_g.n1 )").replace(
        "sg13g2_inv_1 _1_", "sg13g2_inv_1 \\u_g.u_inv ")
    lines = to_spice(net, KIT).splitlines()
    assert "Xu_g_u_inv u_g_n1 a VDD VSS sg13g2_inv_1" in lines
    assert "X2 q_1 q_0 clk u_g_n1 a VDD VSS sg13g2_dfrbp_1" in lines
