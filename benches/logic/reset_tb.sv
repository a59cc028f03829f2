// ============================================================================
// reset_tb.sv      Unknown outputs of qd_ctrl around reset
// ============================================================================

`timescale 1ns / 1ps

module reset_tb;

    localparam int OUTPUTS       = 62;
    localparam int RESET_CYCLES  = 16;
    localparam int RUN_CYCLES    = 400;

    logic       clk_ctrl = 1'b0;
    logic       fdiv     = 1'b0;
    logic       rst_n    = 1'b1;
    logic [3:0] reg_addr = '0;
    logic [7:0] reg_wdata = '0;
    logic       reg_wr   = 1'b0;
    logic [7:0] reg_rdata;

    logic bias_en, buf_en, preset, q_invert, trim1, trim0, lock, lol;
    logic [30:0] band_lines;
    logic [14:0] fine_lines;

    logic [OUTPUTS-1:0] outputs;
    logic [OUTPUTS-1:0] unknown = '0;
    string              names [OUTPUTS];
    int                 total;

    // ------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------

    // clk_ctrl at 78.125 MHz, fdiv at 156.25 MHz on an unrelated phase
    always #6.4 clk_ctrl = !clk_ctrl;
    initial begin
        #1.37;
        forever #3.2 fdiv = !fdiv;
    end

    // ------------------------------------------------------------------------
    // Design
    // ------------------------------------------------------------------------

    qd_ctrl_lines dut (.*, .order(1'b0), .vt_hi(1'b0), .vt_lo(1'b0));

    assign outputs = {fine_lines, band_lines, lol, lock, trim0, trim1, q_invert, preset, buf_en, bias_en, reg_rdata};

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    // Every address is read after release, so each bit of reg_rdata is
    // driven from each of its sources.
    always @(posedge clk_ctrl) if (rst_n) reg_addr <= reg_addr + 1'b1;

    initial begin
        #0.5 rst_n = 1'b0;

        names[0] = "reg_rdata[0]";
        names[1] = "reg_rdata[1]";
        names[2] = "reg_rdata[2]";
        names[3] = "reg_rdata[3]";
        names[4] = "reg_rdata[4]";
        names[5] = "reg_rdata[5]";
        names[6] = "reg_rdata[6]";
        names[7] = "reg_rdata[7]";
        names[8] = "bias_en";
        names[9] = "buf_en";
        names[10] = "preset";
        names[11] = "q_invert";
        names[12] = "trim1";
        names[13] = "trim0";
        names[14] = "lock";
        names[15] = "lol";
        names[16] = "band0";
        names[17] = "band1";
        names[18] = "band2";
        names[19] = "band3";
        names[20] = "band4";
        names[21] = "band5";
        names[22] = "band6";
        names[23] = "band7";
        names[24] = "band8";
        names[25] = "band9";
        names[26] = "band10";
        names[27] = "band11";
        names[28] = "band12";
        names[29] = "band13";
        names[30] = "band14";
        names[31] = "band15";
        names[32] = "band16";
        names[33] = "band17";
        names[34] = "band18";
        names[35] = "band19";
        names[36] = "band20";
        names[37] = "band21";
        names[38] = "band22";
        names[39] = "band23";
        names[40] = "band24";
        names[41] = "band25";
        names[42] = "band26";
        names[43] = "band27";
        names[44] = "band28";
        names[45] = "band29";
        names[46] = "band30";
        names[47] = "fine0";
        names[48] = "fine1";
        names[49] = "fine2";
        names[50] = "fine3";
        names[51] = "fine4";
        names[52] = "fine5";
        names[53] = "fine6";
        names[54] = "fine7";
        names[55] = "fine8";
        names[56] = "fine9";
        names[57] = "fine10";
        names[58] = "fine11";
        names[59] = "fine12";
        names[60] = "fine13";
        names[61] = "fine14";

        repeat (RESET_CYCLES) @(posedge clk_ctrl);
        #2.1 rst_n = 1'b1;
        repeat (RUN_CYCLES) @(posedge clk_ctrl);

        total = 0;
        for (int k = 0; k < OUTPUTS; k++) begin
            if (unknown[k]) begin
                total++;
                $display("unknown %s", names[k]);
            end
        end
        $display("reset_unknowns = %0d", total);
        $finish;
    end

    // Sampling starts one cycle into reset, since the outputs are unknown
    // before rst_n first falls.
    initial begin
        @(posedge clk_ctrl);
        forever begin
            @(negedge clk_ctrl);
            for (int k = 0; k < OUTPUTS; k++)
                if (outputs[k] === 1'bx || outputs[k] === 1'bz) unknown[k] = 1'b1;
        end
    end

endmodule
