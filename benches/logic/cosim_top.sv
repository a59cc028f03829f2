// ============================================================================
// cosim_top.sv      qd_ctrl with its clocks, for the stepped loop model
// ============================================================================

`timescale 1ns / 1fs

module cosim_top;

    localparam int SLOTS = 24;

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
    logic [4:0]          plan_count = '0;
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

    qd_ctrl dut (
        .clk_ctrl  (clk_ctrl),
        .fdiv      (fdiv),
        .rst_n     (rst_n),
        .order     (order),
        .vt_hi     (vt_hi),
        .vt_lo     (vt_lo),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_wr    (reg_wr),
        .reg_rdata (reg_rdata),
        .bias_en   (bias_en),
        .buf_en    (buf_en),
        .preset    (preset),
        .q_invert  (q_invert),
        .trim1     (trim1),
        .trim0     (trim0),
        .lock      (lock),
        .lol       (lol),
        .band0     (band_lines[0]),
        .band1     (band_lines[1]),
        .band2     (band_lines[2]),
        .band3     (band_lines[3]),
        .band4     (band_lines[4]),
        .band5     (band_lines[5]),
        .band6     (band_lines[6]),
        .band7     (band_lines[7]),
        .band8     (band_lines[8]),
        .band9     (band_lines[9]),
        .band10    (band_lines[10]),
        .band11    (band_lines[11]),
        .band12    (band_lines[12]),
        .band13    (band_lines[13]),
        .band14    (band_lines[14]),
        .band15    (band_lines[15]),
        .band16    (band_lines[16]),
        .band17    (band_lines[17]),
        .band18    (band_lines[18]),
        .band19    (band_lines[19]),
        .band20    (band_lines[20]),
        .band21    (band_lines[21]),
        .band22    (band_lines[22]),
        .band23    (band_lines[23]),
        .band24    (band_lines[24]),
        .band25    (band_lines[25]),
        .band26    (band_lines[26]),
        .band27    (band_lines[27]),
        .band28    (band_lines[28]),
        .band29    (band_lines[29]),
        .band30    (band_lines[30]),
        .fine0     (fine_lines[0]),
        .fine1     (fine_lines[1]),
        .fine2     (fine_lines[2]),
        .fine3     (fine_lines[3]),
        .fine4     (fine_lines[4]),
        .fine5     (fine_lines[5]),
        .fine6     (fine_lines[6]),
        .fine7     (fine_lines[7]),
        .fine8     (fine_lines[8]),
        .fine9     (fine_lines[9]),
        .fine10    (fine_lines[10]),
        .fine11    (fine_lines[11]),
        .fine12    (fine_lines[12]),
        .fine13    (fine_lines[13]),
        .fine14    (fine_lines[14])
    );

    // ------------------------------------------------------------------------
    // Codes and flags for the model
    // ------------------------------------------------------------------------

    always_comb begin
        band_code = 5'd31;
        fine_code = 4'd15;
        for (int k = 0; k < 31; k++) band_code = band_code - 5'(band_lines[k]);
        for (int k = 0; k < 15; k++) fine_code = fine_code - 4'(fine_lines[k]);
    end

    assign monitor = {dut.regs.cause, dut.state, lock, lol, bias_en, buf_en, preset, q_invert,
                      fine_code, band_code};

    // q_invert may move only while the slices are held low, except in reset.
    always @(q_invert) if (rst_n && buf_en !== 1'b0 && $realtime > 0) guard_violations++;

endmodule
