// Band search and the one-shot fast-lock code.
// Each band is held for four logic cycles: two to settle, then two sampler
// readings. The readings are copied onto the logic clock a cycle before they are
// used, so the search runs on clk_div4 alone. Readings one sampler apart are
// accepted (the lower one is used), wider disagreement repeats the pair up to
// twice and then takes the lower reading that shows a step. A band is rejected
// only when its corrected code lies outside 2..13 or no 1-to-0 step is seen.
module band_search (
    input  logic              clock,
    input  logic              reset_n,
    input  logic              start,
    input  logic              active,
    input  logic [7:0]        samples,
    input  logic              override_enable,
    input  logic [1:0]        override_band,
    input  logic signed [7:0] offset_band0,
    input  logic signed [7:0] offset_band1,
    input  logic signed [7:0] offset_band2,
    input  logic signed [7:0] offset_band3,
    input  logic              load,
    input  logic [1:0]        load_band,
    output logic [1:0]        band,
    output logic [1:0]        band_next,
    output logic              found,
    output logic              failed,
    output logic [3:0]        code
);
    localparam int REPEATS = 2;

    // Dwell on a band
    localparam logic [2:0] IDLE     = 3'd0;
    localparam logic [2:0] SETTLE   = 3'd1;
    localparam logic [2:0] COPY     = 3'd2;
    localparam logic [2:0] FIRST    = 3'd3;
    localparam logic [2:0] EVALUATE = 3'd4;

    logic [7:0] readings;
    logic [2:0] dwell;
    logic [1:0] repeats;
    logic       first_found;
    logic [2:0] first_index;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n)
            readings <= 8'd0;
        else
            readings <= samples;
    end

    logic       reading_found;
    logic [2:0] reading_index;
    priority_encoder encoder (
        .samples (readings),
        .found   (reading_found),
        .index   (reading_index)
    );

    // Compare the two readings of a pair
    logic [2:0] low_index;
    logic [2:0] high_index;
    logic       agree;
    logic       any_found;
    logic [2:0] chosen;
    always_comb begin
        low_index  = (first_index < reading_index) ? first_index : reading_index;
        high_index = (first_index < reading_index) ? reading_index : first_index;
        agree      = (!first_found && !reading_found) ||
                     (first_found && reading_found && (high_index - low_index <= 3'd1));
        any_found  = first_found || reading_found;
        if (first_found && reading_found)
            chosen = low_index;
        else
            chosen = first_found ? first_index : reading_index;
    end

    // Corrected code and the tracking window
    logic signed [7:0] offset;
    logic signed [9:0] corrected;
    logic              in_window;
    always_comb begin
        case (band)
            2'd0:    offset = offset_band0;
            2'd1:    offset = offset_band1;
            2'd2:    offset = offset_band2;
            default: offset = offset_band3;
        endcase
    end

    assign corrected = $signed({6'd0, chosen, 1'b1}) - 10'(offset);
    assign in_window = (corrected >= 10'sd2) && (corrected <= 10'sd13);

    logic evaluate;
    logic retry;
    logic accept;
    logic last_band;
    assign evaluate  = active && (dwell == EVALUATE);
    assign retry     = !agree && (repeats < 2'(REPEATS));
    assign accept    = any_found && in_window;
    assign last_band = override_enable || (band == 2'd3);

    assign found  = evaluate && !retry && accept;
    assign code   = corrected[3:0];
    assign failed = evaluate && !retry && !accept && last_band;

    // The band also goes to the code register on CK, which takes it at the same edge
    always_comb begin
        band_next = band;
        if (start)
            band_next = override_enable ? override_band : 2'd0;
        else if (load)
            band_next = load_band;
        else if (evaluate && !retry && !accept && !last_band)
            band_next = band + 2'd1;
    end

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            band        <= 2'd0;
            dwell       <= IDLE;
            repeats     <= 2'd0;
            first_found <= 1'b0;
            first_index <= 3'd0;
        end else begin
            band <= band_next;
            if (start) begin
                dwell   <= SETTLE;
                repeats <= 2'd0;
            end else if (load) begin
                dwell <= IDLE;
            end else if (active) begin
                case (dwell)
                    SETTLE: dwell <= COPY;
                    COPY:   dwell <= FIRST;
                    FIRST: begin
                        first_found <= reading_found;
                        first_index <= reading_index;
                        dwell       <= EVALUATE;
                    end
                    EVALUATE: begin
                        if (retry) begin
                            repeats <= repeats + 2'd1;
                            dwell   <= FIRST;
                        end else if (accept || last_band) begin
                            dwell <= IDLE;
                        end else begin
                            repeats <= 2'd0;
                            dwell   <= SETTLE;
                        end
                    end
                    default: ;
                endcase
            end
        end
    end
endmodule
