// ----------------------------------------------------------------------------
// counter_fatal_tb.sv    Testbench that stops on $fatal
// ----------------------------------------------------------------------------

module counter_fatal_tb;
    initial begin
        $display("plan = 1");
        $fatal(1, "stopped");
    end
endmodule
