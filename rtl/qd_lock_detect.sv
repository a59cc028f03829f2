// ============================================================================
// qd_lock_detect.sv      Lock and slip detection on fdiv counts
// ============================================================================

module qd_lock_detect #(
    parameter int WIDTH           = 12,
    parameter int WINDOW_CYCLES   = 128,
    parameter int TARGET          = 256,
    parameter int LOCK_WINDOWS    = 4,
    parameter int TIMEOUT_WINDOWS = 10
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             enable,
    input  logic             ref_lost,
    input  logic [WIDTH-1:0] count,
    output logic             lock,
    output logic             slip,
    output logic             timeout
);

    localparam logic [WIDTH-1:0] TARGET_COUNT = WIDTH'(TARGET);
    localparam logic [6:0]       WINDOW_LAST  = 7'(WINDOW_CYCLES - 1);
    localparam logic [2:0]       GOOD_LAST    = 3'(LOCK_WINDOWS - 1);
    localparam logic [3:0]       TIMEOUT_LAST = 4'(TIMEOUT_WINDOWS - 1);

    logic [6:0]       timer;
    logic [WIDTH-1:0] start_count;
    logic [2:0]       good;
    logic [3:0]       windows;
    logic             armed;
    logic             exact;
    logic             window_end;
    logic             update;
    logic             clk_window;

    assign exact      = count - start_count == TARGET_COUNT;
    assign window_end = timer == '0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                                 timer <= WINDOW_LAST;
        else if (!enable || ref_lost || window_end) timer <= WINDOW_LAST;
        else                                        timer <= timer - 1'b1;
    end

    // Inside a window of a closed loop only the timer moves
    assign update = !enable || ref_lost || window_end || slip || timeout;

    qd_clock_gate gate (
        .clk    (clk),
        .enable (update),
        .gated  (clk_window)
    );

    always_ff @(posedge clk_window or negedge rst_n) begin
        if (!rst_n) begin
            start_count <= '0;
            good        <= '0;
            windows     <= '0;
            armed       <= 1'b1;
            lock        <= 1'b0;
            slip        <= 1'b0;
            timeout     <= 1'b0;
        end else begin
            slip    <= 1'b0;
            timeout <= 1'b0;

            // open loop
            if (!enable) begin
                start_count <= count;
                good        <= '0;
                windows     <= '0;
                armed       <= 1'b1;
                lock        <= 1'b0;

            // reference back after a stop, windows start afresh
            end else if (ref_lost) begin
                start_count <= count;
                good        <= '0;
                lock        <= 1'b0;

            // end of a window
            end else if (window_end) begin
                start_count <= count;
                if (exact) begin
                    if (good != GOOD_LAST + 1'b1) good <= good + 1'b1;
                    if (good == GOOD_LAST)        lock <= 1'b1;
                end else begin
                    good <= '0;
                    lock <= 1'b0;
                    slip <= lock;
                end

                if (armed) begin
                    windows <= windows + 1'b1;
                    if (exact && good == GOOD_LAST) begin
                        armed <= 1'b0;
                    end else if (windows == TIMEOUT_LAST) begin
                        armed   <= 1'b0;
                        timeout <= 1'b1;
                    end
                end
            end
        end
    end

endmodule
