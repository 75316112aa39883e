// Every phase-code transition: selects one-hot, weight thermometer, no select change under weight
`timescale 1ns/1ps
module phase_code_tb;
    logic       clock = 1'b0;
    logic       reset_n = 1'b0;
    logic       load = 1'b0;
    logic [7:0] load_position = 8'd0;
    logic       request = 1'b0;
    logic       direction = 1'b0;
    logic [3:0] steps = 4'd0;
    logic [7:0] position;
    logic [8:0] even_select;
    logic [7:0] odd_select;
    logic [7:0] weight;
    logic       changed;
    logic       busy;
    logic       end_stop;

    phase_code dut (.*);

    always #5 clock = ~clock;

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

    // Interpolator output in eighths of a tap, from the codes alone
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

    function automatic int eighths();
        int odd_units;
        odd_units = units(weight);
        eighths = (8 - odd_units) * 2 * index_of(even_select)
                + odd_units * (2 * index_of({1'b0, odd_select}) + 1);
    endfunction

    // Codes seen after the previous edge
    logic [8:0] last_even;
    logic [7:0] last_odd;
    logic [7:0] last_weight;

    task automatic check_codes(input string where);
        int odd_units;
        odd_units = units(weight);
        check($onehot(even_select), {where, ": even select one-hot"});
        check($onehot(odd_select), {where, ": odd select one-hot"});
        check(weight == 8'(8'hff >> (8 - odd_units)), {where, ": weight thermometer"});
        check(eighths() == int'(position), $sformatf("%s: phase %0d for P %0d", where, eighths(), position));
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

    task automatic tick(input string where);
        int previous;
        previous = int'(position);
        @(posedge clock);
        #1;
        check_codes(where);
        check(changed == (int'(position) != previous), $sformatf("%s: changed flag", where));
    endtask

    task automatic put(input int target);
        load          = 1'b1;
        load_position = 8'(target);
        @(posedge clock);
        #1;
        load        = 1'b0;
        last_even   = even_select;
        last_odd    = odd_select;
        last_weight = weight;
        check(int'(position) == target, $sformatf("load %0d", target));
    endtask

    // One move of n steps; it must stop at the next tap
    task automatic step(input bit up, input int n, input string where);
        int start;
        int expected;
        int guard;
        start = int'(position);
        if (up)
            expected = (start % 8 + n >= 8) ? start - start % 8 + 8 : start + n;
        else begin
            int to_tap;
            to_tap   = (start % 8 == 0) ? 8 : start % 8;
            expected = (n >= to_tap) ? start - to_tap : start - n;
        end

        if ((up && start == 128) || (!up && start == 0)) begin
            request   = 1'b1;
            direction = up;
            steps     = 4'(n);
            #1;
            check(end_stop, $sformatf("%s: end stop at %0d", where, start));
            tick(where);
            request = 1'b0;
            check(int'(position) == start, $sformatf("%s: no move past the end", where));
            return;
        end

        request   = 1'b1;
        direction = up;
        steps     = 4'(n);
        tick(where);
        request = 1'b0;
        guard   = 0;
        while (busy && guard < 3) begin
            check(int'(position) == start, $sformatf("%s: weight moved with its select", where));
            tick(where);
            guard++;
        end
        check(!busy, $sformatf("%s: move left pending", where));
        check(int'(position) == expected,
              $sformatf("%s: %0d %s %0d gave %0d, expected %0d", where, start, up ? "+" : "-", n, position, expected));
    endtask

    initial begin
        int sizes[4] = '{1, 2, 4, 8};
        repeat (2) @(posedge clock);
        reset_n = 1'b1;
        #1;
        check(position == 0 && even_select == 9'd1 && odd_select == 8'd1 && weight == 0, "reset codes");

        // Single steps over the whole range, up and down
        put(0);
        for (int p = 0; p < 128; p++)
            step(1'b1, 1, $sformatf("sweep up from %0d", p));
        step(1'b1, 1, "sweep up at the end");
        for (int p = 128; p > 0; p--)
            step(1'b0, 1, $sformatf("sweep down from %0d", p));
        step(1'b0, 1, "sweep down at the end");

        // Every start, every pair of moves, both directions
        for (int p = 0; p <= 128; p++)
            for (int first = 0; first < 8; first++)
                for (int second = 0; second < 8; second++) begin
                    put(p);
                    step(first[0], sizes[first >> 1], $sformatf("from %0d first", p));
                    step(second[0], sizes[second >> 1], $sformatf("from %0d second", p));
                end

        // (c,8) reached from below and (c+1,0) from above drive the same taps
        for (int c = 0; c < 15; c++) begin
            logic [8:0] even_below;
            logic [7:0] odd_below;
            logic [7:0] weight_below;
            put(8 * c + 7);
            step(1'b1, 1, "to (c,8)");
            even_below   = even_select;
            odd_below    = odd_select;
            weight_below = weight;
            put(8 * c + 9);
            step(1'b0, 1, "to (c+1,0)");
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
