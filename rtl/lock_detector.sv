// Lock detector.
// Lock is declared when three of the last eight updates either reverse the last move or hold the code
// (a tied vote). A loop that dithers across the detector's zero reverses, and one that sits at the zero
// ties, while a loop still slewing toward lock has agreeing decisions and does neither. Lock is lost
// after eight moves of one sign.
module lock_detector (
    input  logic clock,
    input  logic reset_n,
    input  logic clear,
    input  logic update,
    input  logic move,
    input  logic reversal,
    output logic locked,
    output logic lost
);
    logic [6:0] history;
    logic [3:0] same_sign;

    // evidence of lock from this update
    logic settled;
    assign settled = reversal || (update && !move);

    logic [3:0] count;
    always_comb begin
        count = {3'd0, settled};
        for (int i = 0; i < 7; i++)
            count = count + {3'd0, history[i]};
    end

    logic [3:0] same_next;
    assign same_next = (reversal || same_sign == 4'd0) ? 4'd1
                     : (same_sign == 4'd8) ? 4'd8 : same_sign + 4'd1;

    assign locked = update && (count >= 4'd3);
    assign lost   = move && (same_next == 4'd8);

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            history   <= 7'd0;
            same_sign <= 4'd0;
        end else if (clear) begin
            history   <= 7'd0;
            same_sign <= 4'd0;
        end else begin
            if (update)
                history <= {history[5:0], settled};
            if (move)
                same_sign <= same_next;
        end
    end
endmodule
