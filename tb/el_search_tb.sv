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
    localparam int  PERIOD_PS      = 3333;
    localparam int  LIMIT_CYCLES   = 16 + 8 * 68 + 4;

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

    // The beat phase turns at the reference-frequency error of the selected band
    real target_mhz;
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

    always #100 begin
        beat_turns = beat_turns + (band_mhz(band) - target_mhz) / DIVIDE * 1e-4;
        beat_turns = beat_turns - $floor(beat_turns);
    end

    // slow VCO: BEATQ high at a rising BEATF edge
    assign beatf = beat_turns < 0.5;
    assign beatq = beat_turns >= 0.25 && beat_turns < 0.75;

    // -----------------------------------------------------------------------
    // Checks
    // -----------------------------------------------------------------------

    int failures = 0;
    int cases = 0;
    int unknown_outputs = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL target %0.0f MHz start %0d: %s", target_mhz, start_band, what);
    endtask

    task automatic reset_test;
        en = 1'b0;
        repeat (3) @(posedge clk);
        #(PERIOD_PS / 4);
        if ((^{band, div_rst, ota_en, lock}) === 1'bx) begin
            unknown_outputs++;
            $display("FAIL unknown output in reset: %b", {band, div_rst, ota_en, lock});
        end
        if (band !== start_band || div_rst !== 1'b0 || ota_en !== 1'b0 || lock !== 1'b0)
            fail("outputs in reset are not start_band and low");
    endtask

    task automatic run_case(input real target, input int start, input real phase);
        int   cycles;
        int   steps;
        real  error_mhz;
        logic [2:0] previous;
        logic       rose;

        target_mhz = target;
        start_band = start[2:0];
        beat_turns = phase;
        reset_test();
        en = 1'b1;
        cycles = 0;
        steps = 0;
        previous = band;
        rose = 1'b0;

        while (!lock && cycles < LIMIT_CYCLES) begin
            @(posedge clk);
            #1;
            cycles++;
            if ((^{band, div_rst, ota_en, lock}) === 1'bx) begin
                unknown_outputs++;
                fail($sformatf("unknown output during the search %b %b %b %b", band, div_rst, ota_en, lock));
            end
            if (band != previous) begin
                steps++;
                if ((band > previous) != (band_mhz(previous) < target_mhz))
                    fail($sformatf("stepped away from the target at band %0d", previous));
                previous = band;
            end
            if (div_rst) rose = 1'b1;
            if (ota_en !== lock) fail("ota_en and lock differ");
        end

        cases++;
        error_mhz = band_mhz(band) - target_mhz;
        if (!lock) fail("no lock within the cycle limit");
        if (!rose) fail("no divider restart before lock");
        if (div_rst) fail("divider still in reset at lock");
        if (cycles < 16) fail("locked before the start-up wait");
        if (!acceptable(band))
            fail($sformatf("accepted band %0d is %0.1f MHz off, not the nearest", band, error_mhz));

        repeat (40) @(posedge clk);
        if (!lock || band != previous) fail("lock or band moved after lock");
    endtask

    // the last three put a band between the near and far limits
    real targets[6] = '{2320.0, 2400.0, 2480.0, 2418.0, 2530.0, 2265.0};
    real phases[2]  = '{0.1, 0.6};

    initial begin
        beat_turns = 0.0;
        target_mhz = 2400.0;
        foreach (targets[t])
            for (int start = 0; start < 8; start++)
                foreach (phases[p])
                    run_case(targets[t], start, phases[p]);
        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
