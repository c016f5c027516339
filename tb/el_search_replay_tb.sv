// ---------------------------------------------------------------------------
// el_search_replay_tb.sv   search driven by recorded beat levels
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module el_search_replay_tb;

    localparam int PERIOD_NS = 10;
    localparam int CYCLES    = 1024;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic [2:0] start_band;
    logic       beatf = 1'b0;
    logic       beatq = 1'b0;
    logic [2:0] band;
    logic       div_rst;
    logic       ota_en;
    logic       lock;
    logic       at_limit;
    logic       fail;

    logic [1:0] beats [CYCLES];
    int         cycles;
    string      stimulus;
    int         start;

    el_search dut (.*);

    always #(PERIOD_NS / 2) clk = ~clk;

    // Each line of the stimulus holds BEATF and BEATQ for one clock edge, and
    // each output line the band, div_rst, ota_en, lock, at_limit and fail
    // just after that edge.
    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "no +stimulus given");
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no +cycles given");
        if (!$value$plusargs("start=%d", start)) $fatal(1, "no +start given");
        $readmemb(stimulus, beats);
        start_band = start[2:0];
        repeat (2) @(posedge clk);
        #(PERIOD_NS / 4);
        en = 1'b1;
        for (int k = 0; k < cycles; k++) begin
            {beatf, beatq} = beats[k];
            @(posedge clk);
            #1;
            $display("%0d %0d %0d %0d %0d %0d", band, div_rst, ota_en, lock, at_limit, fail);
        end
        $finish;
    end

endmodule
