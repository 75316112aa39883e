// duty_tracker around a behavioural falling-edge error: reset value, hold, two-step moves until the
// first move back in lock, convergence and dither, ties, end stops, and code changes only while ck_out is high
`timescale 1ns/1ps
module duty_tracker_tb;
    logic       ck = 1'b0;
    logic       ck_out = 1'b0;
    logic       reset_n = 1'b1;
    logic       capture_word;
    logic       tick;
    logic       hold = 1'b0;
    logic       track = 1'b0;
    logic       locked = 1'b1;
    logic       dec_fall = 1'b0;
    logic [4:0] duty;

    duty_tracker dut (
        .ck           (ck),
        .ck_out       (ck_out),
        .reset_n      (reset_n),
        .capture_word (capture_word),
        .hold         (hold),
        .track        (track),
        .locked       (locked),
        .dec_fall     (dec_fall),
        .duty         (duty)
    );

    // CK of 10 ns; ck_out rises 5.5 ns after CK, as in lock
    always #5 ck = ~ck;
    always @(posedge ck) begin
        #5.5 ck_out = 1'b1;
        #5 ck_out = 1'b0;
    end

    // Clock divider as in the logic
    logic [1:0] count = 2'd0;
    assign capture_word = count == 2'd0;
    assign tick = count == 2'd1;
    always @(posedge ck) begin
        if (reset_n && $time > 2 && !hold)
            count <= count + 2'd1;
    end

    // Plant: the pad's falling edge is late when the applied code lies above the null code. The
    // decision of the code applied at a falling edge of ck_out settles after the next rising edge of CK.
    int  null_code = 9;
    int  mode = 0;  // 0 plant, 1 always late, 2 always early, 3 alternating
    logic [4:0] applied;
    always @(negedge ck_out) applied <= duty;
    always @(posedge ck) begin
        case (mode)
            0: dec_fall <= #0.3 (int'(applied) > null_code);
            1: dec_fall <= #0.3 1'b1;
            2: dec_fall <= #0.3 1'b0;
            default: dec_fall <= #0.3 !dec_fall;
        endcase
    end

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

    // Every change of the code comes while ck_out is high and is one step, or two while the bench
    // expects the gear. Two steps of 10.5 ps at slow stay inside the +-25 ps window.
    logic [4:0] last_duty = 5'd16;
    int changes = 0;
    int doubles = 0;
    bit gear_allowed = 1'b1;
    always @(duty) begin
        int size;
        if (reset_n && $time > 2) begin
            size = int'(duty) - int'(last_duty);
            if (size < 0)
                size = -size;
            check(ck_out === 1'b1, $sformatf("duty changed to %0d while ck_out is low at %t", duty, $time));
            check(size == 1 || (gear_allowed && size == 2), $sformatf("duty moved from %0d to %0d", last_duty, duty));
            if (size == 2)
                doubles++;
            changes++;
        end
        last_duty = duty;
    end

    int ticks = 0;
    always @(posedge ck) if (reset_n && tick) ticks++;

    task automatic cycles(input int n);
        repeat (n) @(posedge ck);
    endtask

    // Settle for a number of CK, then the code must dither by one step about the null code
    task automatic check_dither(input int null_target, input int settle);
        int low;
        int high;
        null_code = null_target;
        cycles(settle);
        low = 31;
        high = 0;
        repeat (8 * 12) begin
            @(posedge ck);
            if (int'(duty) < low) low = int'(duty);
            if (int'(duty) > high) high = int'(duty);
        end
        check(low >= null_target && high <= null_target + 1 && high - low == 1,
              $sformatf("code ranged %0d..%0d about null code %0d", low, high, null_target));
    endtask

    initial begin
        int start_changes;
        int start_ticks;
        int start_doubles;

        // reset value, and no move while tracking is off
        #1 reset_n = 1'b0;
        #1 check(duty == 5'd16, "duty is not mid-scale in reset");
        cycles(3);
        reset_n = 1'b1;
        mode = 1;
        cycles(80);
        check(duty == 5'd16, $sformatf("duty moved to %0d with tracking off", duty));
        check(changes == 0, "duty changed with tracking off");

        // two steps down every second logic cycle while every decision says late
        track = 1'b1;
        cycles(12);
        start_changes = changes;
        start_ticks = ticks;
        start_doubles = doubles;
        cycles(48);
        check(ticks - start_ticks == 12, $sformatf("%0d ticks in 48 CK", ticks - start_ticks));
        check(changes - start_changes == 6, $sformatf("%0d moves in 48 CK, 6 expected", changes - start_changes));
        check(doubles - start_doubles == 6, $sformatf("%0d of 6 moves were two steps", doubles - start_doubles));

        // lower end stop, reached from an odd code by one step
        cycles(100);
        check(duty == 5'd0, $sformatf("duty %0d, not held at 0", duty));

        // the first move back is one step, and so is every move after it
        mode = 2;
        cycles(20);
        gear_allowed = 1'b0;
        start_changes = changes;
        cycles(64);
        check(changes - start_changes == 8, $sformatf("%0d one-step moves in 64 CK, 8 expected",
                                                      changes - start_changes));

        // upper end stop
        cycles(8 * 26);
        check(duty == 5'd31, $sformatf("duty %0d, not held at 31", duty));

        // a held divider stops the moves
        mode = 1;
        wait (count == 2'd0);
        hold = 1'b1;
        cycles(2);
        start_changes = changes;
        cycles(64);
        check(changes == start_changes, "duty moved while the divider was held");
        mode = 3;
        cycles(6);
        hold = 1'b0;

        // a tie holds
        mode = 3;
        start_changes = changes;
        cycles(8 * 8);
        check(changes == start_changes, "duty moved on alternating decisions");

        // convergence to the null code and a dither of one step about it, and back up to another
        mode = 0;
        check_dither(9, 8 * 30);
        check_dither(22, 8 * 20);

        // hold again once the synchroniser and the retime have passed
        track = 1'b0;
        cycles(3);
        start_changes = changes;
        cycles(64);
        check(changes == start_changes, "duty moved after tracking was turned off");

        // tracking again before lock: two-step moves, and a move back keeps the gear
        gear_allowed = 1'b1;
        locked = 1'b0;
        null_code = 4;
        track = 1'b1;
        start_doubles = doubles;
        cycles(8 * 12);
        check(doubles - start_doubles >= 8, $sformatf("%0d two-step moves from 22 toward 4",
                                                      doubles - start_doubles));
        null_code = 12;
        start_doubles = doubles;
        cycles(8 * 8);
        check(doubles - start_doubles >= 2, $sformatf("%0d two-step moves from 4 toward 12 before lock",
                                                      doubles - start_doubles));

        // the first move back in lock ends the gear
        locked = 1'b1;
        cycles(8 * 10);
        gear_allowed = 1'b0;
        start_doubles = doubles;
        check_dither(4, 8 * 12);
        check(doubles == start_doubles, "a two-step move after the first move back in lock");

        // an asynchronous reset returns mid-scale
        reset_n = 1'b0;
        #1;
        check(duty == 5'd16, "reset does not return mid-scale");
        last_duty = duty;

        $display("duty_tracker: %0d passed, %0d failed", passed, failed);
        $finish;
    end
endmodule
