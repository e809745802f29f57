// =============================================================================
// pawl_seq.sv  wake-up sequencer of the PAWL detector
// =============================================================================

`timescale 1ns / 1ps
`default_nettype none

module pawl_seq (
    input  wire       clk,
    input  wire       en,
    input  wire [3:0] count,
    input  wire       range,
    output wire       hold,
    output logic      range_q,
    output logic      valid
);

    // -------------------------------------------------------------------------
    // clock gate
    // -------------------------------------------------------------------------

    // A kit AND cell, not a latch-based gate, so that no flip-flop sees a clock
    // in power-down. A clipped first pulse while en rises lands only on the
    // enable synchronizer, whose second stage absorbs it.
    wire clk_gated;

    sky130_fd_sc_hd__and2_1 clock_gate (
        .A (clk),
        .B (en),
        .X (clk_gated)
    );

    // -------------------------------------------------------------------------
    // registers
    // -------------------------------------------------------------------------

    logic [1:0] enable_sync;
    logic [1:0] range_sync;
    logic       started;
    logic       opened;
    logic [3:0] count_q;
    logic [5:0] cycles;

    wire released      = enable_sync[1];
    wire range_changed = range_sync[1] != range_q;
    wire hold_done     = cycles == 6'd21 + {2'b00, count_q};
    wire valid_done    = cycles == 6'd17;

    assign hold = ~opened;

    // -------------------------------------------------------------------------
    // sequence
    // -------------------------------------------------------------------------

    always_ff @(posedge clk_gated or negedge en) begin
        if (!en) begin
            enable_sync <= 2'b00;
            range_sync  <= 2'b00;
            started     <= 1'b0;
            opened      <= 1'b0;
            valid       <= 1'b0;
            range_q     <= 1'b0;
            count_q     <= 4'd0;
            cycles      <= 6'd0;
        end else begin
            enable_sync <= {enable_sync[0], 1'b1};
            range_sync  <= {range_sync[0], range};

            if (released) begin
                // start and range restart
                if (!started || range_changed) begin
                    started <= 1'b1;
                    range_q <= range_sync[1];
                    count_q <= count;
                    cycles  <= 6'd0;
                    opened  <= 1'b0;
                    valid   <= 1'b0;

                // hold count
                end else if (!opened) begin
                    cycles <= cycles + 6'd1;
                    if (hold_done) begin
                        opened <= 1'b1;
                        cycles <= 6'd0;
                    end

                // valid delay
                end else if (!valid) begin
                    cycles <= cycles + 6'd1;
                    if (valid_done)
                        valid <= 1'b1;
                end
            end
        end
    end

endmodule

`default_nettype wire
