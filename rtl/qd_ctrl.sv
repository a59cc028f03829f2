// ============================================================================
// qd_ctrl.sv      Control logic of the quelldrift PLL
// ============================================================================

module qd_ctrl (
    input  logic       clk_ctrl,
    input  logic       fdiv,
    input  logic       rst_n,
    input  logic       order,
    input  logic       vt_hi,
    input  logic       vt_lo,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_wr,
    output logic [7:0] reg_rdata,
    output logic       bias_en,
    output logic       buf_en,
    output logic       preset,
    output logic       q_invert,
    output logic       trim1,
    output logic       trim0,
    output logic       lock,
    output logic       lol,
    output logic       band0,
    output logic       band1,
    output logic       band2,
    output logic       band3,
    output logic       band4,
    output logic       band5,
    output logic       band6,
    output logic       band7,
    output logic       band8,
    output logic       band9,
    output logic       band10,
    output logic       band11,
    output logic       band12,
    output logic       band13,
    output logic       band14,
    output logic       band15,
    output logic       band16,
    output logic       band17,
    output logic       band18,
    output logic       band19,
    output logic       band20,
    output logic       band21,
    output logic       band22,
    output logic       band23,
    output logic       band24,
    output logic       band25,
    output logic       band26,
    output logic       band27,
    output logic       band28,
    output logic       band29,
    output logic       band30,
    output logic       fine0,
    output logic       fine1,
    output logic       fine2,
    output logic       fine3,
    output logic       fine4,
    output logic       fine5,
    output logic       fine6,
    output logic       fine7,
    output logic       fine8,
    output logic       fine9,
    output logic       fine10,
    output logic       fine11,
    output logic       fine12,
    output logic       fine13,
    output logic       fine14
);

    localparam int         WIDTH       = 12;
    localparam logic [1:0] MODE_FROZEN = 2'd3;

    logic             rst_ctrl_n;
    logic             rst_fdiv_n;

    logic             heartbeat;
    logic             ref_lost;
    logic             ref_lost_seen;
    logic [WIDTH-1:0] gray_count;
    logic [WIDTH-1:0] gray_seen;
    logic [WIDTH-1:0] count;

    logic             order_seen;
    logic             vt_hi_seen;
    logic             vt_lo_seen;

    logic [1:0]       mode;
    logic             restart;
    logic [4:0]       band_set;
    logic [3:0]       fine_set;
    logic [3:0]       state;
    logic             start;
    logic             search_start;
    logic             search_done;
    logic             search_fail;
    logic             loop_closed;
    logic             tracking;
    logic             order_swapped;
    logic             order_fail;
    logic             locked;
    logic             slip;
    logic             lock_timeout;
    logic             tracker_end;
    logic             lol_status;
    logic [4:0]       band;
    logic [3:0]       fine;
    logic [30:0]      band_lines;
    logic [14:0]      fine_lines;
    logic [30:0]      band_decoded;
    logic [14:0]      fine_decoded;
    logic             lines_moved;
    logic             clk_lines;

    // ------------------------------------------------------------------------
    // fdiv domain
    // ------------------------------------------------------------------------

    qd_reset_sync fdiv_reset (
        .clk        (fdiv),
        .rst_n      (rst_n),
        .rst_sync_n (rst_fdiv_n)
    );

    qd_gray_counter #(.WIDTH(WIDTH)) counter (
        .fdiv      (fdiv),
        .rst_n     (rst_fdiv_n),
        .gray      (gray_count)
    );

    qd_ref_watchdog watchdog (
        .fdiv      (fdiv),
        .rst_n     (rst_fdiv_n),
        .heartbeat (heartbeat),
        .ref_lost  (ref_lost)
    );

    // ------------------------------------------------------------------------
    // Crossings into clk_ctrl
    // ------------------------------------------------------------------------

    qd_reset_sync ctrl_reset (
        .clk        (clk_ctrl),
        .rst_n      (rst_n),
        .rst_sync_n (rst_ctrl_n)
    );

    always_ff @(posedge clk_ctrl or negedge rst_ctrl_n) begin
        if (!rst_ctrl_n) heartbeat <= 1'b0;
        else             heartbeat <= !heartbeat;
    end

    qd_sync #(.WIDTH(WIDTH)) gray_sync (
        .clk   (clk_ctrl),
        .rst_n (rst_ctrl_n),
        .d     (gray_count),
        .q     (gray_seen)
    );

    qd_sync #(.WIDTH(4)) input_sync (
        .clk   (clk_ctrl),
        .rst_n (rst_ctrl_n),
        .d     ({ref_lost, order, vt_hi, vt_lo}),
        .q     ({ref_lost_seen, order_seen, vt_hi_seen, vt_lo_seen})
    );

    // Gray to binary
    always_ff @(posedge clk_ctrl or negedge rst_ctrl_n) begin
        if (!rst_ctrl_n) begin
            count <= '0;
        end else begin
            for (int k = 0; k < WIDTH; k++) count[k] <= ^(gray_seen >> k);
        end
    end

    // ------------------------------------------------------------------------
    // Units
    // ------------------------------------------------------------------------

    qd_regs regs (
        .clk           (clk_ctrl),
        .rst_n         (rst_ctrl_n),
        .reg_addr      (reg_addr),
        .reg_wdata     (reg_wdata),
        .reg_wr        (reg_wr),
        .reg_rdata     (reg_rdata),
        .mode          (mode),
        .restart       (restart),
        .band_set      (band_set),
        .fine_set      (fine_set),
        .start         (start),
        .lock          (locked),
        .slip          (slip),
        .ref_lost      (ref_lost_seen),
        .search_fail   (search_fail),
        .lock_timeout  (lock_timeout),
        .tracker_end   (tracker_end),
        .order_fail    (order_fail),
        .order_swapped (order_swapped),
        .band          (band),
        .fine          (fine),
        .state         (state),
        .lol           (lol_status)
    );

    qd_sequencer sequencer (
        .clk           (clk_ctrl),
        .rst_n         (rst_ctrl_n),
        .mode          (mode),
        .restart       (restart),
        .order         (order_seen),
        .search_done   (search_done),
        .lock          (locked),
        .bias_en       (bias_en),
        .buf_en        (buf_en),
        .q_invert      (q_invert),
        .preset        (preset),
        .start         (start),
        .search_start  (search_start),
        .loop_closed   (loop_closed),
        .tracking      (tracking),
        .order_swapped (order_swapped),
        .order_fail    (order_fail),
        .state         (state)
    );

    // Frozen bank loads the register codes, and the search starts from mid.
    qd_band_search #(.WIDTH(WIDTH)) band_search (
        .clk       (clk_ctrl),
        .rst_n     (rst_ctrl_n),
        .load      (start),
        .load_code (mode == MODE_FROZEN ? band_set : 5'd16),
        .start     (search_start),
        .count     (count),
        .band      (band),
        .done      (search_done),
        .fail      (search_fail)
    );

    qd_lock_detect #(.WIDTH(WIDTH)) lock_detect (
        .clk      (clk_ctrl),
        .rst_n    (rst_ctrl_n),
        .enable   (loop_closed),
        .ref_lost (ref_lost_seen),
        .count    (count),
        .lock     (locked),
        .slip     (slip),
        .timeout  (lock_timeout)
    );

    qd_tracker tracker (
        .clk       (clk_ctrl),
        .rst_n     (rst_ctrl_n),
        .load      (start),
        .load_code (mode == MODE_FROZEN ? fine_set : 4'd8),
        .enable    (tracking),
        .vt_hi     (vt_hi_seen),
        .vt_lo     (vt_lo_seen),
        .fine      (fine),
        .at_end    (tracker_end)
    );

    // ------------------------------------------------------------------------
    // Outputs to the analog
    // ------------------------------------------------------------------------

    // Thermometer lines are registered, so a code step never glitches a cell.
    always_comb begin
        for (int k = 0; k < 31; k++) band_decoded[k] = 6'(k) < 6'd31 - 6'(band);
        for (int k = 0; k < 15; k++) fine_decoded[k] = 5'(k) < 5'd15 - 5'(fine);
    end

    assign lines_moved = band_decoded != band_lines || fine_decoded != fine_lines;

    qd_clock_gate lines_gate (
        .clk    (clk_ctrl),
        .enable (lines_moved),
        .gated  (clk_lines)
    );

    always_ff @(posedge clk_lines or negedge rst_ctrl_n) begin
        if (!rst_ctrl_n) begin
            band_lines <= 31'h0000_7fff;
            fine_lines <= 15'h007f;
        end else begin
            band_lines <= band_decoded;
            fine_lines <= fine_decoded;
        end
    end

    // icp_trim stays at its nominal code
    assign trim1 = 1'b0;
    assign trim0 = 1'b1;

    // The watchdog acts without clk_ctrl, since a stopped reference also
    // stops the clock of the lock register.
    assign lock = locked && !ref_lost;
    assign lol  = lol_status || ref_lost;

    // band lines
    assign band0  = band_lines[0];
    assign band1  = band_lines[1];
    assign band2  = band_lines[2];
    assign band3  = band_lines[3];
    assign band4  = band_lines[4];
    assign band5  = band_lines[5];
    assign band6  = band_lines[6];
    assign band7  = band_lines[7];
    assign band8  = band_lines[8];
    assign band9  = band_lines[9];
    assign band10 = band_lines[10];
    assign band11 = band_lines[11];
    assign band12 = band_lines[12];
    assign band13 = band_lines[13];
    assign band14 = band_lines[14];
    assign band15 = band_lines[15];
    assign band16 = band_lines[16];
    assign band17 = band_lines[17];
    assign band18 = band_lines[18];
    assign band19 = band_lines[19];
    assign band20 = band_lines[20];
    assign band21 = band_lines[21];
    assign band22 = band_lines[22];
    assign band23 = band_lines[23];
    assign band24 = band_lines[24];
    assign band25 = band_lines[25];
    assign band26 = band_lines[26];
    assign band27 = band_lines[27];
    assign band28 = band_lines[28];
    assign band29 = band_lines[29];
    assign band30 = band_lines[30];

    // fine lines
    assign fine0  = fine_lines[0];
    assign fine1  = fine_lines[1];
    assign fine2  = fine_lines[2];
    assign fine3  = fine_lines[3];
    assign fine4  = fine_lines[4];
    assign fine5  = fine_lines[5];
    assign fine6  = fine_lines[6];
    assign fine7  = fine_lines[7];
    assign fine8  = fine_lines[8];
    assign fine9  = fine_lines[9];
    assign fine10 = fine_lines[10];
    assign fine11 = fine_lines[11];
    assign fine12 = fine_lines[12];
    assign fine13 = fine_lines[13];
    assign fine14 = fine_lines[14];

endmodule
