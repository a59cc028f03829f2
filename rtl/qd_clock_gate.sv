// ============================================================================
// qd_clock_gate.sv      Latch-based clock gate
// ============================================================================

module qd_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

    logic enable_held;

    // The latch is open while clk is low, so gated carries only whole high
    // phases of clk.
    always_latch begin
        if (!clk) enable_held = enable;
    end

    assign gated = clk && enable_held;

endmodule
