// ----------------------------------------------------------------------------
// epilot_counter_reset_tb.sv    Reset test of the counter
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module epilot_counter_reset_tb;

    localparam int      SETTLE      = 4;
    localparam int      PLAN        = 6;
    localparam int      HELD        = 8;
    localparam int      AFTER       = 40;
    localparam int      LENGTH      = 20;
    localparam realtime TCLK_HALF   = 49.85;
    localparam realtime DIVOUT_HALF = 3.277;

    // rst_n is low from time 0 without an event, so only the first tclk edge
    // can reset the design.
    logic        rst_n         = 1'b0;
    logic        tclk          = 1'b0;
    logic        divout        = 1'b0;
    logic        start_running = 1'b0;
    logic        start_dead    = 1'b1;
    logic [23:0] count_running;
    logic [23:0] count_dead;
    logic        done_running;
    logic        done_dead;

    // Running divout, start low
    epilot_counter #(.SETTLE(SETTLE)) running (
        .rst_n  (rst_n),
        .tclk   (tclk),
        .divout (divout),
        .start  (start_running),
        .window (16'(LENGTH)),
        .count  (count_running),
        .done   (done_running)
    );

    // Dead divout, start held high through the release
    epilot_counter #(.SETTLE(SETTLE)) dead (
        .rst_n  (rst_n),
        .tclk   (tclk),
        .divout (1'b0),
        .start  (start_dead),
        .window (16'd0),
        .count  (count_dead),
        .done   (done_dead)
    );

    always #(TCLK_HALF) tclk = ~tclk;

    initial begin
        #2.3;
        forever #(DIVOUT_HALF) divout = ~divout;
    end

    // ------------------------------------------------------------------------
    // Results
    // ------------------------------------------------------------------------

    int    failures = 0;
    int    checks   = 0;
    int    bad[2];
    string first[2];

    function automatic void check(input string name, input bit ok, input string detail);
        checks++;
        if (!ok) failures++;
        $display("%s %s: %s", ok ? "PASS" : "FAIL", name, detail);
    endfunction

    function automatic void forget();
        bad   = '{0, 0};
        first = '{"", ""};
    endfunction

    // Icarus 13 returned 1 from $isunknown on known values in a function
    // argument, so X and Z are found by a reduction instead.
    function automatic bit unknown(input logic [23:0] count, input logic done);
        return (^count) === 1'bx || (done !== 1'b0 && done !== 1'b1);
    endfunction

    function automatic void note(input int which, input bit wrong, input logic [23:0] count, input logic done);
        if (wrong) begin
            if (bad[which] == 0) first[which] = $sformatf("count %h, done %b at %.1f ns", count, done, $realtime);
            bad[which]++;
        end
    endfunction

    // Idle outputs, 1 ns after each of the next edges
    task automatic watch_idle(input int edges);
        repeat (edges) begin
            @(posedge tclk);
            #1;
            note(0, unknown(count_running, done_running) || count_running !== 0 || done_running !== 0,
                 count_running, done_running);
            note(1, unknown(count_dead, done_dead) || count_dead !== 0 || done_dead !== 0,
                 count_dead, done_dead);
        end
    endtask

    task automatic report(input string name, input int which, input string what);
        if (bad[which] == 0)
            check(name, 1'b1, what);
        else
            check(name, 1'b0, $sformatf("%0d edges wrong, first %s", bad[which], first[which]));
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    int  edges;
    int  rose[2];
    real expected;

    initial begin
        $display("plan = %0d", PLAN);

        // Held, from the first edge on
        forget();
        watch_idle(HELD);
        report("held_running", 0, $sformatf("count 0 and done 0 at %0d edges in reset", HELD));
        report("held_dead", 1, $sformatf("count 0 and done 0 at %0d edges in reset", HELD));

        // Released, no start edge
        @(negedge tclk);
        rst_n = 1'b1;
        forget();
        watch_idle(AFTER);
        report("released_running", 0, $sformatf("count 0 and done 0 at %0d edges after release", AFTER));
        report("released_dead", 1, $sformatf("count 0 and done 0 at %0d edges after release", AFTER));

        // First window of each, no X at any edge. The dead one takes its
        // start an edge later, with a zero window.
        @(negedge tclk);
        start_running = 1'b1;
        start_dead    = 1'b0;
        @(negedge tclk);
        start_dead    = 1'b1;
        @(negedge tclk);
        start_running = 1'b0;
        forget();
        edges = 1;
        rose  = '{0, 0};
        while (edges < LENGTH + SETTLE + 20 && !(rose[0] && rose[1])) begin
            @(posedge tclk);
            #1;
            edges++;
            note(0, unknown(count_running, done_running), count_running, done_running);
            note(1, unknown(count_dead, done_dead) || (rose[1] && count_dead !== 0), count_dead, done_dead);
            if (!rose[0] && done_running === 1'b1) rose[0] = edges;
            if (!rose[1] && done_dead === 1'b1) rose[1] = edges;
        end

        expected = LENGTH * TCLK_HALF / DIVOUT_HALF;
        if (bad[0] == 0)
            check("window_running", rose[0] == LENGTH + 1 + SETTLE
                                    && count_running + 1.0 >= expected && count_running - 1.0 <= expected,
                  $sformatf("count %0d, expected %.2f, done after %0d edges (%0d due)",
                            count_running, expected, rose[0], LENGTH + 1 + SETTLE));
        else
            report("window_running", 0, "");

        if (bad[1] == 0)
            check("window_dead", rose[1] == 2 + SETTLE && count_dead === 24'd0,
                  $sformatf("count %0d, done after %0d edges (%0d due)", count_dead, rose[1], 2 + SETTLE));
        else
            report("window_dead", 1, "");

        $display("failures = %0d", failures);
        $finish(0);
    end

    initial begin
        #(1.0e6);
        $display("# watchdog: no result after 1 ms of simulated time");
        $fatal(1);
    end

endmodule
