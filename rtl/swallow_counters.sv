// Pulse-swallow counters

module swallow_counters (
    input  logic       clk,
    input  logic       resetn,
    input  logic [6:0] ch,
    output logic       div5,
    output logic       fb
);

    localparam logic [9:0] N_BASE = 10'd860;
    localparam logic [6:0] CH_MAX = 7'd100;
    localparam logic [1:0] FLUSH_EDGES = 2'd3;

    logic [1:0] reset_sync;
    logic       counters_resetn;

    logic [6:0] ch_meta;
    logic [6:0] ch_sync;
    logic [6:0] ch_last;
    logic [6:0] word;
    logic [6:0] next_word;

    logic [6:0] channel;
    logic [9:0] modulus;
    logic [2:0] swallow_load;
    logic [7:0] main_load;

    logic [7:0] main_left;
    logic [2:0] swallow_left;
    logic [1:0] flush;

    // Assert reset at once, release it in step with PO
    always_ff @(posedge clk or negedge resetn) begin
        if (!resetn) begin
            reset_sync <= '0;
        end else begin
            reset_sync <= {reset_sync[0], 1'b1};
        end
    end

    assign counters_resetn = reset_sync[1];

    // Synchronise the channel word to PO
    always_ff @(posedge clk or negedge counters_resetn) begin
        if (!counters_resetn) begin
            ch_meta <= '0;
            ch_sync <= '0;
            ch_last <= '0;
        end else begin
            ch_meta <= ch;
            ch_sync <= ch_meta;
            ch_last <= ch_sync;
        end
    end

    // A word that changed close to a PO edge can resolve bit by bit and pass
    // the synchroniser as a mix of old and new bits for one edge. Take it only
    // after it has held for two edges, and keep the current word otherwise.
    assign next_word = (ch_sync == ch_last) ? ch_sync : word;

    // Decode the word of the next compare
    assign channel      = (next_word > CH_MAX) ? CH_MAX : next_word;
    assign modulus      = N_BASE + {3'd0, channel};
    assign swallow_load = {1'b0, modulus[1:0] - 2'd1} + 3'd1;
    assign main_load    = 8'((modulus - {7'd0, swallow_load}) >> 2);

    // Count prescaler periods; each edge starts a period whose modulus div5 sets
    always_ff @(posedge clk or negedge counters_resetn) begin
        if (!counters_resetn) begin
            word         <= '0;
            main_left    <= '0;
            swallow_left <= '0;
            flush        <= '0;
            div5         <= 1'b0;
            fb           <= 1'b0;
        end else if (flush != FLUSH_EDGES) begin
            flush <= flush + 2'd1;
        end else if (main_left == '0) begin
            word         <= next_word;
            main_left    <= main_load - 8'd1;
            swallow_left <= swallow_load - 3'd1;
            div5         <= 1'b1;
            fb           <= 1'b1;
        end else begin
            main_left <= main_left - 8'd1;
            fb        <= 1'b0;
            if (swallow_left != '0) begin
                swallow_left <= swallow_left - 3'd1;
                div5         <= 1'b1;
            end else begin
                div5 <= 1'b0;
            end
        end
    end

endmodule
