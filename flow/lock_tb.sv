// ============================================================================
// lock_tb.sv      Routed qd_ctrl held in lock, for its switching activity
// ============================================================================

`timescale 1ps / 1ps

module lock_tb;

    // fdiv is locked to the reference, and clk_ctrl (the reference over 2)
    // rises a little after every other fdiv edge, as qd_pfd makes it.
    localparam int FDIV_HALF   = 3200;
    localparam int CTRL_DELAY  = 300;
    localparam int LOCK_LIMIT  = 8000;
    localparam int DUMP_CYCLES = 1024;

    logic fdiv     = 1'b0;
    logic clk_ctrl = 1'b0;
    logic rst_n    = 1'b0;
    logic lock;

    always #FDIV_HALF fdiv = !fdiv;

    initial begin
        #(FDIV_HALF + CTRL_DELAY);
        forever #(2 * FDIV_HALF) clk_ctrl = !clk_ctrl;
    end

    // I leads Q, vtune inside the window, register port idle
    qd_ctrl dut (
        .clk_ctrl  (clk_ctrl),
        .fdiv      (fdiv),
        .rst_n     (rst_n),
        .order     (1'b0),
        .vt_hi     (1'b0),
        .vt_lo     (1'b0),
        .reg_addr  (4'h0),
        .reg_wdata (8'h00),
        .reg_wr    (1'b0),
        .lock      (lock)
    );

    // Eight lock windows are dumped once lock has risen.
    initial begin
        repeat (4) @(posedge clk_ctrl);
        rst_n = 1'b1;
        for (int k = 0; k < LOCK_LIMIT && lock !== 1'b1; k++) @(posedge clk_ctrl);
        if (lock !== 1'b1) $fatal(1, "lock_tb: no lock after %0d clk_ctrl cycles", LOCK_LIMIT);
        $display("lock_tb: lock at %0t ps", $time);

        $dumpfile("lock.vcd");
        $dumpvars(0, dut);
        repeat (DUMP_CYCLES) @(posedge clk_ctrl);
        $dumpoff;
        if (lock !== 1'b1) $fatal(1, "lock_tb: lock fell while dumping");
        $display("lock_tb: %0d clk_ctrl cycles dumped in lock", DUMP_CYCLES);
        $finish;
    end

endmodule
