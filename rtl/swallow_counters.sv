// Pulse-swallow counters

module swallow_counters (
    input  logic       clk,
    input  logic       resetn,
    input  logic       pd,
    input  logic       hold,
    input  logic       refclk,
    input  logic       updn,
    input  logic [6:0] ch,
    output logic       div5,
    output logic       fb,
    output logic       arm,
    output logic       lock
);

    localparam logic [9:0] N_BASE = 10'd860;
    localparam logic [6:0] CH_MAX = 7'd100;
    localparam logic [1:0] FLUSH_EDGES = 2'd3;
    localparam logic [7:0] START_LATENCY = 8'd2;
    localparam logic [5:0] LOCK_COMPARES = 6'd32;

    logic       supply_resetn;
    logic [1:0] reset_sync;
    logic       counters_resetn;

    logic       hold_resetn;
    logic [1:0] hold_sync;
    logic       released;

    logic [6:0] ch_meta;
    logic [6:0] ch_sync;
    logic [6:0] ch_last;
    logic [6:0] word;
    logic [6:0] next_word;

    logic       ref_low_meta;
    logic       ref_low_sync;
    logic       ref_low_last;
    logic       ref_rise;

    logic       updn_meta;
    logic       updn_sync;
    logic       updn_last;
    logic       disturbed;

    logic [6:0] channel;
    logic [9:0] modulus;
    logic [2:0] swallow_load;
    logic [7:0] main_load;

    logic       running;
    logic       start;
    logic       reload;
    logic [7:0] main_left;
    logic [2:0] swallow_left;
    logic [1:0] flush;

    logic       compared;
    logic       compare_dirty;
    logic [5:0] clean_compares;

    // Assert reset at once, release it in step with PO. PD cuts the
    // counters' supply in silicon, so it clears them like RESETN.
    assign supply_resetn = resetn && !pd;

    always_ff @(posedge clk or negedge supply_resetn) begin
        if (!supply_resetn) begin
            reset_sync <= '0;
        end else begin
            reset_sync <= {reset_sync[0], 1'b1};
        end
    end

    assign counters_resetn = reset_sync[1];

    // Take HOLD at once, release it in step with PO
    assign hold_resetn = counters_resetn && !hold;

    always_ff @(posedge clk or negedge hold_resetn) begin
        if (!hold_resetn) begin
            hold_sync <= '0;
        end else begin
            hold_sync <= {hold_sync[0], 1'b1};
        end
    end

    assign released = hold_sync[1];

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

    // REF is synchronised inverted, so that the cleared synchroniser reads as
    // REF high. A release while REF is high then gives no edge, and the first
    // rising edge counts only after REF has been seen low.
    always_ff @(posedge clk or negedge counters_resetn) begin
        if (!counters_resetn) begin
            ref_low_meta <= 1'b0;
            ref_low_sync <= 1'b0;
            ref_low_last <= 1'b0;
        end else begin
            ref_low_meta <= !refclk;
            ref_low_sync <= ref_low_meta;
            ref_low_last <= ref_low_sync;
        end
    end

    assign ref_rise = ref_low_last && !ref_low_sync;

    // Synchronise the PFD's UP or DN
    always_ff @(posedge clk or negedge counters_resetn) begin
        if (!counters_resetn) begin
            updn_meta <= 1'b0;
            updn_sync <= 1'b0;
            updn_last <= 1'b0;
        end else begin
            updn_meta <= updn;
            updn_sync <= updn_meta;
            updn_last <= updn_sync;
        end
    end

    assign disturbed = updn_sync && updn_last;

    // Decode the word of the next compare
    assign channel      = (next_word > CH_MAX) ? CH_MAX : next_word;
    assign modulus      = N_BASE + {3'd0, channel};
    assign swallow_load = {1'b0, modulus[1:0] - 2'd1} + 3'd1;
    assign main_load    = 8'((modulus - {7'd0, swallow_load}) >> 2);

    // Let the ring flush in divide-by-4 after reset
    always_ff @(posedge clk or negedge counters_resetn) begin
        if (!counters_resetn) begin
            flush <= '0;
        end else if (flush != FLUSH_EDGES) begin
            flush <= flush + 2'd1;
        end
    end

    // Start on a REF edge while stopped, reload at the end of each count
    assign start  = (flush == FLUSH_EDGES) && !running && ref_rise;
    assign reload = start || (running && main_left == '0);

    // Count prescaler periods; each edge starts a period whose modulus div5 sets
    always_ff @(posedge clk or negedge released) begin
        if (!released) begin
            word         <= '0;
            main_left    <= '0;
            swallow_left <= '0;
            running      <= 1'b0;
            div5         <= 1'b0;
            fb           <= 1'b0;
        end else if (reload) begin
            // The start acts two PO edges after the edge that sampled REF,
            // so its count is two periods short, and the FB edge at its end
            // lands within one PO period after the next REF edge
            running      <= 1'b1;
            word         <= next_word;
            main_left    <= running ? main_load - 8'd1 : main_load - 8'd1 - START_LATENCY;
            swallow_left <= swallow_load - 3'd1;
            div5         <= 1'b1;
            fb           <= 1'b1;
        end else if (running) begin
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

    // Arm the PFD one edge after the start's FB pulse
    always_ff @(posedge clk or negedge released) begin
        if (!released) begin
            arm <= 1'b0;
        end else if (running && !fb) begin
            arm <= 1'b1;
        end
    end

    // Count clean compares while armed. Each compare's window opens at its
    // FB pulse and ends at the next one, which also covers the synchroniser's
    // delay on an UP pulse that came before FB.
    always_ff @(posedge clk or negedge released) begin
        if (!released) begin
            compared       <= 1'b0;
            compare_dirty  <= 1'b0;
            clean_compares <= '0;
            lock           <= 1'b0;
        end else if (!arm) begin
            compared       <= 1'b0;
            compare_dirty  <= 1'b0;
            clean_compares <= '0;
            lock           <= 1'b0;
        end else if (disturbed) begin
            compare_dirty  <= 1'b1;
            clean_compares <= '0;
            lock           <= 1'b0;
        end else if (fb) begin
            compared      <= 1'b1;
            compare_dirty <= 1'b0;
            if (compared && !compare_dirty && !lock) begin
                clean_compares <= clean_compares + 6'd1;
                lock           <= (clean_compares == LOCK_COMPARES - 6'd1);
            end
        end
    end

endmodule
