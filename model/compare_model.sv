// Compare model: tri-state PFD and current-steering pump

`timescale 1ns / 1fs

module compare_model #(
    parameter real I_UP       = 20e-6,   // A, UP source at V_REF
    parameter real I_DN       = 20e-6,   // A, DN sink at V_REF
    parameter real G_UP       = 0.0,     // A/V, change of the UP source with the output voltage
    parameter real G_DN       = 0.0,     // A/V, change of the DN sink with the output voltage
    parameter real V_REF      = 0.35,    // V, output level of I_UP and I_DN
    parameter real T_RESET    = 500e-12, // s, later flip-flop set to both cleared
    parameter real T_SKEW     = 0.0,     // s, DN rising minus UP rising for coincident inputs
    parameter real Q_FIXED_UP = 0.0,     // C added by a compare in which REF leads
    parameter real Q_FIXED_DN = 0.0,     // C added by a compare in which FB leads
    parameter real I_LEAK     = 0.0      // A into the output, always
) (
    input  logic ref_in,
    input  logic fb_in,
    input  logic resetn,
    input  real  v_out,                  // V, output level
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

    // q(t) = q(t0) + (i_up up - i_dn dn + I_LEAK) (t - t0), with up, dn and v_out constant since t0
    task automatic advance;
        real now_s, i_up, i_dn;
        now_s = $realtime * 1e-9;
        i_up = I_UP + G_UP * (v_out - V_REF);
        i_dn = I_DN + G_DN * (v_out - V_REF);
        charge = charge + (now_s - last_s) * (i_up * up - i_dn * dn + I_LEAK);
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
