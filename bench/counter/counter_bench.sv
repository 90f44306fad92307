// Counters' self-checking testbench

`timescale 1ns / 1fs

module counter_bench;

    parameter real PO_BUFFER_NS = 0.2;
    parameter real DIV5_DELAY_NS = 1.5;
    parameter real UPDN_DELAY_NS = 0.2;
    parameter int SEED = 915;

    localparam real CK_HIGH = 0.45;
    localparam real CHARGE_TOLERANCE = 2e-15;
    localparam int EDGES = 1000000;
    localparam int CHANGES = 4096;
    localparam int SETTLED_COMPARES = 3;
    localparam real STOP_NS = 0.5;
    localparam int START_SHORTFALL = 8;
    localparam real PHASE_SLACK_NS = 0.05;
    localparam int LOCK_COMPARES = 32;
    localparam int LOCK_JUDGED = 36;
    localparam int LOCK_ERRORS = 25;

    logic       ck = 1'b0;
    logic       po = 1'b0;
    logic       po_clk;
    logic       resetn;
    logic       pd = 1'b0;
    logic       hold = 1'b0;
    logic [6:0] ch = 7'd0;
    logic       div5;
    logic       fb;
    logic       arm;
    logic       lock;
    logic       div5_pin;
    logic       ref_clk = 1'b0;
    logic       up;
    logic       dn;
    logic       updn;
    real        charge;

    real ref_period = 1000.0;
    real ck_period = 1000.0 / 860;
    int  carrier_modulus = 860;
    logic carrier_on = 1'b1;
    realtime tuned_at = 0;
    integer seed = SEED;

    int failures = 0;
    int compares = 0;
    int model_checks = 0;
    logic checking = 1'b0;

    // Counters, PO buffer, the DIV5 wire back to the prescaler, and UP or DN
    // through the PFD's OR gate
    assign #(PO_BUFFER_NS) po_clk = po;
    assign #(DIV5_DELAY_NS) div5_pin = div5;
    assign #(UPDN_DELAY_NS) updn = up | dn;

    swallow_counters counters (
        .clk    (po_clk),
        .resetn (resetn),
        .pd     (pd),
        .hold   (hold),
        .refclk (ref_clk),
        .updn   (updn),
        .ch     (ch),
        .div5   (div5),
        .fb     (fb),
        .arm    (arm),
        .lock   (lock)
    );

    compare_model compare (
        .ref_in (ref_clk),
        .fb_in  (fb),
        .resetn (resetn & arm),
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

    function automatic logic counters_free();
        return resetn === 1'b1 && pd === 1'b0 && hold === 1'b0;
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

    // Carrier at N times the reference, 45% high, stopped while carrier_on is low
    always begin
        #(ck_period * (1.0 - CK_HIGH));
        if (carrier_on) begin
            ck = 1'b1;
        end
        #(ck_period * CK_HIGH) ck = 1'b0;
    end

    // Reference: each rising edge at ref_next, the next one a period later
    realtime ref_next = 500;
    realtime ref_last_rise = -1e6;

    always begin
        if (ref_next < $realtime) begin
            fail("REF was moved into the past");
            ref_next = $realtime;
        end
        #(ref_next - $realtime) ref_clk = 1'b1;
        ref_last_rise = $realtime;
        ref_next = ref_next + ref_period;
        #(ref_period / 2) ref_clk = 1'b0;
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

    // DIV5 must keep still while the prescaler reads it, except when RESETN,
    // PD or HOLD clears it at once
    realtime stopped_at = -1e6;

    always @(div5_pin) begin
        if (checking && deciding && counters_free() && $realtime - stopped_at > DIV5_DELAY_NS + STOP_NS) begin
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
        ck_period = ref_period / carrier_modulus;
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
    int compare_shortfall = 0;
    realtime compare_start = 0;
    int settled = 0;
    realtime last_fb = 0;

    // Words that the reload at an edge may take: the word sampled two edges
    // before, once it matches the one before that, else the word in force
    task automatic allow_words(input int edge_index, input int shortfall);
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
            allowed[index] = candidates[index] - shortfall;
        end
        allowed_count = 4;
    endtask

    // Check a finished compare: its modulus, and S divide-by-5 periods first
    task automatic close_compare(input int first, input int last, input int shortfall);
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
        previous_modulus = modulus + shortfall;
        if (modulus == carrier_modulus && compare_start >= tuned_at) begin
            settled++;
        end else begin
            settled = 0;
        end
    endtask

    // Stops and releases of RESETN, PD and HOLD
    realtime released_at = 0;
    logic waiting = 1'b0;
    logic started = 1'b0;
    int start_edge = -1;
    int ref_edges_waiting = 0;
    int fb_rise_edge = -1;
    int fb_fall_edge = -1;
    logic fb_pulse_open = 1'b0;
    logic phase_due = 1'b0;
    realtime phase_ref_at = -1;
    realtime phase_fb_at = -1;
    real phase_worst = 0.0;
    int phase_checks = 0;
    int starts = 0;
    int releases_ref_high = 0;

    task automatic stopped(input string cause, input logic clears_outputs);
        stopped_at = $realtime;
        compare_open = 1'b0;
        fb_pulse_open = 1'b0;
        previous_modulus = 860;
        settled = 0;
        waiting = 1'b0;
        started = 1'b0;
        phase_due = 1'b0;
        #(STOP_NS);
        if (checking && (arm !== 1'b0 || lock !== 1'b0)) begin
            fail($sformatf("ARM or LOCK still high %0.1f ns after %s", STOP_NS, cause));
        end
        if (checking && clears_outputs && (div5 !== 1'b0 || fb !== 1'b0)) begin
            fail($sformatf("DIV5 or FB still high %0.1f ns after %s", STOP_NS, cause));
        end
    endtask

    task automatic released;
        if (counters_free()) begin
            released_at = $realtime;
            waiting = 1'b1;
            started = 1'b0;
            ref_edges_waiting = 0;
            last_fb = $realtime;
            if (ref_clk) begin
                releases_ref_high++;
            end
        end
    endtask

    always @(negedge resetn) stopped("RESETN fell", 1'b1);
    always @(posedge pd) stopped("PD rose", 1'b1);
    always @(posedge hold) stopped("HOLD rose", 1'b0);
    always @(posedge resetn or negedge pd or negedge hold) released();

    always @(posedge po_clk) begin
        if (edges < EDGES) begin
            edge_time[edges] = $realtime;
        end
        edges++;
    end

    // While held or waiting, DIV5 and FB stay low from the first edge on, and
    // LOCK stays low whenever ARM is low
    int quiet_edges = 0;

    always @(posedge po_clk) begin
        if (!counters_free() || waiting) begin
            if (checking && quiet_edges >= 1 && (div5 !== 1'b0 || fb !== 1'b0)) begin
                fail("DIV5 or FB is not low while the counters are held or waiting");
            end
            quiet_edges++;
        end else begin
            quiet_edges = 0;
        end
        if (checking && arm !== 1'b1 && lock !== 1'b0) begin
            fail("LOCK is not low while ARM is low");
        end
    end

    // Starts and reloads
    always @(posedge fb) begin
        fb_rise_edge = edges - 1;
        fb_pulse_open = 1'b1;
        if (checking && resetn === 1'b1) begin
            if (!counters_free()) begin
                fail("FB rose while the counters were held");
            end else if (arm !== 1'b1) begin
                check_start();
                reload_edge = edges - 1;
                compare_shortfall = START_SHORTFALL;
                allow_words(reload_edge, compare_shortfall);
                compare_open = 1'b1;
                compare_start = $realtime;
            end else begin
                if (compare_open) begin
                    close_compare(reload_edge, edges - 1, compare_shortfall);
                end
                reload_edge = edges - 1;
                compare_shortfall = 0;
                allow_words(reload_edge, compare_shortfall);
                compare_open = 1'b1;
                compare_start = $realtime;
                if (phase_due) begin
                    phase_fb_at = $realtime;
                    judge_phase();
                end
            end
        end
        last_fb = $realtime;
    end

    // A start comes two PO edges after the edge that sampled a REF rising edge
    task automatic check_start;
        real po_period, since_ref;
        po_period = 4 * ck_period;
        since_ref = $realtime - ref_last_rise;
        if (!waiting) begin
            fail("the counters started twice without a stop");
        end
        if (since_ref < 2 * po_period - PHASE_SLACK_NS || since_ref > 3 * po_period + PHASE_SLACK_NS) begin
            fail($sformatf("the start came %0.3f ns after the last REF edge", since_ref));
        end
        waiting = 1'b0;
        started = 1'b1;
        start_edge = edges - 1;
        starts++;
    endtask

    always @(negedge fb) begin
        fb_fall_edge = edges - 1;
        if (checking && fb_pulse_open && fb_fall_edge != fb_rise_edge + 1) begin
            fail("FB did not fall at the edge after the reload");
        end
        fb_pulse_open = 1'b0;
    end

    // ARM: after a start, two edges after its FB rose, never while held
    always @(posedge arm) begin
        if (checking) begin
            if (!counters_free()) begin
                fail("ARM rose while the counters were held");
            end
            if (!started) begin
                fail("ARM rose without a start");
            end else if (edges - 1 != start_edge + 2) begin
                fail($sformatf("ARM rose %0d edges after the start's FB, expected 2", edges - 1 - start_edge));
            end
            if (edges - 1 == fb_rise_edge || edges - 1 == fb_fall_edge) begin
                fail("ARM rose at an edge where FB moved");
            end
        end
        started = 1'b0;
        ref_edges_waiting = 0;
        last_fb = $realtime;
        phase_due = (tuned_at <= released_at);
        phase_ref_at = -1;
        phase_fb_at = -1;
    end

    always @(negedge arm) begin
        if (checking && counters_free()) begin
            fail("ARM fell while the counters ran");
        end
    end

    always @(posedge lock) begin
        if (checking && arm !== 1'b1) begin
            fail("LOCK rose while ARM was low");
        end
    end

    // Once released, the first REF edge after the counters are ready starts
    // them, and ARM must be high before the REF edge after that
    localparam int READY_EDGES = 10;

    always @(posedge ref_clk) begin
        if (checking && counters_free() && carrier_on && arm !== 1'b1) begin
            if ($realtime - released_at > READY_EDGES * 5 * ck_period) begin
                ref_edges_waiting++;
            end
            if (ref_edges_waiting == 2) begin
                fail("ARM did not rise before the second REF edge after a release");
            end
        end
        if (phase_due && arm === 1'b1 && phase_ref_at < 0) begin
            phase_ref_at = $realtime;
            judge_phase();
        end
    end

    // Phase of the first armed compare: FB rising minus REF rising at the model
    task automatic judge_phase;
        real error, po_period;
        if (phase_ref_at < 0 || phase_fb_at < 0) begin
            return;
        end
        phase_due = 1'b0;
        error = phase_fb_at - phase_ref_at;
        po_period = 4 * ck_period;
        phase_checks++;
        if ((error < 0 ? -error : error) > (phase_worst < 0 ? -phase_worst : phase_worst)) begin
            phase_worst = error;
        end
        if (error < -PHASE_SLACK_NS || error > po_period + PHASE_SLACK_NS) begin
            fail($sformatf("first compare after a release at %0.3f ns, outside 0 to %0.3f ns", error, po_period));
        end
    endtask

    // Compares without a reload
    always @(posedge ck) begin
        if (checking && counters_free() && arm === 1'b1 && $realtime - last_fb > 1.3 * ref_period) begin
            fail($sformatf("no FB edge for %0.2f us", 1.3e-3 * ref_period));
            last_fb = $realtime;
        end
    end

    // After RESETN or PD, DIV5 stays low for at least 8 carrier cycles
    int cycles_since_release = 0;
    logic first_div5_due = 1'b0;

    always @(posedge resetn or negedge pd) begin
        if (resetn === 1'b1 && pd === 1'b0) begin
            cycles_since_release = 0;
            first_div5_due = 1'b1;
        end
    end

    always @(posedge ck) begin
        cycles_since_release++;
    end

    int shortest_flush = 1000000;

    always @(posedge div5) begin
        if (first_div5_due && resetn === 1'b1 && pd === 1'b0) begin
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
    logic timed_out = 1'b0;

    task automatic wait_for_reload;
        timed_out = 1'b0;
        fork : waiting_reload
            begin
                @(posedge fb);
                disable waiting_reload;
            end
            begin
                #(2 * ref_period);
                fail("no reload within two REF periods");
                timed_out = 1'b1;
                disable waiting_reload;
            end
        join
    endtask

    task automatic wait_for_arm;
        timed_out = 1'b0;
        fork : waiting_arm
            begin
                @(posedge arm);
                disable waiting_arm;
            end
            begin
                #(3 * ref_period);
                fail("ARM did not rise within three REF periods");
                timed_out = 1'b1;
                disable waiting_arm;
            end
        join
    endtask

    initial begin
        #5000000;
        $fatal(1, "counter_bench: the run passed 5 ms");
    end

    task automatic pulse_reset(input real low_ns);
        resetn = 1'b0;
        #(low_ns);
        resetn = 1'b1;
    endtask

    // Move REF so that the compare after the next FB edge sees FB minus REF
    // of error_ns. It waits out the REF edge of the current compare first.
    task automatic set_phase(input real error_ns, input realtime fb_at);
        #15;
        ref_next = fb_at + ref_period - error_ns;
        settled = 0;
    endtask

    // Stop the counters at a moment picked by the pattern, then release them
    task automatic stop_and_release(input int pattern, input logic by_pd);
        int edges_before;
        case (pattern % 6)
            0: #(random_between(100, 2000000) * 1e-3);
            1: begin
                // A few edges before a reload
                wait_for_reload();
                main_periods = (carrier_modulus - swallow_of(carrier_modulus)) / 4;
                repeat (main_periods - random_between(0, 3)) @(posedge po_clk);
                #(random_between(50, 3500) * 1e-3);
            end
            2: begin
                // While FB or DIV5 is high
                wait_for_reload();
                #(random_between(50, 12000) * 1e-3);
            end
            3: begin
                // In mid-compare, with a new channel while stopped
                #(random_between(100000, 700000) * 1e-3);
            end
            4: begin
                // Between a start's FB edge and ARM
                hold = 1'b1;
                #(random_between(20000, 200000) * 1e-3);
                hold = 1'b0;
                wait_for_reload();
                #(random_between(50, 4000) * 1e-3);
            end
            5: #(random_between(300000, 900000) * 1e-3);
        endcase
        if (by_pd) begin
            pd = 1'b1;
        end else begin
            hold = 1'b1;
        end
        if (pattern % 6 == 3) begin
            #(random_between(10, 40));
            set_channel(random_between(0, 127));
        end
        if (pattern % 4 == 1) begin
            // Release while REF is high
            #(random_between(20, 60));
            wait (ref_clk === 1'b1);
            #(random_between(0, 450000) * 1e-3);
        end else if (pattern % 4 == 3) begin
            // A pulse shorter than a PO period
            #(random_between(300, 3000) * 1e-3);
        end else begin
            #(random_between(20000, 2500000) * 1e-3);
        end
        if (by_pd) begin
            pd = 1'b0;
        end else begin
            hold = 1'b0;
        end
        wait_for_arm();
        #(random_between(2200000, 3500000) * 1e-3);
    endtask

    // PD with HOLD high and the carrier sometimes stopped, then HOLD some
    // microseconds after PD
    task automatic wake(input logic carrier_stops);
        #(random_between(100000, 900000) * 1e-3);
        if (carrier_stops) begin
            carrier_on = 1'b0;
            #(random_between(5000, 50000) * 1e-3);
        end
        hold = 1'b1;
        #(random_between(10000, 300000) * 1e-3);
        pd = 1'b1;
        #(random_between(500000, 3000000) * 1e-3);
        carrier_on = 1'b1;
        #(random_between(50000, 300000) * 1e-3);
        pd = 1'b0;
        #(random_between(2000000, 6000000) * 1e-3);
        hold = 1'b0;
        wait_for_arm();
        #(random_between(2200000, 3500000) * 1e-3);
    endtask

    // LOCK at one static phase error: start the counters, move REF after the
    // first compare, and read LOCK through the compares after it
    task automatic lock_point(input real error_ns, output logic locked);
        realtime fb_at;
        locked = 1'b0;
        hold = 1'b1;
        #(random_between(50000, 150000) * 1e-3);
        hold = 1'b0;
        wait_for_arm();
        if (timed_out) begin
            return;
        end
        wait_for_reload();
        fb_at = $realtime;
        set_phase(error_ns, fb_at);
        for (int index = 2; index <= LOCK_JUDGED; index++) begin
            wait_for_reload();
            if (timed_out) begin
                return;
            end
            fb_at = $realtime;
            if (index <= LOCK_COMPARES + 1 && lock !== 1'b0) begin
                fail($sformatf("LOCK rose after %0d compares at %0.0f ns", index - 1, error_ns));
            end
        end
        locked = (lock === 1'b1);

        // One compare 12 ns out must clear a LOCK at once
        if (locked) begin
            set_phase((error_ns < 0) ? 12.0 : -12.0, fb_at);
            wait_for_reload();
            #40;
            if (lock !== 1'b0) begin
                fail($sformatf("LOCK stayed high after a compare %0.0f ns out", (error_ns < 0) ? 12.0 : -12.0));
            end
        end
    endtask

    task automatic lock_sweep(input int word, input real period, output int clear_lead, output int clear_lag);
        logic locked;
        real error_ns;
        hold = 1'b1;
        ref_period = period;
        set_channel(word);
        #200;
        clear_lead = 0;
        clear_lag = 0;
        for (int index = 0; index < LOCK_ERRORS; index++) begin
            error_ns = index - (LOCK_ERRORS - 1) / 2;
            lock_point(error_ns, locked);
            if (!locked && error_ns > 0 && (clear_lead == 0 || error_ns < clear_lead)) begin
                clear_lead = int'(error_ns);
            end
            if (!locked && error_ns < 0 && (clear_lag == 0 || -error_ns < clear_lag)) begin
                clear_lag = int'(-error_ns);
            end
            if (!locked && error_ns >= -4.0 && error_ns <= 4.0) begin
                fail($sformatf("LOCK low after %0d compares at %0.0f ns, N = %0d", LOCK_JUDGED, error_ns, carrier_modulus));
            end
            if (locked && (error_ns <= -12.0 || error_ns >= 12.0)) begin
                fail($sformatf("LOCK high after %0d compares at %0.0f ns, N = %0d", LOCK_JUDGED, error_ns, carrier_modulus));
            end
        end
        $display("counter_bench: LOCK at N = %0d, REF period %0.0f ns: clears from %0d ns with REF leading and %0d ns with REF lagging",
                 carrier_modulus, ref_period, clear_lead, clear_lag);
    endtask

    int clear_lead_860, clear_lag_860, clear_lead_1000, clear_lag_1000;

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

        // HOLD and PD at random moments and near reloads
        for (int index = 0; index < 24; index++) begin
            stop_and_release(index, 1'b0);
        end
        $display("counter_bench: HOLD done, %0d starts, %0d compares, %0d failures", starts, compares, failures);
        for (int index = 0; index < 24; index++) begin
            stop_and_release(index + 3, 1'b1);
        end
        for (int index = 0; index < 4; index++) begin
            wake(index % 2 == 0);
        end
        $display("counter_bench: PD and wake-up done, %0d starts (%0d released with REF high), %0d compares, %0d failures",
                 starts, releases_ref_high, compares, failures);

        // LOCK against static phase errors at both ends of the band
        lock_sweep(0, 1000.0, clear_lead_860, clear_lag_860);
        lock_sweep(100, 960.0, clear_lead_1000, clear_lag_1000);
        hold = 1'b0;
        #3000;
        $display("counter_bench: LOCK sweeps done, %0d compares, %0d failures", compares, failures);

        // The checks must have run
        if (compares < 2000) begin
            fail($sformatf("only %0d compares were checked", compares));
        end
        if (model_checks < 1000) begin
            fail($sformatf("only %0d compares were checked through the model", model_checks));
        end
        if (phase_checks < 100) begin
            fail($sformatf("only %0d first compares were checked for phase", phase_checks));
        end
        if (edges > EDGES) begin
            fail("the run outgrew the edge records");
        end

        $display("compares = %0d", compares);
        $display("model_checks = %0d", model_checks);
        $display("starts = %0d", starts);
        $display("first_phase_checks = %0d", phase_checks);
        $display("first_phase_worst_ns = %0.3f", phase_worst);
        $display("lock_clear_lead_860_ns = %0d", clear_lead_860);
        $display("lock_clear_lag_860_ns = %0d", clear_lag_860);
        $display("lock_clear_lead_1000_ns = %0d", clear_lead_1000);
        $display("lock_clear_lag_1000_ns = %0d", clear_lag_1000);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
