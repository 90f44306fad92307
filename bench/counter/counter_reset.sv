// Counters' reset test

`timescale 1ns / 1ps

module counter_reset;

    localparam real PO_PERIOD = 4.0;
    localparam real REF_PERIOD = 960.0;
    localparam int RUN_EDGES = 600;

    logic       clk = 1'b0;
    logic       resetn = 1'b1;
    logic       pd = 1'b0;
    logic       hold = 1'b0;
    logic       refclk = 1'b0;
    logic       updn = 1'b0;
    logic [6:0] ch = 7'd100;
    wire        div5;
    wire        fb;
    wire        arm;
    wire        lock;

    logic watching = 1'b0;
    logic div5_unknown = 1'b0;
    logic fb_unknown = 1'b0;
    logic arm_unknown = 1'b0;
    logic lock_unknown = 1'b0;
    int   fb_pulses = 0;
    int   div5_pulses = 0;
    int   arm_rises = 0;

    swallow_counters counters (
        .clk    (clk),
        .resetn (resetn),
        .pd     (pd),
        .hold   (hold),
        .refclk (refclk),
        .updn   (updn),
        .ch     (ch),
        .div5   (div5),
        .fb     (fb),
        .arm    (arm),
        .lock   (lock)
    );

    // Reference, one compare of N = 960 at this clock
    always begin
        #(REF_PERIOD / 2) refclk = 1'b1;
        #(REF_PERIOD / 2) refclk = 1'b0;
    end

    // Note every unknown level from 1 ns after reset on
    task automatic note(input string name, input logic level, inout logic unknown, input string moment);
        if (level !== 1'b0 && level !== 1'b1 && !unknown) begin
            unknown = 1'b1;
            $display("counter_reset: %s is %b %s, at %0.3f ns", name, level, moment, $realtime);
        end
    endtask

    task automatic look(input string moment);
        if (watching) begin
            note("DIV5", div5, div5_unknown, moment);
            note("FB", fb, fb_unknown, moment);
            note("ARM", arm, arm_unknown, moment);
            note("LOCK", lock, lock_unknown, moment);
        end
    endtask

    always @(div5 or fb or arm or lock) look("after a change");
    always @(posedge clk) look("at a clock edge");
    always @(negedge clk) look("between clock edges");
    always @(posedge fb) fb_pulses++;
    always @(posedge div5) div5_pulses++;
    always @(posedge arm) arm_rises++;

    initial begin
        // Run the clock with every register unknown and RESETN high
        $display("counter_reset: clock running from unknown registers");
        repeat (5) begin
            #(PO_PERIOD / 2) clk = 1'b1;
            #(PO_PERIOD / 2) clk = 1'b0;
        end
        $display("counter_reset: DIV5 = %b, FB = %b, ARM = %b, LOCK = %b before reset", div5, fb, arm, lock);

        // Assert RESETN between clock edges with the clock stopped
        #1.3 resetn = 1'b0;
        #1 watching = 1'b1;
        look("1 ns after RESETN fell");
        #10;
        $display("counter_reset: reset asserted without a clock, DIV5 = %b, FB = %b, ARM = %b, LOCK = %b",
                 div5, fb, arm, lock);

        // Clock it in reset, then release between edges
        repeat (4) begin
            #(PO_PERIOD / 2) clk = 1'b1;
            #(PO_PERIOD / 2) clk = 1'b0;
        end
        #0.7 resetn = 1'b1;
        fb_pulses = 0;
        div5_pulses = 0;
        arm_rises = 0;
        $display("counter_reset: reset released, running %0d edges", RUN_EDGES);
        repeat (RUN_EDGES) begin
            #(PO_PERIOD / 2) clk = 1'b1;
            #(PO_PERIOD / 2) clk = 1'b0;
        end

        // The counters must have started on REF, armed and run two whole compares
        $display("counter_reset: %0d FB pulses, %0d DIV5 pulses and %0d ARM rises after reset",
                 fb_pulses, div5_pulses, arm_rises);
        if (fb_pulses < 2 || div5_pulses < 2 || arm_rises != 1) begin
            $fatal(1, "the counters did not run after reset");
        end
        $display("unknown_outputs = %0d", div5_unknown + fb_unknown + arm_unknown + lock_unknown);
        $finish;
    end

endmodule
