// Channel hop of the loop model

`timescale 1ns / 1fs

module hop_tb #(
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
    parameter int  CHANNEL    = 915,
    parameter real HOP_US     = 400.0,
    parameter real STOP_US    = 1000.0,
    parameter real SAMPLE_NS  = 100.0
);

    int modulus = CHANNEL;
    real vco_hz, v_tune;

    synth_loop #(
        .I_UP(I_UP), .I_DN(I_DN), .G_UP(G_UP), .G_DN(G_DN), .V_REF(V_REF), .T_RESET(T_RESET), .T_SKEW(T_SKEW),
        .Q_FIXED_UP(Q_FIXED_UP), .Q_FIXED_DN(Q_FIXED_DN), .I_LEAK(I_LEAK)
    ) loop (
        .modulus(modulus), .awake(1'b1), .vco_hz(vco_hz), .v_tune(v_tune)
    );

    string trace;
    integer file;

    // Hop by one channel
    initial begin
        #(HOP_US * 1e3);
        modulus = CHANNEL + 1;
        $display("hop at %.1f us to N = %0d", $realtime * 1e-3, modulus);
    end

    // Record the VCO frequency
    initial begin
        if (!$value$plusargs("trace=%s", trace)) $fatal(1, "no +trace= file");
        file = $fopen(trace, "w");
        if (file == 0) $fatal(1, "can't open %0s", trace);
        $fdisplay(file, "# hop_us %.3f channel %0d", HOP_US, CHANNEL);
        while ($realtime < STOP_US * 1e3) begin
            #(SAMPLE_NS);
            $fdisplay(file, "%.4f %.3f %.6f", $realtime * 1e-3, vco_hz, v_tune);
        end
        $fclose(file);
        $finish;
    end

endmodule
