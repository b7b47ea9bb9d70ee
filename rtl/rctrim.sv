// =============================================================================
// rctrim.sv  RC calibration state machine
// =============================================================================

`timescale 1ns/1ps

module rctrim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,
    output logic [2:0] trim,
    output logic       charge,
    output logic       clkc_en,
    output logic       replica_en,
    output logic       ready
);

    // -------------------------------------------------------------------------
    // Code, timing and states
    // -------------------------------------------------------------------------
    localparam logic [2:0] RESET_CODE     = 3'd3;
    localparam logic [3:0] DISCHARGE_LAST = 4'd3;
    localparam logic [3:0] CHARGE_LAST    = 4'd11;

    localparam logic [2:0] START     = 3'd0;
    localparam logic [2:0] DISCHARGE = 3'd1;
    localparam logic [2:0] CHARGING  = 3'd2;
    localparam logic [2:0] COMPARE   = 3'd3;
    localparam logic [2:0] DONE      = 3'd4;

    logic [1:0] sync;
    logic       run_n;
    logic [2:0] state;
    logic [3:0] count;
    logic [1:0] bit_index;

    // Reset release
    // RSTN comes from outside the clock domain, so its rising edge is
    // synchronised. Assertion stays asynchronous.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};
    end

    assign run_n = sync[1];

    // -------------------------------------------------------------------------
    // Successive approximation
    // -------------------------------------------------------------------------
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            state      <= START;
            count      <= 4'd0;
            bit_index  <= 2'd2;
            trim       <= RESET_CODE;
            charge     <= 1'b0;
            replica_en <= 1'b0;
            ready      <= 1'b0;
        end else begin
            case (state)
                START: begin
                    state      <= DISCHARGE;
                    count      <= 4'd0;
                    bit_index  <= 2'd2;
                    trim       <= 3'b100;
                    replica_en <= 1'b1;
                end

                DISCHARGE: begin
                    if (count == DISCHARGE_LAST) begin
                        state  <= CHARGING;
                        count  <= 4'd0;
                        charge <= 1'b1;
                    end else begin
                        count <= count + 4'd1;
                    end
                end

                CHARGING: begin
                    if (count == CHARGE_LAST) state <= COMPARE;
                    else                      count <= count + 4'd1;
                end

                // CHARGE stays high through this clock, so the discharge switch
                // can never race the comparator decision at the CLKC edge.
                COMPARE: begin
                    count  <= 4'd0;
                    charge <= 1'b0;
                    if (!dec) trim[bit_index] <= 1'b0;
                    if (bit_index == 2'd0) begin
                        state      <= DONE;
                        replica_en <= 1'b0;
                        ready      <= 1'b1;
                    end else begin
                        state                 <= DISCHARGE;
                        bit_index             <= bit_index - 2'd1;
                        trim[bit_index - 2'd1] <= 1'b1;
                    end
                end

                default: begin
                    state <= DONE;
                end
            endcase
        end
    end

    // -------------------------------------------------------------------------
    // Comparator clock enable
    // -------------------------------------------------------------------------
    // Registered on the falling edge, so it changes only while CLK is low and
    // CLK AND clkc_en gives one clean pulse at the end of the last charge clock.
    always_ff @(negedge clk or negedge run_n) begin
        if (!run_n) clkc_en <= 1'b0;
        else        clkc_en <= (state == CHARGING) && (count == CHARGE_LAST);
    end

endmodule
