// Majority filter on the four decisions of one logic cycle.
// Out of lock four agreeing decisions move four fine steps and three move two,
// until the first reversal, which moves two; after it and in lock three or
// four agreeing decisions move one step. Coarse tracking moves a whole coarse
// step on a majority; its reversal is handed on as a fine move. The steps of
// every possible vote are given to the phase code ahead of the vote, and the
// vote itself is registered and counted here one logic cycle later.
module decision_filter (
    input  logic       clock,
    input  logic       reset_n,
    input  logic [3:0] word_count,  // one-hot count of late decisions among the first three
    input  logic       word_last,   // fourth decision, 1 = late
    input  logic       enable,      // the phase code takes the word at this edge
    input  logic       coarse,
    input  logic       single,
    input  logic       clear,
    output logic       update,      // the vote taken at the last edge
    output logic       move,
    output logic       reversal,
    output logic [3:0] counted,     // the same vote if it moves, by 0, 1, 3 or 4 late decisions
    output logic [3:0] steps_up4,
    output logic [3:0] steps_up3,
    output logic [3:0] steps_down3,
    output logic [3:0] steps_down4
);
    logic       have_direction;
    logic       last_direction;
    logic       reversed;
    logic [3:0] vote_count;
    logic       vote_last;
    logic [4:0] late;
    logic       tie;
    logic       direction;          // 1 = later (P up)

    // Steps of a vote in a direction, from the state before it
    function automatic logic [3:0] steps_of(input logic up, input logic unanimous, input logic coarse_now,
                                            input logic single_now, input logic have, input logic last,
                                            input logic reversed_now);
        logic turn;
        turn = have && (up != last);
        if (coarse_now && !turn)
            steps_of = 4'd8;
        else if (single_now || (reversed_now && !coarse_now))
            steps_of = 4'd1;
        else if (turn && !coarse_now)
            steps_of = 4'd2;
        else
            steps_of = unanimous ? 4'd4 : 4'd2;
    endfunction

    assign steps_up4   = steps_of(1'b1, 1'b1, coarse, single, have_direction, last_direction, reversed);
    assign steps_up3   = steps_of(1'b1, 1'b0, coarse, single, have_direction, last_direction, reversed);
    assign steps_down3 = steps_of(1'b0, 1'b0, coarse, single, have_direction, last_direction, reversed);
    assign steps_down4 = steps_of(1'b0, 1'b1, coarse, single, have_direction, last_direction, reversed);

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

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            have_direction <= 1'b0;
            last_direction <= 1'b0;
            reversed       <= 1'b0;
        end else if (clear) begin
            have_direction <= 1'b0;
            reversed       <= 1'b0;
        end else if (move) begin
            have_direction <= 1'b1;
            last_direction <= direction;
            if (reversal && !coarse)
                reversed <= 1'b1;
        end
    end
endmodule
