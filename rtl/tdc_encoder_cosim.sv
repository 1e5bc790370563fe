// ============================================================================
// tdc_encoder_cosim.sv    encoder wrapper for ngspice d_cosim
// ============================================================================

// d_cosim maps its first input element to the most significant bit, so the
// deck lists rst_n, stop, then q15 down to q1, and code3 down to code0.
module tdc_encoder_cosim (
    input  logic [16:0] pins_in,
    output logic [3:0]  pins_out
);

    timeunit 1ps;
    timeprecision 1ps;

    tdc_encoder encoder (
        .q     (pins_in[14:0]),
        .stop  (pins_in[15]),
        .rst_n (pins_in[16]),
        .code  (pins_out)
    );

endmodule
