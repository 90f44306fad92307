// Counters' self-checking testbench

`timescale 1ns / 1fs

module counter_bench;

    parameter real PO_BUFFER_NS = 0.2;
    parameter real DIV5_DELAY_NS = 1.5;
    parameter int SEED = 915;

    localparam real CK_HIGH = 0.45;
    localparam real CHARGE_TOLERANCE = 2e-15;
    localparam int EDGES = 400000;
    localparam int CHANGES = 4096;
    localparam int SETTLED_COMPARES = 3;

    logic       ck = 1'b0;
    logic       po = 1'b0;
    logic       po_clk;
    logic       resetn;
    logic [6:0] ch = 7'd0;
    logic       div5;
    logic       fb;
    logic       div5_pin;
    logic       ref_clk = 1'b0;
    logic       up;
    logic       dn;
    real        charge;

    real ck_period = 1000.0 / 860;
    int  carrier_modulus = 860;
    realtime tuned_at = 0;
    integer seed = SEED;

    int failures = 0;
    int compares = 0;
    int model_checks = 0;
    logic checking = 1'b0;

    // Counters, PO buffer and the DIV5 wire back to the prescaler
    assign #(PO_BUFFER_NS) po_clk = po;
    assign #(DIV5_DELAY_NS) div5_pin = div5;

    swallow_counters counters (
        .clk    (po_clk),
        .resetn (resetn),
        .ch     (ch),
        .div5   (div5),
        .fb     (fb)
    );

    compare_model compare (
        .ref_in (ref_clk),
        .fb_in  (fb),
        .resetn (resetn),
        .v_out  (0.35),
        .up     (up),
        .dn     (dn),
        .charge (charge)
    );

    function automatic int modulus_of(input int word);
        return 860 + ((word > 100) ? 100 : word);
    endfunction

    function automatic int swallow_of(input int modulus);
        return (modulus - 1) % 4 + 1;
    endfunction

    task automatic fail(input string message);
        failures++;
        if (failures <= 30) begin
            $display("counter_bench: FAIL at %0.3f ns: %s", $realtime, message);
        end
    endtask

    function automatic int random_between(input int low, input int high);
        int span;
        span = high - low + 1;
        return low + (($random(seed) % span) + span) % span;
    endfunction

    // Carrier at N times the reference, 45% high
    always begin
        #(ck_period * (1.0 - CK_HIGH)) ck = 1'b1;
        #(ck_period * CK_HIGH) ck = 1'b0;
    end

    // Reference, 1 MHz
    always begin
        #500 ref_clk = 1'b1;
        #500 ref_clk = 1'b0;
    end

    // Prescaler: the decision half period reads DIV5 and sets the length of
    // the period that the last PO edge started. PO rises one carrier cycle
    // after the decision in divide-by-4 and two in divide-by-5.
    int rises_since_decision = 0;
    int decision_at = 4;
    int po_rise_in = 0;
    int po_fall_in = 0;
    logic deciding = 1'b0;
    int po_edges = 0;
    int period_length [0:EDGES-1];

    always @(posedge ck) begin
        rises_since_decision++;
        if (rises_since_decision == decision_at) begin
            deciding = 1'b1;
            if (checking && div5_pin !== 1'b0 && div5_pin !== 1'b1) begin
                fail("DIV5 is unknown in a decision half period");
            end
        end
    end

    always @(negedge ck) begin
        if (deciding) begin
            deciding = 1'b0;
            decision_at = (div5_pin === 1'b1) ? 5 : 4;
            rises_since_decision = 0;
            po_rise_in = decision_at - 3;
            if (po_edges > 0 && po_edges <= EDGES) begin
                period_length[po_edges - 1] = decision_at;
            end
        end else if (po_rise_in > 0) begin
            po_rise_in--;
            if (po_rise_in == 0) begin
                po = 1'b1;
                po_edges++;
                po_fall_in = 2;
            end
        end else if (po_fall_in > 0) begin
            po_fall_in--;
            if (po_fall_in == 0) begin
                po = 1'b0;
            end
        end
    end

    // DIV5 must keep still while the prescaler reads it
    always @(div5_pin) begin
        if (checking && deciding) begin
            fail("DIV5 changed inside a decision half period");
        end
    end

    // Channel word history, for the words that each reload may take
    realtime change_time [0:CHANGES-1];
    int      change_before [0:CHANGES-1];
    int      change_after [0:CHANGES-1];
    int      changes = 0;

    task automatic set_channel(input int word);
        if (changes < CHANGES) begin
            change_time[changes] = $realtime;
            change_before[changes] = ch;
            change_after[changes] = word;
            changes++;
        end else begin
            fail("channel history is full");
        end
        ch = 7'(word);
        carrier_modulus = modulus_of(word);
        ck_period = 1000.0 / carrier_modulus;
        tuned_at = $realtime;
    endtask

    // Word in force at an edge; a change at the very edge may go either way
    task automatic word_at(input realtime moment, output int early, output int late);
        early = 0;
        late = 0;
        for (int index = 0; index < changes; index++) begin
            if (change_time[index] < moment) begin
                early = change_after[index];
                late = change_after[index];
            end else if (change_time[index] == moment) begin
                early = change_before[index];
                late = change_after[index];
            end
        end
    endtask

    // Counter clock edges and reloads
    realtime edge_time [0:EDGES-1];
    int edges = 0;
    int reload_edge = -1;
    int previous_modulus = 860;
    int allowed [0:3];
    int allowed_count = 0;
    logic compare_open = 1'b0;
    realtime compare_start = 0;
    int settled = 0;
    realtime last_fb = 0;

    always @(posedge po_clk) begin
        if (edges < EDGES) begin
            edge_time[edges] = $realtime;
        end
        edges++;
        if (checking && !resetn && (div5 !== 1'b0 || fb !== 1'b0)) begin
            fail("DIV5 or FB is not low while RESETN is asserted");
        end
    end

    // Words that the reload at an edge may take: the word sampled two edges
    // before, once it matches the one before that, else the word in force
    task automatic allow_words(input int edge_index);
        int early_2, late_2, early_3, late_3;
        int candidates [0:3];
        allowed_count = 0;
        if (edge_index < 3) begin
            fail("a reload came within three edges of the start");
            return;
        end
        word_at(edge_time[edge_index - 2], early_2, late_2);
        word_at(edge_time[edge_index - 3], early_3, late_3);
        candidates[0] = (early_2 == early_3) ? modulus_of(early_2) : previous_modulus;
        candidates[1] = (early_2 == late_3) ? modulus_of(early_2) : previous_modulus;
        candidates[2] = (late_2 == early_3) ? modulus_of(late_2) : previous_modulus;
        candidates[3] = (late_2 == late_3) ? modulus_of(late_2) : previous_modulus;
        for (int index = 0; index < 4; index++) begin
            allowed[index] = candidates[index];
        end
        allowed_count = 4;
    endtask

    // Check a finished compare: its modulus, and S divide-by-5 periods first
    task automatic close_compare(input int first, input int last);
        int modulus, swallowed, index;
        logic main_phase, allowed_modulus;
        modulus = 0;
        swallowed = 0;
        main_phase = 1'b0;
        for (index = first; index < last; index++) begin
            modulus += period_length[index];
            if (period_length[index] == 5) begin
                if (main_phase) begin
                    fail($sformatf("divide-by-5 period %0d edges after the reload, in the main phase", index - first));
                end
                swallowed++;
            end else begin
                main_phase = 1'b1;
            end
        end
        allowed_modulus = 1'b0;
        for (index = 0; index < allowed_count; index++) begin
            allowed_modulus |= (allowed[index] == modulus);
        end
        if (!allowed_modulus) begin
            fail($sformatf("compare divided by %0d, expected %0d", modulus, allowed[0]));
        end
        if (swallowed != swallow_of(modulus)) begin
            fail($sformatf("compare by %0d held %0d divide-by-5 periods", modulus, swallowed));
        end
        compares++;
        previous_modulus = modulus;
        if (modulus == carrier_modulus && compare_start >= tuned_at) begin
            settled++;
        end else begin
            settled = 0;
        end
    endtask

    always @(posedge fb) begin
        if (resetn === 1'b1 && checking) begin
            if (compare_open) begin
                close_compare(reload_edge, edges - 1);
            end
            reload_edge = edges - 1;
            allow_words(reload_edge);
            compare_open = 1'b1;
            compare_start = $realtime;
        end
        last_fb = $realtime;
    end

    always @(negedge fb) begin
        if (checking && resetn === 1'b1 && edges - 1 != reload_edge + 1) begin
            fail("FB did not fall at the edge after the reload");
        end
    end

    // Compares without a reload
    always @(posedge ck) begin
        if (checking && resetn === 1'b1 && $realtime - last_fb > 1300) begin
            fail("no FB edge for 1.3 us");
            last_fb = $realtime;
        end
    end

    // Reset: outputs low within 1 ns, then DIV5 low for at least 8 carrier cycles
    int cycles_since_release = 0;
    logic first_div5_due = 1'b0;

    always @(negedge resetn) begin
        compare_open = 1'b0;
        previous_modulus = 860;
        settled = 0;
        #1;
        if (checking && (div5 !== 1'b0 || fb !== 1'b0)) begin
            fail("DIV5 or FB still high 1 ns after RESETN fell");
        end
    end

    always @(posedge resetn) begin
        cycles_since_release = 0;
        first_div5_due = 1'b1;
        last_fb = $realtime;
    end

    always @(posedge ck) begin
        cycles_since_release++;
    end

    int shortest_flush = 1000000;

    always @(posedge div5) begin
        if (first_div5_due && resetn === 1'b1) begin
            first_div5_due = 1'b0;
            if (cycles_since_release < shortest_flush) begin
                shortest_flush = cycles_since_release;
            end
            if (checking && cycles_since_release < 8) begin
                fail($sformatf("DIV5 rose %0d carrier cycles after reset", cycles_since_release));
            end
        end
    end

    // Charge per compare from the model, steady once the count is right
    real last_charge = 0.0;
    real last_step = 0.0;
    int settled_pulses = 0;

    always @(negedge up or negedge dn) begin
        #0.001;
        if (!up && !dn) begin
            if (settled >= SETTLED_COMPARES) begin
                settled_pulses++;
                if (settled_pulses >= 3) begin
                    model_checks++;
                    if ((charge - last_charge - last_step) > CHARGE_TOLERANCE ||
                        (charge - last_charge - last_step) < -CHARGE_TOLERANCE) begin
                        fail($sformatf("charge per compare moved from %0.3f fC to %0.3f fC",
                                       last_step * 1e15, (charge - last_charge) * 1e15));
                    end
                end
            end else begin
                settled_pulses = 0;
            end
            last_step = charge - last_charge;
            last_charge = charge;
        end
    end

    // Stimulus
    int word;
    int main_periods;
    int lead;

    // Counters that stop must fail the bench, not hang it
    task automatic wait_for_reload;
        fork : waiting
            begin
                @(posedge fb);
                disable waiting;
            end
            begin
                #2000;
                fail("no reload within 2 us");
                disable waiting;
            end
        join
    endtask

    initial begin
        #1500000;
        $fatal(1, "counter_bench: the run passed 1.5 ms");
    end

    task automatic pulse_reset(input real low_ns);
        resetn = 1'b0;
        #(low_ns);
        resetn = 1'b1;
    endtask

    initial begin
        resetn = 1'b0;
        set_channel(0);
        #40;
        checking = 1'b1;
        #13.7;
        resetn = 1'b1;
        $display("counter_bench: reset released, sweeping N from 860 to 960");

        // Every modulus, then words above 100
        for (word = 0; word <= 100; word++) begin
            set_channel(word);
            #(7000 + random_between(0, 999999) * 1e-3);
            if (word % 20 == 0) begin
                $display("counter_bench: N = %0d done, %0d compares, %0d failures",
                         modulus_of(word), compares, failures);
            end
        end
        for (int index = 0; index < 3; index++) begin
            word = (index == 0) ? 101 : (index == 1) ? 115 : 127;
            set_channel(0);
            #(4000 + random_between(0, 999999) * 1e-3);
            set_channel(word);
            #(7000 + random_between(0, 999999) * 1e-3);
        end
        $display("counter_bench: words above 100 done, %0d compares, %0d failures", compares, failures);

        // Changes at the reload edge and up to four edges before it
        for (int round = 0; round < 2; round++) begin
            for (lead = 0; lead <= 4; lead++) begin
                wait_for_reload();
                main_periods = (carrier_modulus - swallow_of(carrier_modulus)) / 4;
                repeat (main_periods - lead) @(posedge po_clk);
                set_channel((round == 0) ? 7 * lead + 3 : 100 - 9 * lead);
                #(5000 + random_between(0, 999999) * 1e-3);
            end
        end
        $display("counter_bench: changes at and before reload edges done, %0d compares, %0d failures",
                 compares, failures);

        // Bursts of three changes one edge apart, close before a reload
        for (int round = 0; round < 9; round++) begin
            wait_for_reload();
            main_periods = (carrier_modulus - swallow_of(carrier_modulus)) / 4;
            repeat (main_periods - 6 + round % 5) @(posedge po_clk);
            for (int step = 0; step < 3; step++) begin
                #1.3 set_channel(random_between(0, 127));
                @(posedge po_clk);
            end
            #(5000 + random_between(0, 999999) * 1e-3);
        end
        $display("counter_bench: bursts of changes done, %0d compares, %0d failures", compares, failures);

        // Changes at random moments, some closer together than a compare
        for (int index = 0; index < 60; index++) begin
            set_channel(random_between(0, 127));
            #(random_between(50000, 3000000) * 1e-3);
        end
        #6000;
        $display("counter_bench: random changes done, %0d compares, %0d failures", compares, failures);

        // RESETN asserted mid-count, once at a reload edge and once released at a counter edge
        for (int index = 0; index < 6; index++) begin
            #(random_between(100000, 900000) * 1e-3);
            if (index == 1) begin
                wait_for_reload();
            end
            if (index == 2) begin
                resetn = 1'b0;
                set_channel(random_between(0, 127));
                repeat (3) @(posedge po_clk);
                resetn = 1'b1;
            end else if (index == 3) begin
                resetn = 1'b0;
                repeat (2) @(posedge po_clk);
                resetn = 1'b1;
            end else begin
                pulse_reset(random_between(5000, 300000) * 1e-3);
            end
            #6000;
        end
        $display("counter_bench: resets done, %0d compares, %0d failures, DIV5 low for at least %0d carrier cycles after each release",
                 compares, failures, shortest_flush);

        // The checks must have run
        if (compares < 500) begin
            fail($sformatf("only %0d compares were checked", compares));
        end
        if (model_checks < 200) begin
            fail($sformatf("only %0d compares were checked through the model", model_checks));
        end
        if (edges > EDGES) begin
            fail("the run outgrew the edge records");
        end

        $display("compares = %0d", compares);
        $display("model_checks = %0d", model_checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
