// =============================================================================
// tb_rctrim.sv  calibration search and reset test around the replica model
// =============================================================================

`timescale 1ns/1ps

module tb_rctrim;

    // -------------------------------------------------------------------------
    // Bench constants
    // -------------------------------------------------------------------------
    localparam real        PERIOD_NS        = 250.0;
    localparam int         PERIOD_PS        = 250000;
    localparam longint     HALF_PERIOD_PS   = 125000;
    localparam int         CAL_CLOCKS       = 54;
    localparam int         DISCHARGE_CLOCKS = 4;
    localparam int         CHARGE_CLOCKS    = 12;
    localparam int         SEARCH_STEPS     = 3;
    localparam int         HOLD_CLOCKS      = 20;
    localparam logic [2:0] RESET_CODE       = 3'd3;
    localparam real        BOUNDARY_MARGIN  = 1.0e-3;
    localparam real        FACTOR_LOW       = 0.70;
    localparam real        FACTOR_HIGH      = 1.40;
    localparam int         RESETS           = 400;
    localparam int         MAX_RUN_CLOCKS   = 80;
    localparam int         MAX_LOW_PS       = 3 * PERIOD_PS;
    localparam logic [31:0] SEED            = 32'h0000_2f3d;
    localparam real        TIME_TOLERANCE   = 0.001;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       dec;
    logic [2:0] trim;
    logic       charge;
    logic       clkc_en;
    logic       replica_en;
    logic       ready;
    logic       clkc;
    real        rcfactor = 1.0;

    int failures        = 0;
    int unknown_outputs = 0;

    rctrim dut (.*);

    replica_model replica (.rcfactor, .replica_en, .charge, .clkc, .trim, .dec);

    assign clkc = clk & clkc_en;

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // -------------------------------------------------------------------------
    // Reporting
    // -------------------------------------------------------------------------
    task automatic fail(input string what);
        failures++;
        $display("FAIL %s, at %0.3f ns, factor %0.5f", what, $realtime, rcfactor);
    endtask

    // Icarus 13 gives $isunknown of a concatenation as 1, so the XOR
    // reduction is used instead.
    function automatic logic any_unknown();
        return (^{trim, charge, clkc_en, replica_en, ready}) === 1'bx;
    endfunction

    function automatic string outputs();
        return $sformatf("code %b charge %b clkc_en %b replica_en %b ready %b",
                         trim, charge, clkc_en, replica_en, ready);
    endfunction

    function automatic logic at_clocks(input realtime since_ns, input int clocks);
        real late_ns;
        late_ns = $realtime - since_ns - clocks * PERIOD_NS;
        return since_ns >= 0.0 && late_ns < TIME_TOLERANCE && late_ns > -TIME_TOLERANCE;
    endfunction

    function automatic real clocks_since(input realtime since_ns);
        return ($realtime - since_ns) / PERIOD_NS;
    endfunction

    // -------------------------------------------------------------------------
    // Reference search
    // -------------------------------------------------------------------------
    // The search ends on the largest code whose replica crosses the threshold
    // within the charge, or on code 0 when none does.
    function automatic logic [2:0] expected_code(input real factor);
        expected_code = 3'd0;
        for (int code = 0; code < 8; code++)
            if (replica.crosses(factor, code)) expected_code = code[2:0];
    endfunction

    function automatic logic [2:0] expected_trial(input logic [2:0] code, input int step);
        logic [2:0] kept;
        kept = code & ~(3'b111 >> step);
        return kept | (3'b100 >> step);
    endfunction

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
        reference = expected_code(rcfactor);
    end

    always @(posedge clk) if (rst_n === 1'b1) edges++;

    always @(posedge replica_en) discharge_ns = $realtime;

    always @(negedge replica_en) begin
        int this_run;
        this_run = run;
        #1;
        if (run == this_run && rst_n === 1'b1 && ready !== 1'b1) fail("replica powered down before ready");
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
        if (rst_n === 1'b1) begin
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
        #(PERIOD_NS / 2.0);
        if (run == this_run && rst_n === 1'b1 && step < SEARCH_STEPS && dec !== replica.crosses(rcfactor, int'(trial)))
            fail($sformatf("replica decision %b on code %b, reference %b", dec, trial, replica.crosses(rcfactor, int'(trial))));
    end

    always @(posedge ready) begin
        int this_run;
        this_run = run;
        if (rst_n === 1'b1) begin
            readies++;
            ready_edges = edges;
            if (edges != CAL_CLOCKS) fail($sformatf("ready after %0d clocks, not %0d", edges, CAL_CLOCKS));
            if (pulses != SEARCH_STEPS) fail($sformatf("%0d comparator clocks, not %0d", pulses, SEARCH_STEPS));
            #1;
            if (run == this_run && rst_n === 1'b1) begin
                if (trim !== reference) fail($sformatf("code %b, reference %b", trim, reference));
                if (replica_en !== 1'b0) fail("replica still enabled with ready");
            end
        end
    end

    always @(negedge ready) if (rst_n === 1'b1) fail("ready fell without a reset");

    // -------------------------------------------------------------------------
    // Checks on every edge
    // -------------------------------------------------------------------------
    always @(clkc_en) if (rst_n === 1'b1 && clk !== 1'b0) fail("clkc_en changed while clk was high");

    always @(trim) if (rst_n === 1'b1 && charge === 1'b1) fail("code changed while charging");

    // after ready, sampled mid-clock
    always @(negedge clk) begin
        if (rst_n === 1'b1 && ready === 1'b1 && {trim, charge, clkc_en, replica_en} !== {reference, 3'b000})
            fail($sformatf("after ready %s", outputs()));
    end

    // -------------------------------------------------------------------------
    // Directed searches
    // -------------------------------------------------------------------------
    // Reset is asserted and released between clock edges, on the high half
    // for even cases and on the low half for odd ones.
    task automatic search(input real factor, input int index);
        realtime offset_ns;
        offset_ns = (index % 2 == 0) ? 0.3 * PERIOD_NS : 0.8 * PERIOD_NS;

        @(posedge clk);
        #(offset_ns);
        rst_n    = 1'b0;
        rcfactor = factor;
        repeat (2) @(posedge clk);
        #(offset_ns);
        rst_n = 1'b1;

        for (int clock = 0; clock < CAL_CLOCKS + 4 && ready !== 1'b1; clock++) @(posedge clk);
        if (ready !== 1'b1) fail("no ready");
        #1;
        $display("search factor %0.5f code %0d reference %0d clocks %0d", factor, trim, reference, ready_edges);

        repeat (HOLD_CLOCKS) @(posedge clk);
        #1;
        if ({trim, charge, clkc_en, replica_en, ready} !== {reference, 4'b0001})
            fail($sformatf("%0d clocks after ready %s", HOLD_CLOCKS, outputs()));
        if (pulses != SEARCH_STEPS) fail($sformatf("%0d comparator clocks by the end of the hold", pulses));
    endtask

    // every code at its centre, both sides of every boundary, both ends of the
    // kit's range and the typical factor
    // The factors are listed first, because Icarus 13 crashed when an automatic
    // task passed index++ to another.
    task automatic directed_searches();
        real factors[$];
        for (int code = 0; code < 8; code++)
            factors.push_back(replica.boundary_factor(code + 0.5));
        for (int code = 1; code < 8; code++) begin
            factors.push_back(replica.boundary_factor(code) * (1.0 - BOUNDARY_MARGIN));
            factors.push_back(replica.boundary_factor(code) * (1.0 + BOUNDARY_MARGIN));
        end
        factors.push_back(FACTOR_LOW);
        factors.push_back(FACTOR_HIGH);
        factors.push_back(1.0);

        foreach (factors[index]) search(factors[index], index);
    endtask

    // -------------------------------------------------------------------------
    // Reset test
    // -------------------------------------------------------------------------
    // Reset falls and rises at times drawn from a Galois LFSR with a fixed
    // seed, anywhere in a search and between clock edges, and every search
    // that reaches READY is checked as above.
    logic [31:0] lfsr = SEED;

    function automatic int draw(input int range);
        for (int shift = 0; shift < 32; shift++)
            lfsr = lfsr[0] ? (lfsr >> 1) ^ 32'hA300_0000 : lfsr >> 1;
        return lfsr % range;
    endfunction

    // A reset edge on a clock edge would race the flops and the edge count,
    // so such a delay is made 1 ps longer.
    function automatic int off_edge(input int delay_ps);
        longint now_ps;
        now_ps = longint'($realtime * 1000.0 + 0.5);
        return ((now_ps + longint'(delay_ps)) % HALF_PERIOD_PS == 0) ? delay_ps + 1 : delay_ps;
    endfunction

    task automatic reset_test();
        int in_search;
        int after_ready;
        int before_search;
        int readies_before;
        in_search      = 0;
        after_ready    = 0;
        before_search  = 0;
        readies_before = readies;

        for (int count = 0; count < RESETS; count++) begin
            #(off_edge(draw(MAX_RUN_CLOCKS * PERIOD_PS) + 1) / 1000.0);
            if (replica_en === 1'b1)  in_search++;
            else if (ready === 1'b1)  after_ready++;
            else                      before_search++;
            rst_n    = 1'b0;
            rcfactor = FACTOR_LOW + (FACTOR_HIGH - FACTOR_LOW) * draw(1000) / 1000.0;

            #(off_edge(draw(MAX_LOW_PS) + 1) / 1000.0);
            rst_n = 1'b1;
        end

        for (int clock = 0; clock < CAL_CLOCKS + 4 && ready !== 1'b1; clock++) @(posedge clk);
        if (ready !== 1'b1) fail("no ready after the last reset");
        repeat (4) @(posedge clk);

        $display("resets %0d in a search %0d after ready %0d before the search %0d searches done %0d",
                 RESETS, in_search, after_ready, before_search, readies - readies_before);
        if (in_search == 0 || after_ready == 0 || before_search == 0)
            fail("the reset test missed a phase of the search");
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    initial begin
        real factor;

        // first reset from an unknown start, between clock edges
        #10;
        rst_n = 1'b0;
        #1;
        if (any_unknown()) fail($sformatf("unknown output in the first reset, %s", outputs()));

        if ($value$plusargs("rcfactor=%f", factor)) begin
            search(factor, 0);
        end else begin
            directed_searches();
            reset_test();
        end

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // The limit counts simulated clocks, enough for every case above.
    initial begin
        #(40000 * PERIOD_NS);
        $fatal(1, "the bench ran past 40000 clocks");
    end

endmodule
