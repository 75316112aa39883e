// dll_ctrl closed around the fitted loop model (model/plant.sv reading plant.mem)
`timescale 1ps/1fs
module loop_tb;
    logic       ck_pin = 1'b0;
    logic       rst_n = 1'b1;
    logic       standby = 1'b0;
    logic       dec;
    logic       dec_fall;
    logic [7:0] q;
    logic [2:0] reg_addr = 3'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_we = 1'b0;
    logic       ck;
    logic       ck_out;
    logic [1:0] band;
    logic [8:0] se;
    logic [7:0] so;
    logic [7:0] w;
    logic [4:0] duty;
    logic       meas;
    logic [15:0] line_en;
    logic       rx_en;
    logic       bias_en;
    logic       sa_en;
    logic       pd_en;
    logic       lock;
    logic       cal_fail;
    logic       clk_div4;
    logic [7:0] reg_rdata;

    // The offsets are dll_ctrl's own, as in the loop model
    dll_ctrl dut (.*);

    logic [13:0] plant_out;
    plant loop (
        .din  ({line_en[0], bias_en, rx_en, meas, w, so, se, band, ck_pin}),
        .dout (plant_out)
    );

    logic       plant_dec;
    logic [7:0] plant_q;
    logic       pad;
    assign ck        = plant_out[0];
    assign ck_out    = plant_out[1];
    assign plant_dec = plant_out[2];
    assign plant_q   = plant_out[10:3];
    assign pad       = plant_out[11];

    // Sequencer states used here
    localparam int BAND_SEARCH  = 1;
    localparam int FAST_LOCK    = 2;
    localparam int COARSE_TRACK = 3;
    localparam int FINE_TRACK   = 4;
    localparam int LOCKED       = 5;
    localparam int CAL_FAIL     = 6;

    // Frequencies picked from the plant table by the bench script: a reference below the reach of
    // every band, and one that the override band cannot reach while another band can
    int fail_mhz = 200;
    int short_mhz = 300;
    int short_band = 0;
    initial begin
        void'($value$plusargs("fail_mhz=%d", fail_mhz));
        void'($value$plusargs("short_mhz=%d", short_mhz));
        void'($value$plusargs("short_band=%d", short_band));
    end

    // ------------------------------------------------------------------
    // Checks and summary

    int    passed = 0;
    int    failed = 0;
    int    cases = 0;
    string case_name = "";
    int    case_failures = 0;
    string misses[$];

    // A case that is known to fail names its reason; it still counts its failed checks
    string miss_reason = "";
    string misses_listed[$];

    task automatic expect_miss(input string reason);
        miss_reason = reason;
    endtask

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
    // Plant table, as model/plant.sv reads it

    localparam int REP_SRC  = 8;
    localparam int REPLICA  = 14;
    localparam int RX_COPY  = 16;
    localparam int TAP      = 24;
    localparam int SET      = TAP + 4 * 17 * 2 + 4 * 9 * 2;

    function automatic real table_ps(input int index);
        return real'($signed(loop.words[2 + (loop.second_set ? SET : 0) + index])) / 1000.0;
    endfunction

    // Mean fine step of a band
    function automatic real fine_step_ps(input int b);
        return table_ps(TAP + (b * 17 + 16) * 2) / 128.0;
    endfunction

    // ------------------------------------------------------------------
    // CK at the pin, from a period that cases may change on the fly

    real period = 1.0e6 / 600.0;
    real pin_next = 1000.0;
    real pin_edges[8];
    int  pin_count = 0;

    task automatic set_frequency(input real megahertz);
        period = 1.0e6 / megahertz;
    endtask

    initial begin
        forever begin
            #(pin_next - $realtime);
            ck_pin = 1'b1;
            pin_edges[pin_count % 8] = $realtime;
            pin_count++;
            pin_next = $realtime + period;
            #(period / 2.0);
            ck_pin = 1'b0;
        end
    end

    // Pad error: each rising pad edge against the nearest rising pin edge, the next one included
    real last_error = 0.0;
    real last_pad = -1.0e12;

    always @(posedge pad) begin
        real best;
        best = pin_next;
        for (int k = 0; k < 8 && k < pin_count; k++)
            if ((pin_edges[k] - $realtime) ** 2 < (best - $realtime) ** 2)
                best = pin_edges[k];
        last_error = $realtime - best;
        last_pad   = $realtime;
    end

    // The error of the last pad edge, if one came within the last period
    function automatic bit fresh_error(output real error);
        error = last_error;
        return $realtime - last_pad <= period;
    endfunction

    // ------------------------------------------------------------------
    // Code generations and the decisions they make

    // Every change of the codes that leave the logic clock's registers starts a new generation. Each
    // rising edge of ck_out carries the generation of the retimed codes, each feedback edge the
    // generation of the ck_out edge it came from (none in measure mode), and each decision that of
    // the feedback edge nearest its reference edge.
    localparam int GENERATIONS = 16;
    int          generation = 0;
    logic [26:0] generation_codes[GENERATIONS];
    logic [26:0] last_codes = '0;

    function automatic int generation_of(input logic [26:0] value);
        for (int back = 0; back < GENERATIONS && back <= generation; back++)
            if (generation_codes[(generation - back) % GENERATIONS] == value)
                return generation - back;
        return -1;
    endfunction

    real out_times[8];
    int  out_generations[8];
    int  out_count = 0;
    real fb_times[8];
    int  fb_generations[8];
    int  fb_count = 0;
    real ref_rise = -1.0e12;
    int  decision_generation = -1;

    always @(posedge ck_out) begin
        out_times[out_count % 8]       = $realtime;
        out_generations[out_count % 8] = generation_of({band, se, so, w});
        out_count++;
    end

    always @(posedge loop.fbr) begin
        real source;
        int  found;
        source = $realtime - table_ps(REP_SRC) - table_ps(REPLICA) - table_ps(RX_COPY);
        found = -1;
        for (int k = 0; k < 8 && k < out_count; k++)
            if (out_times[k] - source < 1.0 && source - out_times[k] < 1.0)
                found = out_generations[k];
        fb_times[fb_count % 8]       = $realtime;
        fb_generations[fb_count % 8] = found;
        fb_count++;
    end

    always @(posedge loop.ckr)
        ref_rise = $realtime;

    always @(negedge loop.ckr) begin
        real nearest;
        nearest = period / 2.0;
        decision_generation = -1;
        for (int k = 0; k < 8 && k < fb_count; k++)
            if ((fb_times[k] - ref_rise) ** 2 < nearest ** 2) begin
                nearest = fb_times[k] - ref_rise;
                if (nearest < 0.0) nearest = -nearest;
                decision_generation = fb_generations[k];
            end
    end

    // ------------------------------------------------------------------
    // What the logic sees: the plant's decisions and readings, unless a case overrides them

    bit       open_loop = 1'b0;
    bit [3:0] pattern = 4'b0000;
    bit       open_dec = 1'b0;
    bit       poison = 1'b0;
    bit       invert = 1'b0;
    real      dead_zone_ps = 0.0;
    bit       dead_toggle = 1'b0;
    bit       in_dead_zone = 1'b0;
    bit       use_readings = 1'b0;
    logic [7:0] readings = 8'd0;

    assign dec = open_loop ? open_dec : in_dead_zone ? dead_toggle : (plant_dec ^ invert);
    assign q   = use_readings ? readings : plant_q;

    // Falling edges: the pad's falling edge is late when the aligner code that ck_out carried lies
    // above the null code, and the decision settles after the next rising edge of CK
    localparam int DUTY_NULL = 6;
    logic [4:0] duty_applied = 5'd16;
    bit         duty_moved = 1'b0;
    bit         duty_down = 1'b0;
    bit         duty_turned = 1'b0;
    int         duty_bad_moves = 0;
    int         duty_locked_for = 0;

    always @(negedge ck_out)
        duty_applied <= duty;
    always @(posedge ck)
        dec_fall <= #300 (int'(duty_applied) > DUTY_NULL);

    // Aligner moves: two steps at most, and one after the first move back in lock since tracking
    // started. A move back counts here once lock has stood for four CK, past the tracker's synchroniser.
    always @(duty) begin
        int step;
        step = int'(duty) - int'(duty_applied);
        if (rst_n && step != 0) begin
            if ((step > 2 || step < -2) || (duty_turned && step != 1 && step != -1))
                duty_bad_moves++;
            if (duty_moved && duty_down != (step < 0) && duty_locked_for >= 4)
                duty_turned = 1'b1;
            duty_moved = 1'b1;
            duty_down  = step < 0;
        end
    end
    always @(negedge ck) begin
        duty_locked_for = (rst_n && dut.state == LOCKED) ? duty_locked_for + 1 : 0;
        if (!rst_n || !dut.duty_track) begin
            duty_moved  = 1'b0;
            duty_turned = 1'b0;
        end
    end

    // Readings of band search forced in one band, alternating between two
    int alternate_band = -1;
    int alternate_first = 0;
    int alternate_second = 0;
    bit alternate_toggle = 1'b0;

    always @(posedge clk_div4)
        alternate_toggle <= ~alternate_toggle;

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

    int cycle = 0;
    always @(posedge ck)
        cycle = cycle + 1;

    // ------------------------------------------------------------------
    // Line cell enables, read on every CK edge through every case: none in standby, every cell in
    // reset, band search and fast lock, and cells 1 to c + 3 otherwise (c the lower selected tap). A
    // state's rule is read once the codes launched in it have been retimed, 12 CK after it began; the
    // selected taps and the cell after each must run at every edge. Fast lock is short, and is read
    // on from band search, whose rule it shares.

    function automatic logic [15:0] cells_for(input logic [8:0] even, input logic [7:0] odd);
        int top;
        int count;
        top = 2 * index_of(even);
        if (2 * index_of({1'b0, odd}) + 1 > top)
            top = 2 * index_of({1'b0, odd}) + 1;
        count = top + 2 > 16 ? 16 : top + 2;
        return 16'((17'd1 << count) - 17'd1);
    endfunction

    function automatic int upper_tap(input logic [8:0] even, input logic [7:0] odd);
        int top;
        top = 2 * index_of(even);
        if (2 * index_of({1'b0, odd}) + 1 > top)
            top = 2 * index_of({1'b0, odd}) + 1;
        return top;
    endfunction

    int         line_checks[8] = '{default: 0};
    int         line_mismatches = 0;
    int         line_tap_changes = 0;
    bit [16:0]  line_tops_seen = '0;
    int         line_rule_age = 0;
    int         line_last_rule = -1;
    int         line_last_top = -1;

    always @(posedge ck_pin) begin
        int         state_now;
        int         rule;
        logic [15:0] wanted;
        bit         exact;
        #1;
        state_now = int'(dut.state);
        rule = state_now <= FAST_LOCK ? 0 : (state_now == 7 ? 2 : 1);
        if (rule != line_last_rule) begin
            line_rule_age = 0;
            line_last_rule = rule;
        end else begin
            line_rule_age++;
        end
        // the wake count holds whatever the codes held when standby came
        exact = line_rule_age >= 12 && rule != 2;
        if (!dut.enable) begin
            wanted = 16'd0;
            exact = 1'b1;
            state_now = 7;
        end else if (state_now <= FAST_LOCK) begin
            wanted = 16'hffff;
        end else begin
            wanted = cells_for(se, so);
        end
        if ((line_en & cells_for(se, so)) != cells_for(se, so) && dut.enable) begin
            line_mismatches++;
            if (line_mismatches <= 4)
                $display("line enables [%s]: %04h with taps %0d selected (cycle %0d)", case_name, line_en,
                         upper_tap(se, so), cycle);
        end else if (exact) begin
            line_checks[state_now]++;
            if (line_en != wanted) begin
                line_mismatches++;
                if (line_mismatches <= 4)
                    $display("line enables [%s]: %04h in state %0d, %04h expected (cycle %0d)", case_name, line_en,
                             state_now, wanted, cycle);
            end
        end
        if (dut.enable && state_now >= COARSE_TRACK && state_now <= LOCKED) begin
            if (line_last_top >= 0 && upper_tap(se, so) != line_last_top)
                line_tap_changes++;
            line_tops_seen[upper_tap(se, so)] = 1'b1;
            line_last_top = upper_tap(se, so);
        end
    end

    // Retiming margin in lock: time between a change of the launched codes and a falling edge of
    // ck_out, either way round
    localparam real GUARD_PS = 150.0;
    real launch_change_ps = -1.0e9;
    real capture_ps = -1.0e9;
    real retime_margin_ps = 1.0e9;
    int  retime_hazards = 0;

    function automatic bit settled();
        real error;
        return lock && fresh_error(error) && error <= 25.0 && error >= -25.0;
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
    // Decisions, readings and monitors, at the falling edge of the logic's CK

    localparam int HISTORY = 64;
    int band_history[HISTORY];
    bit meas_history[HISTORY];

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

    int generation_cycle = 0;
    bit latency_open = 1'b0;
    int latency_shortest = 99;
    int latency_longest = 0;
    int sample_generations[4] = '{-1, -1, -1, -1};
    int word_generations[4] = '{-1, -1, -1, -1};

    always @(negedge ck) begin
        int          slot;
        int          now_state;
        int          dec_generation;
        real         error;
        bit          fresh;
        logic [26:0] codes;

        slot = cycle % HISTORY;
        band_history[slot] = int'(band);
        meas_history[slot] = meas;
        fresh = fresh_error(error);

        // Codes launched at this edge
        codes = dut.retimer.launch_next;
        if (codes != last_codes) begin
            generation++;
            generation_codes[generation % GENERATIONS] = codes;
            generation_cycle = cycle;
            latency_open = dut.control.tracking;
            last_codes = codes;
        end

        // The decision that the next rising edge takes
        dec_generation = decision_generation;
        open_dec     = pattern[(cycle + 1) % 4];
        invert       = poison && dec_generation != generation;
        dead_toggle  = !dead_toggle;
        in_dead_zone = dead_zone_ps > 0.0 && fresh && error < dead_zone_ps && error > -dead_zone_ps;
        // the bench's own decisions follow the codes as they stand
        if (open_loop || in_dead_zone)
            dec_generation = generation;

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

        // Forced readings of a band that entered the line after the band settled
        begin
            automatic int  band_then = band_history[(cycle - 3 + HISTORY) % HISTORY];
            automatic bit  meas_then = meas_history[(cycle - 3 + HISTORY) % HISTORY];
            automatic int  index = alternate_toggle ? alternate_second : alternate_first;
            use_readings = band_then == alternate_band;
            readings = (!meas_then || !sa_en || index == 0) ? 8'd0 : 8'(8'hff >> (8 - index));
        end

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
                if (i + 1 < int'(dut.lock_window))
                    settled_count += int'(settled_history[i]);
            run_next = (have_run && dut.filter.direction == run_direction) ? ((run < int'(dut.loss_run)) ? run + 1 : int'(dut.loss_run)) : 1;
            if (dut.update && !dut.end_stop) begin
                expect_lock = now_state == FINE_TRACK && settled_count >= int'(dut.lock_threshold);
                expect_lost = now_state == LOCKED && dut.move && run_next >= int'(dut.loss_run);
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

        // a cycle without a pad edge counts as outside any limit
        if (watch_relock) begin
            trace_cycles.push_back(cycle);
            trace_errors.push_back(fresh ? error : 1.0e6);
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
        if (case_failures > 0 && miss_reason != "")
            misses_listed.push_back({case_name, ": ", miss_reason});
        else if (case_failures > 0)
            misses.push_back(case_name);
        else if (miss_reason != "")
            $display("listed miss passed: %s", case_name);
        miss_reason = "";
    endtask

    // rst_n rises release_phase of a period after a rising pin edge
    task automatic begin_case(input string name, input real frequency_mhz, input real release_phase = 0.25);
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
        set_frequency(frequency_mhz);
        rst_n = 1'b0;
        #(8.0 * period);
        @(posedge ck_pin);
        #(release_phase * period);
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

    function automatic string where();
        return $sformatf("state %0d, band %0d, code %0d, cal_fail %0d, %0d band searches", dut.state, band,
                         dut.position, cal_fail, band_search_entries);
    endfunction

    task automatic wait_state(input int state, input int limit);
        for (int i = 0; i < limit && int'(dut.state) != state; i++)
            @(negedge ck);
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
            @(negedge ck);
            if (!fresh_error(seen)) begin
                missing++;
            end else begin
                if (seen > worst) worst = seen;
                if (-seen > worst) worst = -seen;
            end
            dropped |= !lock;
        end
        check(!dropped, {what, ": lock held"});
        check(missing == 0, $sformatf("%s: %0d cycles without a pad edge", what, missing));
        check(worst <= 25.0, $sformatf("%s: error in lock %0.1f ps", what, worst));
        check(locked_big_moves == 0, $sformatf("%s: %0d moves in lock larger than one step", what, locked_big_moves));
    endtask

    // Enter and leave standby, with CK at new_mhz from the middle of the sleep if it is not 0;
    // returns the CK edges from the pin falling to the logic clock
    task automatic standby_cycle(input int asleep_ns, input real new_mhz, output int wake_edges);
        int         start;
        int         held_position;
        logic [8:0] held_se;
        logic [7:0] held_w;
        standby = 1'b1;
        for (int i = 0; i < 200 && rx_en; i++)
            #(period / 2.0);
        check(!rx_en && !bias_en && line_en == 16'd0 && !sa_en && !pd_en, "enables dropped in standby");
        check(!clk_div4, "logic clock gated low");
        held_position = int'(dut.position);
        held_se       = se;
        held_w        = w;
        #(asleep_ns * 500);
        if (new_mhz > 0.0)
            set_frequency(new_mhz);
        #(asleep_ns * 500);
        check(!rx_en, "receiver stays off while the pin is high");
        standby = 1'b0;
        #1;
        check(rx_en && bias_en && line_en[0] && pd_en, "enables return with the pin");
        start = cycle;
        for (int i = 0; i < 200 && !clk_div4; i++)
            #(period / 2.0);
        wake_edges = cycle - start;
        check(wake_edges >= 32 && wake_edges <= 40, $sformatf("logic clock back after %0d CK", wake_edges));
        check(int'(dut.position) == held_position && se == held_se && w == held_w, "codes held through standby");
    endtask

    // Resume fine tracking from (c, f) in the band the loop holds
    task automatic resume_at(input int coarse, input int fine);
        write_register(2, coarse);
        write_register(3, (int'(band) << 4) | fine);
        write_register(0, 2);
    endtask

    task automatic resume_position(input int position, input int fine);
        resume_at((position - fine) / 8, fine);
    endtask

    // ------------------------------------------------------------------
    // Cases

    int  cold_worst = 0;
    int  relock_worst = 0;
    int  loss_cycles_default = -1;

    task automatic cold_lock(input int frequency_mhz, input real release_phase);
        int taken;
        begin_case($sformatf("cold lock %0d MHz, reset released at %0.3f of a period", frequency_mhz, release_phase),
                   real'(frequency_mhz), release_phase);
        wait_lock(400, taken);
        check(taken > 0, "lock");
        check(taken > 0 && taken <= 200, $sformatf("cold lock in %0d cycles", taken));
        check(!cal_fail, "no calibration failure");
        check(stale_updates == 0, $sformatf("%0d updates from stale words", stale_updates));
        if (taken > cold_worst)
            cold_worst = taken;
        retime_margin_ps = 1.0e9;
        latency_shortest = 99;
        latency_longest  = 0;
        hold_lock(64, "after cold lock");
        check(duty == 5'(DUTY_NULL) || duty == 5'(DUTY_NULL + 1),
              $sformatf("duty code %0d after cold lock, null code %0d", duty, DUTY_NULL));
        check(duty_bad_moves == 0, $sformatf("%0d aligner moves against the gear", duty_bad_moves));
        duty_bad_moves = 0;
        $display("cold lock %0d MHz: band %0d, fast-lock code %0d, lock code %0d, lock after %0d CK, then decisions %0d to %0d CK after a change, retiming margin %0.0f ps",
                 frequency_mhz, band, fast_lock_position / 8, int'(dut.position), taken, latency_shortest,
                 latency_longest, retime_margin_ps);
    endtask

    // Relock starts from the bench script, one line a start: sign (1 for a late pad), fine code, phase
    // code and the CK period in fs that puts the pad exactly the relock error from its CK edge
    localparam real RELOCK_ERROR_PS = 100.0;
    int  relock_code[2][9];
    real relock_period[2][9];
    bit  relock_table_ok = 1'b0;

    initial begin
        int     file;
        int     sign;
        int     fine;
        int     code;
        longint period_fs;
        int     lines;
        lines = 0;
        file = $fopen("relock_starts.txt", "r");
        if (file != 0) begin
            while ($fscanf(file, "%d %d %d %d", sign, fine, code, period_fs) == 4) begin
                if ((sign == 0 || sign == 1) && fine >= 0 && fine <= 8) begin
                    relock_code[sign][fine]   = code;
                    relock_period[sign][fine] = real'(period_fs) / 1000.0;
                    lines++;
                end
            end
            $fclose(file);
        end
        relock_table_ok = lines == 18;
    end

    function automatic int start_position(input int lock_position, input real error_ps, input int fine);
        real target;
        int  coarse;
        target = real'(lock_position) + error_ps / fine_step_ps(int'(band));
        coarse = int'($floor((target - real'(fine)) / 8.0 + 0.5));
        if (coarse < 0) coarse = 0;
        if (coarse > 15) coarse = 15;
        return 8 * coarse + fine;
    endfunction

    // Relock from a resumed code at fine code f, RELOCK_ERROR_PS late or early
    task automatic relock(input int fine, input bit late, input bit with_poison);
        int  taken;
        int  relock_cycles;
        int  position;
        real at_start;
        real error_ps;
        string tag;
        tag = with_poison ? ", stale decisions inverted" : "";
        error_ps = late ? RELOCK_ERROR_PS : -RELOCK_ERROR_PS;
        position = relock_code[late][fine];
        begin_case($sformatf("relock from fine code %0d, %0.0f ps%s", fine, error_ps, tag),
                   1.0e6 / relock_period[late][fine]);
        check(relock_table_ok, "relock starts read");
        wait_lock(400, taken);
        check(taken > 0, "cold lock before the step");
        poison = with_poison;
        resume_position(position, fine);
        wait_state(FINE_TRACK, 40);
        check(int'(dut.state) == FINE_TRACK, "resume into fine tracking");
        clear_monitors();
        watch_relock = 1'b1;
        wait_cycles(4);
        check(fresh_error(at_start), "pad edge after resume");
        check(at_start - error_ps < 2.0 && error_ps - at_start < 2.0, $sformatf("resumed error %0.1f ps", at_start));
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
        $display("relock from code (%0d, %0d) at %0.2f MHz, %0.1f ps%s: %0d cycles", (position - fine) / 8, fine,
                 1.0e6 / relock_period[late][fine], at_start, tag, relock_cycles);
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
        open_loop = 1'b1;
        pattern   = decisions;
        resume_at(coarse, fine);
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
        begin_case("filter cadence and gears", 600.0);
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

    // A detector that ties near its zero holds the loop still there, with no reversal to count. The
    // bench turns the plant's decisions into alternating ones while the pad error is within 20 ps.
    task automatic held_lock(input real error_ps);
        int taken;
        int held;
        int moved;
        int position;
        begin_case($sformatf("held lock in a 20 ps dead zone from %0.0f ps", error_ps), 600.0);
        wait_lock(400, taken);
        check(taken > 0, "cold lock before the step");
        position = start_position(int'(dut.position), error_ps, 0);
        dead_zone_ps = 20.0;
        resume_position(position, 0);
        wait_state(FINE_TRACK, 40);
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
        $display("held lock from %0.0f ps: lock after %0d CK, %0d held votes before it, %0d reversals",
                 error_ps, taken, held, reversals_seen);
    endtask

    // A loop still slewing never reads locked, with one decision in four against the others
    task automatic slewing_not_locked(input bit [3:0] decisions);
        int taken;
        bit seen;
        begin_case($sformatf("slewing on decisions %4b is not lock", decisions), 600.0);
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

    // At short_mhz band 0 cannot reach, so the search goes on to band 1
    task automatic standby_in_band_search();
        int taken;
        int edges;
        begin_case($sformatf("standby during band search, %0d MHz", short_mhz), real'(short_mhz));
        for (int i = 0; i < 200 && !(int'(dut.state) == BAND_SEARCH && band == 2'd1); i++)
            @(negedge ck);
        check(int'(dut.state) == BAND_SEARCH && band == 2'd1, "band search reaches band 1");
        standby_cycle(200, 0.0, edges);
        wait_cycles(16);
        check(int'(dut.state) == BAND_SEARCH, $sformatf("woke into state %0d", dut.state));
        check(band == 2'd0, "band search starts again from band 0");
        wait_lock(400, taken);
        check(taken > 0 && int'(band) > short_band, {"lock in a higher band after wake: ", where()});
    endtask

    task automatic standby_before_lock();
        int taken;
        int edges;
        begin_case("standby in tracking before the first lock", 600.0);
        wait_state(FINE_TRACK, 300);
        check(int'(dut.state) == FINE_TRACK, "fine tracking before lock");
        check(!dut.codes_valid, "codes not yet valid");
        standby_cycle(100, 0.0, edges);
        wait_cycles(16);
        check(int'(dut.state) == BAND_SEARCH, $sformatf("woke into state %0d", dut.state));
        wait_lock(300, taken);
        check(taken > 0, "lock after wake");
    endtask

    // CK runs 100 ps a period slower from the middle of the sleep, which moves the lock point by as
    // much for every period in the loop
    localparam real WAKE_STEP_PS = 100.0;

    function automatic real slower_mhz();
        return 1.0e6 / (period + WAKE_STEP_PS);
    endfunction

    task automatic standby_relock();
        int  taken;
        int  edges;
        real at_wake;
        begin_case("standby and relock from held codes, CK 100 ps a period slower", 600.0);
        wait_lock(400, taken);
        check(taken > 0, "cold lock");
        wait_cycles(40);
        clear_monitors();
        standby_cycle(500, slower_mhz(), edges);
        clear_monitors();
        watch_relock = 1'b1;
        wait_cycles(200);
        watch_relock = 1'b0;
        check(band_search_entries == 0, "no band search after wake");
        check(lock, "lock after wake");
        taken = relock_span(trace_cycles, trace_errors, first_update, 25.0);
        at_wake = 0.0;
        foreach (trace_errors[i])
            if (at_wake == 0.0 && trace_errors[i] < 1.0e5)
                at_wake = trace_errors[i];
        check(at_wake > 50.0 || at_wake < -50.0, $sformatf("first pad error after wake %0.1f ps", at_wake));
        check(taken <= 48, $sformatf("relock in %0d cycles", taken));
        $display("standby relock from %0.1f ps: %0d cycles from the first update, logic clock after %0d CK",
                 at_wake, taken, edges);
    endtask

    task automatic repeated_standby();
        int taken;
        int edges;
        begin_case("second standby before relock completes", 600.0);
        wait_lock(400, taken);
        check(taken > 0, "cold lock");
        standby_cycle(300, slower_mhz(), edges);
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

    // Measure offsets from the table: the interpolator's delay at weight 0 in coarse steps
    localparam int INTERP = TAP + 4 * 17 * 2;

    function automatic int table_offset(input int b);
        return int'($floor(table_ps(INTERP + b * 9 * 2) / (8.0 * fine_step_ps(b)) + 0.5));
    endfunction

    task automatic offsets_from_table();
        int taken;
        begin_case($sformatf("band search at %0d MHz with measure offsets from the table", short_mhz), real'(short_mhz));
        for (int b = 0; b < 4; b++)
            write_register(4 + b, table_offset(b));
        write_register(0, 1);
        wait_lock(400, taken);
        check(taken > 0 && int'(band) > short_band, {"lock in a higher band: ", where()});
        check(!cal_fail, "no calibration failure");
        $display("offsets %0d, %0d, %0d, %0d at %0d MHz: band %0d, fast-lock code %0d, lock code %0d after %0d CK",
                 table_offset(0), table_offset(1), table_offset(2), table_offset(3), short_mhz, band,
                 fast_lock_position / 8, int'(dut.position), taken);
    endtask

    // Parked as the state table says: cal_fail high, lock low, codes and band still, measure mode
    // left, resume ignored, and the same after standby
    task automatic check_parked();
        int edges;
        int parked_band;
        int parked_position;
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
        write_register(2, 5);
        write_register(0, 2);
        wait_cycles(16);
        check(cal_fail && int'(dut.state) == CAL_FAIL, "resume ignored");
        standby_cycle(100, 0.0, edges);
        wait_cycles(16);
        check(cal_fail && int'(dut.state) == CAL_FAIL, "parked after standby");
    endtask

    task automatic calibration_failure();
        int taken;
        begin_case($sformatf("calibration failure, %0d MHz below the line's reach", fail_mhz), real'(fail_mhz));
        wait_state(CAL_FAIL, 400);
        check_parked();

        // A reachable reference and a restart clear it
        set_frequency(600.0);
        write_register(0, 1);
        wait_cycles(8);
        check(!cal_fail, "restart clears cal_fail");
        wait_lock(300, taken);
        check(taken > 0, "lock after restart at 600 MHz");
    endtask

    task automatic override_failure();
        int taken;
        begin_case($sformatf("calibration failure, band %0d forced at %0d MHz", short_band, short_mhz), real'(short_mhz));
        write_register(0, (short_band << 3) | (1 << 2) | 1);
        wait_state(CAL_FAIL, 400);
        check(int'(band) == short_band, $sformatf("searched band %0d", band));
        check_parked();

        // Without the override another band reaches
        write_register(0, 1);
        wait_cycles(8);
        check(!cal_fail, "restart clears cal_fail");
        wait_lock(400, taken);
        check(taken > 0 && int'(band) != short_band, {"lock in another band without the override: ", where()});
    endtask

    task automatic alternating_readings(input int first, input int second, input string what);
        int taken;
        int expected;
        begin_case(what, 600.0);
        alternate_band   = 3;
        alternate_first  = first;
        alternate_second = second;
        write_register(0, (3 << 3) | (1 << 2) | 1);
        expected = 2 * (first < second ? first : second) + 1 - int'(dut.offset_band3);
        wait_lock(500, taken);
        check(!cal_fail, "no calibration failure");
        check(int'(band) == 3, $sformatf("band %0d", band));
        check(fast_lock_position == 8 * expected,
              $sformatf("fast-lock code %0d, expected %0d", fast_lock_position / 8, expected));
        check(taken > 0, "lock");
        $display("%s: fast-lock code %0d, lock after %0d CK", what, fast_lock_position / 8, taken);
    endtask

    // CK slows by ramp_ps a period every cycle until lock is lost, then holds its frequency
    task automatic loss_of_lock(input int run_setting, input real ramp_ps);
        int taken;
        int start;
        int lost_after;
        bit dropped;
        begin_case($sformatf("loss of lock under a %0.0f ps a cycle period ramp, loss after %0d moves", ramp_ps, run_setting),
                   600.0);
        wait_lock(400, taken);
        check(taken > 0, "cold lock");
        // set after lock, because the run also sends a loop that has not locked back to band search
        write_register(0, 1 << 5);
        write_register(6, run_setting);
        write_register(0, 0);
        clear_monitors();
        dropped = 1'b0;
        start = cycle;
        while (cycle - start < 200) begin
            @(negedge ck);
            period += ramp_ps;
            dropped |= !lock;
            if (dropped)
                break;
        end
        lost_after = cycle - start;
        check(dropped, "lock lost");
        check(int'(dut.state) == FINE_TRACK, $sformatf("state %0d after loss", dut.state));
        wait_lock(200, taken);
        check(taken >= 0, "relock after the ramp stops");
        check(band_search_entries == 0, "no band search");
        if (run_setting == 8)
            loss_cycles_default = lost_after;
        else if (loss_cycles_default >= 0)
            check(lost_after < loss_cycles_default,
                  $sformatf("lost after %0d cycles, %0d with eight moves", lost_after, loss_cycles_default));
        $display("loss of lock after %0d moves: lost %0d cycles into the ramp at %0.1f MHz, relock %0d CK later",
                 run_setting, lost_after, 1.0e6 / period, taken);
    endtask

    // CK steps to short_mhz, which the locked band cannot reach: the code runs into an end stop
    task automatic end_stop();
        int taken;
        begin_case($sformatf("coarse end stop, CK from 600 to %0d MHz", short_mhz), 600.0);
        wait_lock(400, taken);
        check(taken > 0, "cold lock");
        check(int'(band) == short_band, $sformatf("locked in band %0d", band));
        clear_monitors();
        set_frequency(real'(short_mhz));
        wait_cycles(400);
        check(band_search_entries >= 1, "end stop restarts band search");
        wait_lock(300, taken);
        check(lock, {"lock after the new band search: ", where()});
        check(int'(band) != short_band, $sformatf("new band %0d", band));
    endtask

    task automatic registers();
        int taken;
        int value;
        int saved;
        begin_case("register block", 600.0);
        read_register(4, value);
        check(value == int'(dut.offset_band0), $sformatf("offset band 0 reads %0d", value));
        read_register(0, value);
        check(value == 0, $sformatf("control reads %02x after reset", value));

        // Lock-detect page: reset values, clamping, and the offsets back on page 0
        write_register(0, 1 << 5);
        read_register(0, value);
        check(value == (1 << 5), $sformatf("control reads %02x with the page bit", value));
        read_register(4, value);
        check(value == 8, $sformatf("lock window reads %0d", value));
        read_register(5, value);
        check(value == 3, $sformatf("lock threshold reads %0d", value));
        read_register(6, value);
        check(value == 8, $sformatf("loss run reads %0d", value));
        read_register(7, value);
        check(value == 0, $sformatf("address 7 of the lock page reads %0d", value));
        write_register(4, 12);
        read_register(4, value);
        check(value == 8, $sformatf("window 12 stored as %0d", value));
        write_register(5, 0);
        read_register(5, value);
        check(value == 1, $sformatf("threshold 0 stored as %0d", value));
        write_register(6, 8'hff);
        read_register(6, value);
        check(value == 15, $sformatf("loss run 255 stored as %0d", value));
        write_register(4, 8);
        write_register(5, 3);
        write_register(6, 8);
        write_register(7, 8'h5a);
        write_register(0, 0);
        read_register(7, value);
        check(value == int'(dut.offset_band3) && dut.offset_band3 != 8'sh5a, "a write to address 7 of the lock page leaves the offset");

        wait_lock(400, taken);
        // lock may already be up after the register writes
        check(taken >= 0, $sformatf("cold lock (%s)", where()));
        read_register(1, value);
        check(value == ((1 << 6) | (1 << 4) | LOCKED), $sformatf("status %02x", value));
        read_register(2, value);
        check(value == (int'(dut.position) >= 128 ? 15 : int'(dut.position) / 8), $sformatf("coarse reads %0d", value));
        read_register(3, value);
        check(value == ((int'(band) << 4) | (int'(dut.position) >= 128 ? 8 : int'(dut.position) % 8)),
              $sformatf("band and fine read %02x", value));
        read_register(6, saved);
        write_register(6, 8'hfe);
        read_register(6, value);
        check(value == 8'hfe, "offset write");
        write_register(6, saved);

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

    // Lock needs four settled votes in a row instead of three of eight
    task automatic lock_settings();
        int taken;
        begin_case("lock after four of four settled votes", 600.0);
        write_register(0, 1 << 5);
        write_register(4, 4);
        write_register(5, 4);
        write_register(0, 0);
        wait_lock(400, taken);
        check(taken > 0, "cold lock");
        check(int'(dut.lock_window) == 4 && int'(dut.lock_threshold) == 4, "settings held through lock");
        hold_lock(64, "after lock on four of four");
        $display("lock on four of four settled votes after %0d CK", taken);
    endtask


    // Line enables over the whole line: CK's period ramps by half a picosecond a cycle, slowly enough
    // for tracking to follow, until the code nears each end of band 0, and the monitor above checks
    // every edge on the way
    task automatic line_gating();
        int taken;
        int start;
        begin_case("line enables from one end of the line to the other", 600.0);
        wait_lock(400, taken);
        check(taken > 0, "cold lock");
        check(line_en == cells_for(se, so) && line_en != 16'hffff, $sformatf("line enables %04h in lock", line_en));
        $display("line enables in lock at 600 MHz: %04h, code %0d", line_en, dut.position);
        clear_monitors();
        start = cycle;
        while (int'(dut.position) > 4 && cycle - start < 4000) begin
            @(negedge ck);
            period -= 0.5;
        end
        check(int'(dut.position) <= 4, $sformatf("code %0d after the falling ramp", dut.position));
        start = cycle;
        while (int'(dut.position) < 124 && cycle - start < 8000) begin
            @(negedge ck);
            period += 0.5;
        end
        check(int'(dut.position) >= 124, $sformatf("code %0d after the rising ramp", dut.position));
        check(band_search_entries == 0, $sformatf("%0d band searches on the ramps", band_search_entries));
    endtask

    task automatic line_gating_summary();
        int states_missing;
        begin_case("line enables in every state", 600.0);
        states_missing = 0;
        for (int s = 1; s <= 7; s++)
            if (line_checks[s] == 0)
                states_missing++;
        check(states_missing == 0, $sformatf("%0d states with no line enable reading", states_missing));
        check(line_tops_seen[16:1] == 16'hffff, $sformatf("upper taps %05h reached in tracking", line_tops_seen));
        check(line_mismatches == 0, $sformatf("%0d line enable mismatches", line_mismatches));
        $display("line enables: %0d checks, %0d mismatches, %0d tap changes in tracking, %0d of 16 upper taps",
                 line_checks.sum(), line_mismatches, line_tap_changes, $countones(line_tops_seen[16:1]));
    endtask


    // Switching activity for the power bench: a window of lock at 600 MHz, or of standby entered from
    // lock, dumped alone so that the file's span is the window
    localparam int POWER_WINDOW_CYCLES = 240;

    task automatic power_window(input string window);
        int taken;
        begin_case({"activity window in ", window}, 600.0);
        wait_lock(400, taken);
        check(taken > 0, "cold lock");
        wait_cycles(64);
        if (window == "standby") begin
            standby = 1'b1;
            for (int i = 0; i < 200 && rx_en; i++)
                #(period / 2.0);
            check(!rx_en && line_en == 16'd0, "asleep");
            #(8.0 * period);
        end else begin
            check(window == "locked" && lock, {"window ", window});
        end
        $dumpfile({"power_", window, ".vcd"});
        $dumpvars(0, dut);
        #(POWER_WINDOW_CYCLES * period);
        $dumpflush;
        $display("power window %s: %0d CK at 600 MHz, lock %0d, rx_en %0d", window, POWER_WINDOW_CYCLES, lock, rx_en);
    endtask

    string power_only;

    initial begin
        if ($value$plusargs("power_window=%s", power_only)) begin
            power_window(power_only);
            end_case();
            $display("loop: %0d cases, %0d passed, %0d failed", cases, passed, failed);
            $finish;
        end

        case_name = "relock measurement";
        cases++;
        relock_self_test();

        cold_lock(600, 0.125);
        cold_lock(600, 0.625);
        cold_lock(400, 0.375);
        cold_lock(400, 0.875);
        cold_lock(500, 0.25);

        // Relock of about 100 ps from every fine code, both signs
        for (int fine = 0; fine <= 8; fine++) begin
            relock(fine, 1'b1, 1'b0);
            relock(fine, 1'b0, 1'b0);
        end
        relock(3, 1'b1, 1'b1);
        relock(5, 1'b0, 1'b1);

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
        override_failure();
        alternating_readings(5, 6, "adjacent alternating readings in band 3");
        alternating_readings(3, 6, "wide alternating readings in band 3");
        loss_of_lock(8, 4.0);
        loss_of_lock(3, 4.0);
        end_stop();
        offsets_from_table();
        registers();
        lock_settings();
        line_gating();
        line_gating_summary();

        end_case();
        $display("cold lock worst %0d cycles, relock worst %0d cycles", cold_worst, relock_worst);
        foreach (misses_listed[i])
            $display("listed miss: %s", misses_listed[i]);
        foreach (misses[i])
            $display("miss: %s", misses[i]);
        $display("loop: %0d cases, %0d passed, %0d failed", cases, passed, failed);
        $finish;
    end
endmodule
