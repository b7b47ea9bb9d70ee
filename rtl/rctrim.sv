// =============================================================================
// rctrim.sv  RC calibration state machine
// =============================================================================

`timescale 1ns/1ps

module rctrim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] rate,
    input  logic       dec,
    output logic [2:0] trim,
    output logic       en4,
    output logic       en2,
    output logic       en8,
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
    localparam logic [2:0] HALT      = 3'd5;

    localparam logic [1:0] RATE_2MHZ     = 2'b00;
    localparam logic [1:0] RATE_4MHZ     = 2'b01;
    localparam logic [1:0] RATE_8MHZ     = 2'b10;
    localparam logic [1:0] RATE_RESERVED = 2'b11;

    logic [1:0] sync;
    logic       run_n;
    logic [2:0] state;
    logic [3:0] count;
    logic [1:0] bit_index;
    logic [1:0] rate_taken;
    logic [1:0] rate_used;
    logic       rate_moved;
    logic [1:0] moved_sync;
    logic       halt;

    // Reset release
    // RSTN comes from outside the clock domain, so its rising edge is
    // synchronised. Assertion stays asynchronous.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};
    end

    assign run_n = sync[1];

    // -------------------------------------------------------------------------
    // Rate register and enables
    // -------------------------------------------------------------------------
    // RATE passes straight to the enables while the block is held in reset and
    // is frozen when the synchronised reset releases, so the enables move only
    // while READY is low and never from an unknown register after power-up.
    always_ff @(posedge clk) begin
        if (!run_n) rate_taken <= rate;
    end

    assign rate_used = run_n ? rate_taken : rate;

    // EN4 switches in sub-bank 2, EN2 sub-banks 3 and 4 and cuts the bias
    // segment, EN8 adds the bias segment. The reserved code leaves all low.
    assign en4 = !rate_used[1];
    assign en2 = rate_used == RATE_2MHZ;
    assign en8 = rate_used == RATE_8MHZ;

    // A RATE that differs from the register while RSTN is high holds the block
    // until RSTN is cycled. The comparison starts when RSTN rises, not at the
    // synchronised release, so RATE must be steady over one clock edge before
    // RSTN rises. A later change counts as a change with RSTN high.
    assign rate_moved = rst_n && (rate != rate_taken);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) moved_sync <= 2'b00;
        else        moved_sync <= {moved_sync[0], rate_moved};
    end

    assign halt = moved_sync[1] || (rate_taken == RATE_RESERVED);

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
        end else if (halt) begin
            state      <= HALT;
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

                HALT: begin
                    state <= HALT;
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
    // A pending halt withholds the pulse, because the replica powers down on
    // the same edge.
    always_ff @(negedge clk or negedge run_n) begin
        if (!run_n) clkc_en <= 1'b0;
        else        clkc_en <= (state == CHARGING) && (count == CHARGE_LAST) && !halt;
    end

endmodule
