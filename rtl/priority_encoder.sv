// First 1-to-0 step along the sampled taps
module priority_encoder (
    input  logic [7:0] samples,   // samples[k] is tap 2k+2
    output logic       found,
    output logic [2:0] index      // last tap reading 1 before the step is 2*index
);
    always_comb begin
        found = 1'b0;
        index = 3'd0;
        for (int k = 7; k >= 1; k--) begin
            if (samples[k-1] && !samples[k]) begin
                found = 1'b1;
                index = 3'(k);
            end
        end
    end
endmodule
