// ============================================================================
// logic.sv    self-checking testbench of the encoder inside the model
// ============================================================================

// Three models see every conversion: a monotonic line (0), a line with
// single bubbles (1) and one with double bubbles (2). They read their timing
// files from the working directory, where benches/logic.py writes them.
module logic_bench;

    timeunit 1ps;
    timeprecision 1fs;

    localparam int  LINES        = 3;
    localparam real PERIOD       = 100000.0;
    localparam real START_HIGH   = 1000.0;
    localparam real STOP_HIGH    = 5000.0;
    localparam real READ_DELAY   = 1000.0;
    localparam real STEP         = 0.5;
    localparam int  RANDOM_CASES = 200;

    logic start, stop, range_high, rst_n;

    wire [LINES-1:0][15:1] q;
    wire [LINES-1:0][3:0]  code;

    string   names [LINES] = '{"monotonic", "single bubble", "double bubble"};
    real     edges [LINES][2][1:15];
    real     sorted [1:15];
    realtime slot, started, stopped;
    int      bubbles [LINES][2][16];
    int      checks, failures, seed;

    // STOP this far ahead of START, and after the last code edge (ps)
    real     early [4] = '{STEP, 100.0, 1000.0, 4000.0};
    real     late [3]  = '{STEP, 1000.0, 50000.0};

    // ------------------------------------------------------------------------
    // Lines under test
    // ------------------------------------------------------------------------
    tdc_model #(.TIMING("timing_monotonic.txt")) monotonic (
        .start (start), .stop (stop), .range_high (range_high), .rst_n (rst_n),
        .q (q[0]), .code (code[0]));

    tdc_model #(.TIMING("timing_single.txt")) single_bubble (
        .start (start), .stop (stop), .range_high (range_high), .rst_n (rst_n),
        .q (q[1]), .code (code[1]));

    tdc_model #(.TIMING("timing_double.txt")) double_bubble (
        .start (start), .stop (stop), .range_high (range_high), .rst_n (rst_n),
        .q (q[2]), .code (code[2]));

    // ------------------------------------------------------------------------
    // Ideal code and bubble depth
    // ------------------------------------------------------------------------
    function automatic int ideal(int line, real interval);
        int count = 0;
        for (int k = 1; k <= 15; k++)
            if (edges[line][range_high][k] <= interval)
                count++;
        return count;
    endfunction

    // Ones above the first zero: 1 for a single bubble, 2 for a double one
    function automatic int depth(logic [15:1] bits);
        int count = 0;
        int k = 1;
        while (k <= 15 && bits[k] === 1'b1)
            k++;
        for (; k <= 15; k++)
            count += (bits[k] === 1'b1);
        return count;
    endfunction

    function automatic void sort_edges(int line);
        real value;
        for (int k = 1; k <= 15; k++)
            sorted[k] = edges[line][range_high][k];
        for (int k = 2; k <= 15; k++)
            for (int j = k; j > 1 && sorted[j - 1] > sorted[j]; j--) begin
                value         = sorted[j];
                sorted[j]     = sorted[j - 1];
                sorted[j - 1] = value;
            end
    endfunction

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    task automatic check(string name, int line, int expected);
        checks++;
        if (code[line] !== expected) begin
            failures++;
            $display("failure: %s, %s line, RANGE %0d, interval %.3f ps: code %0d, expected %0d",
                     name, names[line], range_high, stopped - started, code[line], expected);
        end
    endtask

    // expected below zero: each line's ideal code for the last interval
    task automatic check_lines(string name, int expected = -1);
        for (int line = 0; line < LINES; line++) begin
            check(name, line, expected < 0 ? ideal(line, stopped - started) : expected);
            bubbles[line][range_high][depth(q[line])]++;
        end
    endtask

    // The deepest bubble that a line read on each range
    task automatic check_bubbles(int line, int deepest);
        for (int r = 0; r < 2; r++) begin
            int read = 0;
            for (int size = 1; size <= 15; size++)
                if (bubbles[line][r][size] > 0)
                    read = size;
            checks++;
            if (read != deepest) begin
                failures++;
                $display("failure: bubbles, %s line, RANGE %0d: deepest bubble %0d ones, expected %0d",
                         names[line], r, read, deepest);
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Conversion slot
    // ------------------------------------------------------------------------
    // START and STOP are `interval` apart, STOP first when it is negative.
    // rst_n is asserted from reset_from to reset_to after the first of them
    // when reset_to is positive. The slot returns READ_DELAY after STOP falls.
    task automatic convert(real interval, bit with_stop = 1'b1,
                           real reset_from = 0.0, real reset_to = 0.0);
        #(slot + PERIOD - $realtime);
        slot = $realtime;
        fork
            begin
                #(interval < 0.0 ? -interval : 0.0);
                start   = 1'b1;
                started = $realtime;
                #(START_HIGH) start = 1'b0;
            end
            if (with_stop) begin
                #(interval < 0.0 ? 0.0 : interval);
                stop    = 1'b1;
                stopped = $realtime;
                #(STOP_HIGH) stop = 1'b0;
                #(READ_DELAY);
            end
            if (reset_to > 0.0) begin
                #(reset_from) rst_n = 1'b0;
                #(reset_to - reset_from) rst_n = 1'b1;
            end
        join
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    // Each code's middle and both sides of each edge, edges in time order
    task automatic sweep(string name, int line);
        sort_edges(line);
        convert(sorted[1] / 2.0);
        check_lines(name);
        for (int k = 1; k <= 15; k++) begin
            convert(sorted[k] - STEP);
            check_lines(name);
            convert(sorted[k] + STEP);
            check_lines(name);
            convert(k < 15 ? (sorted[k] + sorted[k + 1]) / 2.0
                           : sorted[15] + (sorted[15] - sorted[1]) / 28.0);
            check_lines(name);
        end
    endtask

    task automatic random_intervals(real span);
        for (int n = 0; n < RANDOM_CASES; n++) begin
            convert(span * $urandom(seed) / 4294967296.0);
            check_lines("random");
        end
    endtask

    task automatic special_cases(real middle);
        real last = 0.0;
        foreach (edges[line, r, k])
            if (r == range_high && edges[line][r][k] > last)
                last = edges[line][r][k];

        foreach (early[n]) begin
            convert(-early[n]);
            check_lines("STOP before START", 0);
            convert(middle);
            check_lines("after STOP before START");
        end

        convert(middle, 1'b0);
        convert(middle);
        check_lines("START with no STOP, then STOP", 15);
        convert(middle);
        check_lines("after START with no STOP");

        foreach (late[n]) begin
            convert(last + late[n]);
            check_lines("over-range", 15);
        end

        // reset from mid-interval, from STOP's high phase, each held past
        // STOP's fall, and between conversions with STOP low
        convert(middle, 1'b1, middle / 2.0, middle + STOP_HIGH + READ_DELAY / 2.0);
        check_lines("reset before STOP", 0);
        convert(middle);
        check_lines("after reset before STOP");
        convert(middle, 1'b1, middle + STOP_HIGH / 2.0, middle + STOP_HIGH + READ_DELAY / 2.0);
        check_lines("reset while STOP is high", 0);
        convert(middle);
        check_lines("after reset while STOP is high");
        #(READ_DELAY) rst_n = 1'b0;
        #(READ_DELAY) rst_n = 1'b1;
        #(READ_DELAY);
        check_lines("reset between conversions", 0);
        convert(middle);
        check_lines("after reset between conversions");
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        seed       = 20;
        start      = 1'b0;
        stop       = 1'b0;
        range_high = 1'b0;
        rst_n      = 1'b0;
        checks     = 0;
        failures   = 0;

        // the models read their files at time zero
        #1;
        for (int r = 0; r < 2; r++)
            for (int k = 1; k <= 15; k++) begin
                edges[0][r][k] = monotonic.edges[r][k];
                edges[1][r][k] = single_bubble.edges[r][k];
                edges[2][r][k] = double_bubble.edges[r][k];
            end

        #(READ_DELAY) rst_n = 1'b1;
        check_lines("power-on reset", 0);
        slot = $realtime;

        for (int r = 0; r < 2; r++) begin
            range_high = r;
            sweep("directed", 0);
            sweep("single bubble", 1);
            sweep("double bubble", 2);
            sort_edges(0);
            random_intervals(sorted[15] * 1.2);
            special_cases((sorted[7] + sorted[8]) / 2.0);
        end

        check_bubbles(0, 0);
        check_bubbles(1, 1);
        check_bubbles(2, 2);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
