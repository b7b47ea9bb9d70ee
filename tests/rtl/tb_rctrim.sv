// =============================================================================
// tb_rctrim.sv  calibration search against a behavioural replica
// =============================================================================

`timescale 1ns/1ps

module tb_rctrim;

    // -------------------------------------------------------------------------
    // Bench constants
    // -------------------------------------------------------------------------
    localparam real PERIOD_NS       = 250.0;
    localparam real TAU_NOMINAL_NS  = 4328.0;
    localparam real REPLICA_FIXED   = 0.762;
    localparam real FILTER_FIXED    = 0.797;
    localparam real BANK_STEP       = 0.070;
    localparam int  CAL_CLOCKS      = 54;
    localparam int  CHARGE_CLOCKS   = 12;
    localparam int  SEARCH_STEPS    = 3;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       dec = 1'b0;
    logic [2:0] trim;
    logic       charge;
    logic       clkc_en;
    logic       replica_en;
    logic       ready;
    logic       clkc;

    real rcfactor;
    int  failures = 0;
    int  edges_after_release = 0;
    int  ready_edge = -1;
    int  compare_pulses = 0;
    real charge_start_ns = -1.0;

    rctrim dut (.*);

    assign clkc = clk & clkc_en;

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // Icarus 13 gives $isunknown of a concatenation as 1, so the XOR
    // reduction is used instead.
    function automatic logic any_unknown();
        return (^{trim, charge, clkc_en, replica_en, ready}) === 1'bx;
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s at %0.1f ns", what, $realtime);
    endtask

    task automatic check_reset(input string when);
        if ({trim, charge, clkc_en, replica_en, ready} !== {3'd3, 4'b0000})
            fail($sformatf("outputs %b %b %b %b %b %s", trim, charge, clkc_en, replica_en, ready, when));
    endtask

    // -------------------------------------------------------------------------
    // Behavioural replica
    // -------------------------------------------------------------------------
    // The capacitor charges from VREFN toward VREFP, and DEC is set when it has
    // passed the midpoint at the CLKC edge, as the StrongARM and latch do.
    always @(posedge charge) charge_start_ns = $realtime;

    always @(posedge clkc) begin
        real tau_ns, elapsed_ns, level;
        tau_ns     = rcfactor * TAU_NOMINAL_NS * (REPLICA_FIXED + BANK_STEP * trim);
        elapsed_ns = (charge && replica_en) ? $realtime - charge_start_ns : 0.0;
        level      = 1.0 - $exp(-elapsed_ns / tau_ns);
        compare_pulses++;
        if (!charge || !replica_en) fail("comparison without a charged replica");
        if (elapsed_ns < (CHARGE_CLOCKS - 0.01) * PERIOD_NS || elapsed_ns > (CHARGE_CLOCKS + 0.01) * PERIOD_NS)
            fail($sformatf("charge time %0.1f ns before the comparison", elapsed_ns));
        #2 dec = (level > 0.5);
    end

    // -------------------------------------------------------------------------
    // Checks on every edge
    // -------------------------------------------------------------------------
    always @(clkc_en) if (clk !== 1'b0) fail("clkc_en changed while clk was high");

    always @(trim) if (charge === 1'b1) fail("code changed while charging");

    always @(posedge clk) begin
        if (rst_n !== 1'bx && any_unknown()) fail("unknown output");
        if (rst_n) edges_after_release++;
    end

    always @(posedge ready) ready_edge = edges_after_release;

    // -------------------------------------------------------------------------
    // Expected code
    // -------------------------------------------------------------------------
    function automatic int nearest_code(input real factor);
        real best;
        nearest_code = 0;
        best = 1.0e9;
        for (int code = 0; code < 8; code++) begin
            real distance;
            distance = FILTER_FIXED + BANK_STEP * code - 1.0 / factor;
            if (distance < 0.0) distance = -distance;
            if (distance < best) begin
                best = distance;
                nearest_code = code;
            end
        end
    endfunction

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    initial begin
        int         expected;
        logic [2:0] final_code;

        if (!$value$plusargs("rcfactor=%f", rcfactor)) rcfactor = 1.0;
        expected = nearest_code(rcfactor);

        // reset from an unknown start, between clock edges
        #10 rst_n = 1'b0;
        #1;
        if (any_unknown()) fail("unknown output in reset");
        check_reset("in the first reset");

        // release away from a clock edge
        #(3.3 * PERIOD_NS);
        rst_n = 1'b1;

        wait (ready === 1'b1);
        if (replica_en !== 1'b0) fail("replica still enabled with ready");
        if (ready_edge != CAL_CLOCKS) fail($sformatf("ready after %0d clocks, not %0d", ready_edge, CAL_CLOCKS));
        if (compare_pulses != SEARCH_STEPS) fail($sformatf("%0d comparator clocks, not %0d", compare_pulses, SEARCH_STEPS));
        if (trim !== expected[2:0]) fail($sformatf("code %0d, nearest filter code %0d", trim, expected));
        final_code = trim;

        // hold after the search
        repeat (20) @(posedge clk);
        if ({trim, charge, clkc_en, replica_en, ready} !== {expected[2:0], 4'b0001}) fail("outputs moved after the search");

        // reset during a search
        rst_n = 1'b0;
        #1;
        check_reset("after a second reset");
        #(2.6 * PERIOD_NS);
        rst_n = 1'b1;
        repeat (20) @(posedge clk);
        rst_n = 1'b0;
        #1;
        check_reset("after a reset in a search");

        $display("rcfactor %0.4f code %0d expected %0d clocks %0d failures %0d", rcfactor, final_code, expected, ready_edge, failures);
        if (failures == 0) $display("PASS");
        else $fatal(1, "%0d failures", failures);
        $finish;
    end

    initial begin
        #(200 * PERIOD_NS);
        $fatal(1, "time-out");
    end

endmodule
