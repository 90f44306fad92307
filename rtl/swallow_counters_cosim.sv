// Counters cosimulation wrapper

module swallow_counters_cosim #(
    parameter int unsigned START_LEFT = 20
) (
    input  logic [8:0] d_in,
    output logic [1:0] d_out
);

    logic       resetn;
    logic       clk;
    logic [6:0] ch;

    assign {resetn, clk, ch} = d_in;

    swallow_counters counters (
        .clk    (clk),
        .resetn (resetn),
        .ch     (ch),
        .div5   (d_out[1]),
        .fb     (d_out[0])
    );

    // Preset the counters as reset is released. The bench then sees the end of
    // a main count, the reload, the swallow phase and the handover within a
    // few hundred carrier cycles instead of a whole compare period. Both
    // synchronisers start settled, so the first PO edge after RESETN counts.
    always @(posedge resetn) begin
        counters.reset_sync = 2'b11;
        counters.ch_meta    = ch;
        counters.ch_sync    = ch;
        counters.ch_last    = ch;
        counters.word       = ch;
        counters.main_left  = 8'(START_LEFT);
        counters.flush      = 2'd3;
    end

endmodule
