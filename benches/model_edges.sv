// ============================================================================
// model_edges.sv    first and last code edges of the model
// ============================================================================

// Bisects STOP against the model's own codes, through the encoder, on both
// ranges: edge 1 is the least interval that reads code 1 or more, edge 15
// the least that reads code 15. Prints one line an edge,
// "model_edge <low|high> <1|15> <picoseconds>", then "model_edges done".
module model_edges;

    timeunit 1ps;
    timeprecision 1fs;

    localparam real SLOT      = 100000.0;
    localparam real STOP_HIGH = 5000.0;
    localparam real FULL      = 8000.0;
    localparam int  STEPS     = 40;

    logic        start = 1'b0;
    logic        stop = 1'b0;
    logic        range_high = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:1] q;
    logic [3:0]  code;

    tdc_model model (.*);

    // ------------------------------------------------------------------------
    // One conversion at the given interval
    // ------------------------------------------------------------------------
    task automatic convert(input real interval, output logic [3:0] result);
        #(1000.0) start = 1'b1;
        #(interval) stop = 1'b1;
        #(STOP_HIGH) stop = 1'b0;
        start = 1'b0;
        #(SLOT - 1000.0 - interval - STOP_HIGH) result = code;
    endtask

    // ------------------------------------------------------------------------
    // Bisection of one edge
    // ------------------------------------------------------------------------
    task automatic find_edge(input int least, output real found);
        real low, high, middle;
        logic [3:0] result;

        low = 0.0;
        high = FULL;
        convert(low, result);
        if (result >= least)
            $fatal(1, "model_edges: code %0d at a zero interval", result);
        convert(high, result);
        if (result < least)
            $fatal(1, "model_edges: code %0d at %0.1f ps", result, high);

        for (int step = 0; step < STEPS; step++) begin
            middle = 0.5 * (low + high);
            convert(middle, result);
            if (result >= least)
                high = middle;
            else
                low = middle;
        end
        found = 0.5 * (low + high);
    endtask

    initial begin
        real found;

        #(1000.0) rst_n = 1'b1;
        for (int side = 0; side < 2; side++) begin
            range_high = side[0];
            find_edge(1, found);
            $display("model_edge %s 1 %0.4f", side ? "high" : "low", found);
            find_edge(15, found);
            $display("model_edge %s 15 %0.4f", side ? "high" : "low", found);
        end
        $display("model_edges done");
        $finish;
    end

endmodule
