// ============================================================================
// tdc_model.sv    real-number model of the converter
// ============================================================================

// Code edge k on a range is the interval from START to STOP, both at half
// the supply on the macro's pins, at which flip-flop k first reads a one:
//
//     T_k = t_arm + (d_1 + d_2 + ... + d_k) + t_off_k
//
// t_arm runs from START to the crossing of element 0's output with its
// inner node (arm latch and pre-element), d_i is element i's delay from
// crossing to crossing and t_off_k is flip-flop k's sampling offset. The
// numbers are read from TIMING, one per line as
//
//     <arm|delay|offset> <low|high> <index> <picoseconds>
//
// with arm at index 0, and the file ends with the line "end 62".
module tdc_model #(
    parameter string TIMING = "tdc_model.txt"
) (
    input  logic        start,
    input  logic        stop,
    input  logic        range_high,
    input  logic        rst_n,
    output logic [15:1] q,
    output logic [3:0]  code
);

    timeunit 1ps;
    timeprecision 1fs;

    real    arm    [2];
    real    delay  [2][1:15];
    real    offset [2][1:15];
    real    edges  [2][1:15];

    logic   armed;
    realtime started;

    // ------------------------------------------------------------------------
    // Timing from the model bench's block runs
    // ------------------------------------------------------------------------
    initial begin
        string  quantity, side;
        integer file, fields, index, count, seen;
        real    value;
        logic   done;

        file = $fopen(TIMING, "r");
        if (file == 0)
            $fatal(1, "tdc_model: cannot open %s", TIMING);

        seen = 0;
        done = 1'b0;
        while (!done && !$feof(file)) begin
            fields = $fscanf(file, "%s", quantity);
            if (fields != 1)
                $fatal(1, "tdc_model: %s: unreadable line after %0d values", TIMING, seen);
            if (quantity == "end") begin
                fields = $fscanf(file, "%d\n", count);
                if (fields != 1 || count != 62 || seen != 62)
                    $fatal(1, "tdc_model: %s: %0d values read, end line says %0d", TIMING, seen, count);
                done = 1'b1;
            end else begin
                fields = $fscanf(file, "%s %d %f\n", side, index, value);
                if (fields != 3 || (side != "low" && side != "high"))
                    $fatal(1, "tdc_model: %s: unreadable %s line", TIMING, quantity);
                if (quantity == "arm" && index == 0)
                    arm[side == "high"] = value;
                else if (quantity == "delay" && index >= 1 && index <= 15)
                    delay[side == "high"][index] = value;
                else if (quantity == "offset" && index >= 1 && index <= 15)
                    offset[side == "high"][index] = value;
                else
                    $fatal(1, "tdc_model: %s: unknown value %s %s %0d", TIMING, quantity, side, index);
                seen = seen + 1;
            end
        end
        $fclose(file);
        if (!done)
            $fatal(1, "tdc_model: %s has no end line", TIMING);

        for (int r = 0; r < 2; r++) begin
            real line;
            line = arm[r];
            for (int k = 1; k <= 15; k++) begin
                line = line + delay[r][k];
                edges[r][k] = line + offset[r][k];
            end
        end
    end

    // ------------------------------------------------------------------------
    // Arm latch
    // ------------------------------------------------------------------------
    // START sets it and launches the edge, STOP's falling edge clears it. A
    // START that finds the line armed launches nothing, so a START with no
    // STOP leaves the old edge running and the next STOP reads 15.
    initial armed = 1'b0;

    always @(posedge start)
        if (!armed) begin
            armed   = 1'b1;
            started = $realtime;
        end

    always @(negedge stop)
        armed = 1'b0;

    // ------------------------------------------------------------------------
    // Sampling flip-flops
    // ------------------------------------------------------------------------
    // Q_k holds from one STOP to the next. An unarmed line reads all zeros.
    initial q = '0;

    always @(posedge stop)
        for (int k = 1; k <= 15; k++)
            q[k] = armed && ($realtime - started >= edges[range_high][k]);

    // ------------------------------------------------------------------------
    // Encoder
    // ------------------------------------------------------------------------
    tdc_encoder encoder (
        .q     (q),
        .stop  (stop),
        .rst_n (rst_n),
        .code  (code)
    );

endmodule
