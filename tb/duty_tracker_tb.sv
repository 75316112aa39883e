// duty_tracker around a behavioural falling-edge error: reset value, hold, one step a vote,
// convergence and dither, ties, end stops, and code changes only while ck_out is high
`timescale 1ns/1ps
module duty_tracker_tb;
    logic       ck = 1'b0;
    logic       ck_out = 1'b0;
    logic       reset_n = 1'b1;
    logic       capture_word;
    logic       tick;
    logic       track = 1'b0;
    logic       dec_fall = 1'b0;
    logic [4:0] duty;

    duty_tracker dut (.*);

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
        if (reset_n && $time > 2)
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

    // Every change of the code is one step, and comes while ck_out is high
    logic [4:0] last_duty = 5'd16;
    int changes = 0;
    always @(duty) begin
        if (reset_n && $time > 2) begin
            check(ck_out === 1'b1, $sformatf("duty changed to %0d while ck_out is low at %t", duty, $time));
            check((int'(duty) - int'(last_duty) == 1) || (int'(last_duty) - int'(duty) == 1),
                  $sformatf("duty moved from %0d to %0d", last_duty, duty));
            changes++;
        end
        last_duty = duty;
    end

    int ticks = 0;
    always @(posedge ck) if (reset_n && tick) ticks++;

    task automatic cycles(input int n);
        repeat (n) @(posedge ck);
    endtask

    initial begin
        int low;
        int high;
        int start_changes;
        int start_ticks;

        // reset value, and no move while tracking is off
        #1 reset_n = 1'b0;
        #1 check(duty == 5'd16, "duty is not mid-scale in reset");
        cycles(3);
        reset_n = 1'b1;
        mode = 1;
        cycles(80);
        check(duty == 5'd16, $sformatf("duty moved to %0d with tracking off", duty));
        check(changes == 0, "duty changed with tracking off");

        // one step down every second logic cycle while every decision says late
        track = 1'b1;
        cycles(12);
        start_changes = changes;
        start_ticks = ticks;
        cycles(64);
        check(ticks - start_ticks == 16, $sformatf("%0d ticks in 64 CK", ticks - start_ticks));
        check(changes - start_changes == 8, $sformatf("%0d steps in 64 CK, 8 expected", changes - start_changes));

        // lower end stop
        cycles(200);
        check(duty == 5'd0, $sformatf("duty %0d, not held at 0", duty));

        // upper end stop
        mode = 2;
        cycles(8 * 40);
        check(duty == 5'd31, $sformatf("duty %0d, not held at 31", duty));

        // a tie holds
        mode = 3;
        start_changes = changes;
        cycles(8 * 8);
        check(changes == start_changes, "duty moved on alternating decisions");

        // convergence to the null code and a dither of one step about it
        mode = 0;
        null_code = 9;
        cycles(8 * 30);
        low = 31;
        high = 0;
        repeat (8 * 12) begin
            @(posedge ck);
            if (int'(duty) < low) low = int'(duty);
            if (int'(duty) > high) high = int'(duty);
        end
        check(low >= 9 && high <= 10 && high - low == 1,
              $sformatf("code ranged %0d..%0d about null code 9", low, high));

        // and back up to another null code
        null_code = 22;
        cycles(8 * 20);
        low = 31;
        high = 0;
        repeat (8 * 12) begin
            @(posedge ck);
            if (int'(duty) < low) low = int'(duty);
            if (int'(duty) > high) high = int'(duty);
        end
        check(low >= 22 && high <= 23 && high - low == 1,
              $sformatf("code ranged %0d..%0d about null code 22", low, high));

        // hold again once the synchroniser and the retime have passed, then an asynchronous reset returns mid-scale
        track = 1'b0;
        cycles(3);
        start_changes = changes;
        cycles(64);
        check(changes == start_changes, "duty moved after tracking was turned off");
        reset_n = 1'b0;
        #1;
        check(duty == 5'd16, "reset does not return mid-scale");
        last_duty = duty;

        $display("duty_tracker: %0d passed, %0d failed", passed, failed);
        $finish;
    end
endmodule
