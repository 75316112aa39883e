// Majority filter on the four decisions of one logic cycle.
// Out of lock four agreeing decisions move four fine steps and three move two,
// until the first reversal, which moves two; after it and in lock three or
// four agreeing decisions move one step. Coarse tracking moves a whole coarse
// step on a majority; its reversal is handed on as a fine move.
module decision_filter (
    input  logic       clock,
    input  logic       reset_n,
    input  logic [3:0] word,        // 1 = feedback late
    input  logic       enable,
    input  logic       coarse,
    input  logic       single,
    input  logic       clear,
    output logic       update,
    output logic       move,
    output logic       direction,   // 1 = later (P up)
    output logic [3:0] steps,
    output logic       reversal
);
    logic have_direction;
    logic last_direction;
    logic reversed;

    logic [2:0] late;
    assign late = {2'd0, word[0]} + {2'd0, word[1]} + {2'd0, word[2]} + {2'd0, word[3]};

    logic unanimous;
    assign unanimous = (late == 3'd4) || (late == 3'd0);

    assign update    = enable;
    assign move      = enable && (late != 3'd2);
    assign direction = late < 3'd2;
    assign reversal  = move && have_direction && (direction != last_direction);

    always_comb begin
        if (coarse && !reversal)
            steps = 4'd8;
        else if (single || (reversed && !coarse))
            steps = 4'd1;
        else if (reversal && !coarse)
            steps = 4'd2;
        else
            steps = unanimous ? 4'd4 : 4'd2;
    end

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
