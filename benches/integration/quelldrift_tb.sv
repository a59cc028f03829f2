// ============================================================================
// quelldrift_tb.sv      Self-checking test of the macro model
// ============================================================================

`timescale 1ns / 1fs

// ----------------------------------------------------------------------------
// One macro with its reference, reset and register port
// ----------------------------------------------------------------------------

module quelldrift_bench #(
    parameter              NAME           = "bench",
    parameter logic [31:0] RAW_ORDERS     = 32'h0000_0000,
    parameter real         TANK_OFFSET_HZ = 0.0,
    parameter int          CLOCK_DIVIDE   = 1
);

    localparam real REFERENCE_NS = 6.4;
    localparam real RESET_NS     = 204.8;

    supply1 vdd;
    supply1 vosc;
    supply0 vss;

    logic       ref_on    = 1'b1;
    logic       ref_in    = 1'b0;
    logic       rst_n     = 1'b1;
    logic [3:0] reg_addr  = '0;
    logic [7:0] reg_wdata = '0;
    logic       reg_wr    = 1'b0;
    wire  [7:0] reg_rdata;
    wire        clk0, clk90, clk180, clk270, lock, lol;

    int         failures  = 0;
    real        released  = 0.0;
    real        lock_rose = -1.0;
    logic [15:0] states   = '0;

    // rising reference edges on multiples of 6.4 ns
    initial begin
        forever begin
            ref_in = ref_on;
            #(REFERENCE_NS / 2) ref_in = 1'b0;
            #(REFERENCE_NS / 2);
        end
    end

    quelldrift #(
        .RAW_ORDERS     (RAW_ORDERS),
        .TANK_OFFSET_HZ (TANK_OFFSET_HZ),
        .CLOCK_DIVIDE   (CLOCK_DIVIDE)
    ) dut (.*);

    always @(posedge lock) lock_rose = $realtime;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic check(input string name, input bit ok, input string detail);
        if (!ok) failures++;
        $display("check %s_%s: %s, %s", NAME, name, ok ? "pass" : "MISS", detail);
    endtask

    function automatic real magnitude(input real value);
        magnitude = value < 0.0 ? -value : value;
    endfunction

    // ------------------------------------------------------------------------
    // Reset and register port
    // ------------------------------------------------------------------------

    task automatic reset();
        @(negedge ref_in) rst_n = 1'b0;
        #(RESET_NS);
        @(negedge ref_in) rst_n = 1'b1;
        released  = $realtime;
        lock_rose = -1.0;
    endtask

    // The port is synchronous to clk_ctrl, which rises just after every
    // second rising reference edge. Inputs changed on a falling edge and
    // held for two reference periods therefore meet exactly one clk_ctrl
    // edge, whatever its phase.
    task automatic write(input logic [3:0] address, input logic [7:0] data);
        @(negedge ref_in);
        reg_addr  = address;
        reg_wdata = data;
        reg_wr    = 1'b1;
        repeat (2) @(negedge ref_in);
        reg_wr    = 1'b0;
    endtask

    task automatic read(input logic [3:0] address, output logic [7:0] data);
        @(negedge ref_in) reg_addr = address;
        repeat (6) @(negedge ref_in);
        data = reg_rdata;
    endtask

    // Waits for a lock that rises after the call, with the state register
    // on the port, so that every sequencer state passed on the way is
    // collected in states.
    task automatic wait_lock(input real limit_ns, output real locked_at);
        real start;
        start     = $realtime;
        states    = '0;
        locked_at = -1.0;
        @(negedge ref_in) reg_addr = 4'h6;
        while ($realtime < start + limit_ns && locked_at < 0.0) begin
            @(negedge ref_in);
            if (!$isunknown(reg_rdata)) states[reg_rdata[3:0]] = 1'b1;
            if (lock === 1'b1 && lock_rose > start) locked_at = lock_rose;
        end
    endtask

    task automatic check_guard();
        check("select_guard", dut.select_switches == 0,
              $sformatf("%0d change(s) of q_invert with buf_en high", dut.select_switches));
    endtask

    // ------------------------------------------------------------------------
    // Phases
    // ------------------------------------------------------------------------

    // Each rising edge of clk90, clk180 and clk270 adds its time since the
    // last rising edge of clk0, so a phase in the wrong place shows as its
    // own lag, not as a longer period.
    real rise0      = 0.0;
    bit  measuring  = 1'b0;
    real sums [1:3];
    int  counts [1:3];

    always @(posedge clk0) rise0 = $realtime;

    always @(posedge clk90) begin
        if (measuring) begin
            sums[1] += $realtime - rise0;
            counts[1]++;
        end
    end

    always @(posedge clk180) begin
        if (measuring) begin
            sums[2] += $realtime - rise0;
            counts[2]++;
        end
    end

    always @(posedge clk270) begin
        if (measuring) begin
            sums[3] += $realtime - rise0;
            counts[3]++;
        end
    end

    // Mean lag of each phase behind clk0, in periods of clk0, or -1 when a
    // phase has no edge.
    task automatic quadrature(input int cycles, output real period, output real lag90,
                              output real lag180, output real lag270);
        real first;
        for (int k = 1; k <= 3; k++) begin
            sums[k]   = 0.0;
            counts[k] = 0;
        end
        @(posedge clk0) first = $realtime;
        measuring = 1'b1;
        repeat (cycles) @(posedge clk0);
        measuring = 1'b0;
        period = ($realtime - first) / cycles;
        lag90  = counts[1] > 0 ? sums[1] / counts[1] / period : -1.0;
        lag180 = counts[2] > 0 ? sums[2] / counts[2] / period : -1.0;
        lag270 = counts[3] > 0 ? sums[3] / counts[3] / period : -1.0;
    endtask

    task automatic check_quadrature(input string name);
        real period, lag90, lag180, lag270;
        quadrature(256, period, lag90, lag180, lag270);
        check(name, magnitude(lag90 - 0.25) < 0.01 && magnitude(lag180 - 0.5) < 0.01
                    && magnitude(lag270 - 0.75) < 0.01 && magnitude(period * CLOCK_DIVIDE - 0.2) < 0.001,
              $sformatf("clk0 period %.2f ps, clk90 %.3f, clk180 %.3f, clk270 %.3f periods behind clk0",
                        period * 1.0e3, lag90, lag180, lag270));
    endtask

endmodule

// ----------------------------------------------------------------------------
// Cases
// ----------------------------------------------------------------------------

module quelldrift_tb;

    localparam real WINDOW_NS      = 128 * 12.8;
    localparam real LOCK_LIMIT_NS  = 40_000.0;
    localparam real FAIL_LIMIT_NS  = 60_000.0;
    localparam real STOP_NS        = 5_000.0;
    localparam real RUN_LIMIT_NS   = 300_000.0;

    // register addresses
    localparam logic [3:0] MODE     = 4'h0;
    localparam logic [3:0] BAND_SET = 4'h1;
    localparam logic [3:0] FINE_SET = 4'h2;
    localparam logic [3:0] STATUS   = 4'h3;
    localparam logic [3:0] BAND     = 4'h4;
    localparam logic [3:0] FINE     = 4'h5;
    localparam logic [3:0] STATE    = 4'h6;
    localparam logic [3:0] CAUSE    = 4'h7;

    localparam logic [1:0] POWER_DOWN = 2'd0;
    localparam logic [1:0] TRACK      = 2'd2;
    localparam logic [1:0] FROZEN     = 2'd3;

    // Band 0 runs 4534.9 MHz at the window's foot, so this offset puts the
    // target 300 MHz beyond the reach of the bank.
    localparam real BEYOND_HZ = 765.1e6;

    real lock_raw0_us = -1.0;
    real lock_raw1_us = -1.0;

    // Raw order of each start, lowest bit first: order0 starts in 0, then 1
    // and 0 again after its mode changes.
    quelldrift_bench #(.NAME("order0"), .RAW_ORDERS(32'h0000_0002)) order0 ();
    quelldrift_bench #(.NAME("order1"), .RAW_ORDERS(32'h0000_0001)) order1 ();
    quelldrift_bench #(.NAME("beyond"), .TANK_OFFSET_HZ(BEYOND_HZ), .CLOCK_DIVIDE(16)) beyond ();

    function automatic string lock_text(input real locked_at, input real origin);
        if (locked_at < 0.0) lock_text = "no lock";
        else                 lock_text = $sformatf("lock %.2f us", (locked_at - origin) / 1.0e3);
    endfunction

    function automatic string us_text(input real value);
        if (value < 0.0) us_text = "inf";
        else             us_text = $sformatf("%.3f", value);
    endfunction

    // ------------------------------------------------------------------------
    // Cold start in raw order 0, mode changes, stopped reference
    // ------------------------------------------------------------------------

    task automatic order0_case();
        real         locked_at, written, stopped, dropped, back;
        logic [7:0]  status, band, fine, state;
        string       detail;

        // cold start
        order0.reset();
        order0.wait_lock(FAIL_LIMIT_NS, locked_at);
        if (locked_at >= 0.0) lock_raw0_us = (locked_at - order0.released) / 1.0e3;
        order0.read(BAND, band);
        order0.read(FINE, fine);
        order0.check("cold_lock", locked_at >= 0.0 && locked_at - order0.released <= LOCK_LIMIT_NS
                                  && order0.states[7],
                     $sformatf("%s after release, band %0d, fine %0d, vtune %.3f V",
                               lock_text(locked_at, order0.released), band, fine, order0.dut.vtune));
        order0.read(STATUS, status);
        order0.check("cold_status", status == 8'h01, $sformatf("status 0x%02h against 0x01", status));
        order0.check_quadrature("cold_quadrature");

        // frozen bank on the codes found
        order0.write(BAND_SET, band);
        order0.write(FINE_SET, fine);
        order0.write(MODE, {6'b0, FROZEN});
        written = $realtime;
        repeat (4) @(negedge order0.ref_in);
        order0.check("frozen_lock_falls", order0.lock === 1'b0,
                     $sformatf("lock %b four reference periods after the write", order0.lock));
        order0.wait_lock(LOCK_LIMIT_NS, locked_at);
        order0.read(STATE, state);
        order0.check("frozen_start", order0.states[6:1] == 6'b111111 && !order0.states[7] && state == 8'd11,
                     $sformatf("states seen 0x%04h, now %0d", order0.states, state));
        order0.read(BAND, band);
        order0.read(FINE, fine);
        order0.read(STATUS, status);
        order0.check("frozen_lock", locked_at >= 0.0 && status == 8'h09,
                     $sformatf("%s after the write, band %0d, fine %0d, status 0x%02h",
                               lock_text(locked_at, written), band, fine, status));
        order0.check_quadrature("frozen_quadrature");

        // back to track mode
        order0.write(MODE, {6'b0, TRACK});
        written = $realtime;
        order0.wait_lock(LOCK_LIMIT_NS, locked_at);
        order0.read(STATE, state);
        order0.read(STATUS, status);
        order0.check("track_lock", locked_at >= 0.0 && order0.states[7] && state == 8'd10 && status == 8'h01,
                     $sformatf("%s after the write, states seen 0x%04h, now %0d, status 0x%02h",
                               lock_text(locked_at, written), order0.states, state, status));
        order0.check_quadrature("track_quadrature");

        // reference stopped for 5 us
        #3_000.0;
        order0.ref_on = 1'b0;
        stopped = $realtime;
        dropped = -1.0;
        while ($realtime - stopped < STOP_NS) begin
            #10.0;
            if (dropped < 0.0 && order0.lock === 1'b0) dropped = $realtime;
        end
        if (dropped < 0.0) detail = "lock held through the stop";
        else               detail = $sformatf("lock low %.2f us after the stop", (dropped - stopped) / 1.0e3);
        order0.check("stop_lock_low", dropped >= 0.0 && dropped - stopped <= 1_000.0, detail);
        order0.check("stop_lol", order0.lol === 1'b1 && order0.lock === 1'b0,
                     $sformatf("lol %b, lock %b, vtune %.3f V at the end of the stop",
                               order0.lol, order0.lock, order0.dut.vtune));
        order0.ref_on = 1'b1;
        back = $realtime;
        order0.wait_lock(LOCK_LIMIT_NS, locked_at);
        order0.check("stop_relock", locked_at >= back + 4 * WINDOW_NS,
                     $sformatf("%s after the reference returned, four windows take %.2f us",
                               lock_text(locked_at, back), 4 * WINDOW_NS / 1.0e3));
        order0.read(STATUS, status);
        order0.check("stop_lol_sticky", status[1], $sformatf("status 0x%02h", status));
        order0.write(STATUS, 8'h02);
        order0.read(STATUS, status);
        order0.check("stop_lol_cleared", !status[1] && order0.lol === 1'b0,
                     $sformatf("status 0x%02h after the write", status));
        order0.check_guard();
    endtask

    // ------------------------------------------------------------------------
    // Cold start in raw order 1, then power-down
    // ------------------------------------------------------------------------

    task automatic order1_case();
        real        locked_at, quiet;
        logic [7:0] status, band, fine;
        int         edges;

        order1.reset();
        order1.wait_lock(FAIL_LIMIT_NS, locked_at);
        if (locked_at >= 0.0) lock_raw1_us = (locked_at - order1.released) / 1.0e3;
        order1.read(BAND, band);
        order1.read(FINE, fine);
        order1.check("cold_lock", locked_at >= 0.0 && locked_at - order1.released <= LOCK_LIMIT_NS
                                  && order1.states[7],
                     $sformatf("%s after release, band %0d, fine %0d, vtune %.3f V",
                               lock_text(locked_at, order1.released), band, fine, order1.dut.vtune));
        order1.read(STATUS, status);
        order1.check("cold_status", status == 8'h09, $sformatf("status 0x%02h against 0x09", status));
        order1.check_quadrature("cold_quadrature");

        // power-down holds every output low
        order1.write(MODE, {6'b0, POWER_DOWN});
        #2_000.0;
        edges = 0;
        quiet = $realtime;
        fork
            begin : count
                forever begin
                    @(order1.clk0 or order1.clk90 or order1.clk180 or order1.clk270 or order1.lock);
                    edges++;
                end
            end
            #1_000.0 disable count;
        join
        order1.check("power_down", edges == 0 && {order1.clk0, order1.clk90, order1.clk180, order1.clk270,
                                                  order1.lock} === 5'b0,
                     $sformatf("%0d output changes in %.1f us, outputs %b%b%b%b, lock %b", edges,
                               ($realtime - quiet) / 1.0e3, order1.clk0, order1.clk90, order1.clk180,
                               order1.clk270, order1.lock));
        order1.check_guard();
    endtask

    // ------------------------------------------------------------------------
    // Tank beyond the bank
    // ------------------------------------------------------------------------

    task automatic beyond_case();
        real        failed;
        logic [7:0] status, cause, band;
        string      detail;

        beyond.reset();
        failed = -1.0;
        while ($realtime - beyond.released < FAIL_LIMIT_NS) begin
            beyond.read(STATUS, status);
            if (failed < 0.0 && status[2]) failed = $realtime;
        end
        beyond.read(CAUSE, cause);
        beyond.read(BAND, band);
        if (failed < 0.0) detail = $sformatf("no cal_fail in %.0f us", FAIL_LIMIT_NS / 1.0e3);
        else              detail = $sformatf("cal_fail %.2f us after release, fail_cause 0x%02h, band %0d",
                                             (failed - beyond.released) / 1.0e3, cause, band);
        beyond.check("cal_fail", failed >= 0.0 && status[2] && cause[0], detail);
        beyond.check("no_lock", beyond.lock_rose < 0.0 && !status[0],
                     $sformatf("lock %s, status 0x%02h", beyond.lock_rose < 0.0 ? "never set" : "set",
                               status));
        beyond.check_guard();
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    initial begin
        #100.0;
        fork
            order0_case();
            order1_case();
            beyond_case();
        join
        $display("integration_lock_raw0_us = %s", us_text(lock_raw0_us));
        $display("integration_lock_raw1_us = %s", us_text(lock_raw1_us));
        $display("integration_lock_us = %s",
                 us_text(lock_raw0_us < 0.0 || lock_raw1_us < 0.0 ? -1.0
                         : (lock_raw0_us > lock_raw1_us ? lock_raw0_us : lock_raw1_us)));
        $display("integration_failures = %0d", order0.failures + order1.failures + beyond.failures);
        $finish(0);
    end

    // A case that hangs ends the run here, with a check name that no list
    // holds, so a script that reads the output fails.
    initial begin
        #(RUN_LIMIT_NS);
        $display("check run_limit: MISS, cases still running at %.0f us", RUN_LIMIT_NS / 1.0e3);
        $display("integration_failures = %0d", order0.failures + order1.failures + beyond.failures + 1);
        $finish(0);
    end

endmodule
