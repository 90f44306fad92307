// Sleep and relock of the loop model

`timescale 1ns / 1fs

module relock_tb #(
    parameter real I_UP         = 20e-6,
    parameter real I_DN         = 20e-6,
    parameter real G_UP         = 0.0,
    parameter real G_DN         = 0.0,
    parameter real V_REF        = 0.35,
    parameter real T_RESET      = 500e-12,
    parameter real T_SKEW       = 0.0,
    parameter real Q_FIXED_UP   = 0.0,
    parameter real Q_FIXED_DN   = 0.0,
    parameter real I_LEAK       = 0.0,
    parameter real I_SLEEP      = 0.0,
    parameter int  ALIGNED      = 1,
    parameter real RESUME_PHASE = 0.5,
    parameter int  CHANNEL      = 915,
    parameter real SLEEP_US     = 400.0,
    parameter real ASLEEP_US    = 1000.0,
    parameter real STOP_US      = 1700.0,
    parameter real SAMPLE_NS    = 100.0
);

    int modulus = CHANNEL;
    logic awake = 1'b1;
    real vco_hz, v_tune;

    synth_loop #(
        .I_UP(I_UP), .I_DN(I_DN), .G_UP(G_UP), .G_DN(G_DN), .V_REF(V_REF), .T_RESET(T_RESET), .T_SKEW(T_SKEW),
        .Q_FIXED_UP(Q_FIXED_UP), .Q_FIXED_DN(Q_FIXED_DN), .I_LEAK(I_LEAK), .I_SLEEP(I_SLEEP),
        .ALIGNED(ALIGNED), .RESUME_PHASE(RESUME_PHASE)
    ) loop (
        .modulus(modulus), .awake(awake), .vco_hz(vco_hz), .v_tune(v_tune)
    );

    string trace;
    integer file;
    real wake_ns;

    // Sleep, then wake between two steps of the loop
    initial begin
        wake_ns = (SLEEP_US + ASLEEP_US) * 1e3 + 1.0;
        #(SLEEP_US * 1e3 + 1.0);
        awake = 1'b0;
        $display("asleep at %.3f us, V_TUNE %.6f V", $realtime * 1e-3, v_tune);
        #(ASLEEP_US * 1e3);
        awake = 1'b1;
        $display("awake at %.3f us, V_TUNE %.6f V, %.1f kHz off", $realtime * 1e-3, v_tune,
                 (vco_hz - CHANNEL * 1e6) * 1e-3);
    end

    // Record the VCO frequency while awake
    initial begin
        if (!$value$plusargs("trace=%s", trace)) $fatal(1, "no +trace= file");
        file = $fopen(trace, "w");
        if (file == 0) $fatal(1, "can't open %0s", trace);
        $fdisplay(file, "# sleep_us %.3f wake_us %.3f channel %0d", SLEEP_US, wake_ns * 1e-3, CHANNEL);
        while ($realtime < STOP_US * 1e3) begin
            #(SAMPLE_NS);
            if (awake) $fdisplay(file, "%.4f %.3f %.6f", $realtime * 1e-3, vco_hz, v_tune);
        end
        $fclose(file);
        $finish;
    end

endmodule
