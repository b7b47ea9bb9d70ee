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
    localparam real RESISTOR_UNITS   = 9.0;
    localparam real FIXED_CELLS      = 10.0;
    localparam real CHARGE_NS        = 3000.0;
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
    function automatic real time_constant_ns(input real factor, input real switched_cells);
        return factor * RESISTOR_UNITS * UNIT_TAU_NS * (FIXED_CELLS + switched_cells);
    endfunction

    function automatic real charged_level(input real factor, input real switched_cells, input real elapsed_ns);
        return 1.0 - $exp(-elapsed_ns / time_constant_ns(factor, switched_cells));
    endfunction

    // decision after a full 12-clock charge from VREFN
    function automatic logic crosses(input real factor, input int code);
        return charged_level(factor, code, CHARGE_NS) > THRESHOLD;
    endfunction

    // RC factor at which the replica meets the threshold exactly at the end of
    // the charge, with a real number of switched cells
    function automatic real boundary_factor(input real switched_cells);
        return CHARGE_NS / (RESISTOR_UNITS * UNIT_TAU_NS * (FIXED_CELLS + switched_cells)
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

    always @(charge, replica_en, trim, rcfactor) begin
        advance();
        charging = (charge === 1'b1) && (replica_en === 1'b1) && !$isunknown(trim);
        if (!$isunknown(trim)) tau_ns = time_constant_ns(rcfactor, trim);
    end

    // -------------------------------------------------------------------------
    // StrongARM and SR latch
    // -------------------------------------------------------------------------
    // The divider is off with the replica, so a decision then is unknown. The
    // latch holds DEC between comparator clocks.
    always @(posedge clkc) begin
        logic decision;
        advance();
        if (replica_en !== 1'b1 || $isunknown(trim)) decision = 1'bx;
        else                                         decision = level > THRESHOLD;
        dec <= #(DECISION_NS) decision;
    end

endmodule
