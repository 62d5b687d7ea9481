// ----------------------------------------------------------------------------
// cosim_no_settle.sv    Counter source that sets no SETTLE
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module epilot_counter (
    input  logic tclk,
    output logic done
);

    always_ff @(posedge tclk) done <= 1'b1;

endmodule
