// =============================================================================
// tb_rctrim.sv  calibration search, rate and reset tests around the replica
// =============================================================================

`timescale 1ns/1ps

module tb_rctrim;

    // -------------------------------------------------------------------------
    // Bench constants
    // -------------------------------------------------------------------------
    localparam int         CAL_CLOCKS       = 54;
    localparam int         DISCHARGE_CLOCKS = 4;
    localparam int         CHARGE_CLOCKS    = 12;
    localparam int         SEARCH_STEPS     = 3;
    localparam int         HOLD_CLOCKS      = 20;
    localparam int         HALT_CLOCKS      = 4;
    localparam int         HELD_CLOCKS      = 100;
    localparam logic [2:0] RESET_CODE       = 3'd3;
    localparam real        BOUNDARY_MARGIN  = 1.0e-3;
    localparam real        FACTOR_LOW       = 0.70;
    localparam real        FACTOR_HIGH      = 1.40;
    localparam int         RESETS           = 400;
    localparam int         MAX_RUN_CLOCKS   = 80;
    localparam int         MAX_LOW_CLOCKS   = 3;
    localparam logic [31:0] SEED            = 32'h0000_2f3d;
    localparam real        TIME_TOLERANCE   = 0.001;

    localparam logic [1:0] RATE_2MHZ     = 2'b00;
    localparam logic [1:0] RATE_4MHZ     = 2'b01;
    localparam logic [1:0] RATE_8MHZ     = 2'b10;
    localparam logic [1:0] RATE_RESERVED = 2'b11;

    // Clocks after release at which RATE moves with RSTN high: the first
    // discharge, a charge, a halt pending at the first comparator clock, just
    // after that clock, and after READY
    localparam int CHANGE_MOMENTS = 5;

    function automatic int change_clock(input int moment);
        case (moment)
            0:       return 3;
            1:       return 12;
            2:       return 16;
            3:       return 19;
            default: return 60;
        endcase
    endfunction

    logic       clk = 1'b0;
    logic       rst_n;
    logic [1:0] rate = RATE_4MHZ;
    logic       dec;
    logic [2:0] trim;
    logic       en4;
    logic       en2;
    logic       en8;
    logic       charge;
    logic       clkc_en;
    logic       replica_en;
    logic       ready;
    logic       clkc;
    real        rcfactor = 1.0;

    int failures        = 0;
    int unknown_outputs = 0;
    int rate_codes      = 0;
    int rate_changes    = 0;

    rctrim dut (.*);

    replica_model replica (.rcfactor, .replica_en, .charge, .clkc, .trim, .en4, .en2, .dec);

    assign clkc = clk & clkc_en;

    // -------------------------------------------------------------------------
    // Clock
    // -------------------------------------------------------------------------
    // The half period is read at every edge, so a new rate takes effect from
    // the edge after the one already scheduled.
    longint half_ps      = 125000;
    longint next_edge_ps = 125000;

    function automatic longint now_ps();
        return longint'($realtime * 1000.0 + 0.5);
    endfunction

    initial begin
        forever begin
            next_edge_ps = now_ps() + half_ps;
            #(half_ps / 1000.0);
            clk = ~clk;
        end
    end

    function automatic real period_ns();
        return 2.0 * half_ps / 1000.0;
    endfunction

    function automatic longint rate_period_ps(input logic [1:0] code);
        case (code)
            RATE_2MHZ: return 500000;
            RATE_8MHZ: return 125000;
            default:   return 250000;
        endcase
    endfunction

    function automatic string rate_name(input logic [1:0] code);
        case (code)
            RATE_2MHZ: return "2 MHz";
            RATE_4MHZ: return "4 MHz";
            RATE_8MHZ: return "8 MHz";
            default:   return "reserved";
        endcase
    endfunction

    // {en4, en2, en8}
    function automatic logic [2:0] enables(input logic [1:0] code);
        case (code)
            RATE_2MHZ: return 3'b110;
            RATE_4MHZ: return 3'b100;
            RATE_8MHZ: return 3'b001;
            default:   return 3'b000;
        endcase
    endfunction

    function automatic int subbanks(input logic [1:0] code);
        logic [2:0] bits;
        bits = enables(code);
        return replica.subbanks(bits[2], bits[1]);
    endfunction

    // -------------------------------------------------------------------------
    // Reporting
    // -------------------------------------------------------------------------
    task automatic fail(input string what);
        failures++;
        $display("FAIL %s, at %0.3f ns, rate %b, factor %0.5f", what, $realtime, rate, rcfactor);
    endtask

    // Icarus 13 gives $isunknown of a concatenation as 1, so the XOR
    // reduction is used instead.
    function automatic logic any_unknown();
        return (^{trim, en4, en2, en8, charge, clkc_en, replica_en, ready}) === 1'bx;
    endfunction

    function automatic string outputs();
        return $sformatf("code %b enables %b%b%b charge %b clkc_en %b replica_en %b ready %b",
                         trim, en4, en2, en8, charge, clkc_en, replica_en, ready);
    endfunction

    function automatic logic at_clocks(input realtime since_ns, input int clocks);
        real late_ns;
        late_ns = $realtime - since_ns - clocks * period_ns();
        return since_ns >= 0.0 && late_ns < TIME_TOLERANCE && late_ns > -TIME_TOLERANCE;
    endfunction

    function automatic real clocks_since(input realtime since_ns);
        return ($realtime - since_ns) / period_ns();
    endfunction

    // -------------------------------------------------------------------------
    // Reference search
    // -------------------------------------------------------------------------
    // The search ends on the largest code whose replica crosses the threshold
    // within the charge, or on code 0 when none does.
    function automatic logic [2:0] expected_code(input real factor, input logic [1:0] code_rate);
        expected_code = 3'd0;
        for (int code = 0; code < 8; code++)
            if (replica.crosses(factor, code, subbanks(code_rate), period_ns())) expected_code = code[2:0];
    endfunction

    function automatic logic [2:0] expected_trial(input logic [2:0] code, input int step);
        logic [2:0] kept;
        kept = code & ~(3'b111 >> step);
        return kept | (3'b100 >> step);
    endfunction

    // -------------------------------------------------------------------------
    // Rate bookkeeping
    // -------------------------------------------------------------------------
    // The logic takes RATE at every clock edge until two edges after RSTN
    // rises, and compares it from the rise of RSTN on. A run is held when RATE
    // at the rise differs from the last value taken, when it is reserved, or
    // when RATE moves with RSTN high. held_ns is when the hold was caused.
    int         released_edges = 0;
    logic [1:0] model_taken    = RATE_4MHZ;
    logic [1:0] taken_rate     = RATE_4MHZ;
    logic       held           = 1'b0;
    logic       held_on_release;
    realtime    held_ns        = -1.0;

    always @(negedge rst_n) released_edges = 0;

    always @(posedge clk) begin
        if (rst_n !== 1'b1 || released_edges < 2) model_taken = rate;
        if (rst_n === 1'b1 && released_edges < 2) released_edges++;
    end

    always @(rate) begin
        if (rst_n === 1'b1 && !held) begin
            held    = 1'b1;
            held_ns = $realtime;
        end
    end

    always @(posedge rst_n) begin
        taken_rate      = rate;
        held            = rate != model_taken || rate == RATE_RESERVED;
        held_on_release = held;
        held_ns         = $realtime;
    end

    task automatic set_rate(input logic [1:0] code);
        rate = code;
        if (code != RATE_RESERVED) half_ps = rate_period_ps(code) / 2;
    endtask

    // -------------------------------------------------------------------------
    // Unknown outputs
    // -------------------------------------------------------------------------
    logic reset_seen = 1'b0;

    always @(negedge rst_n) reset_seen = 1'b1;

    always @(clk) begin
        if (reset_seen && any_unknown()) begin
            unknown_outputs++;
            $display("UNKNOWN %s, at %0.3f ns", outputs(), $realtime);
        end
    end

    // -------------------------------------------------------------------------
    // Search sequence
    // -------------------------------------------------------------------------
    // Every release starts a new run. Delayed checks compare the run number,
    // so a reset between an event and its check cancels the check.
    int         run = 0;
    int         edges;
    int         pulses;
    int         readies = 0;
    int         ready_edges;
    logic [2:0] reference;
    realtime    discharge_ns = -1.0;
    realtime    charge_ns    = -1.0;
    realtime    compare_ns   = -1.0;
    realtime    ready_fell_ns = -1.0;
    logic       ready_last    = 1'bx;

    always @(negedge rst_n) begin
        discharge_ns = -1.0;
        charge_ns    = -1.0;
        compare_ns   = -1.0;
    end

    always @(negedge rst_n) begin
        #1;
        if (rst_n === 1'b0 && {trim, charge, clkc_en, replica_en, ready} !== {RESET_CODE, 4'b0000})
            fail($sformatf("in reset %s", outputs()));
    end

    always @(posedge rst_n) begin
        run++;
        edges     = 0;
        pulses    = 0;
        reference = expected_code(rcfactor, rate);
    end

    always @(posedge clk) if (rst_n === 1'b1) edges++;

    always @(posedge replica_en) begin
        discharge_ns = $realtime;
        if (held_on_release && rst_n === 1'b1) fail("replica enabled in a held run");
    end

    always @(negedge replica_en) begin
        int this_run;
        this_run = run;
        #1;
        if (run == this_run && rst_n === 1'b1 && !held && ready !== 1'b1) fail("replica powered down before ready");
    end

    always @(posedge charge) begin
        if (replica_en !== 1'b1) fail("charge with the replica powered down");
        if (!at_clocks(discharge_ns, DISCHARGE_CLOCKS))
            fail($sformatf("charge after %0.2f clocks of discharge, not %0d", clocks_since(discharge_ns), DISCHARGE_CLOCKS));
        charge_ns = $realtime;
    end

    // CHARGE stays high through the clock after the comparison, so the
    // discharge cannot race the decision.
    always @(negedge charge) begin
        if (rst_n === 1'b1 && !held) begin
            if (!at_clocks(compare_ns, 1))
                fail($sformatf("charge ended %0.2f clocks after the comparator clock, not 1", clocks_since(compare_ns)));
            discharge_ns = $realtime;
        end
    end

    always @(posedge clkc) begin
        int         this_run;
        int         step;
        logic [2:0] trial;
        this_run = run;
        step     = pulses;
        trial    = trim;
        pulses++;
        if (charge !== 1'b1 || replica_en !== 1'b1) fail("comparator clock without a charged replica");
        else if (!at_clocks(charge_ns, CHARGE_CLOCKS))
            fail($sformatf("comparator clock after %0.2f clocks of charge, not %0d", clocks_since(charge_ns), CHARGE_CLOCKS));
        if (step >= SEARCH_STEPS) fail($sformatf("comparator clock %0d of a %0d-step search", step + 1, SEARCH_STEPS));
        else if (trial !== expected_trial(reference, step))
            fail($sformatf("trial code %b in step %0d, not %b", trial, step + 1, expected_trial(reference, step)));
        compare_ns = $realtime;

        // decision of the model against the reference
        #(period_ns() / 2.0);
        if (run == this_run && rst_n === 1'b1 && step < SEARCH_STEPS
            && dec !== replica.crosses(rcfactor, int'(trial), subbanks(taken_rate), period_ns()))
            fail($sformatf("replica decision %b on code %b, reference %b", dec, trial,
                           replica.crosses(rcfactor, int'(trial), subbanks(taken_rate), period_ns())));
    end

    always @(posedge ready) begin
        int this_run;
        this_run = run;
        if (rst_n === 1'b1) begin
            readies++;
            ready_edges = edges;
            if (held) fail("ready rose in a held run");
            if (edges != CAL_CLOCKS) fail($sformatf("ready after %0d clocks, not %0d", edges, CAL_CLOCKS));
            if (pulses != SEARCH_STEPS) fail($sformatf("%0d comparator clocks, not %0d", pulses, SEARCH_STEPS));
            #1;
            if (run == this_run && rst_n === 1'b1) begin
                if (trim !== reference) fail($sformatf("code %b, reference %b", trim, reference));
                if (replica_en !== 1'b0) fail("replica still enabled with ready");
            end
        end
    end

    always @(negedge ready) if (rst_n === 1'b1 && !held) fail("ready fell without a reset or a RATE change");

    always @(ready) begin
        if (ready_last === 1'b1 && ready !== 1'b1) ready_fell_ns = $realtime;
        ready_last = ready;
    end

    // -------------------------------------------------------------------------
    // Checks on every edge
    // -------------------------------------------------------------------------
    always @(clkc_en) if (rst_n === 1'b1 && clk !== 1'b0) fail("clkc_en changed while clk was high");

    always @(trim) if (rst_n === 1'b1 && charge === 1'b1) fail("code changed while charging");

    // An enable that moves in the same step as READY falls moved with READY
    // high at the pins.
    always @(en4, en2, en8) begin
        if (reset_seen && (ready === 1'b1 || ready_fell_ns == $realtime))
            fail($sformatf("enables changed to %b%b%b while ready was high", en4, en2, en8));
    end

    // after ready, sampled mid-clock
    always @(negedge clk) begin
        if (rst_n === 1'b1 && ready === 1'b1
            && {trim, en4, en2, en8, charge, clkc_en, replica_en} !== {reference, enables(taken_rate), 3'b000})
            fail($sformatf("after ready %s", outputs()));
    end

    // in reset the enables follow RATE
    always @(negedge clk) begin
        if (rst_n === 1'b0 && {en4, en2, en8} !== enables(rate))
            fail($sformatf("in reset %s", outputs()));
    end

    // a held run is quiet from a few clocks after its cause until the reset
    always @(negedge clk) begin
        if (rst_n === 1'b1 && held && $realtime - held_ns > HALT_CLOCKS * period_ns()
            && {charge, clkc_en, replica_en, ready} !== 4'b0000)
            fail($sformatf("%0.1f clocks into a hold %s", clocks_since(held_ns), outputs()));
    end

    // -------------------------------------------------------------------------
    // Directed searches
    // -------------------------------------------------------------------------
    // Reset is asserted and released between clock edges, on the high half
    // for even cases and on the low half for odd ones. RATE and the clock
    // change while reset is low.
    task automatic restart(input logic [1:0] code, input real factor, input int index);
        real offset;
        offset = (index % 2 == 0) ? 0.3 : 0.8;

        @(posedge clk);
        #(offset * period_ns());
        rst_n    = 1'b0;
        rcfactor = factor;
        #1;
        set_rate(code);
        repeat (2) @(posedge clk);
        #(offset * period_ns());
        rst_n = 1'b1;
    endtask

    task automatic search(input logic [1:0] code, input real factor, input int index);
        restart(code, factor, index);

        for (int clock = 0; clock < CAL_CLOCKS + 4 && ready !== 1'b1; clock++) @(posedge clk);
        if (ready !== 1'b1) fail("no ready");
        #1;
        $display("search rate %b factor %0.5f code %0d reference %0d clocks %0d", code, factor, trim, reference, ready_edges);

        repeat (HOLD_CLOCKS) @(posedge clk);
        #1;
        if ({trim, en4, en2, en8, charge, clkc_en, replica_en, ready} !== {reference, enables(code), 4'b0001})
            fail($sformatf("%0d clocks after ready %s", HOLD_CLOCKS, outputs()));
        if (pulses != SEARCH_STEPS) fail($sformatf("%0d comparator clocks by the end of the hold", pulses));
    endtask

    // every code at its centre, both sides of every boundary, both ends of the
    // kit's range and the typical factor, with the clock of the rate
    // The factors are listed first, because Icarus 13 crashed when an automatic
    // task passed index++ to another.
    task automatic directed_searches(input logic [1:0] code);
        real factors[$];
        int  banks;
        real clock_ns;
        banks    = subbanks(code);
        clock_ns = rate_period_ps(code) / 1000.0;
        for (int cells = 0; cells < 8; cells++)
            factors.push_back(replica.boundary_factor(cells + 0.5, banks, clock_ns));
        for (int cells = 1; cells < 8; cells++) begin
            factors.push_back(replica.boundary_factor(cells, banks, clock_ns) * (1.0 - BOUNDARY_MARGIN));
            factors.push_back(replica.boundary_factor(cells, banks, clock_ns) * (1.0 + BOUNDARY_MARGIN));
        end
        factors.push_back(FACTOR_LOW);
        factors.push_back(FACTOR_HIGH);
        factors.push_back(1.0);

        foreach (factors[index]) search(code, factors[index], index);
        rate_codes++;
    endtask

    // -------------------------------------------------------------------------
    // Reserved code and RATE changes with RSTN high
    // -------------------------------------------------------------------------
    // Nothing may start on the reserved code, and the enables stay low.
    task automatic reserved_code();
        restart(RATE_RESERVED, 1.0, 0);
        repeat (CAL_CLOCKS + HOLD_CLOCKS) @(posedge clk);
        #1;
        if ({trim, en4, en2, en8, charge, clkc_en, replica_en, ready} !== {RESET_CODE, 7'b0000000})
            fail($sformatf("%0d clocks on the reserved code %s", CAL_CLOCKS + HOLD_CLOCKS, outputs()));
        if (pulses != 0) fail($sformatf("%0d comparator clocks on the reserved code", pulses));
        $display("reserved code held %0d clocks", CAL_CLOCKS + HOLD_CLOCKS);
        rate_codes++;
    endtask

    // RATE moves at a clock of the run and moves back later, while the clock
    // keeps the old rate. READY must fall within HALT_CLOCKS, stay low and
    // leave the enables as they were until RSTN is cycled.
    task automatic rate_change(input logic [1:0] from, input logic [1:0] to, input int at_clock);
        logic [2:0] enables_before;
        logic       ready_seen;
        int         ready_low_clocks;
        restart(from, 1.0, at_clock);
        repeat (at_clock) @(posedge clk);
        #(0.4 * period_ns());
        enables_before = {en4, en2, en8};
        ready_seen = ready;
        rate = to;

        ready_low_clocks = -1;
        for (int clock = 0; clock < HELD_CLOCKS; clock++) begin
            @(negedge clk);
            if (ready !== 1'b0 && clock >= HALT_CLOCKS) fail($sformatf("ready high %0d clocks after RATE moved", clock));
            if (ready === 1'b0 && ready_low_clocks < 0) ready_low_clocks = clock;
            if ({en4, en2, en8} !== enables_before) fail($sformatf("enables moved with RSTN high %s", outputs()));
            if (clock == HELD_CLOCKS / 2) rate = from;
        end
        if ({charge, clkc_en, replica_en, ready} !== 4'b0000)
            fail($sformatf("%0d clocks after RATE moved %s", HELD_CLOCKS, outputs()));
        $display("rate change %b to %b at clock %0d ready %0d low after %0d clocks", from, to, at_clock,
                 ready_seen, ready_low_clocks);
        rate_changes++;

        // a search at the new rate once RSTN has been cycled
        if (to != RATE_RESERVED) search(to, 1.0, at_clock + 1);
    endtask

    task automatic rate_changes_with_reset_high();
        for (int from = 0; from < 3; from++)
            for (int to = 0; to < 4; to++)
                if (to != from)
                    for (int moment = 0; moment < CHANGE_MOMENTS; moment++)
                        rate_change(2'(from), 2'(to), change_clock(moment));
    endtask

    // -------------------------------------------------------------------------
    // Reset test
    // -------------------------------------------------------------------------
    // Reset falls and rises at times drawn from a Galois LFSR with a fixed
    // seed, anywhere in a search and between clock edges. Some low phases move
    // RATE and the clock, some runs move RATE with RSTN high, and every search
    // that reaches READY is checked as above.
    logic [31:0] lfsr = SEED;

    function automatic int draw(input int range);
        for (int shift = 0; shift < 32; shift++)
            lfsr = lfsr[0] ? (lfsr >> 1) ^ 32'hA300_0000 : lfsr >> 1;
        return lfsr % range;
    endfunction

    // true when the time t_ps falls on a clock edge, with the half period held
    function automatic logic on_edge(input longint t_ps);
        if (t_ps < next_edge_ps) return 1'b0;
        return (t_ps - next_edge_ps) % half_ps == 0;
    endfunction

    // A reset or RATE edge on a clock edge would race the flops and the edge
    // count, so such a delay is made 1 ps longer.
    function automatic int off_edge(input int delay_ps);
        return on_edge(now_ps() + longint'(delay_ps)) ? delay_ps + 1 : delay_ps;
    endfunction

    task automatic wait_ps(input int delay_ps);
        #(off_edge(delay_ps) / 1000.0);
    endtask

    function automatic logic [1:0] draw_rate();
        int pick;
        pick = draw(16);
        return pick == 0 ? RATE_RESERVED : 2'(pick % 3);
    endfunction

    task automatic reset_test();
        int in_search;
        int after_ready;
        int before_search;
        int readies_before;
        int held_runs;
        int low_moves;
        int high_moves;
        int low_ps;
        int split_ps;
        int run_ps;
        in_search      = 0;
        after_ready    = 0;
        before_search  = 0;
        readies_before = readies;
        held_runs      = 0;
        low_moves      = 0;
        high_moves     = 0;

        for (int count = 0; count < RESETS; count++) begin
            run_ps = draw(MAX_RUN_CLOCKS * 2 * int'(half_ps)) + 1;

            // a RATE change with RSTN high, partway into the run
            if (draw(8) == 0) begin
                split_ps = draw(run_ps) + 1;
                wait_ps(split_ps);
                rate = draw_rate();
                high_moves++;
                run_ps = run_ps - split_ps + 1;
            end
            wait_ps(run_ps);

            if (held)                      held_runs++;
            else if (replica_en === 1'b1)  in_search++;
            else if (ready === 1'b1)       after_ready++;
            else                           before_search++;
            rst_n    = 1'b0;
            rcfactor = FACTOR_LOW + (FACTOR_HIGH - FACTOR_LOW) * draw(1000) / 1000.0;

            // a new rate and clock, partway into the low phase
            low_ps = draw(MAX_LOW_CLOCKS * 2 * int'(half_ps)) + 2;
            if (draw(3) == 0) begin
                split_ps = draw(low_ps - 1) + 1;
                wait_ps(split_ps);
                set_rate(draw_rate());
                low_moves++;
                low_ps = low_ps - split_ps + 1;
            end
            wait_ps(low_ps);
            rst_n = 1'b1;
        end

        wait_ps(2 * int'(half_ps) / 3);
        rst_n = 1'b0;
        #1;
        set_rate(RATE_4MHZ);
        repeat (2) @(posedge clk);
        wait_ps(2 * int'(half_ps) / 3);
        rst_n = 1'b1;
        for (int clock = 0; clock < CAL_CLOCKS + 4 && ready !== 1'b1; clock++) @(posedge clk);
        if (ready !== 1'b1) fail("no ready after the last reset");
        repeat (4) @(posedge clk);

        $display("resets %0d in a search %0d after ready %0d before the search %0d held %0d searches done %0d",
                 RESETS, in_search, after_ready, before_search, held_runs, readies - readies_before);
        $display("rate moves with reset low %0d with reset high %0d", low_moves, high_moves);
        if (in_search == 0 || after_ready == 0 || before_search == 0 || held_runs == 0)
            fail("the reset test missed a phase of the search");
        if (low_moves == 0 || high_moves == 0) fail("the reset test moved no RATE");
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    initial begin
        real      factor;
        int       code;
        logic [1:0] one_rate;

        // first reset from an unknown start, between clock edges
        #10;
        rst_n = 1'b0;
        #1;
        if (any_unknown()) fail($sformatf("unknown output in the first reset, %s", outputs()));

        if ($value$plusargs("rcfactor=%f", factor)) begin
            one_rate = $value$plusargs("rate=%d", code) ? code[1:0] : RATE_4MHZ;
            search(one_rate, factor, 0);
        end else begin
            directed_searches(RATE_4MHZ);
            directed_searches(RATE_2MHZ);
            directed_searches(RATE_8MHZ);
            reserved_code();
            rate_changes_with_reset_high();
            reset_test();
        end

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("rate_codes = %0d", rate_codes);
        $display("rate_changes = %0d", rate_changes);
        $finish;
    end

    // The limit counts simulated time, enough for every case above.
    initial begin
        #(40_000_000.0);
        $fatal(1, "the bench ran past 40 ms");
    end

endmodule
