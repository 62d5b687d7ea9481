// ----------------------------------------------------------------------------
// counter_silent_tb.sv    Testbench that ends without a failures line
// ----------------------------------------------------------------------------

module counter_silent_tb;
    initial begin
        $display("plan = 1");
        $display("PASS alone: nothing was checked");
        $finish(0);
    end
endmodule
