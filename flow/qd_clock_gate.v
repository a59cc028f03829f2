// ============================================================================
// qd_clock_gate.v      Clock gate of the flow, the kit's gating cell
// ============================================================================

module qd_clock_gate (
    input  clk,
    input  enable,
    output gated
);

    sg13g2_lgcp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gated));

endmodule
