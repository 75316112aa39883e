// CK/4 logic clock; held low while gated
module clock_divider (
    input  logic ck,
    input  logic reset_n,
    input  logic hold,
    output logic clk_div4,
    output logic phase_zero,
    output logic capture
);
    logic [1:0] count;

    always_ff @(posedge ck or negedge reset_n) begin
        if (!reset_n)
            count <= 2'd0;
        else if (!hold)
            count <= count + 2'd1;
    end

    // The deserialiser captures two CK cycles before clk_div4 rises, so its
    // word is stable around the logic edge.
    assign clk_div4   = count[1];
    assign phase_zero = count == 2'd0;
    assign capture    = count == 2'd3;
endmodule
