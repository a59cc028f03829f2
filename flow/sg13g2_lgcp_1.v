// ============================================================================
// sg13g2_lgcp_1.v      Model of the kit's clock gate for the lock run
// ============================================================================

// The Liberty file gives this cell as a state table, which Yosys's Liberty
// reader leaves out of the models that it writes for the other cells.
module sg13g2_lgcp_1 (GCLK, GATE, CLK);
    output GCLK;
    input  GATE;
    input  CLK;

    reg gate_held;

    always @(CLK or GATE)
        if (!CLK) gate_held = GATE;

    assign GCLK = CLK & gate_held;
endmodule
