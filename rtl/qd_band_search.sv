// ============================================================================
// qd_band_search.sv      Binary band search by counting fdiv
// ============================================================================

module qd_band_search #(
    parameter int WIDTH         = 12,
    parameter int SETTLE_CYCLES = 4,
    parameter int WINDOW_CYCLES = 256,
    parameter int TARGET        = 512,
    parameter int END_TOLERANCE = 3
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             load,
    input  logic [4:0]       load_code,
    input  logic             start,
    input  logic [WIDTH-1:0] count,
    output logic [4:0]       band,
    output logic             done,
    output logic             fail
);

    localparam logic [WIDTH-1:0] TARGET_COUNT = WIDTH'(TARGET);
    localparam logic [WIDTH-1:0] SLOW_LIMIT   = WIDTH'(TARGET - END_TOLERANCE);
    localparam logic [WIDTH-1:0] FAST_LIMIT   = WIDTH'(TARGET + END_TOLERANCE);
    localparam logic [8:0]       SETTLE_LAST  = 9'(SETTLE_CYCLES - 1);
    localparam logic [8:0]       WINDOW_LAST  = 9'(WINDOW_CYCLES - 1);

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        COUNT,
        FINISH
    } phase_t;

    phase_t           phase;
    logic [8:0]       timer;
    logic [2:0]       bit_index;
    logic [4:0]       code;
    logic             neighbour;
    logic [WIDTH-1:0] start_count;
    logic [WIDTH-1:0] measured;

    logic             low_valid;
    logic [WIDTH-1:0] low_count;
    logic             high_valid;
    logic [4:0]       high_code;
    logic [WIDTH-1:0] high_count;

    logic [WIDTH-1:0] low_error;
    logic [WIDTH-1:0] high_error;

    logic             busy;
    logic             clk_search;

    assign measured = count - start_count;

    function automatic logic [WIDTH-1:0] distance(input logic [WIDTH-1:0] value);
        return value > TARGET_COUNT ? value - TARGET_COUNT : TARGET_COUNT - value;
    endfunction

    assign low_error  = distance(low_count);
    assign high_error = distance(high_count);

    // Idle with no pulse to clear, nothing below moves
    assign busy = load || start || phase != IDLE || done || fail;

    qd_clock_gate gate (
        .clk    (clk),
        .enable (busy),
        .gated  (clk_search)
    );

    always_ff @(posedge clk_search or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= IDLE;
            timer       <= '0;
            bit_index   <= '0;
            code        <= '0;
            neighbour   <= 1'b0;
            start_count <= '0;
            low_valid   <= 1'b0;
            low_count   <= '0;
            high_valid  <= 1'b0;
            high_code   <= '0;
            high_count  <= '0;
            band        <= 5'd16;
            done        <= 1'b0;
            fail        <= 1'b0;
        end else begin
            done <= 1'b0;
            fail <= 1'b0;

            if (load) begin
                phase <= IDLE;
                band  <= load_code;
            end else begin
                case (phase)

                    // first trial at the middle code
                    IDLE: begin
                        if (start) begin
                            phase      <= SETTLE;
                            timer      <= SETTLE_LAST;
                            bit_index  <= 3'd4;
                            code       <= '0;
                            band       <= 5'd16;
                            neighbour  <= 1'b0;
                            low_valid  <= 1'b0;
                            high_valid <= 1'b0;
                        end
                    end

                    SETTLE: begin
                        if (timer == '0) begin
                            phase       <= COUNT;
                            timer       <= WINDOW_LAST;
                            start_count <= count;
                        end else begin
                            timer <= timer - 1'b1;
                        end
                    end

                    // keep the trial bit when the oscillator is still slow
                    COUNT: begin
                        if (timer != '0) begin
                            timer <= timer - 1'b1;
                        end else if (neighbour) begin
                            phase <= FINISH;
                            if (band == code) begin
                                low_valid <= 1'b1;
                                low_count <= measured;
                            end else begin
                                high_valid <= 1'b1;
                                high_code  <= band;
                                high_count <= measured;
                            end
                        end else begin
                            if (measured < TARGET_COUNT) begin
                                code      <= band;
                                low_valid <= 1'b1;
                                low_count <= measured;
                            end else begin
                                high_valid <= 1'b1;
                                high_code  <= band;
                                high_count <= measured;
                            end

                            if (bit_index == '0) begin
                                phase <= FINISH;
                            end else begin
                                phase     <= SETTLE;
                                timer     <= SETTLE_LAST;
                                bit_index <= bit_index - 1'b1;
                                band      <= (measured < TARGET_COUNT ? band : code)
                                           | (5'd1 << (bit_index - 1'b1));
                            end
                        end
                    end

                    // Both codes around the target must have been counted. The
                    // last kept trial is the lower code and the last cleared
                    // one the upper, so only code 0 can still need a count.
                    // An end code fails when it is further off than an inner
                    // result can be (half a band step and one count).
                    FINISH: begin
                        if (!low_valid) begin
                            phase     <= SETTLE;
                            timer     <= SETTLE_LAST;
                            neighbour <= 1'b1;
                            band      <= code;
                        end else if (code == 5'd31) begin
                            phase <= IDLE;
                            band  <= code;
                            done  <= 1'b1;
                            fail  <= low_count < SLOW_LIMIT;
                        end else if (!high_valid || high_code != code + 1'b1) begin
                            phase     <= SETTLE;
                            timer     <= SETTLE_LAST;
                            neighbour <= 1'b1;
                            band      <= code + 1'b1;
                        end else begin
                            phase <= IDLE;
                            band  <= low_error <= high_error ? code : high_code;
                            done  <= 1'b1;
                            fail  <= code == 5'd0 && low_count > FAST_LIMIT;
                        end
                    end

                    default: phase <= IDLE;

                endcase
            end
        end
    end

endmodule
