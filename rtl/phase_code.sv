// Phase code P = 8c + f with its tap selects and interpolator weight.
// A move runs toward the requested direction and stops at the next tap. The
// select of the input that is about to gain weight is set one logic cycle
// ahead of the weight change, so that no select ever changes while its input
// carries weight, even if the retiming register samples mid-change.
module phase_code (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       load,
    input  logic [7:0] load_position,
    input  logic       request,
    input  logic       direction,      // 1 = later (P up)
    input  logic [3:0] steps,
    output logic [7:0] position,
    output logic [8:0] even_select,
    output logic [7:0] odd_select,
    output logic [7:0] weight,
    output logic       changed,        // P changed at the last edge
    output logic       busy,           // a move waits for its select
    output logic       end_stop
);
    localparam logic [7:0] LAST = 8'd128;

    logic       pending;
    logic       pending_direction;
    logic [3:0] pending_steps;

    // Selects wanted in the segment between taps s and s+1
    function automatic logic [8:0] even_for(input logic [3:0] segment);
        even_for = 9'd1 << ({1'b0, segment[3:1]} + {3'd0, segment[0]});
    endfunction

    function automatic logic [7:0] odd_for(input logic [2:0] pair);
        odd_for = 8'd1 << pair;
    endfunction

    // Odd-input weight of a position, thermometer coded
    function automatic logic [7:0] weight_of(input logic [3:0] p);
        logic [3:0] units;
        units = p[3] ? 4'd8 - {1'b0, p[2:0]} : {1'b0, p[2:0]};
        weight_of = 8'hff >> (4'd8 - units);
    endfunction

    logic       move_direction;
    logic [3:0] move_steps;
    logic       moving;
    assign moving         = pending | request;
    assign move_direction = pending ? pending_direction : direction;
    assign move_steps     = pending ? pending_steps : steps;

    // Segment the move runs in, and the position within it (0..8)
    logic [3:0] segment;
    logic [3:0] offset;
    logic [4:0] raised;
    logic [3:0] moved;
    logic [7:0] target;
    assign segment = (move_direction || position[2:0] != 3'd0) ? position[6:3] : position[6:3] - 4'd1;
    assign offset  = (move_direction || position[2:0] != 3'd0) ? {1'b0, position[2:0]} : 4'd8;
    assign raised  = {1'b0, offset} + {1'b0, move_steps};
    always_comb begin
        if (move_direction)
            moved = raised[4:3] != 2'd0 ? 4'd8 : raised[3:0];
        else
            moved = (move_steps >= offset) ? 4'd0 : offset - move_steps;
    end
    assign target = {segment, 3'd0} + {4'd0, moved};

    assign end_stop = request & ~pending & (direction ? position == LAST : position == 8'd0);

    logic [3:0] load_segment;
    logic [7:0] load_clamped;
    assign load_clamped = (load_position > LAST) ? LAST : load_position;
    assign load_segment = (load_clamped == LAST) ? 4'd15 : load_clamped[6:3];

    // One decoder each for the next weight and selects
    logic [3:0] select_segment;
    logic [8:0] wanted_even;
    logic [7:0] wanted_odd;
    logic [7:0] next_weight;
    logic       selects_ready;
    assign select_segment = load ? load_segment : segment;
    assign wanted_even    = even_for(select_segment);
    assign wanted_odd     = odd_for(select_segment[3:1]);
    assign next_weight    = weight_of(load ? load_clamped[3:0] : target[3:0]);
    assign selects_ready  = (even_select == wanted_even) && (odd_select == wanted_odd);

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            position          <= 8'd0;
            even_select       <= 9'd1;
            odd_select        <= 8'd1;
            weight            <= 8'd0;
            changed           <= 1'b0;
            pending           <= 1'b0;
            pending_direction <= 1'b0;
            pending_steps     <= 4'd0;
        end else if (load) begin
            position    <= load_clamped;
            even_select <= wanted_even;
            odd_select  <= wanted_odd;
            weight      <= next_weight;
            changed     <= 1'b1;
            pending     <= 1'b0;
        end else if (moving && !end_stop) begin
            if (selects_ready) begin
                position <= target;
                weight   <= next_weight;
                changed  <= 1'b1;
                pending  <= 1'b0;
            end else begin
                // select now, weight on the next edge
                even_select       <= wanted_even;
                odd_select        <= wanted_odd;
                changed           <= 1'b0;
                pending           <= 1'b1;
                pending_direction <= move_direction;
                pending_steps     <= move_steps;
            end
        end else begin
            changed <= 1'b0;
        end
    end

    assign busy = pending;
endmodule
