// Behavioural DLL plant for the loop model: receivers, line, interpolator, replica, detector and samplers
// as delays taken from the block benches. Times are in ps. The line is linear in the phase code
// within a band, which is what the coarse and fine benches fit.
`timescale 1ps/1fs
module plant #(
    parameter real RX_PS = 120.0,
    parameter real BUF_PS = 60.0,
    parameter real MUX_PS = 50.0,
    parameter real INTERP_PS = 150.0,
    parameter real REPLICA_PS = 500.0,
    parameter real STEP0_PS = 55.0,
    parameter real STEP1_PS = 85.0,
    parameter real STEP2_PS = 130.0,
    parameter real STEP3_PS = 240.0
) (
    input  logic [29:0] din,
    output logic [12:0] dout
);
    logic       ck;
    logic [1:0] band;
    logic [8:0] se;
    logic [7:0] so;
    logic [7:0] w;
    logic       meas;

    assign ck = din[0];
    assign band = din[2:1];
    assign se = din[11:3];
    assign so = din[19:12];
    assign w = din[27:20];
    assign meas = din[28];

    // Phase code from the selects and the weight
    function automatic real line_ps(input logic [1:0] b, input logic [8:0] even, input logic [7:0] odd,
                                    input logic [7:0] weight);
        int even_tap = 0;
        int odd_tap = 1;
        int units = 0;
        real step;
        for (int k = 0; k < 9; k++) if (even[k]) even_tap = 2 * k;
        for (int k = 0; k < 8; k++) if (odd[k]) odd_tap = 2 * k + 1;
        for (int k = 0; k < 8; k++) units += int'(weight[k]);
        case (b)
            2'd0: step = STEP0_PS;
            2'd1: step = STEP1_PS;
            2'd2: step = STEP2_PS;
            default: step = STEP3_PS;
        endcase
        return step * (real'(even_tap) + real'(units) * real'(odd_tap - even_tap) / 8.0);
    endfunction

    function automatic real band_step(input logic [1:0] b);
        case (b)
            2'd0: return STEP0_PS;
            2'd1: return STEP1_PS;
            2'd2: return STEP2_PS;
            default: return STEP3_PS;
        endcase
    endfunction

    // Receivers and clock buffer
    logic ckr = 1'b0;
    logic ck_logic = 1'b0;
    always @(posedge ck) ckr <= #(RX_PS) 1'b1;
    always @(negedge ck) ckr <= #(RX_PS) 1'b0;
    always @(posedge ckr) ck_logic <= #(BUF_PS) 1'b1;
    always @(negedge ckr) ck_logic <= #(BUF_PS) 1'b0;

    // Line and interpolator, normal mode
    real  forward_ps;
    logic ck_out = 1'b0;
    logic pad = 1'b0;
    always_comb forward_ps = MUX_PS + line_ps(band, se, so, w) + INTERP_PS;
    always @(posedge ckr) ck_out <= #(forward_ps) 1'b1;
    always @(negedge ckr) ck_out <= #(forward_ps) 1'b0;

    // Replica and receiver copy; measure mode feeds ckr straight into the replica
    logic rep_in;
    logic fb = 1'b0;
    assign rep_in = meas ? ckr : ck_out;
    always @(posedge rep_in) pad <= #(MUX_PS + REPLICA_PS) 1'b1;
    always @(negedge rep_in) pad <= #(MUX_PS + REPLICA_PS) 1'b0;
    always @(posedge pad) fb <= #(RX_PS) 1'b1;
    always @(negedge pad) fb <= #(RX_PS) 1'b0;

    // Detector: fb low at ref's rising edge reads late, retimed on ref's falling edge
    logic late = 1'b0;
    logic dec = 1'b0;
    always @(posedge ckr) late <= ~fb;
    always @(negedge ckr) dec <= late;

    // Measure mode taps 2..16 through line_src, sampled by ck_logic
    real  measure_step;
    logic [7:0] tap = 8'd0;
    logic [7:0] q = 8'd0;
    always_comb measure_step = band_step(band);
    for (genvar j = 0; j < 8; j++) begin : g_tap
        always @(posedge fb) tap[j] <= #(MUX_PS + measure_step * real'(2 * j + 2)) meas;
        always @(negedge fb) tap[j] <= #(MUX_PS + measure_step * real'(2 * j + 2)) 1'b0;
    end
    always @(posedge ck_logic) q <= tap;

    assign dout = {ckr, pad, q, dec, ck_out, ck_logic};
endmodule
