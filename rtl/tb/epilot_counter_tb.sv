// ----------------------------------------------------------------------------
// epilot_counter_tb.sv    Self-checking testbench of the counter
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module epilot_counter_tb;

    localparam int          SETTLE    = 4;
    localparam int          PLAN      = 19;
    localparam logic [23:0] FULL      = '1;
    localparam realtime     TCLK_HALF = 49.85;          // 10.03 MHz

    // The saturation window starts from this count, which saves about 16
    // million divout cycles of simulation.
    localparam logic [23:0] PRESET    = 24'hF8_0000;

    logic        rst_n;
    logic        tclk;
    logic        divout;
    logic        start;
    logic [15:0] window;
    logic [23:0] count;
    logic        done;
    logic [23:0] model_count;
    logic        model_done;

    epilot_counter #(.SETTLE(SETTLE)) dut (
        .rst_n  (rst_n),
        .tclk   (tclk),
        .divout (divout),
        .start  (start),
        .window (window),
        .count  (count),
        .done   (done)
    );

    epilot_counter_model #(.SETTLE(SETTLE)) model (
        .rst_n  (rst_n),
        .tclk   (tclk),
        .divout (divout),
        .start  (start),
        .window (window),
        .count  (model_count),
        .done   (model_done)
    );

    // ------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------

    realtime divout_half = 0.0;         // 0 holds divout at divout_rest
    logic    divout_rest = 1'b0;

    initial begin
        tclk = 1'b0;
        forever #(TCLK_HALF) tclk = ~tclk;
    end

    // A dead divout is polled every nanosecond, which costs little next to
    // the running clocks.
    initial begin
        divout = 1'b0;
        #3.1;
        forever begin
            if (divout_half > 0.0) #(divout_half) divout = ~divout;
            else #1 divout = divout_rest;
        end
    end

    // Half periods are rounded to the picosecond, and the expected counts use
    // the rounded values.
    task automatic run_divout(input real mhz);
        divout_half = int'(500000.0 / mhz) / 1000.0;
    endtask

    task automatic stop_divout(input logic level);
        divout_half = 0.0;
        divout_rest = level;
    endtask

    function automatic real divout_mhz();
        return divout_half > 0.0 ? 500.0 / divout_half : 0.0;
    endfunction

    // ------------------------------------------------------------------------
    // Results
    // ------------------------------------------------------------------------

    int failures   = 0;
    int checks     = 0;
    int mismatches = 0;
    realtime first_mismatch = 0.0;

    function automatic void check(input string name, input bit ok, input string detail);
        checks++;
        if (!ok) failures++;
        $display("%s %s: %s", ok ? "PASS" : "FAIL", name, detail);
    endfunction

    // Icarus 13 returned 1 from $isunknown on known values in a function
    // argument, so X and Z are found by a reduction instead.
    function automatic bit unknown(input logic [23:0] value);
        return (^value) === 1'bx;
    endfunction

    function automatic int distance(input logic [23:0] a, input logic [23:0] b);
        return a > b ? int'(a - b) : int'(b - a);
    endfunction

    // Design against model, every tester cycle
    always @(negedge tclk) begin
        if (rst_n === 1'b1) begin
            if (done !== model_done
                || (model_done === 1'b1 && (unknown(count) || distance(count, model_count) > 1))) begin
                if (mismatches == 0) first_mismatch = $realtime;
                mismatches++;
            end
        end
    end

    // ------------------------------------------------------------------------
    // One window
    // ------------------------------------------------------------------------

    logic [23:0] got_count;
    logic [23:0] got_model;
    int          got_edges;
    bit          got_done;
    bit          got_fell;
    bit          got_fell_next;
    bit          got_steady;
    int          got_mismatches;
    real         got_expected;

    // Called at a falling tclk edge. start rises at once, so the next rising
    // edge takes it (edge 0). done is then expected at edge length + 1 + SETTLE.
    task automatic run_window(input int length, input int linger);
        int baseline;
        baseline = mismatches;
        window = 16'(length);
        got_expected = length * 2.0 * TCLK_HALF / (divout_half > 0.0 ? 2.0 * divout_half : 1.0e30);
        if (got_expected > FULL) got_expected = FULL;
        start = 1'b1;
        @(posedge tclk);
        @(negedge tclk);
        got_fell = done === 1'b0;
        start = 1'b0;
        got_edges = 0;
        got_fell_next = 1'b0;
        while (done !== 1'b1 && got_edges < length + SETTLE + 20) begin
            @(posedge tclk);
            if (got_edges == 0) got_fell_next = done === 1'b0;
            got_edges++;
            @(negedge tclk);
        end
        got_done  = done === 1'b1;
        got_count = count;
        got_model = model_count;
        got_steady = 1'b1;
        repeat (linger) begin
            @(negedge tclk);
            if (count !== got_count || done !== 1'b1) got_steady = 1'b0;
        end
        got_mismatches = mismatches - baseline;
    endtask

    function automatic string summary(input int length);
        string text;
        text = $sformatf("window %0d at %.3f MHz, count %0d, expected %.2f, model %0d, done after %0d edges (%0d due)",
                         length, divout_mhz(), got_count, got_expected, got_model, got_edges, length + 1 + SETTLE);
        if (!got_fell) text = {text, ", done did not fall"};
        if (!got_fell_next) text = {text, ", done high at the next edge"};
        if (!got_steady) text = {text, ", count or done moved after done"};
        if (got_mismatches != 0) text = {text, $sformatf(", %0d cycles off the model", got_mismatches)};
        return text;
    endfunction

    function automatic bit timing_right(input int length);
        return got_done && got_fell && got_fell_next && got_edges == length + 1 + SETTLE && got_steady
               && got_mismatches == 0;
    endfunction

    function automatic bit count_right();
        return !unknown(got_count) && got_count + 1.0 >= got_expected && got_count - 1.0 <= got_expected
               && distance(got_count, got_model) <= 1;
    endfunction

    // A failed check can leave the model inside a window that the design
    // dropped. Wait for the model to finish, so the next check starts with
    // both idle.
    task automatic idle();
        int cycles;
        cycles = 0;
        @(negedge tclk);
        while (model.busy && cycles < 70000) begin
            @(negedge tclk);
            cycles++;
        end
    endtask

    task automatic judge(input string name, input int length);
        check(name, timing_right(length) && count_right(), summary(length));
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    real         frequencies[3] = '{130.0, 152.6, 180.0};
    int          lengths[3]     = '{1, 37, 502};
    int          length;
    logic [23:0] counted;
    logic [23:0] preset;

    initial begin
        $display("plan = %0d", PLAN);
        rst_n  = 1'b0;
        start  = 1'b0;
        window = 16'd0;
        run_divout(152.6);
        repeat (5) @(negedge tclk);
        rst_n = 1'b1;
        repeat (3) @(negedge tclk);

        // First start after reset
        run_window(37, 6);
        judge("first_window", 37);
        idle();

        // Band edges and centre
        foreach (frequencies[f]) begin
            run_divout(frequencies[f]);
            foreach (lengths[l]) begin
                run_window(lengths[l], 6);
                judge($sformatf("window_%.1f_%0d", frequencies[f], lengths[l]), lengths[l]);
                idle();
            end
        end

        run_divout(152.6);
        run_window(0, 6);
        check("window_zero", timing_right(0) && got_count === 24'd0, summary(0));
        idle();

        // Dead divout after a window that counted
        run_window(502, 6);
        judge("dead_before", 502);
        counted = got_count;
        stop_divout(1'b0);
        repeat (2) @(negedge tclk);
        run_window(502, 6);
        check("dead_low", timing_right(502) && got_count === 24'd0 && counted > 0,
              $sformatf("%s, previous count %0d", summary(502), counted));
        idle();

        run_divout(180.0);
        run_window(37, 6);
        counted = got_count;
        stop_divout(1'b1);
        repeat (2) @(negedge tclk);
        run_window(37, 6);
        check("dead_high", timing_right(37) && got_count === 24'd0 && counted > 0,
              $sformatf("%s, previous count %0d", summary(37), counted));
        idle();

        // Longest window, preset near full scale once the count runs. The
        // preset goes in just after a falling divout edge, so the design and
        // the model take it between the same two counted edges.
        run_divout(180.0);
        repeat (2) @(negedge tclk);
        fork
            run_window(65535, 0);
            begin
                repeat (10) @(negedge tclk);
                @(negedge divout);
                preset = count + PRESET;
                force dut.count = preset;
                release dut.count;
                model.count = model.count + PRESET;
            end
        join
        got_expected += PRESET;
        if (got_expected > FULL) got_expected = FULL;
        check("saturation", timing_right(65535) && got_count === FULL && got_model === FULL
                            && got_expected >= FULL, summary(65535));

        // start at the first edge after done
        counted = got_count;
        run_window(37, 6);
        check("back_to_back", timing_right(37) && count_right() && counted > 0,
              $sformatf("%s, first count %0d", summary(37), counted));
        idle();

        // start after done has been high a while
        run_window(37, 25);
        run_window(37, 6);
        judge("start_while_done", 37);
        idle();

        // start pulsed in the gate, then raised in the settling and held
        run_divout(152.6);
        length = 502;
        fork
            run_window(length, 12);
            begin
                repeat (200) @(negedge tclk);
                start = 1'b1;
                repeat (5) @(negedge tclk);
                start = 1'b0;
                repeat (length + 2 - 205) @(negedge tclk);
                start = 1'b1;
            end
        join
        start = 1'b0;
        judge("start_during_window", length);
        idle();

        if (mismatches == 0)
            check("model", 1'b1, "done and count agree with the model at every tester cycle");
        else
            check("model", 1'b0, $sformatf("%0d tester cycles off the model, first at %.1f ns",
                                             mismatches, first_mismatch));

        $display("failures = %0d", failures);
        $finish(0);
    end

    // Hangs end the run without a failures line
    initial begin
        #(1.0e9);
        $display("# watchdog: no result after 1 s of simulated time");
        $fatal(1);
    end

endmodule
