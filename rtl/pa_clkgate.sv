// pa_clkgate: REFCLK blocked by a NAND2 on EN, then the kit's latch clock gate; GCLK rises on REFCLK's falls.
`timescale 1ns / 1ps
module pa_clkgate (
    input  logic refclk,
    input  logic en,
    output logic gclk
);
    // The NAND2 holds the gating cell's clock still while EN is low: the cell alone toggles inside with REFCLK
    // running and its gate low (R24). Its latch is open only while clk_b is low, so EN rising with REFCLK high
    // pulls GCLK low and never makes a short high pulse; the first rising edge is REFCLK's next fall (R17).
    logic clk_b;
`ifdef SYNTHESIS
    sg13g2_nand2_1 u_block (.Y(clk_b), .A(refclk), .B(en));
    sg13g2_lgcp_1  u_gate  (.GCLK(gclk), .CLK(clk_b), .GATE(en));
`else
    // simulation model of the two kit cells (the kit's Verilog does not compile in Icarus)
    logic gate_q;
    assign clk_b = ~(refclk & en);
    always_latch
        if (!clk_b) gate_q = en;
    assign gclk = clk_b & gate_q;
`endif
endmodule
