// Four detector decisions and one sampler word per logic cycle
module decision_deserialiser (
    input  logic       ck,
    input  logic       reset_n,
    input  logic       capture_word,
    input  logic       capture_samples,
    input  logic       dec,
    input  logic [7:0] q,
    output logic [3:0] word_count,    // one-hot: how many of the first three decisions say late
    output logic       word_last,     // the fourth decision, 1 = late
    output logic [7:0] samples
);
    logic [2:0] history;

    // The first three decisions are counted as they are held. The last one reaches the word
    // register straight from the detector, because it arrives late in its CK cycle.
    logic [3:0] count;
    assign count = 4'b0001 << ({1'b0, history[0]} + {1'b0, history[1]} + {1'b0, history[2]});

    always_ff @(posedge ck or negedge reset_n) begin
        if (!reset_n) begin
            history    <= 3'd0;
            word_count <= 4'b0100;
            word_last  <= 1'b0;
            samples    <= 8'd0;
        end else begin
            history <= {history[1:0], dec};
            if (capture_word) begin
                word_count <= count;
                word_last  <= dec;
            end
            if (capture_samples)
                samples <= q;
        end
    end
endmodule
