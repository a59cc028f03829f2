// ============================================================================
// qd_ref_watchdog.sv      Stopped-reference detection on fdiv
// ============================================================================

module qd_ref_watchdog #(
    parameter int SILENT_CYCLES = 64,
    parameter int ALIVE_EDGES   = 8
) (
    input  logic fdiv,
    input  logic rst_n,
    input  logic heartbeat,
    output logic ref_lost
);

    localparam int SILENT_BITS = $clog2(SILENT_CYCLES + 1);
    localparam int ALIVE_BITS  = $clog2(ALIVE_EDGES + 1);

    localparam logic [SILENT_BITS-1:0] SILENT_LAST = SILENT_BITS'(SILENT_CYCLES - 1);
    localparam logic [ALIVE_BITS-1:0]  ALIVE_LAST  = ALIVE_BITS'(ALIVE_EDGES - 1);

    logic [2:0]             beat;
    logic                   beat_edge;
    logic [SILENT_BITS-1:0] silent;
    logic [ALIVE_BITS-1:0]  alive;

    assign beat_edge = beat[2] ^ beat[1];

    // heartbeat synchroniser and edge
    always_ff @(posedge fdiv or negedge rst_n) begin
        if (!rst_n) beat <= '0;
        else        beat <= {beat[1:0], heartbeat};
    end

    // fdiv cycles since the last clk_ctrl edge
    always_ff @(posedge fdiv or negedge rst_n) begin
        if (!rst_n)                   silent <= '0;
        else if (beat_edge)           silent <= '0;
        else if (silent <= SILENT_LAST) silent <= silent + 1'b1;
    end

    // The flag is held until clk_ctrl has run for several cycles, so that the
    // clk_ctrl domain sees it through its synchroniser before it falls.
    always_ff @(posedge fdiv or negedge rst_n) begin
        if (!rst_n) begin
            ref_lost <= 1'b0;
            alive    <= '0;
        end else if (!ref_lost) begin
            alive <= '0;
            if (!beat_edge && silent == SILENT_LAST) ref_lost <= 1'b1;
        end else if (beat_edge) begin
            alive <= alive + 1'b1;
            if (alive == ALIVE_LAST) ref_lost <= 1'b0;
        end
    end

endmodule
