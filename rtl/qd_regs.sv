// ============================================================================
// qd_regs.sv      Mode, code and status registers
// ============================================================================

module qd_regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_wr,
    output logic [7:0] reg_rdata,
    output logic [1:0] mode,
    output logic       restart,
    output logic [4:0] band_set,
    output logic [3:0] fine_set,
    input  logic       start,
    input  logic       lock,
    input  logic       slip,
    input  logic       ref_lost,
    input  logic       search_fail,
    input  logic       lock_timeout,
    input  logic       tracker_end,
    input  logic       order_fail,
    input  logic       order_swapped,
    input  logic [4:0] band,
    input  logic [3:0] fine,
    input  logic [3:0] state,
    output logic       lol
);

    // ------------------------------------------------------------------------
    // Addresses
    // ------------------------------------------------------------------------

    localparam logic [3:0] ADDR_MODE     = 4'h0;
    localparam logic [3:0] ADDR_BAND_SET = 4'h1;
    localparam logic [3:0] ADDR_FINE_SET = 4'h2;
    localparam logic [3:0] ADDR_STATUS   = 4'h3;
    localparam logic [3:0] ADDR_BAND     = 4'h4;
    localparam logic [3:0] ADDR_FINE     = 4'h5;
    localparam logic [3:0] ADDR_STATE    = 4'h6;
    localparam logic [3:0] ADDR_CAUSE    = 4'h7;
    localparam logic [3:0] ADDR_ICP_TRIM = 4'h8;

    localparam logic [1:0] MODE_TRACK    = 2'd2;
    localparam logic [1:0] ICP_NOMINAL   = 2'b01;

    logic [3:0] cause;
    logic [3:0] cause_set;
    logic [3:0] cause_clear;
    logic       lol_clear;
    logic       cal_fail;
    logic       flagged;
    logic       clk_flags;

    assign cause_set   = {order_fail, tracker_end, lock_timeout, search_fail};
    assign cause_clear = reg_wr && reg_addr == ADDR_CAUSE ? reg_wdata[3:0] : 4'b0;
    assign lol_clear   = reg_wr && reg_addr == ADDR_STATUS && reg_wdata[1];
    assign cal_fail    = |cause;

    // ------------------------------------------------------------------------
    // Writable registers
    // ------------------------------------------------------------------------

    // Every write to the mode register restarts the sequencer, even with the
    // same mode, so that new frozen codes can be applied.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode     <= MODE_TRACK;
            restart  <= 1'b0;
            band_set <= 5'd16;
            fine_set <= 4'd8;
        end else begin
            restart <= reg_wr && reg_addr == ADDR_MODE;
            if (reg_wr && reg_addr == ADDR_MODE)     mode     <= reg_wdata[1:0];
            if (reg_wr && reg_addr == ADDR_BAND_SET) band_set <= reg_wdata[4:0];
            if (reg_wr && reg_addr == ADDR_FINE_SET) fine_set <= reg_wdata[3:0];
        end
    end

    // ------------------------------------------------------------------------
    // Sticky flags, cleared at each start or by writing 1
    // ------------------------------------------------------------------------

    assign flagged = start || slip || ref_lost || reg_wr || cause_set != '0;

    qd_clock_gate flag_gate (
        .clk    (clk),
        .enable (flagged),
        .gated  (clk_flags)
    );

    always_ff @(posedge clk_flags or negedge rst_n) begin
        if (!rst_n) begin
            lol   <= 1'b0;
            cause <= '0;
        end else if (start) begin
            lol   <= 1'b0;
            cause <= '0;
        end else begin
            lol   <= slip || ref_lost || (lol && !lol_clear);
            cause <= cause_set | (cause & ~cause_clear);
        end
    end

    // ------------------------------------------------------------------------
    // Read data
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata <= '0;
        end else begin
            case (reg_addr)
                ADDR_MODE:     reg_rdata <= {6'b0, mode};
                ADDR_BAND_SET: reg_rdata <= {3'b0, band_set};
                ADDR_FINE_SET: reg_rdata <= {4'b0, fine_set};
                ADDR_STATUS:   reg_rdata <= {4'b0, order_swapped, cal_fail, lol, lock};
                ADDR_BAND:     reg_rdata <= {3'b0, band};
                ADDR_FINE:     reg_rdata <= {4'b0, fine};
                ADDR_STATE:    reg_rdata <= {4'b0, state};
                ADDR_CAUSE:    reg_rdata <= {4'b0, cause};
                ADDR_ICP_TRIM: reg_rdata <= {6'b0, ICP_NOMINAL};
                default:       reg_rdata <= '0;
            endcase
        end
    end

endmodule
