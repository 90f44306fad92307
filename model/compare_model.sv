// Compare model: tri-state PFD and current-steering pump

`timescale 1ns / 1fs

module compare_model #(
    parameter real I_UP       = 20e-6,   // A, UP source at the output level
    parameter real I_DN       = 20e-6,   // A, DN sink at the output level
    parameter real T_RESET    = 500e-12, // s, later flip-flop set to both cleared
    parameter real T_SKEW     = 0.0,     // s, DN rising minus UP rising for coincident inputs
    parameter real Q_FIXED_UP = 0.0,     // C added by a compare in which REF leads
    parameter real Q_FIXED_DN = 0.0,     // C added by a compare in which FB leads
    parameter real I_LEAK     = 0.0      // A into the output, always
) (
    input  logic ref_in,
    input  logic fb_in,
    input  logic resetn,
    output logic up,
    output logic dn,
    output real  charge                  // C delivered to the output since time zero
);

    // A negative skew delays the UP side instead, because a delay can't be negative
    localparam real REF_DELAY_NS = T_SKEW < 0.0 ? -T_SKEW * 1e9 : 0.0;
    localparam real FB_DELAY_NS  = T_SKEW > 0.0 ?  T_SKEW * 1e9 : 0.0;
    localparam real RESET_NS     = T_RESET * 1e9;

    real last_s = 0.0;
    logic ref_first = 1'b0;

    initial begin
        up = 1'b0;
        dn = 1'b0;
        charge = 0.0;
    end

    // q(t) = q(t0) + (I_UP up - I_DN dn + I_LEAK) (t - t0), with up and dn constant since t0
    task automatic advance;
        real now_s;
        now_s = $realtime * 1e-9;
        charge = charge + (now_s - last_s) * (I_UP * up - I_DN * dn + I_LEAK);
        last_s = now_s;
    endtask

    // Set UP on REF and DN on FB, each after its share of the skew
    always @(posedge ref_in) begin
        #(REF_DELAY_NS);
        if (resetn && !up) begin
            advance();
            ref_first = !dn;
            up = 1'b1;
        end
    end

    always @(posedge fb_in) begin
        #(FB_DELAY_NS);
        if (resetn && !dn) begin
            advance();
            ref_first = up;
            dn = 1'b1;
        end
    end

    // Clear both after the reset delay, and add the fixed charge of the compare's sign
    always @(posedge up or posedge dn) begin
        if (up && dn) begin
            #(RESET_NS);
            advance();
            up = 1'b0;
            dn = 1'b0;
            charge = charge + (ref_first ? Q_FIXED_UP : Q_FIXED_DN);
        end
    end

    always @(negedge resetn) begin
        advance();
        up = 1'b0;
        dn = 1'b0;
    end

    // Keep the leakage current in the charge between compares
    always @(ref_in or fb_in) advance();

endmodule
