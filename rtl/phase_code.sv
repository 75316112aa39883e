// Phase code P = 8c + f, held as the position and the direction in which the
// input without weight points when P sits on a tap. Every outcome that the next
// vote can have is registered at mid-cycle, on the falling edge of the logic
// clock, so the word only picks one of them for the launch register on the
// falling edge of CK. The position itself follows one logic cycle later, as the
// filter does. A move runs toward its direction and stops at the next tap; when
// it must first turn the input without weight, that select is launched alone
// and the weight follows at the next launch. A resumed code is launched at once,
// the fast-lock code one logic cycle after it is loaded.
module phase_code (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       resume,         // load the resumed code at the next logic edge
    input  logic [7:0] resume_position,
    input  logic       load,           // load the fast-lock code
    input  logic [7:0] load_position,
    input  logic       enable,         // the next logic edge may take a vote
    input  logic [3:0] counted,        // moving vote taken at the last edge: 0, 1, 3 or 4 late decisions
    input  logic [3:0] steps_up4,      // move of each vote, by the decisions that agree
    input  logic [3:0] steps_up3,
    input  logic [3:0] steps_down3,
    input  logic [3:0] steps_down4,
    input  logic [3:0] word_count,     // one-hot count of late decisions among the first three
    input  logic       word_last,      // fourth decision, 1 = late
    output logic       voting,         // the next logic edge takes a vote
    output logic       pending,        // the next launch carries a change that no vote makes
    output logic       loaded,         // a code was loaded at the last edge
    output logic       end_stop,       // the vote taken at the last edge met an end stop
    output logic [7:0] position,
    output logic [8:0] even_next,      // selects and weight for the next launch
    output logic [7:0] odd_next,
    output logic [7:0] weight_next
);
    localparam logic [7:0] LAST = 8'd128;

    logic spare_up;   // on a tap, the input without weight points to the tap above
    logic reload;     // the fast-lock code waits for the next launch

    // A code is held as select indices and odd-input units, which the launch decodes in two gate levels
    function automatic logic [10:0] code_in(input logic [3:0] segment, input logic [3:0] units);
        code_in = {{1'b0, segment[3:1]} + {3'd0, segment[0]}, segment[3:1], units};
    endfunction

    // Odd-input units at a place 0..8 within a segment, which the odd input enters at its lower tap
    // when the segment is even
    function automatic logic [3:0] units_at(input logic odd_segment, input logic [3:0] place);
        units_at = odd_segment ? 4'd8 - place : place;
    endfunction

    // Place after a move of 2^size steps, stopped at the end of the segment
    function automatic logic [3:0] place_after(input logic [3:0] place, input logic up, input int size);
        if (up)
            place_after = ({1'b0, place} + 5'(1 << size) >= 5'd8) ? 4'd8 : place + 4'(1 << size);
        else
            place_after = (place <= 4'(1 << size)) ? 4'd0 : place - 4'(1 << size);
    endfunction

    // Steps are 1, 2, 4 or 8, one bit each, so the code after a move of each size is worked out from
    // the position alone and the steps pick one last
    function automatic logic [10:0] by_steps(input logic [3:0] steps, input logic [43:0] codes);
        by_steps = ({11{steps[0]}} & codes[10:0]) | ({11{steps[1]}} & codes[21:11]) |
                   ({11{steps[2]}} & codes[32:22]) | ({11{steps[3]}} & codes[43:33]);
    endfunction

    function automatic logic [7:0] by_steps_position(input logic [3:0] steps, input logic [31:0] positions);
        by_steps_position = ({8{steps[0]}} & positions[7:0]) | ({8{steps[1]}} & positions[15:8]) |
                            ({8{steps[2]}} & positions[23:16]) | ({8{steps[3]}} & positions[31:24]);
    endfunction

    // Segment and place a move each way starts from; a move down from a tap runs in the segment below
    logic       on_tap;
    logic [3:0] segment_up;
    logic [3:0] segment_down;
    logic [3:0] place_up;
    logic [3:0] place_down;
    logic [3:0] units_now;
    logic [3:0] segment_now;
    logic       at_top;
    logic       at_bottom;
    assign on_tap       = position[2:0] == 3'd0;
    assign segment_up   = position[6:3];
    assign segment_down = on_tap ? position[6:3] - 4'd1 : position[6:3];
    assign place_up     = {1'b0, position[2:0]};
    assign place_down   = on_tap ? 4'd8 : {1'b0, position[2:0]};
    assign units_now    = position[3] ? 4'd8 - {1'b0, position[2:0]} : {1'b0, position[2:0]};
    assign segment_now  = (on_tap && !spare_up) ? segment_down : segment_up;
    assign at_top       = position == LAST;
    assign at_bottom    = position == 8'd0;

    // Whether a move can start without turning the spare input
    logic ready_up;
    logic ready_down;
    assign ready_up   = !on_tap || spare_up;
    assign ready_down = !on_tap || !spare_up;

    // Code after a move each way, for each size
    logic [43:0] moves_up;
    logic [43:0] moves_down;
    always_comb begin
        for (int size = 0; size < 4; size++) begin
            moves_up[11 * size +: 11]   = code_in(segment_up, units_at(segment_up[0], place_after(place_up, 1'b1, size)));
            moves_down[11 * size +: 11] = code_in(segment_down,
                                                  units_at(segment_down[0], place_after(place_down, 1'b0, size)));
        end
    end

    // Code after a vote: no move at an end stop, the turned select alone, or the move
    function automatic logic [10:0] vote_code(input logic [43:0] moves, input logic [3:0] steps, input logic at_end,
                                              input logic ready, input logic [10:0] code_now,
                                              input logic [10:0] turned);
        if (at_end)
            vote_code = code_now;
        else if (ready)
            vote_code = by_steps(steps, moves);
        else
            vote_code = turned;
    endfunction

    logic [10:0] code_now;
    logic [10:0] turned_up;
    logic [10:0] turned_down;
    assign code_now    = code_in(segment_now, units_now);
    assign turned_up   = code_in(segment_up, units_now);
    assign turned_down = code_in(segment_down, units_now);

    // The vote taken at the last edge, carried out in full
    logic       counted_up;
    logic       counted_move;
    logic       counted_end;
    logic [3:0] counted_steps;
    assign counted_up      = counted[0] || counted[1];
    assign counted_move    = counted != 4'd0;
    assign counted_end     = counted_up ? at_top : at_bottom;
    assign counted_steps   = ({4{counted[0]}} & steps_up4) | ({4{counted[1]}} & steps_up3) |
                             ({4{counted[2]}} & steps_down3) | ({4{counted[3]}} & steps_down4);
    assign end_stop        = counted_move && counted_end;

    // Position after a move each way, for each size, picked like the codes
    logic [31:0] targets_up;
    logic [31:0] targets_down;
    logic [7:0]  counted_target;
    always_comb begin
        for (int size = 0; size < 4; size++) begin
            targets_up[8 * size +: 8]   = {segment_up, 3'd0} + {4'd0, place_after(place_up, 1'b1, size)};
            targets_down[8 * size +: 8] = {segment_down, 3'd0} + {4'd0, place_after(place_down, 1'b0, size)};
        end
    end
    assign counted_target = counted_up ? by_steps_position(counted_steps, targets_up)
                                       : by_steps_position(counted_steps, targets_down);

    // A resumed code, with the spare input up except at P = 128
    logic [7:0]  resume_clamped;
    logic [3:0]  resume_segment;
    logic [3:0]  resume_units;
    assign resume_clamped = (resume_position > LAST) ? LAST : resume_position;
    assign resume_segment = (resume_clamped == LAST) ? 4'd15 : resume_clamped[6:3];
    assign resume_units   = resume_clamped[3] ? 4'd8 - {1'b0, resume_clamped[2:0]} : {1'b0, resume_clamped[2:0]};

    // Without a vote the launch takes the quiet code, and the position its state
    logic [10:0] quiet;
    logic [8:0]  quiet_next;
    always_comb begin
        if (resume) begin
            quiet      = code_in(resume_segment, resume_units);
            quiet_next = {resume_clamped, resume_clamped != LAST};
        end else if (counted_move && !counted_end) begin
            quiet      = by_steps(counted_steps, counted_up ? moves_up : moves_down);
            quiet_next = {counted_target, !counted_up};
        end else begin
            quiet      = code_now;
            quiet_next = {position, spare_up};
        end
    end

    // Outcomes of the next vote, registered at mid-cycle as codes. Without a vote every entry is the
    // quiet one.
    logic [10:0] entry_late0;
    logic [10:0] entry_late1;
    logic [10:0] entry_late2;
    logic [10:0] entry_late3;
    logic [10:0] entry_late4;
    logic [8:0]  quiet_state;

    always_ff @(negedge clock or negedge reset_n) begin
        if (!reset_n) begin
            voting      <= 1'b0;
            pending     <= 1'b0;
            quiet_state <= 9'b0_0000_0001;
            entry_late0 <= 11'd0;
            entry_late1 <= 11'd0;
            entry_late2 <= 11'd0;
            entry_late3 <= 11'd0;
            entry_late4 <= 11'd0;
        end else begin
            voting      <= enable;
            pending     <= reload || (counted_move && !counted_end && !(counted_up ? ready_up : ready_down));
            quiet_state <= quiet_next;
            entry_late0 <= enable ? vote_code(moves_up, steps_up4, at_top, ready_up, code_now, turned_up) : quiet;
            entry_late1 <= enable ? vote_code(moves_up, steps_up3, at_top, ready_up, code_now, turned_up) : quiet;
            entry_late2 <= quiet;
            entry_late3 <= enable ? vote_code(moves_down, steps_down3, at_bottom, ready_down, code_now, turned_down)
                                  : quiet;
            entry_late4 <= enable ? vote_code(moves_down, steps_down4, at_bottom, ready_down, code_now, turned_down)
                                  : quiet;
        end
    end

    // The word picks last: the count of the first three decisions selects two entries, the fourth
    // decision one of those
    function automatic logic [10:0] pick(input logic [3:0] count, input logic [10:0] first, input logic [10:0] second,
                                         input logic [10:0] third, input logic [10:0] fourth);
        pick = ({11{count[0]}} & first) | ({11{count[1]}} & second) | ({11{count[2]}} & third) |
               ({11{count[3]}} & fourth);
    endfunction

    logic [10:0] picked;
    assign picked = word_last ? pick(word_count, entry_late1, entry_late2, entry_late3, entry_late4)
                              : pick(word_count, entry_late0, entry_late1, entry_late2, entry_late3);
    assign even_next = 9'd1 << picked[10:7];
    assign odd_next  = 8'd1 << picked[6:4];
    always_comb begin
        for (int i = 0; i < 8; i++)
            weight_next[i] = picked[3:0] > 4'(i);
    end

    // Position, one logic cycle behind the launch
    logic [7:0] load_clamped;
    assign load_clamped = (load_position > LAST) ? LAST : load_position;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            position <= 8'd0;
            spare_up <= 1'b1;
            loaded   <= 1'b0;
            reload   <= 1'b0;
        end else begin
            loaded <= load || resume;
            reload <= load;
            if (load) begin
                position <= load_clamped;
                spare_up <= load_clamped != LAST;
            end else begin
                {position, spare_up} <= quiet_state;
            end
        end
    end
endmodule
