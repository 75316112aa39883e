// Priority encoder, offsets and band window against per-corner delay tables
`timescale 1ns/1ps
module band_search_tb;
    logic              clock = 1'b0;
    logic              reset_n = 1'b0;
    logic              start = 1'b0;
    logic              active = 1'b0;
    logic [7:0]        samples;
    logic              override_enable = 1'b0;
    logic [1:0]        override_band = 2'd0;
    logic signed [7:0] offset_band0 = 8'sd3;
    logic signed [7:0] offset_band1 = 8'sd2;
    logic signed [7:0] offset_band2 = 8'sd1;
    logic signed [7:0] offset_band3 = 8'sd1;
    logic              load = 1'b0;
    logic [1:0]        load_band = 2'd0;
    logic [1:0]        band;
    logic [1:0]        band_next;
    logic              found;
    logic              failed;
    logic [3:0]        code;

    band_search dut (.*);

    always #5 clock = ~clock;

    int passed = 0;
    int failed_checks = 0;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed_checks++;
            $display("FAIL %s", what);
        end
    endtask

    // Delay table of one corner: coarse step per band, loop delay at code 0,
    // and the interpolator delay that the measure path lacks
    real step_ps[4];
    real loop_ps;
    real missing_ps;
    real period_ps;

    task automatic corner(input string name, input real frequency_mhz);
        real scale;
        real base_ps;
        case (name)
            "slow":  begin scale = 1.45; base_ps = 1320.0; end
            "fast":  begin scale = 0.7;  base_ps = 640.0;  end
            default: begin scale = 1.0;  base_ps = 910.0;  end
        endcase
        step_ps[0] = 55.0 * scale;
        step_ps[1] = 85.0 * scale;
        step_ps[2] = 130.0 * scale;
        step_ps[3] = 240.0 * scale;
        loop_ps    = base_ps;
        missing_ps = 150.0 * scale;
        period_ps  = 1.0e6 / frequency_mhz;
    endtask

    // Tap k reads 1 when its edge lies in the half period before a reference edge
    function automatic logic [7:0] table_samples(input int b);
        logic [7:0] value;
        for (int k = 0; k < 8; k++) begin
            real delay;
            real cycles;
            delay    = loop_ps - missing_ps + real'(2 * k + 2) * step_ps[b];
            cycles   = delay / period_ps;
            value[k] = (cycles - $floor(cycles)) > 0.5;
        end
        return value;
    endfunction

    // Lock code of band b: the smallest N the line reaches
    function automatic real lock_code(input int b);
        real n;
        n = $ceil(loop_ps / period_ps);
        return (n * period_ps - loop_ps) / step_ps[b];
    endfunction

    // Readings injected for the disagreement cases: index of the 1-to-0 step, 0 = none
    int forced[$];
    int use_table = 1;

    function automatic logic [7:0] stepped(input int index);
        return (index == 0) ? 8'h00 : 8'(8'hff >> (8 - index));
    endfunction

    always_comb begin
        if (use_table != 0)
            samples = table_samples(int'(band));
        else
            samples = stepped(forced.size() > 0 ? forced[0] : 0);
    end

    // Consume an injected reading once the search has copied it for a reading of its own, which it has
    // when it dwells on the first or the second reading of a pair
    always @(negedge clock) begin
        if (use_table == 0 && active && (dut.dwell == 3'd3 || dut.dwell == 3'd4) && forced.size() > 1)
            forced.pop_front();
    end

    // The band's CK copy takes band_next at the logic edge, so it must always equal the band after it
    logic [1:0] band_copy = 2'd0;
    int         copy_mismatches = 0;
    always @(posedge clock)
        band_copy <= band_next;
    always @(negedge clock)
        if (reset_n && band_copy != band)
            copy_mismatches++;

    int edges;
    int result_band;
    int result_code;
    bit result_found;

    task automatic search(input int limit);
        edges = 0;
        @(negedge clock);
        start = 1'b1;
        @(negedge clock);
        start  = 1'b0;
        active = 1'b1;
        result_found = 1'b0;
        result_band  = -1;
        result_code  = -1;
        while (edges < limit) begin
            @(negedge clock);
            edges++;
            if (found || failed) begin
                edges++;
                result_found = found;
                result_band  = int'(band);
                result_code  = int'(code);
                @(negedge clock);
                break;
            end
        end
        active = 1'b0;
    endtask

    task automatic expect_lock(input string name, input real frequency_mhz, input int expected_band);
        real target;
        corner(name, frequency_mhz);
        use_table = 1;
        search(40);
        target = lock_code(expected_band);
        check(result_found, $sformatf("%s %0.0f MHz: no band found", name, frequency_mhz));
        check(result_band == expected_band,
              $sformatf("%s %0.0f MHz: band %0d, expected %0d", name, frequency_mhz, result_band, expected_band));
        check(real'(result_code) - target <= 2.0 && target - real'(result_code) <= 2.0,
              $sformatf("%s %0.0f MHz: code %0d, lock at %0.2f", name, frequency_mhz, result_code, target));
        check(edges == 4 * (expected_band + 1),
              $sformatf("%s %0.0f MHz: %0d logic cycles, expected %0d", name, frequency_mhz, edges, 4 * (expected_band + 1)));
        $display("%s %0.0f MHz: band %0d code %0d (lock %0.2f), %0d CK", name, frequency_mhz, result_band,
                 result_code, target, 4 * edges);
    endtask

    task automatic forced_search(input string what, input int readings[$], input bit expect_found,
                                 input int expect_code);
        use_table       = 0;
        override_enable = 1'b1;
        override_band   = 2'd3;
        forced          = readings;
        search(40);
        check(result_found == expect_found, $sformatf("%s: found %0d", what, result_found));
        if (expect_found)
            check(result_code == expect_code, $sformatf("%s: code %0d, expected %0d", what, result_code, expect_code));
        override_enable = 1'b0;
    endtask

    initial begin
        repeat (2) @(posedge clock);
        reset_n = 1'b1;

        // Budgeted bands at both frequencies and every corner
        expect_lock("typical", 600.0, 1);
        expect_lock("slow",    600.0, 0);
        expect_lock("fast",    600.0, 2);
        expect_lock("typical", 400.0, 2);
        expect_lock("slow",    400.0, 1);
        expect_lock("fast",    400.0, 3);

        // No band reaches 250 MHz at the fast corner
        corner("fast", 250.0);
        search(40);
        check(!result_found && result_band == 3, "fast 250 MHz: calibration must fail in band 3");
        check(edges == 16, $sformatf("fast 250 MHz: failed after %0d logic cycles", edges));

        // Override: only the chosen band is measured
        corner("typical", 600.0);
        override_enable = 1'b1;
        override_band   = 2'd2;
        search(40);
        check(result_found && result_band == 2 && edges == 4, "override band 2");
        override_band = 2'd0;
        search(40);
        check(!result_found && result_band == 0 && edges == 4, "override band 0 out of reach");
        override_enable = 1'b0;

        // Band 3 (offset 1): 2*index+1-1 = 2*index
        forced_search("agreeing readings", '{5, 5}, 1'b1, 10);
        forced_search("adjacent readings, lower first", '{5, 6}, 1'b1, 10);
        forced_search("adjacent readings, upper first", '{6, 5}, 1'b1, 10);
        forced_search("wide disagreement once", '{2, 5, 5, 5}, 1'b1, 10);
        forced_search("wide disagreement twice", '{2, 6, 3, 6, 5, 5}, 1'b1, 10);
        forced_search("wide disagreement persists", '{2, 6, 6, 3, 3, 6}, 1'b1, 6);
        forced_search("step against no step persists", '{0, 4, 4, 0, 0, 4}, 1'b1, 8);
        forced_search("no step", '{0, 0}, 1'b0, 0);
        forced_search("window 14 rejected", '{7, 7}, 1'b0, 0);

        // Window edges with the band 3 offset moved
        offset_band3 = 8'sd0;
        forced_search("window 13 accepted", '{6, 6}, 1'b1, 13);
        offset_band3 = -8'sd1;
        forced_search("window 14 rejected after offset", '{7, 6}, 1'b0, 0);
        offset_band3 = 8'sd1;
        forced_search("window 2 accepted", '{1, 1}, 1'b1, 2);
        offset_band3 = 8'sd2;
        forced_search("window 1 rejected", '{1, 1}, 1'b0, 0);
        offset_band3 = 8'sd1;

        check(copy_mismatches == 0, $sformatf("band_next differed from the band %0d times", copy_mismatches));
        $display("band_search: %0d passed, %0d failed", passed, failed_checks);
        $finish;
    end
endmodule
