// Synthesizer loop model: compare, loop filter, VCO and divider

`timescale 1ns / 1fs

module synth_loop #(
    // compare, as compare_model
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

    // sleep and resume: leakage into CP_OUT while asleep, and how the divider restarts
    parameter real I_SLEEP      = 0.0,
    parameter int  ALIGNED      = 1,
    parameter real ALIGN_CYCLES = 4.0,
    parameter real ARM_NS       = 20.0,
    parameter real RESUME_PHASE = 0.5,

    // loop filter, as drawn in cap_cmim and rppd
    parameter real R1 = 56e3,
    parameter real C1 = 200e-12,
    parameter real C2 = 12e-12,
    parameter real R3 = 20e3,
    parameter real C3 = 3e-12,

    // VCO fine tuning, 25 MHz over 0.3 to 0.4 V, in the band that holds channels 915 and 916
    parameter real F_LOW  = 903e6,
    parameter real F_HIGH = 928e6,
    parameter real V_LOW  = 0.3,
    parameter real V_HIGH = 0.4,

    parameter real V_START       = 0.35,
    parameter real REF_PERIOD_NS = 1000.0,
    parameter real REF_START_NS  = 500.0,
    parameter real FB_PULSE_NS   = 4.0,
    parameter real STEP_NS       = 2.0
) (
    input  int   modulus,
    input  logic awake,
    output real  vco_hz,
    output real v_tune
);

    localparam real STEP_S = STEP_NS * 1e-9;

    logic ref_in = 1'b0;
    logic fb_in = 1'b0;
    logic armed = 1'b1;
    logic counting = 1'b1;
    logic up, dn;
    real charge;

    // Filter state: v_cp on C2, v_zero on C1 behind R1, v_tune on C3 behind R3
    real v_cp = V_START;
    real v_zero;

    compare_model #(
        .I_UP(I_UP), .I_DN(I_DN), .G_UP(G_UP), .G_DN(G_DN), .V_REF(V_REF), .T_RESET(T_RESET), .T_SKEW(T_SKEW),
        .Q_FIXED_UP(Q_FIXED_UP), .Q_FIXED_DN(Q_FIXED_DN), .I_LEAK(I_LEAK)
    ) compare (
        .ref_in(ref_in), .fb_in(fb_in), .resetn(armed), .v_out(v_cp), .up(up), .dn(dn), .charge(charge)
    );

    real charge_seen = 0.0;
    real cycles = 0.0;

    function automatic real frequency(real v);
        real clamped;
        clamped = v < V_LOW ? V_LOW : (v > V_HIGH ? V_HIGH : v);
        return F_LOW + (F_HIGH - F_LOW) * (clamped - V_LOW) / (V_HIGH - V_LOW);
    endfunction

    // C2 dv_cp/dt = i - (v_cp - v_zero)/R1 - (v_cp - v_tune)/R3
    function automatic real slope_cp(real i, real cp, real zero, real tune);
        return (i - (cp - zero) / R1 - (cp - tune) / R3) / C2;
    endfunction

    // C1 dv_zero/dt = (v_cp - v_zero)/R1
    function automatic real slope_zero(real cp, real zero);
        return (cp - zero) / (R1 * C1);
    endfunction

    // C3 dv_tune/dt = (v_cp - v_tune)/R3
    function automatic real slope_tune(real cp, real tune);
        return (cp - tune) / (R3 * C3);
    endfunction

    // Reference, 1 MHz
    initial begin
        #(REF_START_NS);
        forever begin
            ref_in = 1'b1;
            #(REF_PERIOD_NS / 2);
            ref_in = 1'b0;
            #(REF_PERIOD_NS / 2);
        end
    end

    // Sleep: the compare is held in reset and the divider stops at once
    always @(negedge awake) begin
        armed = 1'b0;
        counting = 1'b0;
    end

    // Resume. Aligned, as the counters do it: the divider restarts on the next REF edge, with the
    // synchroniser's latency taken off the count so that the first FB edge comes ALIGN_CYCLES of
    // the carrier late, and the compare is armed after that REF edge has passed. Otherwise the
    // divider resumes from RESUME_PHASE of its count, armed at once. The count is set half a step
    // after the edge, where it holds the count at the end of the current step.
    always @(posedge awake) begin
        if (ALIGNED != 0) begin
            @(posedge ref_in);
            #(STEP_NS / 2);
            cycles = -ALIGN_CYCLES + frequency(v_tune) * STEP_S;
            counting = 1'b1;
            #(ARM_NS - STEP_NS / 2);
            armed = 1'b1;
        end else begin
            cycles = RESUME_PHASE * modulus;
            counting = 1'b1;
            armed = 1'b1;
        end
    end

    // The loop starts with every filter capacitor at V_START (0.35 V, 915.5 MHz, half a channel
    // above 915), the divider count at zero and the first REF edge 500 ns in, so before the hop
    // it must pull in both the frequency and a phase error of about half a reference period.
    initial begin
        real i_pump, k_cp, k_zero, k_tune, p_cp, p_zero, p_tune, f_now, advance_cycles;

        v_cp = V_START;
        v_zero = V_START;
        v_tune = V_START;
        vco_hz = frequency(v_tune);
        forever begin
            // Divide: schedule the FB edge inside the next step if the count reaches the modulus
            f_now = frequency(v_tune);
            advance_cycles = counting ? f_now * STEP_S : 0.0;
            if (cycles + advance_cycles >= modulus) begin
                fb_in <= #((modulus - cycles) / f_now * 1e9) 1'b1;
                fb_in <= #((modulus - cycles) / f_now * 1e9 + FB_PULSE_NS) 1'b0;
                cycles = cycles + advance_cycles - modulus;
            end else begin
                cycles = cycles + advance_cycles;
            end

            #(STEP_NS);

            // Take the pump's charge of the step as a steady current over it
            compare.advance();
            i_pump = awake ? (charge - charge_seen) / STEP_S : I_SLEEP;
            charge_seen = charge;

            // Integrate the filter by Heun's method
            k_cp = slope_cp(i_pump, v_cp, v_zero, v_tune);
            k_zero = slope_zero(v_cp, v_zero);
            k_tune = slope_tune(v_cp, v_tune);
            p_cp = v_cp + STEP_S * k_cp;
            p_zero = v_zero + STEP_S * k_zero;
            p_tune = v_tune + STEP_S * k_tune;
            v_cp = v_cp + STEP_S / 2 * (k_cp + slope_cp(i_pump, p_cp, p_zero, p_tune));
            v_zero = v_zero + STEP_S / 2 * (k_zero + slope_zero(p_cp, p_zero));
            v_tune = v_tune + STEP_S / 2 * (k_tune + slope_tune(p_cp, p_tune));
            vco_hz = frequency(v_tune);
        end
    end

endmodule
