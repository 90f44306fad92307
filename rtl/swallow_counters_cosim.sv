// Counters cosimulation wrapper

module swallow_counters_cosim #(
    parameter int unsigned START_LEFT = 20
) (
    input  logic [12:0] d_in,
    output logic [3:0]  d_out
);

    logic       resetn;
    logic       clk;
    logic [6:0] ch;
    logic       refclk;
    logic       hold;
    logic       pd;
    logic       updn;

    assign {resetn, clk, ch, refclk, hold, pd, updn} = d_in;

    swallow_counters counters (
        .clk    (clk),
        .resetn (resetn),
        .pd     (pd),
        .hold   (hold),
        .refclk (refclk),
        .updn   (updn),
        .ch     (ch),
        .div5   (d_out[3]),
        .fb     (d_out[2]),
        .arm    (d_out[1]),
        .lock   (d_out[0])
    );

    // Preset the counters as reset is released, already started and armed.
    // The bench then sees the end of a main count, the reload, the swallow
    // phase and the handover within a few hundred carrier cycles instead of a
    // whole compare period. Every synchroniser starts settled, so the first
    // PO edge after RESETN counts. With PD or HOLD asserted the release is
    // left to the counters.
    always @(posedge resetn) begin
        if (!pd && !hold) begin
            counters.reset_sync     = 2'b11;
            counters.hold_sync      = 2'b11;
            counters.ch_meta        = ch;
            counters.ch_sync        = ch;
            counters.ch_last        = ch;
            counters.ref_low_meta   = !refclk;
            counters.ref_low_sync   = !refclk;
            counters.ref_low_last   = !refclk;
            counters.updn_meta      = 1'b0;
            counters.updn_sync      = 1'b0;
            counters.updn_last      = 1'b0;
            counters.flush          = 2'd3;
            counters.word           = ch;
            counters.main_left      = 8'(START_LEFT);
            counters.running        = 1'b1;
            counters.arm            = 1'b1;
            counters.compared       = 1'b0;
            counters.compare_dirty  = 1'b0;
            counters.clean_compares = '0;
        end
    end

endmodule
