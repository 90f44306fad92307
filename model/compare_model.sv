// Compare model: tri-state PFD and current-steering pump

`timescale 1ns / 1fs

module compare_model #(
    parameter real I_UP       = 20e-6,   // A, UP source at the output level
    parameter real I_DN       = 20e-6,   // A, DN sink at the output level
    parameter real T_RESET    = 500e-12, // s, both flip-flops set to both cleared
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

    real last_s = 0.0;
    logic up_first = 1'b0;

    initial begin
        up = 1'b0;
        dn = 1'b0;
        charge = 0.0;
    end

    // Integrate dq/dt = I_UP up - I_DN dn + I_LEAK up to now
    task automatic advance;
        real now_s;
        now_s = $realtime * 1e-9;
        charge = charge + (now_s - last_s) * (I_UP * up - I_DN * dn + I_LEAK);
        last_s = now_s;
    endtask

    // Set the flip-flops, DN after the skew
    always @(posedge ref_in) begin
        if (resetn && !up) begin
            advance();
            up_first = !dn;
            up = 1'b1;
        end
    end

    always @(posedge fb_in) begin
        #(T_SKEW * 1e9);
        if (resetn && !dn) begin
            advance();
            up_first = up;
            dn = 1'b1;
        end
    end

    // Clear both after the reset delay, with the fixed charge of the compare's sign
    always @(posedge up or posedge dn) begin
        if (up && dn) begin
            #(T_RESET * 1e9);
            advance();
            up = 1'b0;
            dn = 1'b0;
            charge = charge + (up_first ? Q_FIXED_UP : Q_FIXED_DN);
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
