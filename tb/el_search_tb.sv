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
    localparam int  PERIOD_PS      = 3333;
    localparam int  LIMIT_CYCLES   = 16 + 8 * 68 + 4;
    // pull-in edges after ota_en come within this many cycles
    localparam int  PULL_CYCLES    = 60;
    localparam real PULL_MHZ       = 55.0;
    localparam real LOCKED_TURNS   = 0.375;
    localparam real ACCEPT_MHZ     = 25.0;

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

    el_search dut (.*);

    always #(PERIOD_PS / 2) clk = ~clk;

    // The beat phase turns at the reference-frequency error of the selected
    // band. With ota_en high the loop pulls the VCO by up to PULL_MHZ and the
    // phase settles between the beat edges, and slip_mhz forces an error.
    real target_mhz;
    real slip_mhz = 0.0;
    real beat_turns;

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
            beat_turns = beat_turns + (LOCKED_TURNS - beat_turns) * 2e-3;
        else
            beat_turns = beat_turns + error_mhz / DIVIDE * 1e-4;
        beat_turns = beat_turns - $floor(beat_turns);
    end

    // slow VCO: BEATQ high at a rising BEATF edge
    assign beatf = beat_turns < 0.5;
    assign beatq = beat_turns >= 0.25 && beat_turns < 0.75;

    // -----------------------------------------------------------------------
    // Checks
    // -----------------------------------------------------------------------

    typedef enum {PLAIN, SLIP, TOGGLE} mode_t;

    int failures = 0;
    int cases = 0;
    int unknown_outputs = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL target %0.0f MHz start %0d: %s", target_mhz, start_band, what);
    endtask

    function automatic logic unknown();
        return (^{band, div_rst, ota_en, lock, at_limit}) === 1'bx;
    endfunction

    task automatic check_reset(input string when);
        if (unknown()) begin
            unknown_outputs++;
            $display("FAIL unknown output %s: %b", when, {band, div_rst, ota_en, lock, at_limit});
        end
        if (band !== start_band || div_rst !== 1'b0 || ota_en !== 1'b0 || lock !== 1'b0
            || at_limit !== 1'b0)
            fail($sformatf("outputs %s are not start_band and low", when));
    endtask

    task automatic reset_test;
        en = 1'b0;
        repeat (3) @(posedge clk);
        #(PERIOD_PS / 4);
        check_reset("in reset");
    endtask

    // clocks until ota_en, checking each step of the search
    task automatic search(output int cycles, output logic rose);
        logic [2:0] previous;
        cycles = 0;
        previous = band;
        rose = 1'b0;
        while (!ota_en && cycles < LIMIT_CYCLES) begin
            @(posedge clk);
            #1;
            cycles++;
            if (unknown()) begin
                unknown_outputs++;
                fail($sformatf("unknown output during the search %b", {band, div_rst, ota_en, lock, at_limit}));
            end
            if (band != previous) begin
                if ((band > previous) != (band_mhz(previous) < target_mhz))
                    fail($sformatf("stepped away from the target at band %0d", previous));
                previous = band;
            end
            if (div_rst) rose = 1'b1;
            if (lock) fail("lock before ota_en");
        end
    endtask

    // clocks until lock or the bound, failing on any band change
    task automatic wait_lock(input int bound, output int cycles);
        logic [2:0] held;
        held = band;
        cycles = 0;
        while (!lock && cycles < bound) begin
            @(posedge clk);
            #1;
            cycles++;
            if (band != held || !ota_en) fail("band or ota_en moved after the search");
        end
    endtask

    task automatic run_case(input real target, input int start, input real phase, input mode_t mode);
        int   cycles;
        int   settle;
        logic rose;
        logic outside;

        target_mhz = target;
        start_band = start[2:0];
        beat_turns = phase;
        slip_mhz = 0.0;
        outside = outside_bands();
        reset_test();
        en = 1'b1;

        // en dropped part way through the search restarts it from start_band
        if (mode == TOGGLE) begin
            repeat (18 + 2 * start) @(posedge clk);
            #1;
            if (ota_en) fail("search ended before en fell");
            en = 1'b0;
            #(PERIOD_PS / 2);
            if (ota_en || lock || div_rst || at_limit) fail("outputs high just after en fell");
            repeat (3) @(posedge clk);
            #(PERIOD_PS / 4);
            check_reset("after en fell");
            en = 1'b1;
            @(posedge clk);
            #1;
            if (band !== start_band) fail("search did not start again from start_band");
        end

        search(cycles, rose);
        cases++;
        if (!ota_en) fail("no accept within the cycle limit");
        if (!rose) fail("no divider restart before the loop closed");
        if (div_rst) fail("divider still in reset with ota_en");
        if (cycles < 16) fail("accepted before the start-up wait");
        if (!acceptable(band))
            fail($sformatf("accepted band %0d is %0.1f MHz off, not the nearest", band,
                           band_mhz(band) - target_mhz));

        // a target past an end band ends at that band with at_limit and no lock
        if (outside) begin
            if (band != (target_mhz < band_table[0] ? 3'd0 : 3'd7)) fail("search did not end at the end band");
            if (!at_limit) fail("at_limit low at an end band with an error");
            wait_lock(3 * LOCK_CYCLES, settle);
            if (lock) fail("lock rose for a target outside the bands");
            return;
        end
        if (at_limit) fail("at_limit high for a target inside the bands");

        wait_lock(LOCK_CYCLES + PULL_CYCLES, settle);
        if (!lock) fail("no lock after the loop closed");
        if (settle < LOCK_CYCLES) fail($sformatf("lock %0d cycles after ota_en, before the quiet count", settle));

        repeat (40) @(posedge clk);
        #1;
        if (!lock || !ota_en) fail("lock or ota_en fell without a slip");

        // a forced error slips cycles, drops lock, and lock returns once quiet
        if (mode == SLIP) begin
            // 60 MHz puts the edges 10 cycles apart, inside the closeness rule
            slip_mhz = 60.0;
            cycles = 0;
            while (lock && cycles < 60) begin
                @(posedge clk);
                #1;
                cycles++;
            end
            slip_mhz = 0.0;
            if (lock) fail("lock held through a cycle slip");
            wait_lock(LOCK_CYCLES + PULL_CYCLES, settle);
            if (!lock) fail("no lock again after the slip");
            // the last slip edge comes at most 10 cycles before the error goes
            if (settle < LOCK_CYCLES - 12) fail("lock returned before the quiet count");
        end

        // en falling with the loop closed returns to reset
        if (mode == TOGGLE) begin
            en = 1'b0;
            #1;
            if (ota_en || lock) fail("ota_en or lock held after en fell");
            repeat (3) @(posedge clk);
            #(PERIOD_PS / 4);
            check_reset("after en fell in lock");
        end
    endtask

    // the last three put a band between the near and far limits
    real targets[6] = '{2320.0, 2400.0, 2480.0, 2418.0, 2530.0, 2265.0};
    real phases[2]  = '{0.1, 0.6};
    // Below band 0 and above band 7 by more than the accept window. The
    // loop pulls in 2170 and 2610 MHz, which LOCK must still not claim.
    real outside[4] = '{2100.0, 2700.0, 2170.0, 2610.0};
    // near band 0 and band 7, inside the pull range
    real ends[2]    = '{2190.0, 2590.0};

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
        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
