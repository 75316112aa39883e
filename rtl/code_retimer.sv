// Line and interpolator codes, retimed on the falling edge of the interpolator output
module code_retimer (
    input  logic       ck_out,
    input  logic       reset_n,
    input  logic [1:0] band_in,
    input  logic [8:0] even_in,
    input  logic [7:0] odd_in,
    input  logic [7:0] weight_in,
    output logic [1:0] band,
    output logic [8:0] se,
    output logic [7:0] so,
    output logic [7:0] w
);
    always_ff @(negedge ck_out or negedge reset_n) begin
        if (!reset_n) begin
            band <= 2'd0;
            se   <= 9'd1;
            so   <= 8'd1;
            w    <= 8'd0;
        end else begin
            band <= band_in;
            se   <= even_in;
            so   <= odd_in;
            w    <= weight_in;
        end
    end
endmodule
