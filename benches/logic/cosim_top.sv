// ============================================================================
// cosim_top.sv      qd_ctrl with its clocks, for the stepped loop model
// ============================================================================

`timescale 1ns / 1fs

module cosim_top;

    localparam int SLOTS = 72;

    // ------------------------------------------------------------------------
    // Signals
    // ------------------------------------------------------------------------

    // driven from the model
    logic                ref_on     = 1'b1;
    logic                rst_n      = 1'b1;
    logic                order      = 1'b0;
    logic                vt_hi      = 1'b0;
    logic                vt_lo      = 1'b0;
    logic [3:0]          reg_addr   = '0;
    logic [7:0]          reg_wdata  = '0;
    logic                reg_wr     = 1'b0;
    logic [6:0]          plan_count = '0;
    logic [32*SLOTS-1:0] plan_rise  = '0;
    logic [32*SLOTS-1:0] plan_fall  = '0;
    logic                plan       = 1'b0;

    logic                ref_in     = 1'b0;
    logic                clk_ctrl   = 1'b0;
    logic                fdiv       = 1'b0;
    logic [7:0]          reg_rdata;
    logic                bias_en, buf_en, preset, q_invert, trim1, trim0, lock, lol;
    logic [30:0]         band_lines;
    logic [14:0]         fine_lines;
    logic [4:0]          band_code;
    logic [3:0]          fine_code;
    logic [22:0]         monitor;
    int                  guard_violations = 0;

    // ------------------------------------------------------------------------
    // Reference and clk_ctrl
    // ------------------------------------------------------------------------

    // Rising reference edges fall on multiples of 6.4 ns, where the model
    // puts them, and clk_ctrl follows 0.1 ns later as in qd_pfd.
    initial begin
        forever begin
            ref_in = ref_on;
            #3.2 ref_in = 1'b0;
            #3.2;
        end
    end

    always @(posedge ref_in) clk_ctrl <= #0.1 !clk_ctrl;

    // ------------------------------------------------------------------------
    // fdiv from the model
    // ------------------------------------------------------------------------

    // Each plan holds the edges of the next model interval as delays in fs
    // from the moment it is written.
    always @(plan) begin
        for (int k = 0; k < SLOTS; k++) begin
            if (k < plan_count) begin
                fdiv <= #(plan_rise[32*k +: 32] / 1.0e6) 1'b1;
                fdiv <= #(plan_fall[32*k +: 32] / 1.0e6) 1'b0;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Design
    // ------------------------------------------------------------------------

    qd_ctrl_lines dut (.*);

    // ------------------------------------------------------------------------
    // Codes and flags for the model
    // ------------------------------------------------------------------------

    always_comb begin
        band_code = 5'd31;
        fine_code = 4'd15;
        for (int k = 0; k < 31; k++) band_code = band_code - 5'(band_lines[k]);
        for (int k = 0; k < 15; k++) fine_code = fine_code - 4'(fine_lines[k]);
    end

    assign monitor = {dut.core.regs.cause, dut.core.state, lock, lol, bias_en, buf_en, preset, q_invert,
                      fine_code, band_code};

    // q_invert may move only while the slices are held low, except in reset.
    always @(q_invert) if (rst_n && buf_en !== 1'b0 && $realtime > 0) guard_violations++;

endmodule
