// ----------------------------------------------------------------------------
// epilot_counter.sv    Test-mode counter of the divided LO
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module epilot_counter #(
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

    // ------------------------------------------------------------------------
    // Tester-clock side
    // ------------------------------------------------------------------------

    logic        start_seen;
    logic        clear;
    logic        opening;
    logic        gate;
    logic [15:0] remaining;
    logic [2:0]  settle;
    logic        settling;

    wire begin_window = start && !start_seen && !gate && !clear && !settling;

    always_ff @(posedge tclk or negedge rst_n) begin
        if (!rst_n) begin
            start_seen <= 1'b0;
            clear      <= 1'b1;
            opening    <= 1'b0;
            gate       <= 1'b0;
            remaining  <= '0;
            settle     <= '0;
            settling   <= 1'b0;
            done       <= 1'b0;
        end else begin
            start_seen <= start;
            clear      <= begin_window;
            opening    <= begin_window;

            // Window opens the cycle after the clear. Reset holds the clear
            // high too, but opens no window.
            if (opening) begin
                gate      <= window != 0;
                remaining <= window;
                settling  <= window == 0;
                settle    <= '0;
            end else if (gate) begin
                remaining <= remaining - 1'b1;
                if (remaining == 1) begin
                    gate     <= 1'b0;
                    settling <= 1'b1;
                end
            end else if (settling) begin
                settle <= settle + 1'b1;
                if (settle == 3'(SETTLE - 1)) begin
                    settling <= 1'b0;
                end
            end

            // done rises SETTLE cycles after the gate falls, whether or not divout runs
            if (begin_window) begin
                done <= 1'b0;
            end else if (settling && settle == 3'(SETTLE - 1)) begin
                done <= 1'b1;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Divided-LO side
    // ------------------------------------------------------------------------

    // The clear is a register output of the tester-clock side, so it can reset
    // this side asynchronously while divout is dead.
    logic gate_meta;
    logic gate_sync;

    always_ff @(posedge divout or posedge clear) begin
        if (clear) begin
            gate_meta <= 1'b0;
            gate_sync <= 1'b0;
        end else begin
            gate_meta <= gate;
            gate_sync <= gate_meta;
        end
    end

    always_ff @(posedge divout or posedge clear) begin
        if (clear) begin
            count <= '0;
        end else if (gate_sync && count != '1) begin
            count <= count + 1'b1;
        end
    end

endmodule
