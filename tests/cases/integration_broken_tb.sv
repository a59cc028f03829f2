// ============================================================================
// integration_broken_tb.sv      Testbench that fails to build
// ============================================================================

module quelldrift_tb;
    initial begin
        $display("integration_failures = 0")
    end
endmodule
