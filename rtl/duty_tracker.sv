// Falling-edge tracker of the duty aligner.
// The falling-edge detector's decisions are gathered four to a word on CK, at the
// phase loop's word timing, and every second logic cycle the word moves the code:
// three or four decisions that the pad's falling edge is late move it down, three
// or four that it is early move it up, and a tie holds. Each time tracking starts,
// the moves are two steps until the first move back in lock, and one step after it. The
// code starts at mid-scale, stops at both ends, and is retimed on the rising edge
// of ck_out, while the aligner's input is high and its capacitors are discharged.
module duty_tracker (
    input  logic       ck,
    input  logic       ck_out,
    input  logic       reset_n,
    input  logic       capture_word,  // clock divider: the CK edge at which the phase loop's word is taken
    input  logic       hold,          // standby control: the divider's count stays at zero
    input  logic       track,         // level from the logic clock's domain; 0 holds the code
    input  logic       locked,        // level from the logic clock's domain: the phase loop holds lock
    input  logic       dec_fall,      // 1 = the pad's falling edge is late
    output logic [4:0] duty
);
    localparam logic [4:0] MIDDLE = 5'd16;

    // The detector retimes on the rising edge of the received CK, so its decision settles early in
    // the CK cycle and is taken on the falling edge. The vote of the last four decisions is worked
    // out ahead of that edge, because the path on to the word's capture edge is half a CK cycle.
    // These registers have no reset: the reset release would otherwise be a half-cycle recovery
    // path, and they are refilled four CK later, long before the synchroniser below lets a vote
    // move the code.
    logic [2:0] history;
    logic [3:0] last_four;
    logic [2:0] late;
    logic       late_vote;   // three or four late
    logic       early_vote;  // three or four early
    assign last_four = {history, dec_fall};
    assign late = {2'd0, last_four[0]} + {2'd0, last_four[1]} + {2'd0, last_four[2]} + {2'd0, last_four[3]};

    always_ff @(negedge ck) begin
        history    <= last_four[2:0];
        late_vote  <= late >= 3'd3;
        early_vote <= late <= 3'd1;
    end

    // Vote at the phase loop's word timing
    logic down;
    logic up;

    always_ff @(posedge ck or negedge reset_n) begin
        if (!reset_n) begin
            down <= 1'b0;
            up   <= 1'b0;
        end else if (capture_word) begin
            down <= late_vote;
            up   <= early_vote;
        end
    end

    // Update every second rising edge of clk_div4, eight CK after the last, from a word that holds
    // only decisions on falling edges that left the aligner after that update. The clk_div4 tree is
    // too slow for its registers to gate CK paths, so track and locked are synchronised here. The divider's
    // decode of that edge fans out across the logic and left no time for the vote, so we register
    // our own copy one CK ahead, from the word's capture edge: the count always steps from zero to
    // one there unless the divider is held.
    logic       due;
    logic       update;
    logic       second;
    logic [1:0] track_sync;
    logic [1:0] locked_sync;

    always_ff @(posedge ck or negedge reset_n) begin
        if (!reset_n) begin
            due         <= 1'b0;
            update      <= 1'b0;
            second      <= 1'b0;
            track_sync  <= 2'b00;
            locked_sync <= 2'b00;
        end else begin
            due    <= capture_word && !hold;
            update <= capture_word && !hold && second && track_sync[0];
            if (due)
                second <= !second;
            track_sync  <= {track_sync[0], track};
            locked_sync <= {locked_sync[0], locked};
        end
    end

    // Gear. The falling decisions also see the phase loop's own error, so before lock a move back
    // may come from the phase relock rather than from the falling edge, and it keeps the gear.
    logic       gear;       // moves of two steps
    logic       moved;      // a move since tracking started
    logic       last_down;

    // The code after a move each way is registered every CK from state that changes only at an
    // update, so the word at the update only picks one of them within its CK cycle.
    logic [4:0] code;
    logic [4:0] lower;
    logic [4:0] higher;
    logic       double_down;
    logic       double_up;
    assign double_down = gear && !(moved && !last_down);
    assign double_up   = gear && !(moved && last_down);

    always_ff @(posedge ck or negedge reset_n) begin
        if (!reset_n) begin
            lower  <= MIDDLE;
            higher <= MIDDLE;
        end else begin
            if (double_down)
                lower <= (code < 5'd2) ? 5'd0 : code - 5'd2;
            else
                lower <= (code == 5'd0) ? 5'd0 : code - 5'd1;
            if (double_up)
                higher <= (code > 5'd29) ? 5'd31 : code + 5'd2;
            else
                higher <= (code == 5'd31) ? 5'd31 : code + 5'd1;
        end
    end

    always_ff @(posedge ck or negedge reset_n) begin
        if (!reset_n) begin
            code      <= MIDDLE;
            gear      <= 1'b1;
            moved     <= 1'b0;
            last_down <= 1'b0;
        end else if (!track_sync[1]) begin
            gear  <= 1'b1;
            moved <= 1'b0;
        end else if (update && (down || up)) begin
            code      <= down ? lower : higher;
            moved     <= 1'b1;
            last_down <= down;
            if (moved && last_down != down && locked_sync[1])
                gear <= 1'b0;
        end
    end

    // Retime
    always_ff @(posedge ck_out or negedge reset_n) begin
        if (!reset_n)
            duty <= MIDDLE;
        else
            duty <= code;
    end
endmodule
