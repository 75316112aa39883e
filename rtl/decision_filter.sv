// Majority filter on the four decisions of one logic cycle.
// Out of lock the loop slews in a gear sized by the band's fine step (step_class),
// the most steps that stay narrower than the +-25 ps window: three moves of the
// whole gear, a fourth of at most two steps, then single steps. The first reversal
// goes back one step short of the move it reverses, so a move that overshoots the
// window, or enters it, ends inside it at the next update. Every later move, every
// move in lock and every move after a wake with held codes is a single step. Three
// agreeing decisions move at most two steps. Coarse tracking moves a whole coarse
// step on a majority, and its reversal half a coarse step, which counts as the
// first move of the gear. The steps of every possible vote are given to the phase
// code ahead of the vote, and the vote itself is registered and counted here one
// logic cycle later.
module decision_filter (
    input  logic       clock,
    input  logic       reset_n,
    input  logic [3:0] word_count,  // one-hot count of late decisions among the first three
    input  logic       word_last,   // fourth decision, 1 = late
    input  logic       enable,      // the phase code takes the word at this edge
    input  logic       coarse,
    input  logic       single,
    input  logic       clear,
    input  logic       clear_single,  // with clear: single steps until the next clear
    input  logic [1:0] step_class,    // the band's fine step: 0 for 16.7 ps or more, 1 under 16.7 ps, 2 under 12.5 ps
    input  logic [3:0] moved,         // fine steps of the counted vote, after a stop at a tap or an end
    output logic       update,      // the vote taken at the last edge
    output logic       move,
    output logic       reversal,
    output logic [3:0] counted,     // the same vote if it moves, by 0, 1, 3 or 4 late decisions
    output logic       turn_ahead,  // the counted vote continues a slew
    output logic       slewing,     // the counted vote moved by the gear
    output logic [3:0] steps_up4,
    output logic [3:0] steps_up3,
    output logic [3:0] steps_down3,
    output logic [3:0] steps_down4
);
    localparam logic [2:0] GEAR_MOVES = 3'd3;

    logic       have_direction;
    logic       last_direction;
    logic       reversed;
    logic       wake_single;        // since a wake from held codes
    logic [2:0] slewed;             // moves of the gear so far, up to seven
    logic [3:0] last_moved;         // fine steps of the last move
    logic [3:0] vote_count;
    logic       vote_last;
    logic [4:0] late;
    logic       tie;
    logic       direction;          // 1 = later (P up)

    // Gear of the band, and the move after its three
    logic [3:0] gear;
    logic [3:0] fourth;
    assign gear   = (step_class == 2'd0) ? 4'd2 : (step_class == 2'd1) ? 4'd3 : 4'd4;
    assign fourth = (gear > 4'd2) ? 4'd2 : gear;

    // First reversal: one step short of the last move
    logic [3:0] back;
    assign back = (last_moved > 4'd1) ? last_moved - 4'd1 : 4'd1;

    // Steps of a vote in a direction, from the state before it
    function automatic logic [3:0] steps_of(input logic up, input logic unanimous, input logic coarse_now,
                                            input logic single_now, input logic have, input logic last,
                                            input logic reversed_now, input logic [2:0] slewed_now,
                                            input logic [3:0] gear_now, input logic [3:0] fourth_now,
                                            input logic [3:0] back_now);
        logic       turn;
        logic [3:0] size;
        turn = have && (up != last);
        if (coarse_now && !turn)
            size = 4'd8;
        else if (single_now || reversed_now || wake_single)
            size = 4'd1;
        else if (turn)
            size = coarse_now ? 4'd4 : back_now;
        else if (slewed_now > GEAR_MOVES)
            size = 4'd1;
        else if (slewed_now == GEAR_MOVES)
            size = fourth_now;
        else
            size = gear_now;
        if (!unanimous && size > 4'd2 && size != 4'd8)
            size = 4'd2;
        steps_of = size;
    endfunction

    assign steps_up4   = steps_of(1'b1, 1'b1, coarse, single, have_direction, last_direction, reversed, slewed, gear,
                                  fourth, back);
    assign steps_up3   = steps_of(1'b1, 1'b0, coarse, single, have_direction, last_direction, reversed, slewed, gear,
                                  fourth, back);
    assign steps_down3 = steps_of(1'b0, 1'b0, coarse, single, have_direction, last_direction, reversed, slewed, gear,
                                  fourth, back);
    assign steps_down4 = steps_of(1'b0, 1'b1, coarse, single, have_direction, last_direction, reversed, slewed, gear,
                                  fourth, back);

    // Registered vote
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            update     <= 1'b0;
            vote_count <= 4'b0100;
            vote_last  <= 1'b0;
        end else begin
            update <= enable;
            if (enable) begin
                vote_count <= word_count;
                vote_last  <= word_last;
            end
        end
    end

    assign late      = vote_last ? {vote_count, 1'b0} : {1'b0, vote_count};
    assign counted   = update ? {late[4:3], late[1:0]} : 4'd0;
    assign tie       = late[2];
    assign direction = late[0] || late[1];

    assign move      = update && !tie;
    assign reversal  = move && have_direction && (direction != last_direction);
    assign turn_ahead = move && !reversal && !reversed && !single;
    assign slewing    = turn_ahead && !coarse && !wake_single && slewed <= GEAR_MOVES;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            have_direction <= 1'b0;
            last_direction <= 1'b0;
            reversed       <= 1'b0;
            wake_single    <= 1'b0;
            slewed         <= 3'd0;
            last_moved     <= 4'd0;
        end else if (clear) begin
            have_direction <= 1'b0;
            reversed       <= 1'b0;
            wake_single    <= clear_single;
            slewed         <= 3'd0;
            last_moved     <= 4'd0;
        end else if (move) begin
            have_direction <= 1'b1;
            last_moved     <= moved;
            last_direction <= direction;
            if (reversal && !coarse)
                reversed <= 1'b1;
            if (!(coarse && !reversal) && !wake_single && slewed != 3'd7)
                slewed <= slewed + 3'd1;
        end
    end
endmodule
