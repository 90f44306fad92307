// Counters' reset test

`timescale 1ns / 1ps

module counter_reset;

    localparam real PO_PERIOD = 4.0;
    localparam int RUN_EDGES = 600;

    logic       clk = 1'b0;
    logic       resetn = 1'b1;
    logic [6:0] ch = 7'd100;
    wire        div5;
    wire        fb;

    logic watching = 1'b0;
    logic div5_unknown = 1'b0;
    logic fb_unknown = 1'b0;
    int   fb_pulses = 0;
    int   div5_pulses = 0;

    swallow_counters counters (
        .clk    (clk),
        .resetn (resetn),
        .ch     (ch),
        .div5   (div5),
        .fb     (fb)
    );

    // Note every unknown level from 1 ns after reset on
    task automatic look(input string moment);
        if (watching) begin
            if (div5 !== 1'b0 && div5 !== 1'b1 && !div5_unknown) begin
                div5_unknown = 1'b1;
                $display("counter_reset: DIV5 is %b %s, at %0.3f ns", div5, moment, $realtime);
            end
            if (fb !== 1'b0 && fb !== 1'b1 && !fb_unknown) begin
                fb_unknown = 1'b1;
                $display("counter_reset: FB is %b %s, at %0.3f ns", fb, moment, $realtime);
            end
        end
    endtask

    always @(div5 or fb) look("after a change");
    always @(posedge clk) look("at a clock edge");
    always @(negedge clk) look("between clock edges");
    always @(posedge fb) fb_pulses++;
    always @(posedge div5) div5_pulses++;

    initial begin
        // Run the clock with every register unknown and RESETN high
        $display("counter_reset: clock running from unknown registers");
        repeat (5) begin
            #(PO_PERIOD / 2) clk = 1'b1;
            #(PO_PERIOD / 2) clk = 1'b0;
        end
        $display("counter_reset: DIV5 = %b, FB = %b before reset", div5, fb);

        // Assert RESETN between clock edges with the clock stopped
        #1.3 resetn = 1'b0;
        #1 watching = 1'b1;
        look("1 ns after RESETN fell");
        #10;
        $display("counter_reset: reset asserted without a clock, DIV5 = %b, FB = %b", div5, fb);

        // Clock it in reset, then release between edges
        repeat (4) begin
            #(PO_PERIOD / 2) clk = 1'b1;
            #(PO_PERIOD / 2) clk = 1'b0;
        end
        #0.7 resetn = 1'b1;
        fb_pulses = 0;
        div5_pulses = 0;
        $display("counter_reset: reset released, running %0d edges", RUN_EDGES);
        repeat (RUN_EDGES) begin
            #(PO_PERIOD / 2) clk = 1'b1;
            #(PO_PERIOD / 2) clk = 1'b0;
        end

        // Two whole compares must have run
        $display("counter_reset: %0d FB pulses and %0d DIV5 pulses after reset", fb_pulses, div5_pulses);
        if (fb_pulses < 2 || div5_pulses < 2) begin
            $fatal(1, "the counters did not run after reset");
        end
        $display("unknown_outputs = %0d", div5_unknown + fb_unknown);
        $finish;
    end

endmodule
