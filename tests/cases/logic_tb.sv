// ============================================================================
// logic_tb.sv      Directed cases of qd_ctrl around a toy loop
// ============================================================================

`timescale 1ns / 1fs

module logic_tb;

    // ------------------------------------------------------------------------
    // Toy loop values
    // ------------------------------------------------------------------------

    localparam real F_TARGET    = 5.0e9;
    localparam real BAND_STEP   = 40.0e6;
    localparam real FINE_STEP   = 13.3e6;
    localparam real KVCO        = 150.0e6;
    localparam real VMID        = 0.6;
    localparam real RAIL_LOW    = 0.1;
    localparam real RAIL_HIGH   = 1.1;
    localparam real WINDOW_LOW  = 0.35;
    localparam real WINDOW_HIGH = 0.85;
    localparam real HYSTERESIS  = 0.015;
    localparam real TAU_NS      = 1200.0;
    localparam real STEP_NS     = 10.0;
    localparam real START_NS    = 1000.0;
    localparam real WINDOW_NS   = 128 * 12.8;

    localparam logic [3:0] ADDR_MODE     = 4'h0;
    localparam logic [3:0] ADDR_BAND_SET = 4'h1;
    localparam logic [3:0] ADDR_FINE_SET = 4'h2;
    localparam logic [3:0] ADDR_STATUS   = 4'h3;
    localparam logic [3:0] ADDR_BAND     = 4'h4;
    localparam logic [3:0] ADDR_FINE     = 4'h5;
    localparam logic [3:0] ADDR_CAUSE    = 4'h7;

    localparam logic [7:0] POWER_DOWN = 8'd0;
    localparam logic [7:0] SEARCH     = 8'd1;
    localparam logic [7:0] TRACK      = 8'd2;
    localparam logic [7:0] FROZEN     = 8'd3;

    // ------------------------------------------------------------------------
    // Signals
    // ------------------------------------------------------------------------

    logic       ref_clk   = 1'b0;
    logic       ref_on    = 1'b1;
    logic       clk_ctrl  = 1'b0;
    logic       fdiv;
    logic       fdiv_free = 1'b0;
    logic       fdiv_held = 1'b0;
    logic       rst_n     = 1'b1;
    logic       order     = 1'b0;
    logic       vt_hi     = 1'b0;
    logic       vt_lo     = 1'b0;
    logic [3:0] reg_addr  = '0;
    logic [7:0] reg_wdata = '0;
    logic       reg_wr    = 1'b0;
    logic [7:0] reg_rdata;

    logic bias_en, buf_en, preset, q_invert, trim1, trim0, lock, lol;
    logic [30:0] band_lines;
    logic [14:0] fine_lines;

    real    offset_hz   = 0.0;
    real    residual_hz = 0.0;
    real    vtune       = VMID;
    real    v_need;
    real    f_osc;
    real    bias_since  = 0.0;
    logic   osc_on      = 1'b0;
    logic   held        = 1'b0;
    logic   raw_next    = 1'b0;
    logic   raw         = 1'b0;
    logic   skip_edge   = 1'b0;
    logic   order_stuck = 1'b0;
    int     band_code;
    int     fine_code;

    string  case_name;
    int     failures    = 0;
    int     checks      = 0;
    real    released_at = 0.0;
    real    cal_fail_at = -1.0;

    // ------------------------------------------------------------------------
    // Design
    // ------------------------------------------------------------------------

    qd_ctrl_lines dut (.*);

    // ------------------------------------------------------------------------
    // Reference and clk_ctrl
    // ------------------------------------------------------------------------

    always begin
        #3.2;
        ref_clk = ref_on ? !ref_clk : 1'b0;
    end

    always @(posedge ref_clk) clk_ctrl <= #0.1 !clk_ctrl;

    // ------------------------------------------------------------------------
    // Toy oscillator
    // ------------------------------------------------------------------------

    function automatic int ones(input logic [30:0] lines);
        int total = 0;
        for (int k = 0; k < 31; k++) total += lines[k];
        return total;
    endfunction

    always_comb begin
        band_code = 31 - ones(band_lines);
        fine_code = 15 - ones({16'b0, fine_lines});
    end

    function automatic real tank_hz(input real v);
        return F_TARGET + offset_hz + BAND_STEP * (band_code - 16)
               + FINE_STEP * (fine_code - 8) + KVCO * (v - VMID);
    endfunction

    // The oscillator starts a fixed time after the bias, in the raw order
    // chosen for that start.
    always @(posedge bias_en) begin
        bias_since = $realtime;
        raw        = raw_next;
    end
    always @(negedge bias_en) osc_on = 1'b0;
    always #1.0 if (bias_en && !osc_on && $realtime - bias_since >= START_NS) osc_on = 1'b1;

    // order flop after the Q select, frozen while the slices are held low
    always @(posedge clk_ctrl) if (osc_on && buf_en) order <= order_stuck || (raw ^ q_invert);

    // ------------------------------------------------------------------------
    // Toy loop
    // ------------------------------------------------------------------------

    // vtune relaxes to the voltage that puts the tank at the target (plus any
    // residual), and the divider snaps onto the reference once it is there.
    always #(STEP_NS) begin
        v_need = VMID + (F_TARGET + residual_hz - tank_hz(VMID)) / KVCO;
        if (!bias_en || preset) begin
            vtune = VMID;
            held  = 1'b0;
        end else if (ref_on) begin
            vtune = vtune + ((v_need < RAIL_LOW ? RAIL_LOW : v_need > RAIL_HIGH ? RAIL_HIGH : v_need)
                             - vtune) * STEP_NS / TAU_NS;
            if (v_need < RAIL_LOW || v_need > RAIL_HIGH || residual_hz != 0.0)
                held = 1'b0;
            else if (!held && (vtune - v_need < 0.002 && v_need - vtune < 0.002))
                held = 1'b1;
        end else begin
            held  = 1'b0;
            vtune = vtune + (RAIL_LOW - vtune) * STEP_NS / TAU_NS;
        end
        f_osc = tank_hz(vtune);

        if (vtune > WINDOW_HIGH)                   vt_hi = 1'b1;
        else if (vtune < WINDOW_HIGH - HYSTERESIS) vt_hi = 1'b0;
        if (vtune < WINDOW_LOW)                    vt_lo = 1'b1;
        else if (vtune > WINDOW_LOW + HYSTERESIS)  vt_lo = 1'b0;
    end

    initial begin
        forever begin
            if (osc_on && buf_en) #(16.0e9 / f_osc) fdiv_free = !fdiv_free;
            else                  #1.0;
        end
    end

    always @(posedge ref_clk) begin
        if (skip_edge) begin
            skip_edge = 1'b0;
        end else begin
            fdiv_held <= #0.05 1'b1;
            fdiv_held <= #3.25 1'b0;
        end
    end

    assign fdiv = !(osc_on && buf_en) ? 1'b0 : held ? fdiv_held : fdiv_free;

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------

    always @(q_invert) if ($realtime > 0 && buf_en !== 1'b0) begin
        failures++;
        $display("check q_invert_guard fail: q_invert moved at %0.1f ns with buf_en %b", $realtime, buf_en);
    end

    always @(posedge dut.core.regs.cal_fail) if (cal_fail_at < 0) cal_fail_at = $realtime;

    // ------------------------------------------------------------------------
    // Tasks
    // ------------------------------------------------------------------------

    task automatic check(input string name, input bit ok, input string detail);
        checks++;
        if (!ok) failures++;
        $display("check %s %s: %s", name, ok ? "pass" : "fail", detail);
    endtask

    task automatic write(input logic [3:0] address, input logic [7:0] data);
        @(negedge clk_ctrl);
        reg_addr  = address;
        reg_wdata = data;
        reg_wr    = 1'b1;
        @(negedge clk_ctrl);
        reg_wr    = 1'b0;
    endtask

    task automatic read(input logic [3:0] address, output logic [7:0] data);
        @(negedge clk_ctrl);
        reg_addr = address;
        @(negedge clk_ctrl);
        data = reg_rdata;
    endtask

    task automatic reset();
        rst_n       = 1'b0;
        cal_fail_at = -1.0;
        #200;
        @(negedge clk_ctrl);
        rst_n       = 1'b1;
        released_at = $realtime;

        // writes wait for the reset synchroniser
        repeat (4) @(negedge clk_ctrl);
    endtask

    // Lock output high, or the time limit, polled every 10 ns
    task automatic wait_lock(input real limit_ns, output real at_ns);
        real deadline = $realtime + limit_ns;
        while (lock !== 1'b1 && $realtime < deadline) #10;
        at_ns = lock === 1'b1 ? $realtime : -1.0;
    endtask

    task automatic wait_unlock(input real limit_ns, output real at_ns);
        real deadline = $realtime + limit_ns;
        while (lock !== 1'b0 && $realtime < deadline) #1;
        at_ns = lock === 1'b0 ? $realtime : -1.0;
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    // A start that can lock, at one tank offset
    task automatic good_start(input real offset);
        real        at;
        logic [7:0] status;
        offset_hz = offset;
        reset();
        wait_lock(40000.0, at);
        check($sformatf("lock_time %0.0f MHz", offset / 1e6), at > 0,
              $sformatf("lock at %0.2f us, band %0d, fine %0d", (at - released_at) / 1e3, band_code, fine_code));
        #(60000.0 - ($realtime - released_at));
        check($sformatf("no_cal_fail %0.0f MHz", offset / 1e6), cal_fail_at < 0,
              $sformatf("cal_fail %b after 60 us", dut.core.regs.cal_fail));
        check($sformatf("vtune_in_window %0.0f MHz", offset / 1e6), vtune >= WINDOW_LOW && vtune <= WINDOW_HIGH,
              $sformatf("vtune %0.3f V", vtune));
        read(ADDR_STATUS, status);
        check($sformatf("status %0.0f MHz", offset / 1e6),
              status[2:0] == 3'b001 && trim1 === 1'b0 && trim0 === 1'b1,
              $sformatf("status 0x%02h, icp_trim %b%b", status, trim1, trim0));
    endtask

    // A tank that no band code brings to the target
    task automatic beyond_bank(input real offset, input logic [7:0] mode);
        real        at;
        logic [7:0] cause;
        offset_hz = offset;
        reset();
        if (mode != TRACK) write(ADDR_MODE, mode);
        #(60000.0 - ($realtime - released_at));
        check("cal_fail_raised", cal_fail_at > 0 && cal_fail_at - released_at <= 60000.0,
              $sformatf("cal_fail %b, first high %0.2f us after release", dut.core.regs.cal_fail,
                        (cal_fail_at - released_at) / 1e3));
        check("lock_low", lock === 1'b0, $sformatf("lock %b, band %0d", lock, band_code));
        read(ADDR_CAUSE, cause);
        check("cause_search_end", cause[0] == 1'b1, $sformatf("cause 0x%02h", cause));
    endtask

    // An end code further off than an inner result can be
    task automatic end_code_margin(input real offset);
        logic [7:0] cause;
        offset_hz = offset;
        reset();
        #30000;
        read(ADDR_CAUSE, cause);
        check($sformatf("end_code_flagged %0.0f MHz", offset / 1e6), cause[0] == 1'b1,
              $sformatf("band %0d, cause 0x%02h", band_code, cause));
    endtask

    // Each start must end with I leading Q, whatever q_invert was before.
    task automatic start_in_order(input logic [7:0] mode, input logic order_raw, input string name);
        real        at;
        logic [7:0] status;
        raw_next = order_raw;
        write(ADDR_MODE, POWER_DOWN);
        #2000;
        check($sformatf("%s power_down", name), bias_en === 1'b0 && buf_en === 1'b0,
              $sformatf("bias_en %b, buf_en %b", bias_en, buf_en));
        write(ADDR_MODE, mode);
        wait_lock(40000.0, at);
        read(ADDR_STATUS, status);
        check(name, at > 0 && (raw ^ q_invert) == 1'b0 && order === 1'b0 && status[3] == order_raw,
              $sformatf("raw %b, q_invert %b, order %b, order_swapped %b, lock %b", raw, q_invert, order, status[3], lock));
    endtask

    task automatic order_restart();
        real at;
        offset_hz = 13.0e6;
        raw_next  = 1'b1;
        reset();
        wait_lock(40000.0, at);
        check("first_start", at > 0 && q_invert === 1'b1 && order === 1'b0,
              $sformatf("raw %b, q_invert %b, order %b", raw, q_invert, order));

        write(ADDR_BAND_SET, 8'd16);
        write(ADDR_FINE_SET, 8'd8);
        start_in_order(FROZEN, 1'b0, "frozen_raw_0_after_invert");
        start_in_order(TRACK,  1'b1, "track_raw_1");
        start_in_order(FROZEN, 1'b1, "frozen_raw_1_after_invert");
        start_in_order(SEARCH, 1'b0, "search_raw_0_after_invert");
    endtask

    // An order flop that reads 1 in both select settings
    task automatic order_failure();
        logic [7:0] cause;
        offset_hz   = 13.0e6;
        order_stuck = 1'b1;
        reset();
        #5000;
        read(ADDR_CAUSE, cause);
        check("order_fail_flagged", cause[3] == 1'b1 && dut.core.regs.cal_fail,
              $sformatf("cause 0x%02h, q_invert %b", cause, q_invert));
    endtask

    // Frozen bank runs no search and uses the register codes.
    task automatic frozen_codes();
        real        at;
        bit         searched = 1'b0;
        offset_hz = 53.0e6;
        reset();
        write(ADDR_BAND_SET, 8'd15);
        write(ADDR_FINE_SET, 8'd5);
        write(ADDR_MODE, FROZEN);
        fork
            begin
                wait_lock(40000.0, at);
            end
            begin
                while (lock !== 1'b1 && $realtime - released_at < 41000.0) begin
                    @(posedge clk_ctrl);
                    if (dut.core.state == 4'd7) searched = 1'b1;
                end
            end
        join
        check("frozen_codes", at > 0 && band_code == 15 && fine_code == 5 && !searched,
              $sformatf("lock %b, band %0d, fine %0d, searched %b", lock, band_code, fine_code, searched));
    endtask

    // The watchdog drops lock while clk_ctrl is stopped.
    task automatic reference_stop();
        real at;
        real stopped_at;
        real back_at;
        logic [7:0] status;
        offset_hz = 13.0e6;
        reset();
        wait_lock(40000.0, at);
        #5000;
        stopped_at = $realtime;
        ref_on = 1'b0;
        wait_unlock(5000.0, at);
        check("lock_cleared", at > 0 && at - stopped_at <= 1000.0,
              $sformatf("lock low %0.0f ns after the stop (negative if never)", at - stopped_at));
        #(stopped_at + 5000.0 - $realtime);
        check("lol_raised", lol === 1'b1 && lock === 1'b0, $sformatf("lol %b, lock %b", lol, lock));
        ref_on  = 1'b1;
        back_at = $realtime;
        #200;
        check("lock_low_after_return", lock === 1'b0, $sformatf("lock %b", lock));
        wait_lock(40000.0, at);
        check("lock_returns", at > 0 && at - back_at >= 4 * WINDOW_NS,
              $sformatf("lock %0.2f us after the reference returned (negative if never)", (at - back_at) / 1e3));
        read(ADDR_STATUS, status);
        check("lol_sticky", status[1] == 1'b1 && lol === 1'b1, $sformatf("status 0x%02h", status));
        write(ADDR_STATUS, 8'h02);
        read(ADDR_STATUS, status);
        check("lol_cleared", status[1] == 1'b0 && lol === 1'b0, $sformatf("status 0x%02h", status));
    endtask

    // Reset while the reference is stopped, then a fresh start
    task automatic reset_while_stopped();
        real at;
        offset_hz = 13.0e6;
        reset();
        wait_lock(40000.0, at);
        ref_on = 1'b0;
        #3000;
        rst_n = 1'b0;
        #100;
        check("reset_clears_flags", lock === 1'b0 && lol === 1'b0 && bias_en === 1'b0,
              $sformatf("lock %b, lol %b, bias_en %b", lock, lol, bias_en));
        ref_on = 1'b1;
        #200;
        @(negedge clk_ctrl);
        rst_n       = 1'b1;
        released_at = $realtime;
        wait_lock(40000.0, at);
        check("restart_after_reset", at > 0 && lol === 1'b0,
              $sformatf("lock at %0.2f us (negative if never), lol %b", (at - released_at) / 1e3, lol));
    endtask

    // One missing fdiv edge after lock
    task automatic single_slip();
        real at;
        offset_hz = 13.0e6;
        reset();
        wait_lock(40000.0, at);
        #5000;
        @(negedge ref_clk);
        skip_edge = 1'b1;
        #(2 * WINDOW_NS);
        check("slip_lol", lol === 1'b1, $sformatf("lol %b", lol));
        wait_lock(4 * WINDOW_NS + 1000.0, at);
        check("slip_relock", at > 0, $sformatf("lock %b", lock));
    endtask

    // A loop that settles 10 MHz away from the target never shows lock.
    task automatic residual_error();
        logic [7:0] cause;
        offset_hz   = 13.0e6;
        residual_hz = 10.0e6;
        reset();
        #60000;
        check("residual_no_lock", lock === 1'b0 && !dut.core.locked, $sformatf("lock %b", lock));
        read(ADDR_CAUSE, cause);
        check("residual_timeout", cause[1] == 1'b1, $sformatf("cause 0x%02h", cause));
    endtask

    // Drift that the fine bank follows, then drift beyond it
    task automatic drift();
        real at;
        logic [7:0] cause;
        offset_hz = 13.0e6;
        reset();
        wait_lock(40000.0, at);
        #2000;
        repeat (2000) begin
            offset_hz -= 60.0e3;
            #10;
        end
        #5000;
        check("drift_followed", lock === 1'b1 && lol === 1'b0 && cal_fail_at < 0 && fine_code >= 13
              && vtune <= WINDOW_HIGH,
              $sformatf("lock %b, lol %b, fine %0d, vtune %0.3f V", lock, lol, fine_code, vtune));
        repeat (2000) begin
            offset_hz -= 60.0e3;
            #10;
        end
        #10000;
        read(ADDR_CAUSE, cause);
        check("drift_end", fine_code == 15 && cause[2] == 1'b1,
              $sformatf("fine %0d, cause 0x%02h", fine_code, cause));
    endtask

    // Search mode holds its codes after lock, even with vt_hi asserted.
    task automatic search_hold();
        real at;
        offset_hz = 13.0e6;
        reset();
        write(ADDR_MODE, SEARCH);
        wait_lock(40000.0, at);
        repeat (1000) begin
            offset_hz -= 60.0e3;
            #10;
        end
        #8000;
        check("search_holds_codes", at > 0 && vt_hi === 1'b1 && fine_code == 8 && lock === 1'b1,
              $sformatf("lock %b, vt_hi %b, fine %0d, vtune %0.3f V", lock, vt_hi, fine_code, vtune));
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    initial begin
        if (!$value$plusargs("case=%s", case_name)) case_name = "";
        if (case_name == "good_start") begin
            good_start(13.0e6);
        end else if (case_name == "start_sweep") begin
            good_start(-20.0e6);
            good_start(-7.0e6);
            good_start(6.0e6);
            good_start(19.0e6);
            good_start(-585.0e6);
            good_start(585.0e6);
            good_start(-610.0e6);
            good_start(650.0e6);
        end else if (case_name == "tank_high") begin
            beyond_bank(1020.0e6, TRACK);
        end else if (case_name == "tank_low") begin
            beyond_bank(-1020.0e6, TRACK);
        end else if (case_name == "end_code_margin") begin
            end_code_margin(690.0e6);
            end_code_margin(-650.0e6);
        end else if (case_name == "tank_high_search") begin
            beyond_bank(1020.0e6, SEARCH);
        end else if (case_name == "order_restart") begin
            order_restart();
        end else if (case_name == "order_failure") begin
            order_failure();
        end else if (case_name == "reset_while_stopped") begin
            reset_while_stopped();
        end else if (case_name == "frozen_codes") begin
            frozen_codes();
        end else if (case_name == "reference_stop") begin
            reference_stop();
        end else if (case_name == "single_slip") begin
            single_slip();
        end else if (case_name == "residual_error") begin
            residual_error();
        end else if (case_name == "search_hold") begin
            search_hold();
        end else if (case_name == "drift") begin
            drift();
        end else begin
            $display("error: unknown case '%s'", case_name);
        end
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
