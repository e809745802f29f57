// =============================================================================
// pawl_seq_tb.sv  self-checking testbench of the wake-up sequencer
// =============================================================================

`timescale 1ns / 1ps
`default_nettype none

module pawl_seq_tb;

    localparam real HALF_PERIOD   = 15.625;
    localparam int  RANDOM_CYCLES = 6000;
    localparam int  STDERR        = 32'h8000_0002;

    logic       clk   = 1'b0;
    logic       en;
    logic [3:0] count = 4'd0;
    logic       range = 1'b0;
    wire        hold;
    wire        range_q;
    wire        valid;

    int failures       = 0;
    int reset_unknowns = 0;
    int seed           = 20261222;

    always #(HALF_PERIOD) clk = ~clk;

    pawl_seq dut (
        .clk     (clk),
        .en      (en),
        .count   (count),
        .range   (range),
        .hold    (hold),
        .range_q (range_q),
        .valid   (valid)
    );

    // -------------------------------------------------------------------------
    // reference model
    // -------------------------------------------------------------------------

    // Written from the sequencing rules with down counters. Edge 1 is the
    // first CLK rising edge after EN rises; the sequence starts on edge 3.
    int   model_edge;
    bit   model_range_1, model_range_2;
    bit   model_hold, model_valid, model_range_q;
    int   model_hold_left, model_valid_left;

    task automatic model_clear();
        model_edge       = 0;
        model_range_1    = 1'b0;
        model_range_2    = 1'b0;
        model_hold       = 1'b1;
        model_valid      = 1'b0;
        model_range_q    = 1'b0;
        model_hold_left  = 0;
        model_valid_left = 0;
    endtask

    initial model_clear();

    always @(negedge en) model_clear();

    task automatic model_step();
        bit synchronized;

        model_edge++;
        synchronized  = model_range_2;
        model_range_2 = model_range_1;
        model_range_1 = range;

        if (model_edge >= 3) begin
            if (model_edge == 3 || synchronized != model_range_q) begin
                model_range_q    = synchronized;
                model_hold       = 1'b1;
                model_valid      = 1'b0;
                model_hold_left  = 22 + count;
                model_valid_left = 0;
            end else if (model_hold_left > 0) begin
                model_hold_left--;
                if (model_hold_left == 0) begin
                    model_hold       = 1'b0;
                    model_valid_left = 18;
                end
            end else if (model_valid_left > 0) begin
                model_valid_left--;
                if (model_valid_left == 0)
                    model_valid = 1'b1;
            end
        end
    endtask

    always @(posedge clk)
        if (en === 1'b1)
            model_step();

    // EN rising while CLK is high passes a clipped pulse through the AND gate,
    // and that pulse is the first edge. Release then comes one cycle sooner.
    always @(posedge en)
        if (clk === 1'b1)
            model_step();

    // -------------------------------------------------------------------------
    // comparison
    // -------------------------------------------------------------------------

    task automatic compare(input string where);
        if ({hold, valid, range_q} !== {model_hold, model_valid, model_range_q}) begin
            failures++;
            if (failures <= 10)
                $fdisplay(STDERR, "%t %s: hold %b valid %b range_q %b, model %b %b %b",
                          $realtime, where, hold, valid, range_q,
                          model_hold, model_valid, model_range_q);
        end
    endtask

    task automatic check_known(input string where);
        // Icarus reports any concatenation as unknown, so test each bit
        if ($isunknown(hold) || $isunknown(valid) || $isunknown(range_q)) begin
            reset_unknowns++;
            $fdisplay(STDERR, "%t %s: unknown output hold %b valid %b range_q %b",
                      $realtime, where, hold, valid, range_q);
        end
    endtask

    task automatic expect_equal(input string what, input int seen, input int wanted);
        if (seen != wanted) begin
            failures++;
            $fdisplay(STDERR, "%t %s: %0d, expected %0d", $realtime, what, seen, wanted);
        end
    endtask

    always @(negedge clk) begin
        if (en !== 1'bx)
            compare("mid-cycle");
        if (en === 1'b0)
            check_known("power-down");
    end

    // Checked 3 ns after EN falls, so the clear also passes a gate-level
    // netlist with unit delays. No clock reaches the flip-flops meanwhile.
    always @(negedge en) begin
        #3;
        compare("after clear");
        check_known("after clear");
    end

    // -------------------------------------------------------------------------
    // edge monitor
    // -------------------------------------------------------------------------

    int edge_count;
    int hold_fall_edge;
    int valid_rise_edge;
    int range_edge;
    int valid_fall_edge;
    bit hold_seen, valid_seen;

    always @(negedge en) begin
        edge_count      = 0;
        hold_fall_edge  = -1;
        valid_rise_edge = -1;
        valid_fall_edge = -1;
    end

    always @(range) range_edge = edge_count;

    always @(posedge clk) begin
        if (en === 1'b1) begin
            edge_count++;
            #2;
            if (hold_seen && !hold)
                hold_fall_edge = edge_count;
            if (!valid_seen && valid)
                valid_rise_edge = edge_count;
            if (valid_seen && !valid)
                valid_fall_edge = edge_count;
            hold_seen  = hold;
            valid_seen = valid;
        end
    end

    // -------------------------------------------------------------------------
    // stimulus
    // -------------------------------------------------------------------------

    // Inputs change away from CLK edges, so their order against a sampling
    // edge is defined.
    task automatic low_phase();
        @(negedge clk);
        #(1.0 + ($unsigned($random(seed)) % 13));
    endtask

    // EN may rise in either phase, but never within 1 ns of a CLK edge.
    task automatic any_phase();
        int offset;

        @(negedge clk);
        offset = 1 + ($unsigned($random(seed)) % 28);
        if (offset >= 15)
            offset += 2;
        #(offset);
    endtask

    task automatic run(input int cycles);
        repeat (cycles) @(posedge clk);
    endtask

    task automatic power_cycle(input logic [3:0] new_count);
        low_phase();
        en = 1'b0;
        run(4);
        low_phase();
        count = new_count;
        en    = 1'b1;
    endtask

    task automatic range_toggle();
        low_phase();
        range = ~range;
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);
        en = 1'bx;

        // reset from an unknown enable
        #5;
        en = 1'b0;
        run(10);

        // count 0 from power-down
        power_cycle(4'd0);
        run(60);
        expect_equal("count 0, hold release edge", hold_fall_edge, 25);
        expect_equal("count 0, valid edge", valid_rise_edge, 43);

        // range change while valid
        range_toggle();
        run(70);
        expect_equal("range while valid, valid clear edge", valid_fall_edge - range_edge, 3);
        expect_equal("range while valid, repeated hold release edge",
                     hold_fall_edge - valid_fall_edge, 22);
        expect_equal("range while valid, valid after release",
                     valid_rise_edge - hold_fall_edge, 18);

        // count 15 from power-down
        power_cycle(4'd15);
        run(75);
        expect_equal("count 15, hold release edge", hold_fall_edge, 40);
        expect_equal("count 15, valid edge", valid_rise_edge, 58);

        // range change during hold
        power_cycle(4'd7);
        run(12);
        range_toggle();
        run(80);
        expect_equal("range in hold, hold release edge", hold_fall_edge, range_edge + 3 + 29);
        expect_equal("range in hold, range_q", range_q, range);

        // enable dropping mid-hold
        power_cycle(4'd3);
        run(15);
        low_phase();
        en = 1'b0;
        #3;
        expect_equal("enable low in hold, hold", hold, 1);
        run(5);
        low_phase();
        en = 1'b1;
        run(60);
        expect_equal("enable again after a drop, hold release edge", hold_fall_edge, 28);

        // enable rising while the clock is high
        low_phase();
        en = 1'b0;
        count = 4'd0;
        run(4);
        @(posedge clk);
        #5;
        en = 1'b1;
        run(60);
        expect_equal("enable in the high phase, hold release edge", hold_fall_edge, 24);
        expect_equal("enable in the high phase, valid edge", valid_rise_edge, 42);

        // random sequence
        for (int i = 0; i < RANDOM_CYCLES; i++) begin
            any_phase();
            if ($unsigned($random(seed)) % 90 == 0)
                en = ~en;
            if ($unsigned($random(seed)) % 35 == 0)
                range = ~range;
            if ($unsigned($random(seed)) % 8 == 0)
                count = $random(seed);
        end

        // final clear
        low_phase();
        en = 1'b0;
        run(3);

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish(0);
    end

endmodule

`default_nettype wire
