// ============================================================================
// tdc_encoder.sv    thermometer to binary encoder
// ============================================================================

module tdc_encoder (
    input  logic [15:1] q,
    input  logic        stop,
    input  logic        rst_n,
    output logic [3:0]  code
);

    timeunit 1ps;
    timeprecision 1ps;

    logic [3:0] count;

    // Count the ones instead of finding the first zero, so a bubble in the
    // thermometer moves the code by one LSB at most.
    always_comb begin
        count = 4'd0;
        for (int k = 1; k <= 15; k++)
            count = count + {3'd0, q[k]};
    end

    always_ff @(negedge stop or negedge rst_n)
        if (!rst_n)
            code <= 4'd0;
        else
            code <= count;

endmodule
