// ============================================================================
// reset.sv    unknown outputs around reset in Icarus
// ============================================================================

// The encoder is driven directly. The model (with its own encoder) shares
// STOP and rst_n and reads timing_monotonic.txt from the working directory.
module reset_bench;

    timeunit 1ps;
    timeprecision 1fs;

    localparam real WAIT      = 1000.0;
    localparam real STOP_HIGH = 5000.0;

    logic [15:1] q;
    logic        start, stop, range_high, rst_n;

    wire  [3:0]  code;
    wire  [15:1] model_q;
    wire  [3:0]  model_code;

    int checks, unknown;

    // STOP under reset, to and from X and Z at both levels
    logic levels [10] = '{1'b1, 1'bx, 1'b1, 1'bz, 1'b1, 1'b0, 1'bx, 1'b0, 1'bz, 1'b0};

    tdc_encoder encoder (
        .q     (q),
        .stop  (stop),
        .rst_n (rst_n),
        .code  (code)
    );

    tdc_model #(.TIMING("timing_monotonic.txt")) model (
        .start      (start),
        .stop       (stop),
        .range_high (range_high),
        .rst_n      (rst_n),
        .q          (model_q),
        .code       (model_code)
    );

    // ------------------------------------------------------------------------
    // Unknown bits
    // ------------------------------------------------------------------------
    task automatic look(string name);
        #(WAIT);
        checks++;
        for (int b = 0; b < 4; b++) begin
            if ($isunknown(code[b])) begin
                unknown++;
                $display("unknown: %s: encoder code[%0d] = %b", name, b, code[b]);
            end
            if ($isunknown(model_code[b])) begin
                unknown++;
                $display("unknown: %s: model code[%0d] = %b", name, b, model_code[b]);
            end
        end
        for (int k = 1; k <= 15; k++)
            if ($isunknown(model_q[k])) begin
                unknown++;
                $display("unknown: %s: model q[%0d] = %b", name, k, model_q[k]);
            end
    endtask

    // ------------------------------------------------------------------------
    // Conversion with known inputs
    // ------------------------------------------------------------------------
    // The encoder reads `thermometer`, the model an interval of `interval` ps
    task automatic convert(logic [15:1] thermometer, real interval);
        q     = thermometer;
        start = 1'b1;
        #(interval) stop = 1'b1;
        #(STOP_HIGH) stop = 1'b0;
        start = 1'b0;
        look($sformatf("conversion of %b, interval %.0f ps", thermometer, interval));
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        checks  = 0;
        unknown = 0;

        q          = 'x;
        stop       = 1'bx;
        start      = 1'bx;
        range_high = 1'bx;
        rst_n      = 1'bx;
        #(WAIT);

        // reset with unknown and floating inputs
        rst_n = 1'b0;
        look("reset, inputs at X");
        {q, stop, start, range_high} = 'z;
        look("reset, inputs at Z");
        q = 15'b01xz_01xz_01xz_01x;
        foreach (levels[n]) begin
            stop = levels[n];
            look($sformatf("reset, STOP to %b, q %b", stop, q));
        end

        // inputs known, reset held, then released
        q          = '0;
        stop       = 1'b0;
        start      = 1'b0;
        range_high = 1'b0;
        look("reset, inputs known");
        rst_n = 1'b1;
        look("reset released");

        convert(15'h007f, 750.0);
        convert(15'h7fff, 4000.0);
        range_high = 1'b1;
        convert(15'h005f, 1200.0);
        convert(15'h0000, 0.0);

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end

endmodule
