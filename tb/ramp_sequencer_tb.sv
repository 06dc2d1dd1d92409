// Ramp sequencer testbench

`timescale 1ns / 1ps

module ramp_sequencer_tb;

    localparam int SETTLE_TICKS = 2;
    localparam real CLOCK_PERIOD_NS = 1000.0 / 26.0;
    localparam int RANDOM_ACTIONS = 6000;
    localparam int PRINTED_FAILURES = 40;

    typedef enum {IDLE, SETTLE, RAMP} phase_t;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       tx_en = 1'b0;
    logic [5:0] target = 6'd0;
    logic       range_in = 1'b0;
    logic [2:0] prescale = 3'd0;

    logic [5:0] code;
    logic [5:0] bias_en;
    logic       range_hi;
    logic       active;

    real        pout_dbm;
    real        idc_ma;
    real        pdc_mw;
    logic       unbiased;

    ramp_sequencer #(.SETTLE_TICKS(SETTLE_TICKS)) dut (
        .clk(clk), .rst_n(rst_n), .tx_en(tx_en), .target(target), .range_in(range_in),
        .prescale(prescale), .code(code), .bias_en(bias_en), .range_hi(range_hi), .active(active)
    );

    kensa_model model (
        .code(code), .bias_en(bias_en), .range_hi(range_hi), .active(active),
        .pout_dbm(pout_dbm), .idc_ma(idc_ma), .pdc_mw(pdc_mw), .unbiased(unbiased)
    );

    always #(CLOCK_PERIOD_NS / 2.0) clk = ~clk;

    int failures = 0;
    int cycle = 0;
    int seed = 1;

    // Count and print failed checks
    task automatic fail(input string message);
        failures++;
        if (failures <= PRINTED_FAILURES)
            $display("FAIL at %0t ns, cycle %0d: %s", $time, cycle, message);
        if (failures == PRINTED_FAILURES)
            $display("further failures are counted, not printed");
    endtask

    function automatic int interval_ticks();
        return 1 << prescale;
    endfunction

    function automatic int toward(input int from, input int goal);
        if (goal > from)
            return from + 1;
        if (goal < from)
            return from - 1;
        return from;
    endfunction

    // Reference sequencer
    // Each edge takes a rising tx_en before it sets the goal, so the range that the edge requests
    // already decides that edge's step.
    phase_t expected_phase;
    int     expected_code;
    int     expected_next;
    bit     expected_active;
    bit     expected_range;
    bit     requested_range;
    bit     previous_tx_en;
    int     settle_ticks_done;
    int     ticks_since_step;
    int     synchroniser_edges;

    // Event counts for coverage
    int covered_key;
    int covered_release;
    int covered_key_again_same;
    int covered_key_again_other;
    int covered_range_switch;
    int covered_target_up;
    int covered_target_down;
    int covered_reset_mid_ramp;
    int covered_target_reached [8];
    int previous_target;

    task automatic clear_reference();
        expected_phase = IDLE;
        expected_code = 0;
        expected_next = 0;
        expected_active = 0;
        expected_range = 0;
        requested_range = 0;
        previous_tx_en = 0;
        settle_ticks_done = 0;
        ticks_since_step = 0;
    endtask

    task automatic advance_reference();
        bit rising;
        bit falling;
        int goal;

        rising = tx_en && !previous_tx_en;
        falling = !tx_en && previous_tx_en;
        previous_tx_en = tx_en;

        if (falling && expected_phase == RAMP && expected_code > 0)
            covered_release++;

        // Take the range of the latest rising tx_en
        if (rising && expected_phase != IDLE) begin
            requested_range = range_in;
            if (expected_phase == RAMP && expected_code > 0 && range_in == expected_range)
                covered_key_again_same++;
            if (expected_phase == RAMP && expected_code > 0 && range_in != expected_range)
                covered_key_again_other++;
        end

        goal = (tx_en && requested_range == expected_range) ? int'(target) : 0;

        // Count target changes in the middle of a ramp
        if (expected_phase == RAMP && tx_en && target != previous_target && previous_target >= 0
            && expected_code != previous_target) begin
            if (target > expected_code)
                covered_target_up++;
            else if (target < expected_code)
                covered_target_down++;
        end
        previous_target = target;

        case (expected_phase)
            IDLE: begin
                if (tx_en) begin
                    expected_range = range_in;
                    requested_range = range_in;
                    expected_active = 1;
                    settle_ticks_done = 0;
                    expected_phase = SETTLE;
                    covered_key++;
                end
            end

            SETTLE: begin
                settle_ticks_done++;
                if (settle_ticks_done == SETTLE_TICKS) begin
                    expected_next = toward(0, goal);
                    ticks_since_step = 0;
                    expected_phase = RAMP;
                end
            end

            RAMP: begin
                if (expected_code == 0 && expected_next == 0
                    && !(tx_en && requested_range == expected_range)) begin
                    if (tx_en) begin
                        expected_range = requested_range;
                        settle_ticks_done = 0;
                        expected_phase = SETTLE;
                        covered_range_switch++;
                    end else begin
                        expected_active = 0;
                        expected_phase = IDLE;
                    end
                end else begin
                    ticks_since_step++;
                    if (ticks_since_step == interval_ticks()) begin
                        ticks_since_step = 0;
                        expected_code = expected_next;
                        expected_next = toward(expected_next, goal);
                    end
                    if (tx_en && goal > 0 && expected_code == goal)
                        covered_target_reached[prescale]++;
                end
            end
        endcase
    endtask

    // Release the reference two edges after reset, as the synchroniser does
    always @(negedge rst_n) begin
        if (expected_active && expected_code > 0)
            covered_reset_mid_ramp++;
        clear_reference();
        synchroniser_edges = 0;
    end

    always @(posedge clk) begin
        if (!rst_n) begin
            clear_reference();
            synchroniser_edges = 0;
        end else if (synchroniser_edges < 2) begin
            synchroniser_edges++;
        end else begin
            advance_reference();
        end
    end

    // Output checks after each clock edge
    int  previous_code;
    logic [5:0] previous_bias;
    bit  previous_active;
    bit  previous_range;
    real previous_pout;
    int  grid_start = -1;
    int  bias_age [6];
    bit  reset_since_check = 1;

    always @(negedge rst_n) reset_since_check = 1;

    function automatic bit on_grid();
        return grid_start >= 0 && cycle >= grid_start
               && (cycle - grid_start) % interval_ticks() == 0;
    endfunction

    task automatic check_outputs();
        int steps;

        cycle++;

        // Compare with the reference
        if (code !== 6'(expected_code) || bias_en !== 6'(expected_code | expected_next)
            || range_hi !== expected_range || active !== expected_active)
            fail($sformatf("outputs code %0d bias_en %b range_hi %b active %b, reference %0d %b %b %b",
                           code, bias_en, range_hi, active, expected_code,
                           6'(expected_code | expected_next), expected_range, expected_active));

        if (unbiased !== 1'b0)
            fail($sformatf("model flags unbiased at code %0d bias_en %b", code, bias_en));

        if ((code & ~bias_en) != 6'd0)
            fail($sformatf("code %0d is driven outside bias_en %b", code, bias_en));

        if (reset_since_check || !rst_n) begin
            reset_since_check = !rst_n;
            grid_start = -1;
            foreach (bias_age[k])
                bias_age[k] = 0;
        end else begin
            // Restart the step grid when a settle count starts
            if ((active && !previous_active) || (active && previous_active && range_hi != previous_range))
                grid_start = cycle + SETTLE_TICKS;

            // Hold code and bias_en at zero for the settle count
            if (grid_start >= 0 && cycle < grid_start && (code != 0 || bias_en != 0))
                fail($sformatf("code %0d bias_en %b inside the settle count", code, bias_en));

            // Step by one on the prescale grid
            if (code != previous_code) begin
                steps = int'(code) - previous_code;
                if (steps != 1 && steps != -1)
                    fail($sformatf("code jumps from %0d to %0d", previous_code, code));
                if (!on_grid() || cycle == grid_start)
                    fail($sformatf("code steps to %0d off the 2^%0d grid", code, prescale));

                // Bias every new bit for a whole step first
                for (int k = 0; k < 6; k++)
                    if (code[k] && bias_age[k] < interval_ticks())
                        fail($sformatf("code %0d drives bit %0d after only %0d ticks of bias_en",
                                       code, k, bias_age[k]));

                // Move the model power with the code
                if (active && previous_active && range_hi == previous_range) begin
                    if (steps > 0 && pout_dbm < previous_pout)
                        fail($sformatf("power falls from %.3f to %.3f dBm on the step to %0d",
                                       previous_pout, pout_dbm, code));
                    if (steps < 0 && pout_dbm > previous_pout)
                        fail($sformatf("power rises from %.3f to %.3f dBm on the step to %0d",
                                       previous_pout, pout_dbm, code));
                end
            end

            // Hold bias_en for a whole step as present OR next code
            if (bias_en != previous_bias && !on_grid() && active)
                fail($sformatf("bias_en changes to %b off the step grid", bias_en));
            if (on_grid() && cycle > grid_start && active && previous_active
                && previous_bias != (previous_code | code))
                fail($sformatf("bias_en %b before the step from %0d to %0d is not their OR",
                               previous_bias, previous_code, code));

            // Drop active only at code zero
            if (!active && previous_active && (code != 0 || previous_code != 0 || previous_bias != 0))
                fail($sformatf("active drops at code %0d", previous_code));
            if (!active && (code != 0 || bias_en != 0))
                fail($sformatf("code %0d bias_en %b with active low", code, bias_en));

            // Change the range only at code zero
            if (range_hi != previous_range && (code != 0 || previous_code != 0 || previous_bias != 0))
                fail($sformatf("range_hi changes at code %0d", previous_code));

            for (int k = 0; k < 6; k++)
                bias_age[k] = bias_en[k] ? bias_age[k] + 1 : 0;
        end

        previous_code = code;
        previous_bias = bias_en;
        previous_active = active;
        previous_range = range_hi;
        previous_pout = pout_dbm;
    endtask

    always @(posedge clk) begin
        #1;
        check_outputs();
    end

    // Stimulus helpers
    task automatic wait_ticks(input int ticks);
        repeat (ticks) @(negedge clk);
    endtask

    task automatic wait_for_code(input int value, input int limit, input string what);
        int waited;
        waited = 0;
        while (code != value && waited < limit) begin
            @(negedge clk);
            waited++;
        end
        if (code != value)
            fail($sformatf("%s: code %0d after %0d ticks, %0d wanted", what, code, waited, value));
    endtask

    task automatic wait_for_idle(input int limit, input string what);
        int waited;
        waited = 0;
        while (active && waited < limit) begin
            @(negedge clk);
            waited++;
        end
        if (active || code != 0 || bias_en != 0)
            fail($sformatf("%s: still active at code %0d after %0d ticks", what, code, waited));
    endtask

    function automatic int ramp_limit(input int steps);
        return (steps + 4) * interval_ticks() + 2 * SETTLE_TICKS + 4;
    endfunction

    // Assert reset between clock edges and check that it clears at once
    task automatic reset_between_edges(input int hold_ticks);
        @(negedge clk);
        #(CLOCK_PERIOD_NS / 4.0);
        rst_n = 1'b0;
        #1;
        if (code !== 6'd0 || bias_en !== 6'd0 || range_hi !== 1'b0 || active !== 1'b0)
            fail($sformatf("reset leaves code %b bias_en %b range_hi %b active %b",
                           code, bias_en, range_hi, active));
        wait_ticks(hold_ticks);
        #(CLOCK_PERIOD_NS / 8.0);
        rst_n = 1'b1;
    endtask

    // Run the directed cases at one prescale
    task automatic directed_cases(input int scale);
        int failed_before;
        bit range;

        failed_before = failures;
        range = scale[0];
        @(negedge clk);
        prescale = 3'(scale);

        // Key and ramp up
        target = 6'd40;
        range_in = range;
        tx_en = 1'b1;
        wait_ticks(SETTLE_TICKS + 1);
        if (range_hi !== range)
            fail($sformatf("range_hi %b after keying with range_in %b", range_hi, range));
        wait_for_code(40, ramp_limit(40), "keyed ramp");

        // Ignore a range change while keyed
        range_in = !range;
        wait_ticks(3 * interval_ticks());
        range_in = range;

        // Raise the target mid-ramp, then lower it mid-ramp
        target = 6'd20;
        wait_for_code(30, ramp_limit(10), "ramp down to target 20");
        target = 6'd63;
        wait_for_code(50, ramp_limit(20), "raised target");
        target = 6'd15;
        wait_for_code(15, ramp_limit(40), "lowered target");

        // Release, then key again with the same range during the ramp-down
        tx_en = 1'b0;
        wait_for_code(7, ramp_limit(8), "release");
        tx_en = 1'b1;
        wait_for_code(15, ramp_limit(10), "key again with the same range");
        if (range_hi !== range)
            fail("range_hi moves on keying again with the same range");

        // Release, then key again with the other range during the ramp-down
        tx_en = 1'b0;
        wait_for_code(6, ramp_limit(9), "release");
        range_in = !range;
        tx_en = 1'b1;
        wait_for_code(0, ramp_limit(6), "ramp-down before the range switch");
        wait_ticks(2);
        if (range_hi !== !range || active !== 1'b1)
            fail($sformatf("range_hi %b active %b after the range switch", range_hi, active));
        wait_for_code(15, ramp_limit(15) + SETTLE_TICKS, "ramp up in the other range");

        // Release to idle
        tx_en = 1'b0;
        wait_for_idle(ramp_limit(15), "release to idle");
        wait_ticks(3);

        // Reset mid-ramp
        range_in = range;
        target = 6'd12;
        tx_en = 1'b1;
        wait_for_code(5, ramp_limit(5), "ramp before reset");
        reset_between_edges(3);
        wait_for_code(12, ramp_limit(12) + 2, "ramp after reset");
        tx_en = 1'b0;
        wait_for_idle(ramp_limit(12), "release after reset");
        wait_ticks(3);

        $display("prescale %0d: directed cases done, %0d failed", scale, failures - failed_before);
    endtask

    // Drive random keying, targets and ranges
    task automatic random_cases();
        int action;
        int failed_before;

        failed_before = failures;
        for (int n = 0; n < RANDOM_ACTIONS; n++) begin
            action = $unsigned($random(seed)) % 16;

            if (action < 5) begin
                if (!tx_en && $unsigned($random(seed)) % 2 == 1)
                    range_in = !range_in;
                tx_en = !tx_en;
            end else if (action < 8) begin
                target = 6'($unsigned($random(seed)) % 64);
            end else if (action < 9) begin
                range_in = !range_in;
            end else if (action < 11) begin
                if (tx_en) begin
                    tx_en = 1'b0;
                    wait_ticks(1 + $unsigned($random(seed)) % 2);
                    if ($unsigned($random(seed)) % 2 == 1)
                        range_in = !range_in;
                    tx_en = 1'b1;
                end
            end else if (action < 15) begin
                if (!tx_en && !active)
                    prescale = 3'($unsigned($random(seed)) % 4);
            end else if ($unsigned($random(seed)) % 8 == 0) begin
                reset_between_edges(1 + $unsigned($random(seed)) % 4);
            end

            wait_ticks(1 + $unsigned($random(seed)) % (3 * interval_ticks()));

            if ((n + 1) % 2000 == 0)
                $display("random cases: %0d of %0d actions, %0d failed", n + 1, RANDOM_ACTIONS,
                         failures - failed_before);
        end

        tx_en = 1'b0;
        wait_for_idle(ramp_limit(63), "release after the random cases");
    endtask

    // Check that every case was reached
    task automatic check_coverage();
        if (covered_key == 0) fail("no key from idle");
        if (covered_release == 0) fail("no release");
        if (covered_key_again_same == 0) fail("no key again with the same range during a ramp-down");
        if (covered_key_again_other == 0) fail("no key again with the other range during a ramp-down");
        if (covered_range_switch == 0) fail("no range switch");
        if (covered_target_up == 0) fail("no target raised mid-ramp");
        if (covered_target_down == 0) fail("no target lowered mid-ramp");
        if (covered_reset_mid_ramp == 0) fail("no reset mid-ramp");
        for (int p = 0; p < 8; p++)
            if (covered_target_reached[p] == 0)
                fail($sformatf("no target reached at prescale %0d", p));
        $display("coverage: %0d keys, %0d releases, %0d keyed again (same range), %0d keyed again (other range)",
                 covered_key, covered_release, covered_key_again_same, covered_key_again_other);
        $display("coverage: %0d range switches, %0d targets raised, %0d lowered, %0d resets mid-ramp",
                 covered_range_switch, covered_target_up, covered_target_down, covered_reset_mid_ramp);
    endtask

    // Stop a run that hangs before its summary
    initial begin
        #(200_000_000.0);
        $display("ramp_sequencer_tb: time limit reached before the end");
        $fatal(1);
    end

    initial begin
        clear_reference();
        previous_target = -1;
        synchroniser_edges = 0;

        // Start from reset
        rst_n = 1'b0;
        wait_ticks(3);
        rst_n = 1'b1;
        wait_ticks(4);

        for (int scale = 0; scale < 8; scale++)
            directed_cases(scale);
        random_cases();
        check_coverage();

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
