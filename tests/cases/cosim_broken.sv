// ----------------------------------------------------------------------------
// cosim_broken.sv    Counter source that iverilog refuses
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module epilot_counter #(
    parameter int SETTLE = 4
) (
    input  logic tclk,
    output logic done
);

    always_ff @(posedge tclk) done <= 1'b1

endmodule
