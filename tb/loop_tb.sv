// dll_ctrl closed around a behavioural loop: per-code delay, ideal detector, sampler table
`timescale 1ps/1ps
module loop_tb;
    logic       ck = 1'b0;
    logic       ck_out = 1'b0;
    logic       rst_n = 1'b1;
    logic       standby = 1'b0;
    logic       dec = 1'b0;
    logic       dec_fall = 1'b0;
    logic [7:0] q = 8'd0;
    logic [2:0] reg_addr = 3'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_we = 1'b0;
    logic [1:0] band;
    logic [8:0] se;
    logic [7:0] so;
    logic [7:0] w;
    logic [4:0] duty;
    logic       meas;
    logic       line_en;
    logic       rx_en;
    logic       bias_en;
    logic       sa_en;
    logic       pd_en;
    logic       lock;
    logic       cal_fail;
    logic       clk_div4;
    logic [7:0] reg_rdata;

    // Offsets are the interpolator delay over the coarse step, rounded
    dll_ctrl #(
        .OFFSET_BAND0 (8'sd3),
        .OFFSET_BAND1 (8'sd2),
        .OFFSET_BAND2 (8'sd1),
        .OFFSET_BAND3 (8'sd1)
    ) dut (.*);

    // Sequencer states used here
    localparam int BAND_SEARCH = 1;
    localparam int FAST_LOCK   = 2;
    localparam int COARSE_TRACK = 3;
    localparam int FINE_TRACK  = 4;
    localparam int LOCKED      = 5;
    localparam int CAL_FAIL    = 6;

    // ------------------------------------------------------------------
    // Checks and summary

    int    passed = 0;
    int    failed = 0;
    int    cases = 0;
    string case_name = "";
    int    case_failures = 0;
    string misses[$];

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            case_failures++;
            $display("FAIL [%s] %s (cycle %0d)", case_name, what, cycle);
        end
    endtask

    // ------------------------------------------------------------------
    // Loop model, from typed-in budget figures rather than the block benches

    int  period = 1667;
    int  launch_ps = 300;
    int  return_ps = 550;
    real step_ps[4];
    real loop_ps;
    real missing_ps;
    real drift_ps = 0.0;

    task automatic corner(input string name, input int frequency_mhz);
        real scale;
        case (name)
            "slow":  begin scale = 1.45; loop_ps = 1320.0; launch_ps = 500; return_ps = 800; end
            "fast":  begin scale = 0.7;  loop_ps = 640.0;  launch_ps = 150; return_ps = 385; end
            default: begin scale = 1.0;  loop_ps = 910.0;  launch_ps = 300; return_ps = 550; end
        endcase
        step_ps[0] = 55.0 * scale;
        step_ps[1] = 85.0 * scale;
        step_ps[2] = 130.0 * scale;
        step_ps[3] = 240.0 * scale;
        missing_ps = 150.0 * scale;
        period     = 1000000 / frequency_mhz;
        drift_ps   = 0.0;
    endtask

    // The receiver stops CK while it is disabled
    initial begin
        forever begin
            #(period / 2);
            if (!rx_en) begin
                wait (rx_en);
                #(period);
            end
            ck = 1'b1;
            #(period - period / 2);
            ck = 1'b0;
        end
    end

    function automatic int units(input logic [7:0] value);
        units = 0;
        for (int i = 0; i < 8; i++)
            units += int'(value[i]);
    endfunction

    function automatic int index_of(input logic [8:0] value);
        index_of = 0;
        for (int i = 0; i < 9; i++)
            if (value[i])
                index_of = i;
    endfunction

    // Phase code P of launched codes {band, se, so, w}, in eighths of a tap
    function automatic int launched_phase(input logic [26:0] value);
        int odd_units;
        odd_units = units(value[7:0]);
        return (8 - odd_units) * 2 * index_of(value[24:16]) + odd_units * (2 * index_of({1'b0, value[15:8]}) + 1);
    endfunction

    // Delay from a CK pin edge to its feedback edge, less the receiver, at the retimed codes
    function automatic real loop_delay();
        real taps;
        int  odd_units;
        odd_units = units(w);
        taps = (real'((8 - odd_units) * 2 * index_of(se)) +
                real'(odd_units * (2 * index_of({1'b0, so}) + 1))) / 8.0;
        return loop_ps + drift_ps + taps * step_ps[band];
    endfunction

    // Phase error of the retimed codes at the detector, fb against the nearest CK edge
    function automatic real loop_error();
        real delay;
        real edges;
        delay = loop_delay();
        edges = $floor(delay / real'(period) + 0.5);
        return delay - edges * real'(period);
    endfunction

    // Samplers in measure mode: tap k reads 1 in the half period before a CK edge
    int alternate_band = -1;
    int alternate_first = 0;
    int alternate_second = 0;
    bit alternate_toggle = 1'b0;

    function automatic logic [7:0] sampler_word(input int band_then, input bit meas_then);
        logic [7:0] value;
        if (!meas_then || !sa_en)
            return 8'd0;
        if (band_then == alternate_band) begin
            int index;
            index = alternate_toggle ? alternate_second : alternate_first;
            return (index == 0) ? 8'd0 : 8'(8'hff >> (8 - index));
        end
        for (int k = 0; k < 8; k++) begin
            real delay;
            real cycles;
            delay    = loop_ps + drift_ps - missing_ps + real'(2 * k + 2) * step_ps[band_then];
            cycles   = delay / real'(period);
            value[k] = (cycles - $floor(cycles)) > 0.5;
        end
        return value;
    endfunction

    always @(posedge clk_div4)
        alternate_toggle <= ~alternate_toggle;

    // ------------------------------------------------------------------
    // Interpolator output and detector

    localparam int HISTORY = 64;
    int  cycle = 0;
    real pin_ps = 0.0;
    real pad_error[HISTORY];
    int  pad_cycle[HISTORY];
    int  band_history[HISTORY];
    bit  meas_history[HISTORY];
    logic [15:0] noise = 16'hace1;

    // Every change of the codes that leave the logic clock's registers starts a new generation,
    // and each decision carries the generation of the retimed codes that made it.
    localparam int GENERATIONS = 16;
    int          generation = 0;
    logic [26:0] generation_codes[GENERATIONS];
    logic [26:0] last_codes = '0;
    bit          detector_dec = 1'b0;
    int          detector_generation = -1;
    int          generation_cycle = 0;
    bit          latency_open = 1'b0;
    int          latency_shortest = 99;
    int          latency_longest = 0;
    int          sample_generations[4] = '{-1, -1, -1, -1};
    int          word_generations[4] = '{-1, -1, -1, -1};

    function automatic int generation_of(input logic [26:0] value);
        for (int back = 0; back < GENERATIONS && back <= generation; back++)
            if (generation_codes[(generation - back) % GENERATIONS] == value)
                return generation - back;
        return -1;
    endfunction

    // CK reaches the logic launch_ps after its pin edge
    always @(posedge ck) begin
        cycle  = cycle + 1;
        pin_ps = $realtime - real'(launch_ps);
    end

    // The interpolator output rises loop_delay - return_ps after a pin edge, so in lock it falls
    // return_ps before the middle of the pin's period. Its phase follows the retimed codes.
    initial begin
        @(posedge ck);
        forever begin
            real rise;
            if (!rx_en) begin
                wait (rx_en);
                @(posedge ck);
            end
            rise = pin_ps + loop_delay() - real'(return_ps);
            rise -= real'(period) * $floor((rise - $realtime) / real'(period));
            #(int'(rise - $realtime));
            ck_out = 1'b1;
            detect();
            #(period / 2);
            ck_out = 1'b0;
            // let the retiming register take the codes before the next edge is placed
            #1;
        end
    end

    // Within dead_zone_ps of its zero the detector alternates its decisions, so the votes tie
    real dead_zone_ps = 0.0;
    bit  dead_toggle = 1'b0;

    // The feedback edge meets the reference edge of the pin edge reference_pin. Its decision is
    // retimed on the reference's falling edge and reaches the deserialiser at the next CK edge.
    task automatic detect();
        real error;
        real reference_pin;
        int  reference_cycle;
        int  wait_ps;
        error           = loop_error();
        reference_pin   = $realtime + real'(return_ps) - error;
        reference_cycle = cycle + int'($floor((reference_pin - pin_ps) / real'(period) + 0.5));
        pad_error[reference_cycle % HISTORY] = error;
        pad_cycle[reference_cycle % HISTORY] = reference_cycle;
        wait_ps = int'(reference_pin - $realtime) + launch_ps + period / 2 - 2;
        dead_toggle = !dead_toggle;
        fork
            begin
                automatic bit late = (error < dead_zone_ps && error > -dead_zone_ps) ? dead_toggle : error > 0.0;
                automatic int made_by = generation_of({band, se, so, w});
                automatic int delay = wait_ps;
                #(delay);
                detector_dec        = late;
                detector_generation = made_by;
            end
        join_none
    endtask

    // Retiming margin in lock: time between a change of the launched codes and a falling edge of
    // ck_out, either way round
    localparam real GUARD_PS = 150.0;
    real launch_change_ps = -1.0e9;
    real capture_ps = -1.0e9;
    real retime_margin_ps = 1.0e9;
    int  retime_hazards = 0;

    function automatic bit settled();
        real error;
        error = loop_error();
        return lock && error <= 25.0 && error >= -25.0;
    endfunction

    task automatic note_margin(input real margin);
        if (margin < retime_margin_ps)
            retime_margin_ps = margin;
        if (margin < GUARD_PS) begin
            retime_hazards++;
            if (retime_hazards <= 4)
                $display("retiming hazard [%s]: codes change %0.0f ps from a ck_out falling edge (cycle %0d)",
                         case_name, margin, cycle);
        end
    endtask

    always @(dut.retimer.launch_band, dut.retimer.launch_even, dut.retimer.launch_odd, dut.retimer.launch_weight) begin
        launch_change_ps = $realtime;
        if (settled())
            note_margin($realtime - capture_ps);
    end

    always @(negedge ck_out) begin
        capture_ps = $realtime;
        if (settled())
            note_margin($realtime - launch_change_ps);
    end

    // ------------------------------------------------------------------
    // Decisions, samplers and monitors, at the falling edge of CK

    // Open-loop decision pattern, repeated every four CK cycles
    bit       open_loop = 1'b0;
    bit [3:0] pattern = 4'b0000;
    bit       poison = 1'b0;

    int last_change = -100;
    int last_position = 0;
    int changes = 0;
    int updates = 0;
    int first_update = -1;
    bit watch_relock = 1'b0;
    int state_before = 0;
    int poison_mixed = 0;
    int stale_updates = 0;
    int stale_words = 0;
    int locked_big_moves = 0;
    int fast_lock_position = -1;
    int band_search_entries = 0;
    int last_state = 0;
    bit       judge_edge = 1'b0;
    bit       command_before = 1'b0;
    bit       expect_lock = 1'b0;
    bit       expect_lost = 1'b0;
    bit [7:0] settled_history = 8'd0;
    int       run = 0;
    bit       have_run = 1'b0;
    bit       run_direction = 1'b0;
    int       lock_mismatches = 0;
    int       reversals_seen = 0;
    int       holds_seen = 0;
    int       flag_mismatches = 0;
    int       lost_mismatches = 0;
    int  trace_cycles[$];
    real trace_errors[$];
    int change_cycles[$];
    int change_values[$];

    always @(negedge ck) begin
        int          slot;
        bit          garbage;
        int          now_state;
        int          dec_generation;
        logic [26:0] codes;

        slot = cycle % HISTORY;
        band_history[slot] = int'(band);
        meas_history[slot] = meas;
        noise = {noise[14:0], noise[15] ^ noise[13] ^ noise[12] ^ noise[10]};

        // Codes launched at this edge
        codes = dut.retimer.launch_next;
        if (codes != last_codes) begin
            generation++;
            generation_codes[generation % GENERATIONS] = codes;
            generation_cycle = cycle;
            latency_open = dut.control.tracking;
            last_codes = codes;
        end

        // Decision for the next rising edge
        garbage = 1'b0;
        for (int back = 1; back <= 6; back++)
            garbage |= meas_history[(cycle - back + HISTORY) % HISTORY];
        dec_generation = detector_generation;
        if (open_loop) begin
            dec <= pattern[(cycle + 1) % 4];
        end else if (garbage) begin
            dec <= noise[0];
            dec_generation = -1;
            latency_open = 1'b0;
        end else if (poison && detector_generation != generation) begin
            dec <= ~detector_dec;
        end else begin
            dec <= detector_dec;
        end

        // CK edges from a code change to the first decision made with it
        if (latency_open && dec_generation == generation) begin
            int latency;
            latency = cycle + 1 - generation_cycle;
            if (latency < latency_shortest) latency_shortest = latency;
            if (latency > latency_longest) latency_longest = latency;
            latency_open = 1'b0;
        end
        sample_generations = '{sample_generations[1], sample_generations[2], sample_generations[3], dec_generation};
        if (dut.capture_word)
            word_generations = sample_generations;

        // Sampler reading of an edge that entered the line after the band settled
        q <= sampler_word(band_history[(cycle - 3 + HISTORY) % HISTORY],
                          meas_history[(cycle - 3 + HISTORY) % HISTORY]);

        // Phase changes launched at this edge
        if (launched_phase(codes) != last_position) begin
            if (state_before == LOCKED && dut.state == LOCKED &&
                launched_phase(codes) - last_position != 1 && last_position - launched_phase(codes) != 1)
                locked_big_moves++;
            last_position = launched_phase(codes);
            last_change   = cycle;
            changes++;
            change_cycles.push_back(cycle);
            change_values.push_back(last_position);
        end

        now_state = int'(dut.state);
        if (dut.coarse != (now_state == COARSE_TRACK) || dut.single != (now_state == LOCKED))
            flag_mismatches++;
        if (now_state != last_state) begin
            if (now_state == FAST_LOCK)
                fast_lock_position = int'(dut.position);
            if (now_state == BAND_SEARCH)
                band_search_entries++;
            last_state = now_state;
        end

        // Lock detector against its rule, one logic edge later
        if (judge_edge) begin
            judge_edge = 1'b0;
            if (!command_before) begin
                if (expect_lock != (state_before == FINE_TRACK && now_state == LOCKED))
                    lock_mismatches++;
                if (expect_lost != (state_before == LOCKED && now_state == FINE_TRACK))
                    lost_mismatches++;
            end
        end

        // A logic edge follows: look at what the filter will do there
        if (dut.divider.count == 2'd1) begin
            int settled_count;
            bit settled_now;
            int run_next;
            state_before   = now_state;
            command_before = dut.control.command;
            expect_lock    = 1'b0;
            expect_lost    = 1'b0;
            // a reversal or a held (tied) vote is evidence of lock
            settled_now    = dut.reversal || (dut.update && !dut.move);
            settled_count  = int'(settled_now);
            for (int i = 0; i < 7; i++)
                settled_count += int'(settled_history[i]);
            run_next = (have_run && dut.filter.direction == run_direction) ? ((run < 8) ? run + 1 : 8) : 1;
            if (dut.update && !dut.end_stop) begin
                expect_lock = now_state == FINE_TRACK && settled_count >= 3;
                expect_lost = now_state == LOCKED && dut.move && run_next == 8;
            end
            if (dut.update && dut.reversal)
                reversals_seen++;
            if (dut.update && !dut.move)
                holds_seen++;
            if (dut.detector_clear) begin
                settled_history = 8'd0;
                run      = 0;
                have_run = 1'b0;
            end else if (dut.update) begin
                settled_history = {settled_history[6:0], settled_now};
                if (dut.move) begin
                    run           = run_next;
                    have_run      = 1'b1;
                    run_direction = dut.filter.direction;
                end
            end
            judge_edge = 1'b1;

            // The phase code takes the word at this edge
            if (dut.voting) begin
                bit stale;
                updates++;
                if (first_update < 0)
                    first_update = cycle + 1;
                // every decision of the word must come from the codes that the update moves from
                stale = 1'b0;
                foreach (word_generations[i])
                    stale |= word_generations[i] != generation;
                if (stale) begin
                    stale_updates++;
                    stale_words++;
                end
                if (poison && !(dut.word_count[0] && !dut.word_last) && !(dut.word_count[3] && dut.word_last))
                    poison_mixed++;
            end
        end

        if (watch_relock && pad_cycle[slot] == cycle) begin
            trace_cycles.push_back(cycle);
            trace_errors.push_back(pad_error[slot]);
        end
    end

    task automatic clear_monitors();
        changes = 0;
        updates = 0;
        first_update = -1;
        stale_updates = 0;
        poison_mixed = 0;
        locked_big_moves = 0;
        fast_lock_position = -1;
        band_search_entries = 0;
        reversals_seen = 0;
        holds_seen = 0;
        change_cycles.delete();
        change_values.delete();
        trace_cycles.delete();
        trace_errors.delete();
    endtask

    // Relock: cycles from the first update to the last cycle with the error outside the limit
    function automatic int relock_span(input int cycles[$], input real errors[$], input int first, input real limit);
        int last;
        last = first;
        foreach (errors[i])
            if (errors[i] > limit || errors[i] < -limit)
                last = cycles[i];
        return last - first;
    endfunction

    task automatic relock_self_test();
        int cycles[$] = '{10, 11, 12, 13, 14, 15};
        check(relock_span(cycles, '{100.0, 60.0, 30.0, -26.0, 10.0, 0.0}, 10, 25.0) == 3, "span, last outside negative");
        check(relock_span(cycles, '{-100.0, -40.0, 26.0, 24.0, -24.9, 0.0}, 10, 25.0) == 2, "span, last outside positive");
        check(relock_span(cycles, '{100.0, 40.0, 20.0, 0.0, 0.0, 0.0}, 10, 25.0) == 1, "span, 40 ps is outside");
        check(relock_span(cycles, '{100.0, 40.0, 20.0, 0.0, 0.0, 0.0}, 11, 25.0) == 0, "span from a later update");
        check(relock_span(cycles, '{0.0, 10.0, 20.0, 0.0, 0.0, 0.0}, 10, 25.0) == 0, "span, never outside");
    endtask

    // ------------------------------------------------------------------
    // Stimulus helpers

    task automatic wait_cycles(input int count);
        repeat (count) @(negedge ck);
    endtask

    task automatic write_register(input int address, input int data);
        @(negedge clk_div4);
        reg_addr  = 3'(address);
        reg_wdata = 8'(data);
        reg_we    = 1'b1;
        @(negedge clk_div4);
        reg_we = 1'b0;
    endtask

    task automatic read_register(input int address, output int data);
        @(negedge clk_div4);
        reg_addr = 3'(address);
        #1;
        data = int'(reg_rdata);
    endtask

    // Every case ends with the lock detector, the word freshness and the retiming margin checked
    task automatic end_case();
        check(lock_mismatches == 0, $sformatf("lock declared against the rule of three reversals or held votes %0d times",
                                              lock_mismatches));
        check(lost_mismatches == 0, $sformatf("loss of lock against the eight-move rule %0d times", lost_mismatches));
        check(stale_words == 0, $sformatf("%0d updates took decisions made before the last code change", stale_words));
        check(flag_mismatches == 0, $sformatf("coarse or single flag against the state %0d times", flag_mismatches));
        check(retime_hazards == 0, $sformatf("%0d code changes within %0.0f ps of a retiming edge in lock", retime_hazards, GUARD_PS));
        lock_mismatches  = 0;
        flag_mismatches  = 0;
        lost_mismatches  = 0;
        stale_words      = 0;
        retime_hazards   = 0;
        retime_margin_ps = 1.0e9;
        latency_shortest = 99;
        latency_longest  = 0;
        if (case_failures > 0)
            misses.push_back(case_name);
    endtask

    task automatic begin_case(input string name, input string corner_name, input int frequency_mhz);
        if (cases > 0)
            end_case();
        cases++;
        case_name     = name;
        case_failures = 0;
        open_loop      = 1'b0;
        poison         = 1'b0;
        alternate_band = -1;
        dead_zone_ps   = 0.0;
        standby        = 1'b0;
        corner(corner_name, frequency_mhz);
        rst_n = 1'b0;
        wait_cycles(4);
        clear_monitors();
        last_position = 0;
        rst_n = 1'b1;
    endtask

    // Cycles until lock rises, or -1
    task automatic wait_lock(input int limit, output int taken);
        int start;
        start = cycle;
        taken = -1;
        while (cycle - start < limit) begin
            @(negedge ck);
            if (lock) begin
                taken = cycle - start;
                break;
            end
        end
    endtask

    task automatic hold_lock(input int count, input string what);
        real worst;
        bit  dropped;
        int  missing;
        worst   = 0.0;
        dropped = 1'b0;
        missing = 0;
        locked_big_moves = 0;
        repeat (count) begin
            real seen;
            int  slot;
            @(negedge ck);
            slot = cycle % HISTORY;
            if (pad_cycle[slot] != cycle) begin
                missing++;
            end else begin
                seen = pad_error[slot];
                if (seen > worst) worst = seen;
                if (-seen > worst) worst = -seen;
            end
            dropped |= !lock;
        end
        check(!dropped, {what, ": lock held"});
        check(missing == 0, $sformatf("%s: %0d reference edges without a feedback edge", what, missing));
        check(worst <= 25.0, $sformatf("%s: error in lock %0.1f ps", what, worst));
        check(locked_big_moves == 0, $sformatf("%s: %0d moves in lock larger than one step", what, locked_big_moves));
    endtask

    // Enter and leave standby; returns the CK edges from the pin falling to the logic clock
    task automatic standby_cycle(input int asleep_ns, input real drift_step, output int wake_edges);
        int         start;
        int         held_position;
        logic [8:0] held_se;
        logic [7:0] held_w;
        standby = 1'b1;
        for (int i = 0; i < 200 && rx_en; i++)
            #(period / 2);
        check(!rx_en && !bias_en && !line_en && !sa_en && !pd_en, "enables dropped in standby");
        check(!clk_div4, "logic clock gated low");
        held_position = int'(dut.position);
        held_se       = se;
        held_w        = w;
        drift_ps += drift_step;
        #(asleep_ns * 1000);
        check(!rx_en, "receiver stays off while the pin is high");
        standby = 1'b0;
        #1;
        check(rx_en && bias_en && line_en && pd_en, "enables return with the pin");
        start = cycle;
        for (int i = 0; i < 200 && !clk_div4; i++)
            #(period / 2);
        wake_edges = cycle - start;
        check(wake_edges >= 32 && wake_edges <= 40, $sformatf("logic clock back after %0d CK", wake_edges));
        check(int'(dut.position) == held_position && se == held_se && w == held_w, "codes held through standby");
    endtask

    // ------------------------------------------------------------------
    // Cases

    int cold_worst = 0;
    int relock_worst = 0;

    task automatic cold_lock(input string corner_name, input int frequency_mhz, input int expected_band);
        int taken;
        begin_case($sformatf("cold lock %s %0d MHz", corner_name, frequency_mhz), corner_name, frequency_mhz);
        wait_lock(400, taken);
        check(taken > 0, "lock");
        check(taken > 0 && taken <= 200, $sformatf("cold lock in %0d cycles", taken));
        check(int'(band) == expected_band, $sformatf("band %0d, expected %0d", band, expected_band));
        check(!cal_fail, "no calibration failure");
        check(stale_updates == 0, $sformatf("%0d updates from stale words", stale_updates));
        if (taken > cold_worst)
            cold_worst = taken;
        retime_margin_ps = 1.0e9;
        latency_shortest = 99;
        latency_longest  = 0;
        hold_lock(64, "after cold lock");
        $display("cold lock %s %0d MHz: band %0d, fast-lock code %0d, lock after %0d CK, then decisions %0d to %0d CK after a change, retiming margin %0.0f ps",
                 corner_name, frequency_mhz, band, fast_lock_position / 8, taken, latency_shortest, latency_longest,
                 retime_margin_ps);
    endtask

    // Relock from a resumed code (c, f) with a phase error of error_ps
    task automatic relock(input int coarse, input int fine, input real error_ps, input bit with_poison);
        int  taken;
        int  relock_cycles;
        real at_start;
        string tag;
        tag = with_poison ? ", stale decisions inverted" : "";
        begin_case($sformatf("relock from fine code %0d, %0.0f ps%s", fine, error_ps, tag), "typical", 600);
        wait_lock(400, taken);
        check(taken > 0, "cold lock before the step");
        write_register(2, coarse);
        write_register(3, (1 << 4) | fine);

        // Move the lock point so the resumed code starts error_ps away
        drift_ps = error_ps - (loop_ps + real'(8 * coarse + fine) * step_ps[1] / 8.0 - real'(period));
        poison   = with_poison;
        write_register(0, 2);
        for (int i = 0; i < 40 && int'(dut.state) != FINE_TRACK; i++)
            @(negedge ck);
        check(int'(dut.state) == FINE_TRACK, "resume into fine tracking");
        clear_monitors();
        watch_relock = 1'b1;
        wait_cycles(3);
        at_start = loop_error();
        check(at_start - error_ps < 0.5 && error_ps - at_start < 0.5,
              $sformatf("resumed error %0.1f ps", at_start));
        wait_cycles(200);
        watch_relock = 1'b0;
        relock_cycles = relock_span(trace_cycles, trace_errors, first_update, 25.0);
        check(first_update >= 0, "an update after resume");
        check(relock_cycles <= 48, $sformatf("relock in %0d cycles", relock_cycles));
        check(lock, "lock after relock");
        check(stale_updates == 0, $sformatf("%0d updates from stale words", stale_updates));
        if (with_poison)
            check(poison_mixed == 0, $sformatf("%0d words mixed stale decisions", poison_mixed));
        if (relock_cycles > relock_worst)
            relock_worst = relock_cycles;
        $display("relock from fine code %0d, %0.0f ps%s: %0d cycles", fine, error_ps, tag, relock_cycles);
    endtask

    // With the feedback early by most of half a period at the slow corner, ck_out falls just before
    // the codes are launched, so a change takes the longest path to the deserialiser
    task automatic early_feedback(input real error_ps);
        int taken;
        int position;
        begin_case($sformatf("feedback %0.0f ps early, slow 600 MHz, stale decisions inverted", -error_ps), "slow", 600);
        wait_lock(400, taken);
        check(taken > 0, "cold lock");
        check(int'(band) == 0, $sformatf("band %0d", band));
        position = 24;
        write_register(2, position / 8);
        write_register(3, position % 8);
        drift_ps = error_ps - (loop_ps + real'(position) * step_ps[0] / 8.0 - real'(period));
        poison   = 1'b1;
        write_register(0, 2);
        for (int i = 0; i < 40 && int'(dut.state) != FINE_TRACK; i++)
            @(negedge ck);
        check(int'(dut.state) == FINE_TRACK, "resume into fine tracking");
        clear_monitors();
        latency_shortest = 99;
        latency_longest  = 0;
        wait_lock(400, taken);
        check(taken > 0, "lock");
        check(latency_longest == 4, $sformatf("longest decision path %0d CK, expected 4", latency_longest));
        check(poison_mixed == 0, $sformatf("%0d words mixed stale decisions", poison_mixed));
        hold_lock(64, "after relock");
        $display("feedback %0.0f ps early: lock after %0d CK, decisions %0d to %0d CK after a change",
                 -error_ps, taken, latency_shortest, latency_longest);
    endtask

    // Moves seen since the monitors were cleared
    task automatic expect_moves(input string what, input int deltas[$], input int limit);
        int start;
        start = cycle;
        while (change_values.size() < deltas.size() + 1 && cycle - start < limit)
            @(negedge ck);
        check(change_values.size() >= deltas.size() + 1, $sformatf("%s: %0d moves", what, change_values.size() - 1));
        for (int i = 0; i < deltas.size() && i + 1 < change_values.size(); i++) begin
            int interval;
            interval = change_cycles[i + 1] - change_cycles[i];
            check(change_values[i + 1] - change_values[i] == deltas[i],
                  $sformatf("%s: move %0d was %0d, expected %0d", what, i, change_values[i + 1] - change_values[i], deltas[i]));
            check(interval == 8 || (interval == 12 && change_values[i] % 8 == 0),
                  $sformatf("%s: move %0d came %0d CK after the last", what, i, interval));
        end
    endtask

    // The load at resume counts as a change even when the code was already there
    task automatic resume_open_loop(input int coarse, input int fine, input bit [3:0] decisions);
        int loaded;
        write_register(2, coarse);
        write_register(3, (1 << 4) | fine);
        open_loop = 1'b1;
        pattern   = decisions;
        write_register(0, 2);
        for (int i = 0; i < 40 && !(int'(dut.state) == FINE_TRACK && int'(dut.position) == 8 * coarse + fine); i++)
            @(negedge ck);
        check(int'(dut.state) == FINE_TRACK && int'(dut.position) == 8 * coarse + fine, "resume");
        loaded = cycle;
        wait_cycles(2);
        clear_monitors();
        change_cycles.push_back(loaded);
        change_values.push_back(8 * coarse + fine);
    endtask

    task automatic filter_gears();
        int taken;
        begin_case("filter cadence and gears", "typical", 600);
        wait_lock(400, taken);
        check(taken > 0, "cold lock");

        // Four agreeing: four steps, stopping at a tap, then a full move again
        resume_open_loop(8, 6, 4'b1111);
        expect_moves("four agreeing down", '{-4, -2, -4, -4}, 80);
        resume_open_loop(8, 2, 4'b0000);
        expect_moves("four agreeing up", '{4, 2, 4, 4}, 80);

        // Three agreeing: two steps before the first reversal
        resume_open_loop(8, 4, 4'b1110);
        expect_moves("three agreeing", '{-2, -2, -2}, 80);

        // Two against two: no move, a vote every logic cycle
        resume_open_loop(8, 4, 4'b1100);
        updates = 0;
        wait_cycles(64);
        check(change_values.size() == 1, "tie moved the code");
        check(updates >= 14, $sformatf("%0d votes in 64 CK on a tie", updates));

        // First reversal two steps, then single steps
        resume_open_loop(8, 4, 4'b1111);
        expect_moves("before reversal", '{-4, -4}, 80);
        pattern = 4'b0000;
        expect_moves("reversal", '{-4, -4, 2, 1, 1}, 120);
        pattern = 4'b0001;
        expect_moves("three agreeing after reversal", '{-4, -4, 2, 1, 1, 1, 1}, 120);
        open_loop = 1'b0;
    endtask

    // A detector that ties near its zero holds the loop still there, with no reversal to count
    task automatic held_lock(input real error_ps);
        int taken;
        int held;
        int moved;
        begin_case($sformatf("held lock in a 20 ps dead zone from %0.0f ps", error_ps), "typical", 600);
        wait_lock(400, taken);
        check(taken > 0, "cold lock before the step");
        write_register(2, 6);
        write_register(3, 1 << 4);
        drift_ps = error_ps - (loop_ps + 6.0 * step_ps[1] - real'(period));
        dead_zone_ps = 20.0;
        write_register(0, 2);
        for (int i = 0; i < 40 && int'(dut.state) != FINE_TRACK; i++)
            @(negedge ck);
        check(int'(dut.state) == FINE_TRACK, "resume into fine tracking");
        clear_monitors();
        wait_lock(200, taken);
        held  = holds_seen;
        moved = changes;
        check(taken > 0, "lock while the code is held");
        check(reversals_seen == 0, $sformatf("%0d reversals", reversals_seen));
        check(held >= 3, $sformatf("%0d held votes before lock", held));
        hold_lock(64, "held at the detector's zero");
        check(reversals_seen == 0 && changes == moved, "no move in lock");
        $display("held lock from %0.0f ps: lock after %0d CK, %0d held votes before it, no reversal", error_ps, taken, held);
    endtask

    // A loop still slewing never reads locked, with one decision in four against the others
    task automatic slewing_not_locked(input bit [3:0] decisions);
        int taken;
        bit seen;
        begin_case($sformatf("slewing on decisions %4b is not lock", decisions), "typical", 600);
        wait_lock(400, taken);
        check(taken > 0, "cold lock");
        resume_open_loop(8, 0, decisions);
        seen = 1'b0;
        repeat (56) begin
            @(negedge ck);
            seen |= lock;
        end
        check(changes >= 6, $sformatf("%0d moves", changes));
        check(!seen, "lock read while slewing");
        open_loop = 1'b0;
    endtask

    task automatic standby_in_band_search();
        int taken;
        int edges;
        begin_case("standby during band search", "typical", 600);
        for (int i = 0; i < 200 && !(int'(dut.state) == BAND_SEARCH && band == 2'd1); i++)
            @(negedge ck);
        check(int'(dut.state) == BAND_SEARCH && band == 2'd1, "band search reaches band 1");
        standby_cycle(200, 0.0, edges);
        wait_cycles(16);
        check(int'(dut.state) == BAND_SEARCH, $sformatf("woke into state %0d", dut.state));
        check(band == 2'd0, "band search starts again from band 0");
        wait_lock(300, taken);
        check(taken > 0 && int'(band) == 1, "lock in band 1 after wake");
    endtask

    task automatic standby_before_lock();
        int taken;
        int edges;
        begin_case("standby in tracking before the first lock", "typical", 600);
        for (int i = 0; i < 300 && int'(dut.state) != FINE_TRACK; i++)
            @(negedge ck);
        check(int'(dut.state) == FINE_TRACK, "fine tracking before lock");
        check(!dut.codes_valid, "codes not yet valid");
        standby_cycle(100, 0.0, edges);
        wait_cycles(16);
        check(int'(dut.state) == BAND_SEARCH, $sformatf("woke into state %0d", dut.state));
        wait_lock(300, taken);
        check(taken > 0, "lock after wake");
    endtask

    task automatic standby_relock();
        int taken;
        int edges;
        begin_case("standby and relock from held codes", "typical", 600);
        wait_lock(400, taken);
        check(taken > 0, "cold lock");
        wait_cycles(40);
        clear_monitors();
        watch_relock = 1'b1;
        standby_cycle(500, 100.0, edges);
        clear_monitors();
        wait_cycles(200);
        watch_relock = 1'b0;
        check(band_search_entries == 0, "no band search after wake");
        check(lock, "lock after wake");
        taken = relock_span(trace_cycles, trace_errors, first_update, 25.0);
        check(taken <= 48, $sformatf("relock in %0d cycles", taken));
        $display("standby relock 100 ps: %0d cycles, logic clock after %0d CK", taken, edges);
    endtask

    task automatic repeated_standby();
        int taken;
        int edges;
        begin_case("second standby before relock completes", "typical", 600);
        wait_lock(400, taken);
        check(taken > 0, "cold lock");
        standby_cycle(300, 100.0, edges);
        clear_monitors();
        for (int i = 0; i < 100 && changes < 1; i++)
            @(negedge ck);
        wait_cycles(2);
        check(!lock, "relock still running at the second standby");
        check(int'(dut.state) == FINE_TRACK, "first wake into fine tracking");
        standby_cycle(300, 0.0, edges);
        wait_cycles(16);
        check(int'(dut.state) == FINE_TRACK, $sformatf("second wake into state %0d", dut.state));
        check(dut.codes_valid, "codes still valid");
        clear_monitors();
        watch_relock = 1'b1;
        wait_cycles(200);
        watch_relock = 1'b0;
        check(band_search_entries == 0, "no band search");
        check(lock, "lock after the second wake");
        taken = relock_span(trace_cycles, trace_errors, first_update, 25.0);
        check(taken <= 48, $sformatf("relock in %0d cycles", taken));
    endtask

    task automatic calibration_failure();
        int taken;
        int edges;
        int parked_band;
        int parked_position;
        begin_case("calibration failure", "fast", 250);
        wait_cycles(300);
        check(cal_fail, "cal_fail raised");
        check(!lock, "lock low");
        check(int'(dut.state) == CAL_FAIL, $sformatf("state %0d", dut.state));
        parked_band     = int'(band);
        parked_position = int'(dut.position);
        clear_monitors();
        wait_cycles(200);
        check(cal_fail && int'(dut.state) == CAL_FAIL, "still parked");
        check(int'(band) == parked_band && int'(dut.position) == parked_position && changes == 0, "codes parked");
        check(!meas, "measure mode left");
        standby_cycle(100, 0.0, edges);
        wait_cycles(16);
        check(cal_fail && int'(dut.state) == CAL_FAIL, "parked after standby");

        // A reachable reference and a restart clear it
        corner("fast", 400);
        write_register(0, 1);
        wait_cycles(8);
        check(!cal_fail, "restart clears cal_fail");
        wait_lock(300, taken);
        check(taken > 0 && int'(band) == 3, "lock in band 3 after restart");
    endtask

    task automatic alternating_readings(input int first, input int second, input int expected_code, input string what);
        int taken;
        begin_case(what, "fast", 400);
        alternate_band   = 3;
        alternate_first  = first;
        alternate_second = second;
        wait_lock(500, taken);
        check(!cal_fail, "no calibration failure");
        check(int'(band) == 3, $sformatf("band %0d", band));
        check(fast_lock_position == 8 * expected_code,
              $sformatf("fast-lock code %0d, expected %0d", fast_lock_position / 8, expected_code));
        check(taken > 0, "lock");
        $display("%s: fast-lock code %0d, lock after %0d CK", what, fast_lock_position / 8, taken);
    endtask

    task automatic loss_of_lock();
        int taken;
        int start;
        bit dropped;
        begin_case("loss of lock under drift", "typical", 600);
        wait_lock(400, taken);
        check(taken > 0, "cold lock");
        clear_monitors();

        // 2 ps a cycle outruns single steps every 8 cycles
        dropped = 1'b0;
        start = cycle;
        while (cycle - start < 200) begin
            @(negedge ck);
            drift_ps += 2.0;
            dropped |= !lock;
            if (dropped)
                break;
        end
        check(dropped, "lock lost");
        check(int'(dut.state) == FINE_TRACK, $sformatf("state %0d after loss", dut.state));
        wait_cycles(40);
        wait_lock(200, taken);
        check(taken >= 0, "relock after drift stops");
        check(band_search_entries == 0, "no band search");
    endtask

    task automatic end_stop();
        int taken;
        begin_case("coarse end stop", "typical", 600);
        wait_lock(400, taken);
        check(taken > 0, "cold lock");
        clear_monitors();
        // Put the lock point in the gap that band 1 cannot reach, so the code runs to an end
        drift_ps = real'(period) + 150.0 - loop_ps;
        wait_cycles(300);
        check(band_search_entries >= 1, "end stop restarts band search");
        wait_lock(300, taken);
        check(lock, "lock after the new band search");
        check(int'(band) == 2, $sformatf("new band %0d", band));
    endtask

    task automatic registers();
        int taken;
        int value;
        begin_case("register block", "typical", 600);
        read_register(4, value);
        check(value == 3, $sformatf("offset band 0 reads %0d", value));
        read_register(7, value);
        check(value == 1, $sformatf("offset band 3 reads %0d", value));
        wait_lock(400, taken);
        check(taken > 0, "cold lock");
        read_register(1, value);
        check(value == ((1 << 6) | (1 << 4) | LOCKED), $sformatf("status %02x", value));
        read_register(2, value);
        check(value == (int'(dut.position) >= 128 ? 15 : int'(dut.position) / 8), $sformatf("coarse reads %0d", value));
        read_register(3, value);
        check(value == ((1 << 4) | (int'(dut.position) >= 128 ? 8 : int'(dut.position) % 8)),
              $sformatf("band and fine read %02x", value));
        write_register(6, 8'hfe);
        read_register(6, value);
        check(value == 8'hfe, "offset write");
        write_register(6, 1);

        // Band override, then restart
        write_register(0, (2 << 3) | (1 << 2));
        read_register(0, value);
        check(value == ((2 << 3) | (1 << 2)), $sformatf("control reads %02x", value));
        write_register(0, (2 << 3) | (1 << 2) | 1);
        wait_cycles(8);
        check(!lock && !dut.codes_valid, "restart drops lock and codes_valid");
        read_register(0, value);
        check(value == ((2 << 3) | (1 << 2)), "restart bit clears itself");
        wait_lock(300, taken);
        check(taken > 0 && int'(band) == 2, $sformatf("override lock in band %0d", band));
        write_register(0, 0);
    endtask

    initial begin
        case_name = "relock measurement";
        cases++;
        relock_self_test();

        // Cold lock in the budgeted bands
        cold_lock("typical", 600, 1);
        cold_lock("slow", 600, 0);
        cold_lock("fast", 600, 2);
        cold_lock("typical", 400, 2);
        cold_lock("slow", 400, 1);
        cold_lock("fast", 400, 3);

        // Relock of 100 ps from every fine code, fine step 10.6 ps
        for (int fine = 0; fine <= 8; fine++) begin
            relock(6, fine, 100.0, 1'b0);
            relock(6, fine, -100.0, 1'b0);
        end
        relock(6, 3, 100.0, 1'b1);
        relock(6, 5, -100.0, 1'b1);
        early_feedback(-700.0);

        filter_gears();
        held_lock(-100.0);
        held_lock(100.0);
        slewing_not_locked(4'b1110);
        slewing_not_locked(4'b0001);
        standby_in_band_search();
        standby_before_lock();
        standby_relock();
        repeated_standby();
        calibration_failure();
        alternating_readings(5, 6, 10, "adjacent alternating readings in band 3");
        alternating_readings(3, 6, 6, "wide alternating readings in band 3");
        loss_of_lock();
        end_stop();
        registers();

        end_case();
        $display("cold lock worst %0d cycles, relock worst %0d cycles", cold_worst, relock_worst);
        foreach (misses[i])
            $display("miss: %s", misses[i]);
        $display("loop: %0d cases, %0d passed, %0d failed", cases, passed, failed);
        $finish;
    end
endmodule
