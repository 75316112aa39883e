// Phase code P = 8c + f, held as the position and the direction in which the
// input without weight points when P sits on a tap. Every outcome that the next
// vote can have is registered at mid-cycle, on the falling edge of the logic
// clock, so the word only picks one of them for the launch register on the
// falling edge of CK. The position itself follows one logic cycle later, as the
// filter does. A move runs toward its direction and stops at the next tap; when
// it must first turn the input without weight, that select is launched alone
// and the code retimer adds the weight one CK later. A move stops at the next
// tap. While the loop slews, a move that ends on a tap turns the spare input
// ahead at the next launch, so the next move the same way needs no turn. A loaded
// code (a resume or the fast-lock code) goes out the same way: its selects at
// zero weight, and its weight one CK later.
module phase_code (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       resume,         // load the resumed code at the next logic edge
    input  logic [7:0] resume_position,
    input  logic       load,           // load the fast-lock code
    input  logic [7:0] load_position,
    input  logic       enable,         // the next logic edge may take a vote
    input  logic [3:0] counted,        // moving vote taken at the last edge: 0, 1, 3 or 4 late decisions
    input  logic       turn_ahead,     // the counted vote continues a slew
    input  logic [3:0] steps_up4,      // move of each vote in fine steps (1, 2, 3, 4 or 8), by the decisions that agree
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
    output logic [3:0] moved,          // fine steps of the vote counted at the last edge
    output logic [8:0] even_next,      // selects and weight for the next launch
    output logic [7:0] odd_next,
    output logic [7:0] weight_next,
    output logic [8:0] even_final,     // the same launch's code one CK later
    output logic [7:0] odd_final,
    output logic [7:0] weight_final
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

    // Move sizes in fine steps
    localparam int SIZES = 5;
    function automatic logic [3:0] size_of(input int index);
        size_of = (index == 4) ? 4'd8 : 4'(index + 1);
    endfunction

    // Place after a move, stopped at the end of the segment
    function automatic logic [3:0] place_after(input logic [3:0] place, input logic up, input logic [3:0] size);
        if (up)
            place_after = ({1'b0, place} + {1'b0, size} >= 5'd8) ? 4'd8 : place + size;
        else
            place_after = (place <= size) ? 4'd0 : place - size;
    endfunction

    // The code after a move of each size is worked out from the position alone, and the steps pick
    // one last
    function automatic logic [10:0] by_steps(input logic [3:0] steps, input logic [11 * SIZES - 1:0] codes);
        by_steps = 11'd0;
        for (int i = 0; i < SIZES; i++)
            by_steps = by_steps | ({11{steps == size_of(i)}} & codes[11 * i +: 11]);
    endfunction

    function automatic logic [7:0] by_steps_position(input logic [3:0] steps, input logic [8 * SIZES - 1:0] positions);
        by_steps_position = 8'd0;
        for (int i = 0; i < SIZES; i++)
            by_steps_position = by_steps_position | ({8{steps == size_of(i)}} & positions[8 * i +: 8]);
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
    logic [11 * SIZES - 1:0] moves_up;
    logic [11 * SIZES - 1:0] moves_down;
    always_comb begin
        for (int i = 0; i < SIZES; i++) begin
            moves_up[11 * i +: 11]   = code_in(segment_up, units_at(segment_up[0], place_after(place_up, 1'b1, size_of(i))));
            moves_down[11 * i +: 11] = code_in(segment_down,
                                               units_at(segment_down[0], place_after(place_down, 1'b0, size_of(i))));
        end
    end

    // Code after a vote: no move at an end stop, the turned select alone, or the move
    function automatic logic [10:0] vote_code(input logic [11 * SIZES - 1:0] moves, input logic [3:0] steps, input logic at_end,
                                              input logic ready, input logic [10:0] code_now,
                                              input logic [10:0] turned);
        if (at_end)
            vote_code = code_now;
        else if (ready)
            vote_code = by_steps(steps, moves);
        else
            vote_code = turned;
    endfunction

    function automatic logic [10:0] vote_final(input logic [11 * SIZES - 1:0] moves, input logic [3:0] steps,
                                               input logic at_end, input logic [10:0] code_now);
        vote_final = at_end ? code_now : by_steps(steps, moves);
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
    logic [8 * SIZES - 1:0] targets_up;
    logic [8 * SIZES - 1:0] targets_down;
    logic [7:0]             counted_target;
    always_comb begin
        for (int i = 0; i < SIZES; i++) begin
            targets_up[8 * i +: 8]   = {segment_up, 3'd0} + {4'd0, place_after(place_up, 1'b1, size_of(i))};
            targets_down[8 * i +: 8] = {segment_down, 3'd0} + {4'd0, place_after(place_down, 1'b0, size_of(i))};
        end
    end
    assign counted_target = counted_up ? by_steps_position(counted_steps, targets_up)
                                       : by_steps_position(counted_steps, targets_down);
    assign moved          = (!counted_move || counted_end) ? 4'd0
                          : counted_up ? 4'(counted_target - position) : 4'(position - counted_target);

    // A resumed code, with the spare input up except at P = 128
    logic [7:0]  resume_clamped;
    logic [3:0]  resume_segment;
    logic [3:0]  resume_units;
    assign resume_clamped = (resume_position > LAST) ? LAST : resume_position;
    assign resume_segment = (resume_clamped == LAST) ? 4'd15 : resume_clamped[6:3];
    assign resume_units   = resume_clamped[3] ? 4'd8 - {1'b0, resume_clamped[2:0]} : {1'b0, resume_clamped[2:0]};

    // A move that ends on a tap while the loop slews turns the spare input ahead at the next launch,
    // which is a launch without a vote
    logic       ahead;
    logic [3:0] target_units;
    assign target_units = counted_target[3] ? 4'd8 : 4'd0;
    assign ahead        = turn_ahead && counted_target[2:0] == 3'd0 && counted_target != LAST &&
                          counted_target != 8'd0;

    // Without a vote the launch takes the quiet code, and the position its state. A loaded code is
    // launched as its selects at zero weight, and ends with its weight.
    logic [10:0] quiet;
    logic [10:0] quiet_final;
    logic [8:0]  quiet_next;
    always_comb begin
        quiet_final = 11'd0;
        if (resume) begin
            quiet       = code_in(resume_segment, 4'd0);
            quiet_final = code_in(resume_segment, resume_units);
            quiet_next  = {resume_clamped, resume_clamped != LAST};
        end else if (reload) begin
            quiet       = code_in(segment_now, 4'd0);
            quiet_final = code_now;
            quiet_next  = {position, spare_up};
        end else if (counted_move && !counted_end && ahead) begin
            quiet      = code_in(counted_up ? counted_target[6:3] : counted_target[6:3] - 4'd1, target_units);
            quiet_next = {counted_target, counted_up};
        end else if (counted_move && !counted_end) begin
            quiet      = by_steps(counted_steps, counted_up ? moves_up : moves_down);
            quiet_next = {counted_target, !counted_up};
        end else begin
            quiet      = code_now;
            quiet_next = {position, spare_up};
        end
        if (!resume && !reload)
            quiet_final = quiet;
    end

    // Outcomes of the next vote, registered at mid-cycle as codes: where the launch takes the code, and
    // where the move ends. Without a vote every entry is the quiet one.
    logic [21:0] entry_late0;
    logic [21:0] entry_late1;
    logic [21:0] entry_late2;
    logic [21:0] entry_late3;
    logic [21:0] entry_late4;
    logic [8:0]  quiet_state;

    always_ff @(negedge clock or negedge reset_n) begin
        if (!reset_n) begin
            voting      <= 1'b0;
            pending     <= 1'b0;
            quiet_state <= 9'b0_0000_0001;
            entry_late0 <= 22'd0;
            entry_late1 <= 22'd0;
            entry_late2 <= 22'd0;
            entry_late3 <= 22'd0;
            entry_late4 <= 22'd0;
        end else begin
            voting      <= enable;
            pending     <= reload;
            quiet_state <= quiet_next;
            entry_late0 <= enable ? {vote_final(moves_up, steps_up4, at_top, code_now),
                                     vote_code(moves_up, steps_up4, at_top, ready_up, code_now, turned_up)}
                                  : {quiet_final, quiet};
            entry_late1 <= enable ? {vote_final(moves_up, steps_up3, at_top, code_now),
                                     vote_code(moves_up, steps_up3, at_top, ready_up, code_now, turned_up)}
                                  : {quiet_final, quiet};
            entry_late2 <= {quiet_final, quiet};
            entry_late3 <= enable ? {vote_final(moves_down, steps_down3, at_bottom, code_now),
                                     vote_code(moves_down, steps_down3, at_bottom, ready_down, code_now, turned_down)}
                                  : {quiet_final, quiet};
            entry_late4 <= enable ? {vote_final(moves_down, steps_down4, at_bottom, code_now),
                                     vote_code(moves_down, steps_down4, at_bottom, ready_down, code_now, turned_down)}
                                  : {quiet_final, quiet};
        end
    end

    // The word picks last: the count of the first three decisions selects two entries, the fourth
    // decision one of those
    function automatic logic [21:0] pick(input logic [3:0] count, input logic [21:0] first, input logic [21:0] second,
                                         input logic [21:0] third, input logic [21:0] fourth);
        pick = ({22{count[0]}} & first) | ({22{count[1]}} & second) | ({22{count[2]}} & third) |
               ({22{count[3]}} & fourth);
    endfunction

    logic [21:0] picked;
    assign picked = word_last ? pick(word_count, entry_late1, entry_late2, entry_late3, entry_late4)
                              : pick(word_count, entry_late0, entry_late1, entry_late2, entry_late3);
    assign even_next  = 9'd1 << picked[10:7];
    assign odd_next   = 8'd1 << picked[6:4];
    assign even_final = 9'd1 << picked[21:18];
    assign odd_final  = 8'd1 << picked[17:15];
    always_comb begin
        for (int i = 0; i < 8; i++) begin
            weight_next[i]  = picked[3:0] > 4'(i);
            weight_final[i] = picked[14:11] > 4'(i);
        end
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
