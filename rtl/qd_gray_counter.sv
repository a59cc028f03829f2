// ============================================================================
// qd_gray_counter.sv      Gray count of fdiv edges
// ============================================================================

module qd_gray_counter #(
    parameter int WIDTH = 12
) (
    input  logic             fdiv,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);

    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] next;

    always_comb begin
        for (int k = 0; k < WIDTH; k++) binary[k] = ^(gray >> k);
    end

    assign next = binary + 1'b1;

    // The count moves on the falling edge, half a reference period away from
    // the locked rising edge on which clk_ctrl samples, so a locked loop
    // never counts on the sampling edge.
    always_ff @(negedge fdiv or negedge rst_n) begin
        if (!rst_n) gray <= '0;
        else        gray <= next ^ (next >> 1);
    end

endmodule
