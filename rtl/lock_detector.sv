// Lock detector.
// Lock is declared when enough of the last updates either reverse the last move or hold the code
// (a tied vote): three of the last eight after reset, both numbers set in the register block. A loop
// that dithers across the detector's zero reverses, and one that sits at the zero ties, while a loop
// still slewing toward lock has agreeing decisions and does neither. Lock is lost after a run of moves
// of one sign, eight after reset.
module lock_detector (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       clear,
    input  logic       update,
    input  logic       move,
    input  logic       reversal,
    input  logic [3:0] window,
    input  logic [3:0] threshold,
    input  logic [3:0] loss_run,
    output logic       locked,
    output logic       lost
);
    logic [6:0] history;
    logic [3:0] same_sign;

    // evidence of lock from this update
    logic settled;
    assign settled = reversal || (update && !move);

    // the window covers this update and the window - 1 before it
    logic [3:0] count;
    always_comb begin
        count = {3'd0, settled};
        for (int i = 0; i < 7; i++)
            if (4'(i + 1) < window)
                count = count + {3'd0, history[i]};
    end

    logic [3:0] same_next;
    assign same_next = (reversal || same_sign == 4'd0) ? 4'd1
                     : (same_sign >= loss_run) ? loss_run : same_sign + 4'd1;

    assign locked = update && (count >= threshold);
    assign lost   = move && (same_next >= loss_run);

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
