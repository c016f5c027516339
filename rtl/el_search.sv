// ---------------------------------------------------------------------------
// el_search.sv   VCO band search, divider restart and lock
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module el_search (
    input  logic       clk,
    input  logic       en,
    input  logic [2:0] start_band,
    input  logic       beatf,
    input  logic       beatq,
    output logic [2:0] band,
    output logic       div_rst,
    output logic       ota_en,
    output logic       lock,
    output logic       at_limit,
    output logic       fail
);

    // -----------------------------------------------------------------------
    // Timing in reference cycles
    // -----------------------------------------------------------------------

    localparam int unsigned STARTUP_CYCLES = 16;
    localparam int unsigned SETTLE_CYCLES  = 8;
    localparam int unsigned WINDOW_CYCLES  = 60;
    localparam int unsigned QUIET_CYCLES   = 15;
    localparam int unsigned HALF_CYCLES    = 19;
    localparam int unsigned NEAR_CYCLES    = 24;
    localparam int unsigned RESTART_CYCLES = 2;

    // LOCK waits for LOCK_CYCLES with BEATQ high and no beat edge after
    // ota_en. Searches from one band away close the loop by cycle 75 in the
    // lock runs and give their last beat edge at most 33 cycles later (the
    // model, at most 14 over every allowed start), so 48 gives LOCK by cycle
    // 156 of the 180 in 0.6 us. 48 is twice the accept gap, so a beat the
    // search would still reject cannot pass for quiet.
    localparam int unsigned LOCK_CYCLES    = 48;

    // fail is set when LOCK has not risen this long after the search ends
    localparam int unsigned FAIL_CYCLES    = 256;

    typedef enum logic [2:0] {
        WAIT,
        WINDOW,
        RESTART,
        CLOSED
    } state_t;

    // -----------------------------------------------------------------------
    // Reset synchroniser
    // -----------------------------------------------------------------------

    logic [1:0] reset_sync;
    logic       rst_n;

    always_ff @(posedge clk or negedge en) begin
        if (!en) reset_sync <= 2'b00;
        else     reset_sync <= {reset_sync[0], 1'b1};
    end

    assign rst_n = reset_sync[1];

    // -----------------------------------------------------------------------
    // Beat synchronisers and edges
    // -----------------------------------------------------------------------

    logic [2:0] beatf_sync;
    logic [2:0] beatq_sync;
    logic       edge_f;
    logic       edge_q;
    logic       any_edge;
    logic       vco_slow;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            beatf_sync <= 3'b000;
            beatq_sync <= 3'b000;
        end else begin
            beatf_sync <= {beatf_sync[1:0], beatf};
            beatq_sync <= {beatq_sync[1:0], beatq};
        end
    end

    assign edge_f   = beatf_sync[2] ^ beatf_sync[1];
    assign edge_q   = beatq_sync[2] ^ beatq_sync[1];
    assign any_edge = edge_f | edge_q;

    // A slow VCO turns the beats one way: BEATQ is high at a rising BEATF
    // edge, and BEATF is low at a rising BEATQ edge. The level of the other
    // beat at either edge gives the direction, a BEATF edge taking priority.
    assign vco_slow = edge_f ? ~(beatf_sync[1] ^ beatq_sync[1])
                             :  (beatf_sync[1] ^ beatq_sync[1]);

    // -----------------------------------------------------------------------
    // Search state
    // -----------------------------------------------------------------------

    state_t     state;
    logic [6:0] count;
    logic [4:0] quiet;
    logic [4:0] home_quiet;
    logic       seen_edge;
    logic       stepped;
    logic       last_up;
    logic       probing;

    logic       active;
    logic       pair;
    logic       far;
    logic       step_up;
    logic       at_end;
    logic       blocked;
    logic       reversal;
    logic       go_back;
    logic       go_far;
    logic       go_probe;
    logic       jump;
    logic       do_step;
    logic       last_step;
    logic       quiet_end;
    logic       accept;
    logic       held_high;
    logic       lock_rise;
    logic       slip;
    logic       timeout;
    logic [7:0] wait_count;

    // A pair of edges closer than QUIET_CYCLES is far off the target and
    // steps the band. A pair under HALF_CYCLES apart is more than half the
    // largest band step (65 MHz) off, so the next band towards the target is
    // nearer and is taken at once. A longer pair is within half a step, so
    // the next band is probed and the one with the longer gap, the nearer
    // one, is kept. NEAR_CYCLES without an edge accepts at once. A step that
    // ends the search restarts the divider on the same edge, because the
    // band it lands on needs no window of its own. A pair that asks for a
    // band past band 0 or band 7 ends the search there and sets at_limit.
    assign active    = state == WINDOW && count >= SETTLE_CYCLES;
    assign pair      = active && any_edge && seen_edge;
    assign far       = pair && quiet < QUIET_CYCLES;
    assign step_up   = probing ? ~last_up : vco_slow;
    assign at_end    = step_up ? band == 3'd7 : band == 3'd0;
    assign reversal  = stepped && step_up != last_up;
    assign go_back   = probing && pair && quiet <= home_quiet;
    assign go_far    = !probing && far && !at_end;
    assign go_probe  = !probing && pair && !far && !at_end && !reversal;
    assign blocked   = !probing && pair && at_end;
    assign jump      = go_probe && quiet < HALF_CYCLES;
    assign do_step   = go_back || go_far || go_probe;
    assign last_step = go_back || go_far && reversal || jump;
    assign quiet_end = quiet == (probing ? home_quiet : 5'(NEAR_CYCLES - 1));
    assign accept    = active && (quiet_end && !any_edge || count == SETTLE_CYCLES + WINDOW_CYCLES - 1)
                       || pair && !do_step || last_step;

    // Locked, BEATF sits at its threshold and BEATQ rests high a quarter
    // cycle from either threshold. A BEATF edge only restarts the quiet
    // count, because BEATF can ring about its threshold, while any BEATQ
    // edge is a slip. A hang-up near 180 degrees leaves BEATQ low.
    assign held_high = !any_edge && beatq_sync[1];
    assign lock_rise = state == CLOSED && ota_en && !lock && held_high && count == LOCK_CYCLES - 1;
    assign slip      = state == CLOSED && lock && edge_q;

    // The wait for LOCK starts when the search ends, at a limit too, and
    // stops while LOCK is high. A loss sets fail itself, so the count may
    // run on after one.
    assign timeout   = (state == RESTART || state == CLOSED) && !lock && !fail
                       && wait_count == 8'(FAIL_CYCLES - 1) && !lock_rise;

    // The band loads start_band on clock edges during reset, because an
    // asynchronous load of a pin value has no standard cell.
    always_ff @(posedge clk) begin
        if (!rst_n)       band <= start_band;
        else if (do_step) band <= step_up ? band + 1'b1 : band - 1'b1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= WAIT;
            count      <= '0;
            quiet      <= '0;
            home_quiet <= '0;
            seen_edge  <= 1'b0;
            stepped    <= 1'b0;
            last_up    <= 1'b0;
            probing    <= 1'b0;
            div_rst    <= 1'b0;
            ota_en     <= 1'b0;
            lock       <= 1'b0;
            at_limit   <= 1'b0;
            fail       <= 1'b0;
            wait_count <= '0;
        end else begin
            if ((state == RESTART || state == CLOSED) && !lock && !fail)
                wait_count <= wait_count + 1'b1;
            if (timeout || slip)
                fail <= 1'b1;

            case (state)
                // first window starts when the settle count of WINDOW ends
                WAIT: begin
                    count <= count + 1'b1;
                    if (count == STARTUP_CYCLES - SETTLE_CYCLES - 1) begin
                        state <= WINDOW;
                        count <= '0;
                    end
                end

                WINDOW: begin
                    count <= count + 1'b1;
                    if (active) begin
                        quiet <= any_edge ? '0 : quiet + 1'b1;
                        if (any_edge) seen_edge <= 1'b1;
                    end

                    // a search that ends at a limit leaves the loop open
                    if (accept) begin
                        state    <= RESTART;
                        count    <= '0;
                        div_rst  <= !blocked;
                        at_limit <= blocked;
                    end else if (do_step) begin
                        last_up    <= step_up;
                        stepped    <= 1'b1;
                        probing    <= go_probe;
                        count      <= '0;
                        quiet      <= '0;
                        seen_edge  <= 1'b0;
                        home_quiet <= quiet;
                    end
                end

                RESTART: begin
                    count <= count + 1'b1;
                    if (count == RESTART_CYCLES - 1) begin
                        state   <= CLOSED;
                        count   <= '0;
                        div_rst <= 1'b0;
                        ota_en  <= !at_limit;
                    end
                end

                // lock detection on the beats
                CLOSED: begin
                    if (!held_high)                count <= '0;
                    else if (count != LOCK_CYCLES) count <= count + 1'b1;

                    if (slip)           lock <= 1'b0;
                    else if (lock_rise) lock <= 1'b1;
                end

                default: begin
                    state <= CLOSED;
                end
            endcase
        end
    end

endmodule
