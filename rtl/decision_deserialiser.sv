// Four detector decisions and one sampler word per logic cycle
module decision_deserialiser (
    input  logic       ck,
    input  logic       reset_n,
    input  logic       capture,
    input  logic       dec,
    input  logic [7:0] q,
    output logic [3:0] word,
    output logic [7:0] samples
);
    logic [2:0] history;

    always_ff @(posedge ck or negedge reset_n) begin
        if (!reset_n) begin
            history <= 3'd0;
            word    <= 4'd0;
            samples <= 8'd0;
        end else begin
            history <= {history[1:0], dec};
            if (capture) begin
                word    <= {history, dec};
                samples <= q;
            end
        end
    end
endmodule
