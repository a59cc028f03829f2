// ============================================================================
// qd_sequencer.sv      Start-up, phase order and calibration steps
// ============================================================================

module qd_sequencer #(
    parameter int REST_CYCLES       = 8,
    parameter int BIAS_CYCLES       = 32,
    parameter int OSCILLATOR_CYCLES = 128,
    parameter int ORDER_CYCLES      = 24,
    parameter int GUARD_CYCLES      = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] mode,
    input  logic       restart,
    input  logic       order,
    input  logic       search_done,
    input  logic       lock,
    output logic       bias_en,
    output logic       buf_en,
    output logic       q_invert,
    output logic       preset,
    output logic       start,
    output logic       search_start,
    output logic       loop_closed,
    output logic       tracking,
    output logic       order_swapped,
    output logic       order_fail,
    output logic [3:0] state
);

    // ------------------------------------------------------------------------
    // Modes and states
    // ------------------------------------------------------------------------

    localparam logic [1:0] MODE_POWER_DOWN = 2'd0;
    localparam logic [1:0] MODE_TRACK      = 2'd2;
    localparam logic [1:0] MODE_FROZEN     = 2'd3;

    localparam logic [3:0] OFF          = 4'd0;
    localparam logic [3:0] BIAS         = 4'd1;
    localparam logic [3:0] OSCILLATOR   = 4'd2;
    localparam logic [3:0] ORDER_READ   = 4'd3;
    localparam logic [3:0] ORDER_MUTE   = 4'd4;
    localparam logic [3:0] ORDER_INVERT = 4'd5;
    localparam logic [3:0] ORDER_CHECK  = 4'd6;
    localparam logic [3:0] SEARCH       = 4'd7;
    localparam logic [3:0] CLOSE        = 4'd8;
    localparam logic [3:0] LOCK_WAIT    = 4'd9;
    localparam logic [3:0] TRACK        = 4'd10;
    localparam logic [3:0] HOLD         = 4'd11;

    localparam logic [7:0] REST_LAST       = 8'(REST_CYCLES - 1);
    localparam logic [7:0] BIAS_LAST       = 8'(BIAS_CYCLES - 1);
    localparam logic [7:0] OSCILLATOR_LAST = 8'(OSCILLATOR_CYCLES - 1);
    localparam logic [7:0] ORDER_LAST      = 8'(ORDER_CYCLES - 1);
    localparam logic [7:0] GUARD_LAST      = 8'(GUARD_CYCLES - 1);

    logic [3:0] next;
    logic [7:0] timer;
    logic [7:0] next_timer;
    logic       expired;
    logic       calibrate;

    logic       next_bias;
    logic       next_buf;
    logic       next_invert;
    logic       next_preset;
    logic       idle;
    logic       clk_sequencer;

    assign expired   = timer == '0;
    assign calibrate = mode != MODE_FROZEN;

    // ------------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------------

    always_comb begin
        next       = state;
        next_timer = expired ? timer : timer - 1'b1;

        if (restart) begin
            next       = OFF;
            next_timer = REST_LAST;
        end else begin
            case (state)
                OFF:
                    if (expired && mode != MODE_POWER_DOWN) begin
                        next       = BIAS;
                        next_timer = BIAS_LAST;
                    end
                BIAS:
                    if (expired) begin
                        next       = OSCILLATOR;
                        next_timer = OSCILLATOR_LAST;
                    end
                OSCILLATOR:
                    if (expired) begin
                        next       = ORDER_READ;
                        next_timer = ORDER_LAST;
                    end
                ORDER_READ:
                    if (expired) begin
                        if (order) begin
                            next       = ORDER_MUTE;
                            next_timer = GUARD_LAST;
                        end else begin
                            next = calibrate ? SEARCH : CLOSE;
                        end
                    end
                ORDER_MUTE:
                    if (expired) begin
                        next       = ORDER_INVERT;
                        next_timer = GUARD_LAST;
                    end
                ORDER_INVERT:
                    if (expired) begin
                        next       = ORDER_CHECK;
                        next_timer = ORDER_LAST;
                    end
                ORDER_CHECK:
                    if (expired) next = calibrate ? SEARCH : CLOSE;
                SEARCH:
                    if (search_done) next = CLOSE;
                CLOSE:
                    next = LOCK_WAIT;
                LOCK_WAIT:
                    if (lock) next = mode == MODE_TRACK ? TRACK : HOLD;
                TRACK, HOLD:
                    next = state;
                default: begin
                    next       = OFF;
                    next_timer = REST_LAST;
                end
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Analog controls of each state
    // ------------------------------------------------------------------------

    always_comb begin
        next_bias   = 1'b1;
        next_buf    = 1'b1;
        next_preset = 1'b1;
        next_invert = order_swapped;
        case (next)
            OFF: begin
                next_bias   = 1'b0;
                next_buf    = 1'b0;
                next_invert = 1'b0;
            end
            BIAS, OSCILLATOR, ORDER_MUTE: begin
                next_buf    = 1'b0;
                next_invert = 1'b0;
            end
            ORDER_READ:
                next_invert = 1'b0;
            ORDER_INVERT:
                next_buf    = 1'b0;
            CLOSE, LOCK_WAIT, TRACK, HOLD:
                next_preset = 1'b0;
            default: ;
        endcase
    end

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    // Tracking, holding or powered down with the timer run out, nothing moves
    // until a restart.
    assign idle = !restart && expired
               && (state == TRACK || state == HOLD || (state == OFF && mode == MODE_POWER_DOWN));

    qd_clock_gate gate (
        .clk    (clk),
        .enable (!idle),
        .gated  (clk_sequencer)
    );

    always_ff @(posedge clk_sequencer or negedge rst_n) begin
        if (!rst_n) begin
            state         <= OFF;
            timer         <= REST_LAST;
            bias_en       <= 1'b0;
            buf_en        <= 1'b0;
            q_invert      <= 1'b0;
            preset        <= 1'b1;
            start         <= 1'b0;
            search_start  <= 1'b0;
            order_swapped <= 1'b0;
            order_fail    <= 1'b0;
        end else begin
            state        <= next;
            timer        <= next_timer;
            bias_en      <= next_bias;
            buf_en       <= next_buf;
            preset       <= next_preset;
            start        <= state == OFF && next == BIAS;
            search_start <= state != SEARCH && next == SEARCH;
            order_fail   <= state == ORDER_CHECK && next != ORDER_CHECK && order;

            // q_invert moves only after a cycle with the outputs held low
            // and while they stay low, so the select never switches a
            // running slice.
            if (!buf_en && !next_buf) q_invert <= next_invert;

            if (state == OFF && next == BIAS)                   order_swapped <= 1'b0;
            else if (state == ORDER_READ && next == ORDER_MUTE) order_swapped <= 1'b1;
        end
    end

    assign loop_closed = state == CLOSE || state == LOCK_WAIT || state == TRACK || state == HOLD;
    assign tracking    = state == TRACK;

endmodule
