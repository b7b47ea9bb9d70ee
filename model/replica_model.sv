// =============================================================================
// replica_model.sv  replica RC and its comparator, real-number model
// =============================================================================

`timescale 1ns/1ps

module replica_model #(
    parameter real UNIT_TAU_NS = 35.83,
    parameter real DECISION_NS = 1.0
) (
    input  real        rcfactor,
    input  logic       replica_en,
    input  logic       charge,
    input  logic       clkc,
    input  logic [2:0] trim,
    input  logic       en4,
    input  logic       en2,
    output logic       dec
);

    // -------------------------------------------------------------------------
    // Replica constants
    // -------------------------------------------------------------------------
    // UNIT_TAU_NS is one res_high_po unit (w = 0.69 um, l = 199.5 um, 94.49 kOhm)
    // times one cap_mim_m3_1 cell (13.62 um square, 379.2 fF), both from the
    // kit's typical combined models at 27 C. RC factor 1.0 is that product.
    // The transistor replica also carries its switches, wiring and comparator
    // input on the charged node, which this model leaves out. At tt its search
    // ends on code 3, where this model at a factor of 1.0 ends on code 4
    // (DIVRESO calibration range, section 4).
    // A sub-bank is the same bank in half-area cells, so two sub-banks (4 MHz)
    // hold the capacitance of the landed bank.
    localparam real RESISTOR_UNITS   = 9.0;
    localparam real FIXED_CELLS      = 10.0;
    localparam real SUBBANK_SHARE    = 0.5;
    localparam int  CHARGE_CLOCKS    = 12;
    localparam real THRESHOLD        = 10.0 / 21.0;
    localparam real DISCHARGE_TAU_NS = 10.0;

    // Level of the charged node, 0 at VREFN and 1 at VREFP
    real     level      = 0.0;
    realtime updated_ns = 0.0;
    logic    charging   = 1'b0;
    real     tau_ns     = 1.0;

    // -------------------------------------------------------------------------
    // Equations
    // -------------------------------------------------------------------------
    // The switched cells hold 1, 2 and 4 unit cells, so the code is their count.
    // Sub-bank 1 is always on, EN4 adds sub-bank 2 and EN2 sub-banks 3 and 4.
    function automatic int subbanks(input logic enable4, input logic enable2);
        return 1 + int'(enable4) + 2 * int'(enable2);
    endfunction

    function automatic real time_constant_ns(input real factor, input real switched_cells,
                                             input int banks);
        return factor * RESISTOR_UNITS * UNIT_TAU_NS * (FIXED_CELLS + switched_cells)
               * SUBBANK_SHARE * banks;
    endfunction

    function automatic real charged_level(input real factor, input real switched_cells,
                                          input int banks, input real elapsed_ns);
        return 1.0 - $exp(-elapsed_ns / time_constant_ns(factor, switched_cells, banks));
    endfunction

    // decision after a full 12-clock charge from VREFN
    function automatic logic crosses(input real factor, input int code, input int banks,
                                     input real period_ns);
        return charged_level(factor, code, banks, CHARGE_CLOCKS * period_ns) > THRESHOLD;
    endfunction

    // RC factor at which the replica meets the threshold exactly at the end of
    // the charge, with a real number of switched cells
    function automatic real boundary_factor(input real switched_cells, input int banks,
                                            input real period_ns);
        return CHARGE_CLOCKS * period_ns
               / (RESISTOR_UNITS * UNIT_TAU_NS * (FIXED_CELLS + switched_cells) * SUBBANK_SHARE * banks
                  * $ln(1.0 / (1.0 - THRESHOLD)));
    endfunction

    // -------------------------------------------------------------------------
    // Charge and discharge
    // -------------------------------------------------------------------------
    // The node charges toward VREFP through the resistor while CHARGE and the
    // enable are both high, and the discharge switch holds it at VREFN
    // otherwise.
    task automatic advance();
        real elapsed_ns;
        elapsed_ns = $realtime - updated_ns;
        if (charging) level = 1.0 - (1.0 - level) * $exp(-elapsed_ns / tau_ns);
        else          level = level * $exp(-elapsed_ns / DISCHARGE_TAU_NS);
        updated_ns = $realtime;
    endtask

    function automatic logic configured();
        return !$isunknown(trim) && !$isunknown(en4) && !$isunknown(en2);
    endfunction

    always @(charge, replica_en, trim, en4, en2, rcfactor) begin
        advance();
        charging = (charge === 1'b1) && (replica_en === 1'b1) && configured();
        if (configured()) tau_ns = time_constant_ns(rcfactor, trim, subbanks(en4, en2));
    end

    // -------------------------------------------------------------------------
    // StrongARM and SR latch
    // -------------------------------------------------------------------------
    // The divider is off with the replica, so a decision then is unknown. The
    // latch holds DEC between comparator clocks.
    always @(posedge clkc) begin
        logic decision;
        advance();
        if (replica_en !== 1'b1 || !configured()) decision = 1'bx;
        else                                       decision = level > THRESHOLD;
        dec <= #(DECISION_NS) decision;
    end

endmodule
