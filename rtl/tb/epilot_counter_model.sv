// ----------------------------------------------------------------------------
// epilot_counter_model.sv    Untimed reference model of the counter
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module epilot_counter_model #(
    parameter int SETTLE = 4
) (
    input  logic        rst_n,
    input  logic        tclk,
    input  logic        divout,
    input  logic        start,
    input  logic [15:0] window,
    output logic [23:0] count,
    output logic        done
);

    localparam logic [23:0] FULL = '1;

    logic        start_before;
    logic        busy;
    logic        gate;
    int unsigned edges;
    int unsigned length;

    // ------------------------------------------------------------------------
    // Window sequence
    // ------------------------------------------------------------------------

    // Edges are counted from the one that takes start. The gate is open from
    // edge 1 to edge length + 1, and done follows SETTLE edges later.
    always @(posedge tclk or negedge rst_n) begin
        if (!rst_n) begin
            start_before = 1'b0;
            busy         = 1'b0;
            gate         = 1'b0;
            done         = 1'b0;
            count        = '0;
        end else begin
            if (busy) begin
                edges++;
                gate = edges <= length;
                if (edges == length + 1 + SETTLE) begin
                    busy = 1'b0;
                    done = 1'b1;
                end
            end else if (start && !start_before) begin
                busy   = 1'b1;
                edges  = 0;
                length = window;
                done   = 1'b0;
                count  = '0;
            end
            start_before = start;
        end
    end

    // ------------------------------------------------------------------------
    // Divided-LO edges inside the gate
    // ------------------------------------------------------------------------

    always @(posedge divout) begin
        if (rst_n && gate && count != FULL) begin
            count++;
        end
    end

endmodule
