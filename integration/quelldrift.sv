// ============================================================================
// quelldrift.sv      Behavioural model of the quelldrift macro
// ============================================================================

`timescale 1ns / 1fs

// RAW_ORDERS gives the raw phase order of each oscillator start, lowest bit
// first and repeating after 32 starts (1: Q leads I, as super-harmonic
// coupling can settle it). The four phases are real edges at the oscillator
// frequency. CLOCK_DIVIDE (1, 2, 4, 8 or 16) slows them, still a quarter
// period apart, for runs that need no 5 GHz edges.

module quelldrift #(
    parameter logic [31:0] RAW_ORDERS     = 32'h0000_0000,
    parameter real         TANK_OFFSET_HZ = 0.0,
    parameter int          CLOCK_DIVIDE   = 1
) (
    // Supplies are inout wires, as the macro's layout pins are, so the model
    // drops into a chip netlist in place of the macro. It runs only with vdd
    // and vosc at 1 and vss at 0, and drives x otherwise.
    inout  wire        vdd,
    inout  wire        vosc,
    inout  wire        vss,
    input  wire        ref_in,
    input  wire        rst_n,
    input  wire  [3:0] reg_addr,
    input  wire  [7:0] reg_wdata,
    input  wire        reg_wr,
    output wire  [7:0] reg_rdata,
    output wire        clk0,
    output wire        clk90,
    output wire        clk180,
    output wire        clk270,
    output wire        lock,
    output wire        lol
);

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------

    // tank, the typed-in tt bank (notes on the control logic, section 10.1)
    localparam real BAND16_HZ     = 4.988e9;    // band 16 at vmid, fine code 8
    localparam real STEP_HZ       = 30.0e6;     // coarse step at band 16
    localparam real SLOPE_LOW     = 190.0e6;    // Hz/V at the window bottom
    localparam real SLOPE_HIGH    = 115.0e6;    // Hz/V at the window top
    localparam real CURVE_LOW     = 0.25;       // V, ends of the tuning curves
    localparam real CURVE_HIGH    = 0.95;
    localparam real FINE_SHARE    = 1.0 / 3.0;  // fine cell against a coarse cell

    // window comparator at tt
    localparam real WINDOW_LOW    = 0.35;
    localparam real WINDOW_HIGH   = 0.85;
    localparam real VMID          = 0.6;
    localparam real HYSTERESIS    = 0.013;

    // pump and filter at their design values (notes on the loop model, section 4)
    localparam real PUMP_CURRENT  = 100.0e-6;   // A, icp_trim 01
    localparam real RAIL_LOW      = 0.1;        // V on vcp
    localparam real RAIL_HIGH     = 1.1;
    localparam real R1            = 13.0e3;
    localparam real C1            = 56.0e-12;
    localparam real C2            = 1.5e-12;
    localparam real R3            = 2.7e3;
    localparam real C3            = 1.5e-12;    // with the vtune load in it

    // timing
    localparam real STEP_NS       = 0.4;        // analog step, 1/16 reference period
    localparam real START_NS      = 1000.0;     // bias_en to a running oscillator
    localparam real CONTROL_DELAY = 0.1;        // ns, ref_in rising to clk_ctrl
    localparam int  DIVIDE_RATIO  = 32;
    localparam int  TAYLOR_TERMS  = 24;

    localparam real FALLING       = (SLOPE_LOW - SLOPE_HIGH) / (WINDOW_HIGH - WINDOW_LOW);
    localparam real SHAPE_SLOPE   = SLOPE_LOW + FALLING * WINDOW_LOW;

    // ------------------------------------------------------------------------
    // Signals
    // ------------------------------------------------------------------------

    logic        clk_ctrl = 1'b0;
    logic        fdiv     = 1'b0;
    logic        order    = 1'b0;
    logic        vt_hi    = 1'b0;
    logic        vt_lo    = 1'b0;
    logic        i_clock  = 1'b0;
    logic        q_clock  = 1'b0;

    wire         bias_en, buf_en, preset, q_invert, trim1, trim0;
    wire         lock_core, lol_core;
    wire  [7:0]  rdata_core;
    wire  [30:0] band_lines;
    wire  [14:0] fine_lines;

    wire         powered = vdd === 1'b1 && vosc === 1'b1 && vss === 1'b0;

    // oscillator
    logic        running    = 1'b0;
    logic        raw_order  = 1'b0;
    int          starts     = 0;
    real         bias_since = -1.0;
    int          band_code  = 16;
    int          fine_code  = 8;
    real         band_mid   = 0.0;
    real         band_gain  = 0.0;
    real         band_extra = 0.0;
    real         frequency  = 0.0;       // Hz
    real         phase      = 0.0;       // cycles since the start
    longint      quarter    = 0;         // next quarter cycle to place
    int          divider    = 0;         // clk0 edges counted by div2 and div16

    // detector, pump and filter
    logic        up         = 1'b0;
    logic        down       = 1'b0;
    real         charge     = 0.0;       // C into vcp since the last step
    real         pump_since = 0.0;       // ns
    real         vcp        = VMID;
    real         vc1        = VMID;
    real         vtune      = VMID;

    real         band_mids  [0:31];
    real         band_gains [0:31];
    real         fine_steps [0:31];
    real         matrix     [0:8];       // A of the filter, row by row
    real         transition [0:8];       // exp(A h)
    real         kick       [0:2];       // response to a pump current over h
    real         term       [0:8];
    real         product    [0:8];
    real         integral   [0:8];

    // ------------------------------------------------------------------------
    // Control logic
    // ------------------------------------------------------------------------

    qd_ctrl control (
        .clk_ctrl  (clk_ctrl),
        .fdiv      (fdiv),
        .rst_n     (rst_n),
        .order     (order),
        .vt_hi     (vt_hi),
        .vt_lo     (vt_lo),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_wr    (reg_wr),
        .reg_rdata (rdata_core),
        .bias_en   (bias_en),
        .buf_en    (buf_en),
        .preset    (preset),
        .q_invert  (q_invert),
        .trim1     (trim1),
        .trim0     (trim0),
        .lock      (lock_core),
        .lol       (lol_core),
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
    // Outputs
    // ------------------------------------------------------------------------

    wire slices = running && buf_en === 1'b1;
    wire q_out  = q_clock ^ (q_invert === 1'b1);

    assign clk0      = powered ? slices && i_clock  : 1'bx;
    assign clk180    = powered ? slices && !i_clock : 1'bx;
    assign clk90     = powered ? slices && q_out    : 1'bx;
    assign clk270    = powered ? slices && !q_out   : 1'bx;
    assign lock      = powered ? lock_core          : 1'bx;
    assign lol       = powered ? lol_core           : 1'bx;
    assign reg_rdata = powered ? rdata_core         : 8'hxx;

    // ------------------------------------------------------------------------
    // Dividers and order flop
    // ------------------------------------------------------------------------

    // qd_pfd's divider has no reset, so clk_ctrl starts low.
    always @(posedge ref_in) clk_ctrl <= #(CONTROL_DELAY) !clk_ctrl;

    // div2 and div16 take their clocks from the slices, so they hold their
    // count while buf_en is low.
    always @(posedge clk0) begin
        divider = (divider + CLOCK_DIVIDE) % DIVIDE_RATIO;
        if (divider == 0)                fdiv <= 1'b1;
        if (divider == DIVIDE_RATIO / 2) fdiv <= 1'b0;
    end

    // The flop samples clk90 on clk0 and reads 1 when Q leads I. It holds
    // while the slices are off, and starts at 0 here.
    always @(posedge clk0) order <= clk90;

    // A change of q_invert while the slices run would cut a clk90 pulse
    // short. The sequencer must never make one, and testbenches read the
    // count.
    int select_switches = 0;
    always @(q_invert) if (rst_n === 1'b1 && buf_en === 1'b1) select_switches++;

    // ------------------------------------------------------------------------
    // Tank
    // ------------------------------------------------------------------------

    // Each band cell adds the same capacitance, so 1/f^2 moves by the same
    // amount a band code, and the window's slope scales as f^3.
    function automatic real mid_frequency(input int band);
        mid_frequency = BAND16_HZ / $sqrt(1.0 + (16 - band) * 2.0 * STEP_HZ / BAND16_HZ);
    endfunction

    // Frequency against vtune at band 16, zero at vmid, continued past the
    // ends of the curves with their end slopes.
    function automatic real curve_shape(input real v);
        real clipped;
        clipped = v < CURVE_LOW ? CURVE_LOW : (v > CURVE_HIGH ? CURVE_HIGH : v);
        curve_shape = SHAPE_SLOPE * (clipped - VMID) - 0.5 * FALLING * (clipped * clipped - VMID * VMID)
                    + (SHAPE_SLOPE - FALLING * clipped) * (v - clipped);
    endfunction

    always @(band_lines or fine_lines) begin
        band_code = 31;
        fine_code = 15;
        for (int k = 0; k < 31; k++) band_code -= band_lines[k] === 1'b1;
        for (int k = 0; k < 15; k++) fine_code -= fine_lines[k] === 1'b1;
        band_mid   = band_mids[band_code];
        band_gain  = band_gains[band_code];
        band_extra = (fine_code - 8) * fine_steps[band_code] + TANK_OFFSET_HZ;
    end

    // ------------------------------------------------------------------------
    // Detector and pump
    // ------------------------------------------------------------------------

    // With equal up and down currents the reset pulse moves no charge, so the
    // detector clears both flops at once and only the lead is pumped.
    task automatic pump_to(input real now);
        if (up != down) charge += (up ? PUMP_CURRENT : -PUMP_CURRENT) * (now - pump_since) * 1.0e-9;
        pump_since = now;
    endtask

    task automatic detector_edge(input logic reference);
        pump_to($realtime);
        if (preset !== 1'b0) begin
            up   = 1'b0;
            down = 1'b0;
        end else begin
            if (reference) up = 1'b1;
            else           down = 1'b1;
            if (up && down) begin
                up   = 1'b0;
                down = 1'b0;
            end
        end
    endtask

    always @(posedge ref_in) detector_edge(1'b1);
    always @(posedge fdiv)   detector_edge(1'b0);

    // ------------------------------------------------------------------------
    // Filter
    // ------------------------------------------------------------------------

    // State (vcp, vc1, vtune). The step's charge goes in as a constant
    // current over the step, through exp(A h) taken by its series.
    task filter_setup();
        real h;
        h = STEP_NS * 1.0e-9;
        matrix[0] = -(1.0 / R1 + 1.0 / R3) / C2;
        matrix[1] = 1.0 / (R1 * C2);
        matrix[2] = 1.0 / (R3 * C2);
        matrix[3] = 1.0 / (R1 * C1);
        matrix[4] = -1.0 / (R1 * C1);
        matrix[5] = 0.0;
        matrix[6] = 1.0 / (R3 * C3);
        matrix[7] = 0.0;
        matrix[8] = -1.0 / (R3 * C3);
        for (int k = 0; k < 9; k++) begin
            term[k]       = k % 4 == 0 ? 1.0 : 0.0;
            transition[k] = term[k];
            integral[k]   = term[k] * h;
        end
        for (int n = 1; n <= TAYLOR_TERMS; n++) begin
            for (int i = 0; i < 3; i++)
                for (int j = 0; j < 3; j++)
                    product[3 * i + j] = (term[3 * i] * matrix[j] + term[3 * i + 1] * matrix[3 + j]
                                        + term[3 * i + 2] * matrix[6 + j]) * h / n;
            for (int k = 0; k < 9; k++) begin
                term[k]        = product[k];
                transition[k] += term[k];
                integral[k]   += term[k] * h / (n + 1);
            end
        end
        for (int i = 0; i < 3; i++) kick[i] = integral[3 * i] / C2;
    endtask

    task automatic filter_step(input real current);
        real x0, x1, x2;
        x0 = vcp;
        x1 = vc1;
        x2 = vtune;
        vcp   = transition[0] * x0 + transition[1] * x1 + transition[2] * x2 + kick[0] * current;
        vc1   = transition[3] * x0 + transition[4] * x1 + transition[5] * x2 + kick[1] * current;
        vtune = transition[6] * x0 + transition[7] * x1 + transition[8] * x2 + kick[2] * current;
        if (vcp > RAIL_HIGH) vcp = RAIL_HIGH;
        if (vcp < RAIL_LOW)  vcp = RAIL_LOW;
    endtask

    // ------------------------------------------------------------------------
    // Oscillator, slices and divider
    // ------------------------------------------------------------------------

    // Quarter cycles of the slice phase: I rises at 0 and falls at 2, Q
    // rises at 1 when it lags I and at 3 when it leads.
    task automatic place_edges(input real span);
        real    at;
        real    delay;
        longint slot;
        while (quarter * 0.25 * CLOCK_DIVIDE <= phase + frequency * span * 1.0e-9) begin
            at    = (quarter * 0.25 * CLOCK_DIVIDE - phase) / frequency * 1.0e9;
            delay = at > 0.0 ? at : 0.0;
            slot  = quarter % 4;
            if (slot == 0) i_clock <= #(delay) 1'b1;
            if (slot == 2) i_clock <= #(delay) 1'b0;
            if (slot == 1) q_clock <= #(delay) !raw_order;
            if (slot == 3) q_clock <= #(delay) raw_order;
            quarter++;
        end
    endtask

    always @(bias_en) begin
        if (bias_en === 1'b1) begin
            bias_since = $realtime;
        end else begin
            bias_since = -1.0;
            running    = 1'b0;
            frequency  = 0.0;
        end
    end

    // ------------------------------------------------------------------------
    // Analog step
    // ------------------------------------------------------------------------

    task automatic analog_step();
        real now;
        real last;
        real current;
        now = $realtime;

        // pump and filter over the step just ended
        pump_to(now);
        if (preset !== 1'b0) begin
            vcp   = VMID;
            vc1   = VMID;
            vtune = VMID;
        end else begin
            current = charge / (STEP_NS * 1.0e-9);
            if ((current > 0.0 && vcp >= RAIL_HIGH) || (current < 0.0 && vcp <= RAIL_LOW)) current = 0.0;
            filter_step(current);
        end
        charge = 0.0;

        // comparators
        if (vtune > WINDOW_HIGH)                   vt_hi <= 1'b1;
        else if (vtune < WINDOW_HIGH - HYSTERESIS) vt_hi <= 1'b0;
        if (vtune < WINDOW_LOW)                    vt_lo <= 1'b1;
        else if (vtune > WINDOW_LOW + HYSTERESIS)  vt_lo <= 1'b0;

        // oscillator over the step just ended, then the edges of the next
        if (!powered) begin
            running   = 1'b0;
            frequency = 0.0;
        end
        if (running) begin
            last      = frequency;
            frequency = band_mid + band_gain * curve_shape(vtune) + band_extra;
            phase    += 0.5 * (last + frequency) * STEP_NS * 1.0e-9;
            place_edges(STEP_NS);
        end

        // start, in the raw order of this start
        else if (powered && bias_since >= 0.0 && now - bias_since >= START_NS) begin
            running   = 1'b1;
            raw_order = RAW_ORDERS[starts % 32];
            starts++;
            phase     = 0.0;
            quarter   = 0;
            i_clock   = 1'b0;
            q_clock   = 1'b0;
            frequency = band_mid + band_gain * curve_shape(vtune) + band_extra;
            place_edges(STEP_NS);
        end
    endtask

    initial begin : setup
        int below, above;
        // fdiv edges fall on slice edges only for these
        if (CLOCK_DIVIDE < 1 || CLOCK_DIVIDE > 16 || (CLOCK_DIVIDE & (CLOCK_DIVIDE - 1)) != 0)
            $fatal(1, "CLOCK_DIVIDE must be 1, 2, 4, 8 or 16, not %0d", CLOCK_DIVIDE);
        for (int band = 0; band < 32; band++) begin
            band_mids[band]  = mid_frequency(band);
            band_gains[band] = (band_mids[band] / BAND16_HZ) ** 3;
        end
        for (int band = 0; band < 32; band++) begin
            below = band > 0 ? band - 1 : 0;
            above = band < 31 ? band + 1 : 31;
            fine_steps[band] = FINE_SHARE * (band_mids[above] - band_mids[below]) / (above - below);
        end
        band_mid   = band_mids[16];
        band_gain  = band_gains[16];
        band_extra = TANK_OFFSET_HZ;
        filter_setup();
        forever begin
            #(STEP_NS);
            analog_step();
        end
    end

endmodule
