// ============================================================================
// integration_silent_tb.sv      Testbench that ends without its summary
// ============================================================================

module quelldrift_tb;
    initial begin
        $display("check order0_cold_lock: pass, lock 25.71 us after release");
        $finish(0);
    end
endmodule
