// Every phase-code transition, as the launch register sees it: selects one-hot, weight thermometer,
// no select change under weight
`timescale 1ns/1ps
module phase_code_tb;
    logic       clock = 1'b0;
    logic       reset_n = 1'b0;
    logic       resume = 1'b0;
    logic [7:0] resume_position = 8'd0;
    logic       load = 1'b0;
    logic [7:0] load_position = 8'd0;
    logic       enable = 1'b0;
    logic [3:0] counted = 4'd0;
    logic [3:0] steps_up4 = 4'd1;
    logic [3:0] steps_up3 = 4'd1;
    logic [3:0] steps_down3 = 4'd1;
    logic [3:0] steps_down4 = 4'd1;
    logic [3:0] word_count = 4'b0100;
    logic       word_last = 1'b0;
    logic       voting;
    logic       pending;
    logic       loaded;
    logic       end_stop;
    logic [7:0] position;
    logic [8:0] even_next;
    logic [7:0] odd_next;
    logic [7:0] weight_next;

    phase_code dut (.*);

    // Logic clock of 40 ns; the launch register takes the codes 5 ns after each rising edge
    always #20 clock = ~clock;

    int passed = 0;
    int failed = 0;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            if (failed <= 20)
                $display("FAIL %s", what);
        end
    endtask

    function automatic int units(input logic [7:0] value);
        units = 0;
        for (int i = 0; i < 8; i++)
            units += int'(value[i]);
    endfunction

    function automatic int index_of(input logic [8:0] value);
        index_of = -1;
        for (int i = 0; i < 9; i++)
            if (value[i])
                index_of = i;
    endfunction

    // Launch register and the filter's registered vote
    logic [8:0] even_select = 9'd1;
    logic [7:0] odd_select = 8'd1;
    logic [7:0] weight = 8'd0;
    logic [3:0] class_moving = 4'd0;

    always @(posedge clock) begin
        counted <= voting ? class_moving : 4'd0;
        #5;
        even_select = even_next;
        odd_select  = odd_next;
        weight      = weight_next;
    end

    // Interpolator phase in eighths of a tap, from the launched codes alone
    function automatic int eighths();
        int odd_units;
        odd_units = units(weight);
        eighths = (8 - odd_units) * 2 * index_of(even_select) + odd_units * (2 * index_of({1'b0, odd_select}) + 1);
    endfunction

    // Codes seen at the previous launch
    logic [8:0] last_even = 9'd1;
    logic [7:0] last_odd = 8'd1;
    logic [7:0] last_weight = 8'd0;

    task automatic check_codes(input string where);
        int odd_units;
        odd_units = units(weight);
        check($onehot(even_select), {where, ": even select one-hot"});
        check($onehot(odd_select), {where, ": odd select one-hot"});
        check(weight == 8'(8'hff >> (8 - odd_units)), {where, ": weight thermometer"});
        if (even_select != last_even)
            check(units(last_weight) == 8 && odd_units == 8,
                  $sformatf("%s: even select moved under weight (w %b -> %b)", where, last_weight, weight));
        if (odd_select != last_odd)
            check(units(last_weight) == 0 && odd_units == 0,
                  $sformatf("%s: odd select moved under weight (w %b -> %b)", where, last_weight, weight));
        last_even   = even_select;
        last_odd    = odd_select;
        last_weight = weight;
    endtask

    // One logic cycle, from just after a launch to just after the next
    task automatic cycle(input string where);
        @(posedge clock);
        #6;
        check_codes(where);
    endtask

    // Word of a vote with a given number of late decisions
    task automatic set_word(input int late);
        word_last  = late == 4;
        word_count = 4'b0001 << ((late == 4) ? 3 : late);
        case (late)
            0:       class_moving = 4'b0001;
            1:       class_moving = 4'b0010;
            3:       class_moving = 4'b0100;
            4:       class_moving = 4'b1000;
            default: class_moving = 4'b0000;
        endcase
    endtask

    // Resume at a code; it is launched at the edge that loads it
    task automatic put(input int target);
        resume          = 1'b1;
        resume_position = 8'(target);
        @(negedge clock);
        @(posedge clock);
        #1;
        resume = 1'b0;
        #5;
        check($onehot(even_select) && $onehot(odd_select), $sformatf("resume %0d selects", target));
        check(eighths() == target, $sformatf("resume %0d launched %0d", target, eighths()));
        last_even   = even_select;
        last_odd    = odd_select;
        last_weight = weight;
        check(int'(position) == target, $sformatf("resume %0d position %0d", target, position));
        cycle($sformatf("after resume %0d", target));
    endtask

    // One vote of late decisions; the move must stop at the next tap, and a turned select takes a
    // second launch
    task automatic vote(input int late, input int n, input string where);
        int start;
        int expected;
        bit up;
        bit at_end;
        start = eighths();
        up    = late < 2;
        if (late == 2)
            expected = start;
        else if (up)
            expected = (start % 8 + n >= 8) ? start - start % 8 + 8 : start + n;
        else begin
            int to_tap;
            to_tap   = (start % 8 == 0) ? 8 : start % 8;
            expected = (n >= to_tap) ? start - to_tap : start - n;
        end
        at_end = late != 2 && ((up && start == 128) || (!up && start == 0));
        if (at_end)
            expected = start;

        steps_up4   = 4'(n);
        steps_up3   = 4'(n);
        steps_down3 = 4'(n);
        steps_down4 = 4'(n);
        set_word(late);
        enable = 1'b1;
        @(negedge clock);
        #1;
        enable = 1'b0;
        cycle(where);
        if (eighths() != expected) begin
            // the spare input had to turn first
            check(eighths() == start, $sformatf("%s: weight moved with its select", where));
            check(late != 2, $sformatf("%s: a tie moved a select", where));
        end
        set_word(2);

        // The vote is counted at the next edge, where a turned select gets its weight
        @(negedge clock);
        #1;
        check(pending == (eighths() != expected), $sformatf("%s: pending flag", where));
        check(end_stop == at_end, $sformatf("%s: end stop flag", where));
        cycle(where);
        check(eighths() == expected,
              $sformatf("%s: %0d, %0d late, %0d steps gave %0d, expected %0d", where, start, late, n, eighths(),
                        expected));
        cycle(where);
        check(int'(position) == expected, $sformatf("%s: position %0d after %0d", where, position, expected));
        check(eighths() == expected, $sformatf("%s: launch left %0d", where, expected));
    endtask

    initial begin
        int sizes[4] = '{1, 2, 4, 8};
        repeat (2) @(posedge clock);
        #1;
        reset_n = 1'b1;
        cycle("reset");
        check(eighths() == 0 && position == 0 && even_select == 9'd1 && odd_select == 8'd1 && weight == 0,
              "reset codes");

        // Single steps over the whole range, up and down
        put(0);
        for (int p = 0; p < 128; p++)
            vote(0, 1, $sformatf("sweep up from %0d", p));
        vote(0, 1, "sweep up at the end");
        for (int p = 128; p > 0; p--)
            vote(4, 1, $sformatf("sweep down from %0d", p));
        vote(4, 1, "sweep down at the end");

        // Every start, every pair of moves, both directions, from four and three agreeing decisions
        for (int p = 0; p <= 128; p++)
            for (int first = 0; first < 8; first++)
                for (int second = 0; second < 8; second++) begin
                    put(p);
                    vote(first[0] ? 0 : 4, sizes[first >> 1], $sformatf("from %0d first", p));
                    vote(second[0] ? 1 : 3, sizes[second >> 1], $sformatf("from %0d second", p));
                end

        // A tie holds, and the next vote may follow at once
        put(61);
        steps_up4 = 4'd2;
        set_word(2);
        enable = 1'b1;
        @(negedge clock);
        cycle("tie");
        check(eighths() == 61, "tie held the code");
        set_word(0);
        @(negedge clock);
        #1;
        enable = 1'b0;
        cycle("vote after a tie");
        set_word(2);
        check(eighths() == 63, $sformatf("vote after a tie gave %0d", eighths()));
        cycle("vote after a tie");
        cycle("vote after a tie");
        check(int'(position) == 63, $sformatf("position %0d after a tie and a vote", position));

        // The fast-lock code reaches the launch one logic cycle after the position
        load          = 1'b1;
        load_position = 8'd72;
        @(posedge clock);
        #1;
        load = 1'b0;
        check(int'(position) == 72 && loaded, "fast-lock load");
        #5;
        check(eighths() == 63, "fast-lock code not yet launched");
        @(negedge clock);
        #1;
        check(pending, "fast-lock code pending");
        @(posedge clock);
        #6;
        check(eighths() == 72, $sformatf("fast-lock code launched %0d", eighths()));
        last_even   = even_select;
        last_odd    = odd_select;
        last_weight = weight;

        // (c,8) reached from below and (c+1,0) from above drive the same taps
        for (int c = 0; c < 15; c++) begin
            logic [8:0] even_below;
            logic [7:0] odd_below;
            logic [7:0] weight_below;
            put(8 * c + 7);
            vote(0, 1, "to (c,8)");
            even_below   = even_select;
            odd_below    = odd_select;
            weight_below = weight;
            put(8 * c + 9);
            vote(4, 1, "to (c+1,0)");
            if ((c + 1) % 2 == 0)
                check(even_select == even_below && weight == weight_below,
                      $sformatf("(%0d,8) and (%0d,0) differ", c, c + 1));
            else
                check(odd_select == odd_below && weight == weight_below,
                      $sformatf("(%0d,8) and (%0d,0) differ", c, c + 1));
        end

        $display("phase_code: %0d passed, %0d failed", passed, failed);
        $finish;
    end
endmodule
