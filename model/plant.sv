// Behavioural DLL plant for the loop model, its delays read once at start from plant.mem in the working
// folder ($readmemh), which the fit writes for each corner.
// Every block is a delay per edge direction. The line holds each tap's delay after tap 0 per band, the
// interpolator its delay from the earlier tap at each weight per band, and the detector and samplers
// compare edge times against their measured flip points. The table's second set applies from the first
// wake out of standby, so a wake can meet the blocks at another temperature.
`timescale 1ps/1fs
module plant (
    input  logic [31:0] din,
    output logic [13:0] dout
);
    logic       ck;
    logic [1:0] band;
    logic [8:0] se;
    logic [7:0] so;
    logic [7:0] w;
    logic       meas;
    logic       rx_en;
    logic       bias_en;
    logic       line_en;

    assign ck      = din[0];
    assign band    = din[2:1];
    assign se      = din[11:3];
    assign so      = din[19:12];
    assign w       = din[27:20];
    assign meas    = din[28];
    assign rx_en   = din[29];
    assign bias_en = din[30];
    assign line_en = din[31];

    // Table layout, in words of one set; each delay has a rising and a falling entry
    localparam int MAGIC         = 32'h504c4e54;
    localparam int RX            = 0;
    localparam int BUF           = 2;
    localparam int LINE_SRC      = 4;
    localparam int LINE_SRC_MEAS = 6;
    localparam int REP_SRC       = 8;
    localparam int REP_SRC_MEAS  = 10;
    localparam int OUT_MUX       = 12;
    localparam int REPLICA       = 14;
    localparam int RX_COPY       = 16;
    localparam int SA_APERTURE   = 18;
    localparam int SA_DELAY      = 20;
    localparam int PD_FLIP       = 21;
    localparam int PD_DELAY      = 22;
    localparam int BIAS_SETTLE   = 23;
    localparam int TAP           = 24;
    localparam int INTERP        = TAP + 4 * 17 * 2;
    localparam int SET           = INTERP + 4 * 9 * 2;
    // the detector sees delayed copies of its inputs, so a flip point of either sign can be applied
    // forward in time
    localparam real LOOKAHEAD_PS = 100.0;

    logic [31:0] words [0:2 * SET + 1];
    logic        second_set = 1'b0;

    function automatic real word_ps(input logic set, input int index);
        return real'($signed(words[2 + (set ? SET : 0) + index])) / 1000.0;
    endfunction

    function automatic real delay_ps(input int index);
        return word_ps(second_set, index);
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real tap_ps(input logic [1:0] b, input int k, input int edge_index);
        return delay_ps(TAP + (int'(b) * 17 + k) * 2 + edge_index);
    endfunction

    function automatic real interp_ps(input logic [1:0] b, input int weight, input int edge_index);
        return delay_ps(INTERP + (int'(b) * 9 + weight) * 2 + edge_index);
    endfunction

    // A table that is missing, of another layout, whose detector flip point lies beyond the lookahead,
    // or whose sampler aperture lies past its clock-to-output time leaves the plant without a single
    // edge, and table_ok low for the bench to see.
    logic table_ok = 1'b0;
    initial begin
        $readmemh("plant.mem", words);
        table_ok = words[0] == MAGIC && words[1] == SET;
        for (int set = 0; set < 2; set++)
            if (magnitude(word_ps(set[0], PD_FLIP)) >= LOOKAHEAD_PS
                    || word_ps(set[0], SA_DELAY) <= word_ps(set[0], SA_APERTURE)
                    || word_ps(set[0], SA_DELAY) <= word_ps(set[0], SA_APERTURE + 1)
                    || word_ps(set[0], SA_DELAY) <= 0.0)
                table_ok = 1'b0;
    end

    // Bias: up since long before the run. Once bias_en is seen low on a CK edge, the line passes no
    // edge until the bias has settled after bias_en returns, and the second set applies from then on.
    // The build triggers every edge once at time zero, which must not count as a wake.
    logic bias_off = 1'b0;
    logic bias_settling = 1'b0;
    always @(posedge ck) begin
        if (!bias_en && $realtime > 0.0) begin
            bias_off <= 1'b1;
            bias_settling <= 1'b1;
        end
    end
    always @(posedge bias_en) begin
        if (bias_off) begin
            bias_off <= 1'b0;
            second_set <= 1'b1;
            bias_settling <= #(delay_ps(BIAS_SETTLE)) 1'b0;
        end
    end

    // Receivers and clock buffer
    logic ck_in;
    logic ckr = 1'b0;
    logic ck_logic = 1'b0;
    assign ck_in = ck & rx_en & table_ok;
    always @(posedge ck_in) ckr <= #(delay_ps(RX)) 1'b1;
    always @(negedge ck_in) ckr <= #(delay_ps(RX + 1)) 1'b0;
    always @(posedge ckr) ck_logic <= #(delay_ps(BUF)) 1'b1;
    always @(negedge ckr) ck_logic <= #(delay_ps(BUF + 1)) 1'b0;

    // line_src: the receiver, or in measure mode the receiver copy
    logic fbr = 1'b0;
    logic from_rx = 1'b0;
    logic from_copy = 1'b0;
    logic t0;
    always @(posedge ckr) from_rx <= #(delay_ps(LINE_SRC)) 1'b1;
    always @(negedge ckr) from_rx <= #(delay_ps(LINE_SRC + 1)) 1'b0;
    always @(posedge fbr) from_copy <= #(delay_ps(LINE_SRC_MEAS)) 1'b1;
    always @(negedge fbr) from_copy <= #(delay_ps(LINE_SRC_MEAS + 1)) 1'b0;
    assign t0 = line_en && !bias_settling && (meas ? from_copy : from_rx);

    // Coarse line, each tap after tap 0 in the band at the edge's entry
    logic [16:0] tap;
    assign tap[0] = t0;
    for (genvar k = 1; k < 17; k++) begin : g_tap
        logic level = 1'b0;
        always @(posedge t0) level <= #(tap_ps(band, k, 0)) 1'b1;
        always @(negedge t0) level <= #(tap_ps(band, k, 1)) 1'b0;
        assign tap[k] = level;
    end

    // Interpolator. The earlier tap that carries weight starts the edge. With both taps weighted,
    // u units on the later one, the output moves from the earlier tap's own delay toward the later
    // tap's by the fraction that weight u gave in the fit, scaled to this pair's spacing. The fit
    // ran with the even select on tap 0, so weight 0 gives the even side's own delay and weight 8
    // the odd side's.
    int even_tap;
    int odd_tap;
    int units;
    int trigger;
    always_comb begin
        even_tap = -1;
        odd_tap = -1;
        units = 0;
        for (int k = 0; k < 9; k++) if (se[k]) even_tap = 2 * k;
        for (int k = 0; k < 8; k++) if (so[k]) odd_tap = 2 * k + 1;
        for (int k = 0; k < 8; k++) units += int'(w[k]);
        if (odd_tap < 0 || (units == 0 && even_tap >= 0))
            trigger = even_tap;
        else if (even_tap < 0 || units == 8)
            trigger = odd_tap;
        else
            trigger = even_tap < odd_tap ? even_tap : odd_tap;
    end

    function automatic real own_ps(input int side_tap, input int edge_index);
        if (side_tap % 2 == 0)
            return interp_ps(band, 0, edge_index);
        return interp_ps(band, 8, edge_index) - tap_ps(band, 1, edge_index);
    endfunction

    function automatic real mixer_ps(input int edge_index);
        int later;
        int later_units;
        real share;
        if (trigger < 0)
            return 0.0;
        later = trigger == even_tap ? odd_tap : even_tap;
        later_units = trigger == even_tap ? units : 8 - units;
        if (later < 0 || later_units == 0)
            return own_ps(trigger, edge_index);
        share = (interp_ps(band, later_units, edge_index) - interp_ps(band, 0, edge_index))
                / (interp_ps(band, 8, edge_index) - interp_ps(band, 0, edge_index));
        return own_ps(trigger, edge_index)
               + share * (tap_ps(band, later, edge_index) - tap_ps(band, trigger, edge_index)
                          + own_ps(later, edge_index) - own_ps(trigger, edge_index));
    endfunction

    logic mixer_in;
    logic ck_out = 1'b0;
    assign mixer_in = trigger >= 0 && tap[trigger];
    always @(posedge mixer_in) ck_out <= #(mixer_ps(0)) 1'b1;
    always @(negedge mixer_in) ck_out <= #(mixer_ps(1)) 1'b0;

    // out_mux to the clock tree; rep_src to the replica, or in measure mode the receiver
    logic dll_clk = 1'b0;
    logic from_out = 1'b0;
    logic from_ckr = 1'b0;
    logic rep_in;
    logic pad = 1'b0;
    always @(posedge ck_out) dll_clk <= #(delay_ps(OUT_MUX)) 1'b1;
    always @(negedge ck_out) dll_clk <= #(delay_ps(OUT_MUX + 1)) 1'b0;
    always @(posedge ck_out) from_out <= #(delay_ps(REP_SRC)) 1'b1;
    always @(negedge ck_out) from_out <= #(delay_ps(REP_SRC + 1)) 1'b0;
    always @(posedge ckr) from_ckr <= #(delay_ps(REP_SRC_MEAS)) 1'b1;
    always @(negedge ckr) from_ckr <= #(delay_ps(REP_SRC_MEAS + 1)) 1'b0;
    assign rep_in = meas ? from_ckr : from_out;
    always @(posedge rep_in) pad <= #(delay_ps(REPLICA)) 1'b1;
    always @(negedge rep_in) pad <= #(delay_ps(REPLICA + 1)) 1'b0;

    // Receiver copy
    logic pad_in;
    assign pad_in = pad & rx_en;
    always @(posedge pad_in) fbr <= #(delay_ps(RX_COPY)) 1'b1;
    always @(negedge pad_in) fbr <= #(delay_ps(RX_COPY + 1)) 1'b0;

    // Detector: the first of ref and fb, fb taken at its flip point, wins; it rearms once both are
    // low, and the decision is retimed on ref's falling edge. dec = 1 means fb is late.
    logic ref_seen = 1'b0;
    logic fb_seen = 1'b0;
    logic decided = 1'b0;
    logic late = 1'b0;
    logic dec = 1'b0;
    always @(posedge ckr) ref_seen <= #(LOOKAHEAD_PS + delay_ps(PD_FLIP)) 1'b1;
    always @(negedge ckr) ref_seen <= #(LOOKAHEAD_PS + delay_ps(PD_FLIP)) 1'b0;
    always @(posedge fbr) fb_seen <= #(LOOKAHEAD_PS) 1'b1;
    always @(negedge fbr) fb_seen <= #(LOOKAHEAD_PS) 1'b0;
    always @(ref_seen or fb_seen) begin
        if (!decided && (ref_seen || fb_seen)) begin
            late = !fb_seen;
            decided = 1'b1;
        end else if (!ref_seen && !fb_seen) begin
            decided = 1'b0;
        end
    end
    always @(negedge ckr) dec <= #(delay_ps(PD_DELAY)) late;

    // Samplers on taps 2, 4 .. 16, clocked by ck_logic. A tap edge counts if it comes no later than
    // the aperture after the clock edge, so each tap is read as a copy delayed by the clock-to-output
    // time less the aperture, at the clock edge delayed by the clock-to-output time.
    logic [7:0] seen = 8'd0;
    logic [7:0] q = 8'd0;
    logic       sample_clock = 1'b0;
    for (genvar j = 0; j < 8; j++) begin : g_sampler
        always @(posedge tap[2 * j + 2]) seen[j] <= #(delay_ps(SA_DELAY) - delay_ps(SA_APERTURE)) 1'b1;
        always @(negedge tap[2 * j + 2]) seen[j] <= #(delay_ps(SA_DELAY) - delay_ps(SA_APERTURE + 1)) 1'b0;
    end
    always @(posedge ck_logic) sample_clock <= #(delay_ps(SA_DELAY)) 1'b1;
    always @(negedge ck_logic) sample_clock <= #(delay_ps(SA_DELAY)) 1'b0;
    always @(posedge sample_clock) q <= seen;

    assign dout = {dll_clk, ckr, pad, q, dec, ck_out, ck_logic};
endmodule
