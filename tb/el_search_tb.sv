// ---------------------------------------------------------------------------
// el_search_tb.sv   self-checking testbench of the band search
// ---------------------------------------------------------------------------

`timescale 1ps / 1ps

module el_search_tb;

    // -----------------------------------------------------------------------
    // Loop model
    // -----------------------------------------------------------------------

    localparam real REF_MHZ        = 300.0;
    localparam int  DIVIDE         = 8;
    localparam int  NEAR_CYCLES    = 24;
    localparam int  LOCK_CYCLES    = 48;
    localparam int  FAIL_CYCLES    = 256;
    localparam int  PERIOD_PS      = 3333;
    localparam int  LIMIT_CYCLES   = 16 + 8 * 68 + 4;
    // pull-in edges after ota_en come within this many cycles
    localparam int  PULL_CYCLES    = 60;
    localparam real PULL_MHZ       = 55.0;
    localparam real ACCEPT_MHZ     = 25.0;
    // BEATF at its threshold and BEATQ high in lock, BEATQ low at 180 degrees
    localparam real LOCKED_TURNS   = 0.5;
    localparam real HANGUP_TURNS   = 0.02;
    localparam real RING_TURNS     = 0.05;
    localparam int  RING_CYCLES    = 10;

    // band frequencies at the hold voltage, with the uneven steps of the VCO
    real band_table[8] = '{2200.0, 2243.0, 2290.0, 2339.0, 2393.0, 2448.0, 2509.0, 2573.0};

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic [2:0] start_band = 3'd0;
    logic       beatf;
    logic       beatq;
    logic [2:0] band;
    logic       div_rst;
    logic       ota_en;
    logic       lock;
    logic       at_limit;
    logic       fail;

    el_search dut (.*);

    always #(PERIOD_PS / 2) clk = ~clk;

    // The beat phase turns at the reference-frequency error of the selected
    // band. With ota_en high the loop pulls the VCO by up to PULL_MHZ and the
    // phase settles on locked_turns, slip_mhz forces an error, and ringing
    // swings the phase about its rest so that BEATF toggles.
    real  target_mhz;
    real  slip_mhz = 0.0;
    real  beat_turns;
    real  locked_turns = LOCKED_TURNS;
    real  ring_turns = 0.0;
    logic ringing = 1'b0;
    int   ring_count = 0;

    // the direction cases drive the beats directly
    logic forced = 1'b0;
    logic forced_f = 1'b0;
    logic forced_q = 1'b0;
    logic model_f;
    logic model_q;

    function automatic real band_mhz(input logic [2:0] index);
        return band_table[index];
    endfunction

    // edge gap in reference cycles; beats give four edges a beat period
    function automatic real gap_cycles(input logic [2:0] index);
        real error_mhz;
        error_mhz = band_mhz(index) - target_mhz;
        if (error_mhz < 0) error_mhz = -error_mhz;
        return error_mhz > 0.0 ? DIVIDE * REF_MHZ / (4.0 * error_mhz) : 1.0e9;
    endfunction

    // the nearest band, a neighbour within a cycle of its gap, or a band
    // within a cycle of the near limit
    function automatic logic acceptable(input logic [2:0] index);
        int nearest;
        nearest = 0;
        for (int k = 1; k < 8; k++)
            if (gap_cycles(k[2:0]) > gap_cycles(nearest[2:0])) nearest = k;
        if (index == nearest) return 1'b1;
        if (gap_cycles(index) >= NEAR_CYCLES - 1) return 1'b1;
        return (index == nearest + 1 || index + 1 == nearest)
               && gap_cycles(index) >= gap_cycles(nearest[2:0]) - 1.0;
    endfunction

    function automatic logic outside_bands();
        return target_mhz < band_table[0] - ACCEPT_MHZ || target_mhz > band_table[7] + ACCEPT_MHZ;
    endfunction

    always #100 begin
        real error_mhz;
        error_mhz = band_mhz(band) - target_mhz;
        if (ota_en) begin
            if (error_mhz > PULL_MHZ)       error_mhz = error_mhz - PULL_MHZ;
            else if (error_mhz < -PULL_MHZ) error_mhz = error_mhz + PULL_MHZ;
            else                            error_mhz = 0.0;
        end
        error_mhz = error_mhz + slip_mhz;
        if (ota_en && error_mhz == 0.0)
            beat_turns = beat_turns + (locked_turns - beat_turns) * 2e-3;
        else
            beat_turns = beat_turns + error_mhz / DIVIDE * 1e-4;
        beat_turns = beat_turns - $floor(beat_turns);
        model_f = beat_turns + ring_turns < 0.5;
        model_q = beat_turns + ring_turns >= 0.25 && beat_turns + ring_turns < 0.75;
    end

    always @(posedge clk) begin
        if (ringing) begin
            ring_count = ring_count + 1;
            if (ring_count % RING_CYCLES == 0) ring_turns = ring_turns > 0.0 ? -RING_TURNS : RING_TURNS;
        end else begin
            ring_count = 0;
            ring_turns = 0.0;
        end
    end

    // slow VCO: BEATQ high at a rising BEATF edge
    assign beatf = forced ? forced_f : model_f;
    assign beatq = forced ? forced_q : model_q;

    // -----------------------------------------------------------------------
    // Checks
    // -----------------------------------------------------------------------

    typedef enum {PLAIN, SLIP, TOGGLE, HANGUP, SLOW, RING, EN_HIGH, EN_LOW_SEARCH, EN_LOW_LOCK,
                  EN_EDGE} mode_t;

    int failures = 0;
    int cases = 0;
    int unknown_outputs = 0;

    task automatic miss(input string what);
        failures++;
        $display("FAIL target %0.0f MHz start %0d at %0t: %s", target_mhz, start_band, $time, what);
    endtask

    function automatic logic unknown();
        return (^{band, div_rst, ota_en, lock, at_limit, fail}) === 1'bx;
    endfunction

    task automatic check_reset(input string when);
        if (unknown()) begin
            unknown_outputs++;
            $display("FAIL unknown output %s: %b", when, {band, div_rst, ota_en, lock, at_limit, fail});
        end
        if (band !== start_band || div_rst !== 1'b0 || ota_en !== 1'b0 || lock !== 1'b0
            || at_limit !== 1'b0 || fail !== 1'b0)
            miss($sformatf("outputs %s are not start_band and low", when));
    endtask

    task automatic reset_test;
        en = 1'b0;
        repeat (3) @(posedge clk);
        #(PERIOD_PS / 4);
        check_reset("in reset");
    endtask

    // the case tasks sample after the monitor
    task automatic clocks(input int count);
        repeat (count) begin
            @(posedge clk);
            #2;
        end
    endtask

    // -----------------------------------------------------------------------
    // Monitor of every clock edge with en high
    // -----------------------------------------------------------------------

    // Edge numbers count from the first clock edge after en rose. Every rise
    // of fail must be the time-out, exactly FAIL_CYCLES after the search
    // ended with no LOCK since, or come with LOCK falling.
    int         tick;
    int         end_tick;
    int         ota_tick;
    int         fail_tick;
    int         lock_tick;
    int         lock_rises;
    int         lock_falls;
    int         beatf_edges;
    logic       fresh;
    logic       seen_unknown;
    logic [2:0] prev_band;
    logic       prev_div_rst;
    logic       prev_ota_en;
    logic       prev_lock;
    logic       prev_at_limit;
    logic       prev_fail;
    logic       prev_beatf;

    task automatic clear_records;
        tick = 0;
        end_tick = -1;
        ota_tick = -1;
        fail_tick = -1;
        lock_tick = -1;
        lock_rises = 0;
        lock_falls = 0;
        beatf_edges = 0;
        fresh = 1'b1;
        seen_unknown = 1'b0;
    endtask

    initial clear_records();
    always @(negedge en) clear_records();

    always @(posedge clk) begin
        #1;
        if (en) begin
            tick++;
            if (unknown() && tick > 2 && !seen_unknown) begin
                seen_unknown = 1'b1;
                unknown_outputs++;
                miss($sformatf("unknown output %b", {band, div_rst, ota_en, lock, at_limit, fail}));
            end
            if (!fresh) begin
                if (end_tick < 0 && (div_rst && !prev_div_rst || at_limit && !prev_at_limit))
                    end_tick = tick;
                if (ota_en && !prev_ota_en) ota_tick = tick;
                if (beatf !== prev_beatf) beatf_edges++;
                if (lock && !prev_lock) begin
                    lock_rises++;
                    lock_tick = tick;
                    if (!ota_en) miss("lock rose with the loop open");
                    if (ota_tick < 0 || tick - ota_tick < LOCK_CYCLES)
                        miss($sformatf("lock %0d cycles after ota_en, before the quiet count", tick - ota_tick));
                end
                if (!lock && prev_lock) begin
                    lock_falls++;
                    if (!fail) miss("lock fell without fail");
                end
                if (fail && !prev_fail) begin
                    fail_tick = tick;
                    if (!(prev_lock && !lock)
                        && !(lock_rises == 0 && end_tick >= 0 && tick - end_tick == FAIL_CYCLES))
                        miss($sformatf("fail rose %0d cycles after the search ended, with no loss",
                                       tick - end_tick));
                end
                if (prev_fail && !fail) miss("fail fell with en high");
                if (at_limit && (ota_en || div_rst || lock)) miss("loop closed or lock at a limit");
                if (prev_ota_en && band != prev_band) miss("band moved after the loop closed");
                if (prev_ota_en && !ota_en) miss("ota_en fell with en high");
            end
            fresh = 1'b0;
            prev_band = band;
            prev_div_rst = div_rst;
            prev_ota_en = ota_en;
            prev_lock = lock;
            prev_at_limit = at_limit;
            prev_fail = fail;
            prev_beatf = beatf;
        end
    end

    // -----------------------------------------------------------------------
    // Case steps
    // -----------------------------------------------------------------------

    // clocks until the search ends, checking each step
    task automatic search(output int cycles);
        logic [2:0] previous;
        cycles = 0;
        previous = band;
        while (end_tick < 0 && cycles < LIMIT_CYCLES) begin
            clocks(1);
            cycles++;
            if (band != previous) begin
                if ((band > previous) != (band_mhz(previous) < target_mhz))
                    miss($sformatf("stepped away from the target at band %0d", previous));
                previous = band;
            end
            if (lock || ota_en) miss("lock or ota_en before the search ended");
        end
    endtask

    // clocks until lock or the bound
    task automatic wait_lock(input int bound, output int cycles);
        cycles = 0;
        while (!lock && cycles < bound) begin
            clocks(1);
            cycles++;
        end
    endtask

    task automatic wait_fail(input int bound);
        int cycles;
        cycles = 0;
        while (!fail && cycles < bound) begin
            clocks(1);
            cycles++;
        end
    endtask

    // en low for a third of a cycle between two clock edges
    task automatic low_pulse(input string when);
        @(posedge clk);
        #(PERIOD_PS / 4);
        en = 1'b0;
        #(PERIOD_PS / 3);
        en = 1'b1;
        if (ota_en || lock || div_rst || at_limit || fail) miss($sformatf("outputs held through a short low en %s", when));
        clocks(1);
        if (band !== start_band) miss($sformatf("band did not return to start_band after a short low en %s", when));
    endtask

    // high pulses of en shorter than a cycle, between edges and across one
    task automatic high_pulses;
        @(posedge clk);
        #(PERIOD_PS / 4);
        en = 1'b1;
        #(PERIOD_PS / 3);
        en = 1'b0;
        clocks(20);
        check_reset("after a short high en between edges");
        @(negedge clk);
        #(PERIOD_PS / 2 - PERIOD_PS / 6);
        en = 1'b1;
        #(PERIOD_PS / 3);
        en = 1'b0;
        clocks(20);
        check_reset("after a short high en across an edge");
    endtask

    task automatic prepare(input real target, input int start, input real phase);
        forced = 1'b0;
        ringing = 1'b0;
        target_mhz = target;
        start_band = start[2:0];
        beat_turns = phase;
        slip_mhz = 0.0;
        locked_turns = LOCKED_TURNS;
        reset_test();
    endtask

    // -----------------------------------------------------------------------
    // Search and lock cases
    // -----------------------------------------------------------------------

    real residual_mhz = 0.0;
    int  release_ps = 0;

    task automatic run_case(input real target, input int start, input real phase, input mode_t mode);
        int   cycles;
        int   settle;
        logic outside;

        prepare(target, start, phase);
        outside = outside_bands();
        if (mode == HANGUP) locked_turns = HANGUP_TURNS;
        if (mode == EN_HIGH) high_pulses();

        // released release_ps from a clock edge, early when negative
        if (mode == EN_EDGE) begin
            if (release_ps < 0) begin
                @(negedge clk);
                #(PERIOD_PS / 2 + release_ps);
            end else begin
                @(posedge clk);
                #(release_ps);
            end
        end
        en = 1'b1;

        // en dropped part way through the search restarts it from start_band
        if (mode == TOGGLE) begin
            clocks(18 + 2 * start);
            if (end_tick >= 0) miss("search ended before en fell");
            en = 1'b0;
            #(PERIOD_PS / 2);
            if (ota_en || lock || div_rst || at_limit || fail) miss("outputs high just after en fell");
            repeat (3) @(posedge clk);
            #(PERIOD_PS / 4);
            check_reset("after en fell");
            en = 1'b1;
            clocks(1);
            if (band !== start_band) miss("search did not start again from start_band");
        end
        if (mode == EN_LOW_SEARCH) begin
            clocks(20 + start);
            if (end_tick >= 0) miss("search ended before the short low en");
            low_pulse("during the search");
        end

        search(cycles);
        cases++;
        if (end_tick < 0) miss("search did not end within the cycle limit");
        if (tick < 16) miss("search ended before the start-up wait");
        if (!acceptable(band))
            miss($sformatf("search ended on band %0d, %0.1f MHz off, not the nearest", band,
                           band_mhz(band) - target_mhz));

        // past an end band the loop stays open and fail follows the time-out
        if (outside) begin
            if (band != (target_mhz < band_table[0] ? 3'd0 : 3'd7)) miss("search did not end at the end band");
            if (!at_limit) miss("at_limit low at an end band with an error");
            if (div_rst) miss("divider restarted at a limit");
            wait_fail(FAIL_CYCLES + 8);
            if (fail_tick - end_tick != FAIL_CYCLES)
                miss($sformatf("fail %0d cycles after the search ended at a limit", fail_tick - end_tick));
            clocks(40);
            if (ota_en || lock || !at_limit || !fail) miss("status moved after fail at a limit");
            return;
        end
        if (at_limit) miss("at_limit high for a target inside the bands");
        if (!div_rst) miss("no divider restart at the end of the search");

        clocks(2);
        if (!ota_en || div_rst) miss("loop not closed two cycles after the search ended");

        // BEATQ low at 180 degrees never gives LOCK
        if (mode == HANGUP) begin
            wait_fail(FAIL_CYCLES + 8);
            if (lock_rises != 0) miss("lock rose at 180 degrees");
            if (!fail || fail_tick - end_tick != FAIL_CYCLES)
                miss($sformatf("fail %0d cycles after the search ended at 180 degrees", fail_tick - end_tick));
            return;
        end

        // A residual beat can give LOCK for a quiet stretch with BEATQ high,
        // and the BEATQ edge that ends it must drop LOCK and set fail.
        if (mode == SLOW) begin
            slip_mhz = residual_mhz;
            settle = 0;
            cycles = 0;
            repeat (1500) begin
                clocks(1);
                settle = lock ? settle + 1 : 0;
                if (settle > cycles) cycles = settle;
            end
            if (!fail) miss($sformatf("no fail with a residual beat of %0.0f MHz", residual_mhz));
            if (lock_rises > lock_falls + 1 || lock_falls > lock_rises)
                miss("lock rises and falls do not pair");
            $display("note: residual %0.0f MHz gave %0d lock pulses of up to %0d cycles, fail %0d cycles after the search",
                     residual_mhz, lock_rises, cycles, fail_tick - end_tick);
            return;
        end

        wait_lock(LOCK_CYCLES + PULL_CYCLES, settle);
        if (!lock) miss("no lock after the loop closed");
        if (fail) miss("fail with lock");

        // no time-out once locked
        while (tick < end_tick + FAIL_CYCLES + 40) clocks(1);
        if (!lock || !ota_en || fail) miss("lock, ota_en or fail moved without a slip");

        // BEATF ringing about its threshold keeps LOCK
        if (mode == RING) begin
            cycles = beatf_edges;
            ringing = 1'b1;
            clocks(200);
            if (!lock || fail) miss("lock fell or fail rose with BEATF ringing");
            if (beatf_edges - cycles < 200 / RING_CYCLES - 2) miss("BEATF did not ring");
            ringing = 1'b0;
            clocks(20);
            if (!lock || fail) miss("lock fell or fail rose after the ringing");
        end

        // a forced error slips a cycle, drops lock and sets fail, and lock returns once quiet
        if (mode == SLIP) begin
            // 60 MHz moves BEATQ to its threshold in 10 cycles
            slip_mhz = 60.0;
            cycles = 0;
            while (lock && cycles < 60) begin
                clocks(1);
                cycles++;
            end
            slip_mhz = 0.0;
            if (lock) miss("lock held through a cycle slip");
            if (!fail) miss("no fail after a slip");
            wait_lock(LOCK_CYCLES + PULL_CYCLES, settle);
            if (!lock) miss("no lock again after the slip");
            if (!fail) miss("fail cleared by a second lock");
        end

        // a short low en in lock restarts the search, which locks again
        if (mode == EN_LOW_LOCK) begin
            low_pulse("in lock");
            search(cycles);
            if (end_tick < 0 || at_limit) miss("no second search after a short low en");
            clocks(2);
            wait_lock(LOCK_CYCLES + PULL_CYCLES, settle);
            if (!lock || fail) miss("no second lock after a short low en");
        end

        // en falling with the loop closed returns to reset
        if (mode == TOGGLE) begin
            en = 1'b0;
            #1;
            if (ota_en || lock || fail) miss("ota_en, lock or fail held after en fell");
            repeat (3) @(posedge clk);
            #(PERIOD_PS / 4);
            check_reset("after en fell in lock");
        end
    endtask

    // -----------------------------------------------------------------------
    // Step direction at each edge type
    // -----------------------------------------------------------------------

    // Beat levels {BEATF, BEATQ} in the order a slow VCO passes them, with
    // the edge that enters each. A fast VCO passes them backwards, so its
    // edge into a level is the slow edge out of it, inverted. A close pair
    // ending on any edge must step up for a slow VCO and down for a fast one.
    logic [1:0] slow_order[4] = '{2'b00, 2'b01, 2'b11, 2'b10};

    function automatic string edge_name(input int index);
        case (index % 4)
            0:       return "falling BEATF";
            1:       return "rising BEATQ";
            2:       return "rising BEATF";
            default: return "falling BEATQ";
        endcase
    endfunction

    task automatic direction_case(input logic slow, input int last);
        int way;
        way = slow ? 1 : -1;
        target_mhz = slow ? 2450.0 : 2250.0;
        start_band = 3'd3;
        ringing = 1'b0;
        forced = 1'b1;
        {forced_f, forced_q} = slow_order[(last - 2 * way + 8) % 4];
        reset_test();
        en = 1'b1;
        clocks(22);
        {forced_f, forced_q} = slow_order[(last - way + 4) % 4];
        clocks(5);
        {forced_f, forced_q} = slow_order[last];
        clocks(6);
        cases++;
        if ((slow_order[last] ^ slow_order[(last - way + 4) % 4]) != ((last % 2 == 1) == slow ? 2'b01 : 2'b10))
            miss("direction case built on the wrong edge");
        if (band != (slow ? 3'd4 : 3'd2))
            miss($sformatf("%s VCO, pair ending on a %s edge: band %0d", slow ? "slow" : "fast",
                           edge_name(slow ? last : last + 3), band));
        if (end_tick >= 0) miss("search ended on a close pair");
        forced = 1'b0;
    endtask

    // the last three put a band between the near and far limits
    real targets[6] = '{2320.0, 2400.0, 2480.0, 2418.0, 2530.0, 2265.0};
    real phases[2]  = '{0.1, 0.6};
    // Below band 0 and above band 7 by more than the accept window. The
    // loop could pull in 2170 and 2610 MHz, which must still stay open.
    real outside[4] = '{2100.0, 2700.0, 2170.0, 2610.0};
    // near band 0 and band 7, inside the pull range
    real ends[2]    = '{2190.0, 2590.0};
    // quiet stretches of 60 and 300 cycles, either sign
    real residuals[4] = '{10.0, 2.0, -10.0, -2.0};

    initial begin
        beat_turns = 0.0;
        target_mhz = 2400.0;
        foreach (targets[t])
            for (int start = 0; start < 8; start++)
                foreach (phases[p])
                    run_case(targets[t], start, phases[p], PLAIN);
        foreach (outside[t])
            for (int start = 0; start < 8; start++)
                run_case(outside[t], start, 0.1, PLAIN);
        foreach (ends[t])
            for (int start = 0; start < 8; start += 7)
                run_case(ends[t], start, 0.6, PLAIN);
        foreach (targets[t])
            run_case(targets[t], 2 * t % 8, 0.3, SLIP);
        foreach (targets[t])
            run_case(targets[t], (3 * t + 1) % 8, 0.8, TOGGLE);

        for (int last = 0; last < 4; last++) begin
            direction_case(1'b1, last);
            direction_case(1'b0, last);
        end

        run_case(2400.0, 2, 0.1, EN_HIGH);
        run_case(2320.0, 6, 0.6, EN_HIGH);
        run_case(2400.0, 2, 0.1, EN_LOW_SEARCH);
        run_case(2480.0, 7, 0.6, EN_LOW_SEARCH);
        run_case(2400.0, 5, 0.3, EN_LOW_LOCK);
        run_case(2265.0, 1, 0.8, EN_LOW_LOCK);
        foreach (phases[p]) begin
            release_ps = -1;
            run_case(2400.0, 4, phases[p], EN_EDGE);
            release_ps = 1;
            run_case(2400.0, 4, phases[p], EN_EDGE);
        end
        run_case(2400.0, 3, 0.1, HANGUP);
        run_case(2320.0, 6, 0.6, HANGUP);
        foreach (residuals[r]) begin
            residual_mhz = residuals[r];
            run_case(2400.0, 5, 0.3, SLOW);
        end
        run_case(2400.0, 5, 0.3, RING);
        run_case(2530.0, 2, 0.6, RING);

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
