// ============================================================================
// qd_tracker.sv      Fine-bank drift tracking from the window comparator
// ============================================================================

module qd_tracker #(
    parameter int HOLD_CYCLES = 64
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [3:0] load_code,
    input  logic       enable,
    input  logic       vt_hi,
    input  logic       vt_lo,
    output logic [3:0] fine,
    output logic       at_end
);

    localparam logic [6:0] HOLD_LAST = 7'(HOLD_CYCLES - 1);

    logic [6:0] held;
    logic       held_high;
    logic       stopped;
    logic       active;
    logic       clk_tracker;

    // Settled in the window, or stopped, nothing below moves
    assign active = load || at_end || held != '0 || held_high != vt_hi
                 || (enable && !stopped && vt_hi != vt_lo);

    qd_clock_gate gate (
        .clk    (clk),
        .enable (active),
        .gated  (clk_tracker)
    );

    always_ff @(posedge clk_tracker or negedge rst_n) begin
        if (!rst_n) begin
            fine      <= 4'd8;
            held      <= '0;
            held_high <= 1'b0;
            stopped   <= 1'b0;
            at_end    <= 1'b0;
        end else begin
            at_end <= 1'b0;

            if (load) begin
                fine    <= load_code;
                held    <= '0;
                stopped <= 1'b0;

            // restart the hold count on any change of the comparator
            end else if (!enable || stopped || vt_hi == vt_lo || vt_hi != held_high) begin
                held      <= '0;
                held_high <= vt_hi;

            end else if (held != HOLD_LAST) begin
                held <= held + 1'b1;

            // High vtune means the tank is slow, so a cell comes out and the
            // fine code rises.
            end else begin
                held <= '0;
                if (vt_hi) begin
                    if (fine == 4'd15) begin
                        stopped <= 1'b1;
                        at_end  <= 1'b1;
                    end else begin
                        fine <= fine + 1'b1;
                    end
                end else begin
                    if (fine == 4'd0) begin
                        stopped <= 1'b1;
                        at_end  <= 1'b1;
                    end else begin
                        fine <= fine - 1'b1;
                    end
                end
            end
        end
    end

endmodule
