// Compare model on the transistor bench's compares

`timescale 1ns / 1fs

module compare_tb #(
    parameter real I_UP       = 20e-6,
    parameter real I_DN       = 20e-6,
    parameter real G_UP       = 0.0,
    parameter real G_DN       = 0.0,
    parameter real V_REF      = 0.35,
    parameter real T_RESET    = 500e-12,
    parameter real T_SKEW     = 0.0,
    parameter real Q_FIXED_UP = 0.0,
    parameter real Q_FIXED_DN = 0.0,
    parameter real I_LEAK     = 0.0,
    parameter real RESET_NS   = 200.0
);

    logic ref_in = 1'b0;
    logic fb_in = 1'b0;
    logic resetn = 1'b0;
    logic up, dn;
    real charge;
    real v_out = V_REF;

    compare_model #(
        .I_UP(I_UP), .I_DN(I_DN), .G_UP(G_UP), .G_DN(G_DN), .V_REF(V_REF), .T_RESET(T_RESET), .T_SKEW(T_SKEW),
        .Q_FIXED_UP(Q_FIXED_UP), .Q_FIXED_DN(Q_FIXED_DN), .I_LEAK(I_LEAK)
    ) dut (
        .ref_in(ref_in), .fb_in(fb_in), .resetn(resetn), .v_out(v_out), .up(up), .dn(dn), .charge(charge)
    );

    string stimulus;
    integer file, fields, index;
    real ref_ns, fb_ns, start_ns, stop_ns, level, first_ns, charge_start;

    // Release the reset, then give each compare its own window
    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "no +stimulus= file");
        file = $fopen(stimulus, "r");
        if (file == 0) $fatal(1, "can't open %0s", stimulus);

        #(RESET_NS);
        resetn = 1'b1;
        index = 0;
        while (!$feof(file)) begin
            fields = $fscanf(file, "%f %f %f %f %f\n", ref_ns, fb_ns, start_ns, stop_ns, level);
            if (fields != 5) $fatal(1, "%0s: compare %0d has %0d fields", stimulus, index + 1, fields);
            if (start_ns < $realtime) $fatal(1, "%0s: compare %0d starts in the past", stimulus, index + 1);
            index = index + 1;

            // Set the output level, then open the window
            #(start_ns - $realtime);
            dut.advance();
            v_out = level;
            charge_start = charge;

            // Apply the earlier edge, then the later one
            first_ns = ref_ns < fb_ns ? ref_ns : fb_ns;
            #(first_ns - $realtime);
            if (ref_ns <= fb_ns) ref_in = 1'b1;
            if (fb_ns <= ref_ns) fb_in = 1'b1;
            #((ref_ns < fb_ns ? fb_ns : ref_ns) - $realtime);
            ref_in = 1'b1;
            fb_in = 1'b1;

            // Close the window, then drop both inputs
            #(stop_ns - $realtime);
            dut.advance();
            $display("compare %0d charge = %.9e", index, charge - charge_start);
            ref_in = 1'b0;
            fb_in = 1'b0;
        end
        $fclose(file);
        $display("compares = %0d", index);
        $finish;
    end

endmodule
