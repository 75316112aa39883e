// CK/4 logic clock; held low while gated
module clock_divider (
    input  logic ck,
    input  logic reset_n,
    input  logic hold,
    output logic clk_div4,
    output logic phase_zero,
    output logic capture_word,
    output logic capture_samples,
    output logic tick,
    output logic launch
);
    logic [1:0] count;

    always_ff @(posedge ck or negedge reset_n) begin
        if (!reset_n)
            count <= 2'd0;
        else if (!hold)
            count <= count + 2'd1;
    end

    // A code change can take four CK cycles to reach the deserialiser through the
    // launch and retiming registers, and the vote two logic edges after the change
    // may use only decisions made after it. The word is therefore captured one CK
    // cycle before clk_div4 rises. The sampler readings are captured two CK cycles
    // before it and copied on clk_div4.
    assign clk_div4        = count[1];
    assign phase_zero      = count == 2'd0;
    assign capture_word    = count == 2'd0;
    assign capture_samples = count == 2'd3;

    // The CK edge at which clk_div4 rises. The gate holds the count at zero, so it needs no term of
    // its own here, and the logic clock's sleep request stays off these CK paths.
    assign tick = count == 2'd1;

    // The falling edge of CK after it, registered on the falling edge before so that the launch
    // register sees it a whole CK cycle ahead
    always_ff @(negedge ck or negedge reset_n) begin
        if (!reset_n)
            launch <= 1'b0;
        else
            launch <= count == 2'd1;
    end
endmodule
