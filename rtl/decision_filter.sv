// Majority filter on the four decisions of one logic cycle.
// Out of lock the loop slews in a gear sized by the band's fine step (step_class):
// the first three moves take the whole gear, the fourth at most two steps and
// every later one a single step, so the moves that reach the window cannot jump
// across it. The first reversal, every move in lock and the first move after a
// wake with held codes are single steps. Three agreeing decisions move at most two
// steps. Coarse tracking moves a whole coarse step on a majority; its reversal is
// handed on as the first move of the gear. The steps of every possible vote are
// given to the phase code ahead of the vote, and the vote itself is registered
// and counted here one logic cycle later.
module decision_filter (
    input  logic       clock,
    input  logic       reset_n,
    input  logic [3:0] word_count,  // one-hot count of late decisions among the first three
    input  logic       word_last,   // fourth decision, 1 = late
    input  logic       enable,      // the phase code takes the word at this edge
    input  logic       coarse,
    input  logic       single,
    input  logic       clear,
    input  logic       clear_single,  // with clear: the next move is a single step
    input  logic [1:0] step_class,    // the band's fine step: 0 for 16.7 ps or more, 1 under 16.7 ps, 2 under 12.5 ps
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
    logic       have_direction;
    logic       last_direction;
    logic       reversed;
    logic       first_single;       // the first move after a wake from held codes
    logic [2:0] slewed;             // moves of the gear so far, up to four
    logic [3:0] vote_count;
    logic       vote_last;
    logic [4:0] late;
    logic       tie;
    logic       direction;          // 1 = later (P up)

    localparam logic [2:0] GEAR_MOVES = 3'd3;
    localparam logic [2:0] HALF_MOVES = 3'd1;

    // Gear of the band: the most steps that stay narrower than the +-25 ps window
    logic [3:0] gear;
    assign gear = (step_class == 2'd0) ? 4'd2 : (step_class == 2'd1) ? 4'd3 : 4'd4;

    // Steps of a vote in a direction, from the state before it
    function automatic logic [3:0] steps_of(input logic up, input logic unanimous, input logic coarse_now,
                                            input logic single_now, input logic have, input logic last,
                                            input logic reversed_now, input logic [2:0] slewed_now,
                                            input logic [3:0] gear_now);
        logic       turn;
        logic [3:0] size;
        turn = have && (up != last);
        if (coarse_now && !turn)
            size = 4'd8;
        else if (single_now || reversed_now || first_single || (turn && !coarse_now) ||
                 slewed_now >= GEAR_MOVES + HALF_MOVES)
            size = 4'd1;
        else if (slewed_now >= GEAR_MOVES)
            size = (gear_now > 4'd2) ? 4'd2 : gear_now;
        else
            size = gear_now;
        if (!unanimous && size > 4'd2 && size != 4'd8)
            size = 4'd2;
        steps_of = size;
    endfunction

    assign steps_up4   = steps_of(1'b1, 1'b1, coarse, single, have_direction, last_direction, reversed, slewed, gear);
    assign steps_up3   = steps_of(1'b1, 1'b0, coarse, single, have_direction, last_direction, reversed, slewed, gear);
    assign steps_down3 = steps_of(1'b0, 1'b0, coarse, single, have_direction, last_direction, reversed, slewed, gear);
    assign steps_down4 = steps_of(1'b0, 1'b1, coarse, single, have_direction, last_direction, reversed, slewed, gear);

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
    assign slewing    = turn_ahead && !coarse && slewed < GEAR_MOVES + HALF_MOVES;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            have_direction <= 1'b0;
            last_direction <= 1'b0;
            reversed       <= 1'b0;
            first_single   <= 1'b0;
            slewed         <= 3'd0;
        end else if (clear) begin
            have_direction <= 1'b0;
            reversed       <= 1'b0;
            first_single   <= clear_single;
            slewed         <= 3'd0;
        end else if (move) begin
            have_direction <= 1'b1;
            last_direction <= direction;
            if (reversal && !coarse)
                reversed <= 1'b1;
            first_single <= 1'b0;
            if (!(coarse && !reversal) && !first_single && slewed != 3'd7)
                slewed <= slewed + 3'd1;
        end
    end
endmodule
