// Band search and the one-shot fast-lock code.
// Each band is held for three logic cycles: one to settle, then two sampler
// readings. Readings one sampler apart are accepted (the lower one is used),
// wider disagreement repeats the pair up to twice and then takes the lower
// reading that shows a step. A band is rejected only when its corrected code
// lies outside 2..13 or no 1-to-0 step is seen.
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
    output logic              found,
    output logic              failed,
    output logic [3:0]        code
);
    localparam int REPEATS = 2;

    logic [1:0] dwell;
    logic [1:0] repeats;
    logic       first_found;
    logic [2:0] first_index;

    logic       reading_found;
    logic [2:0] reading_index;
    priority_encoder encoder (
        .samples (samples),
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
    assign evaluate  = active && (dwell == 2'd3);
    assign retry     = !agree && (repeats < 2'(REPEATS));
    assign accept    = any_found && in_window;
    assign last_band = override_enable || (band == 2'd3);

    assign found  = evaluate && !retry && accept;
    assign code   = corrected[3:0];
    assign failed = evaluate && !retry && !accept && last_band;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            band        <= 2'd0;
            dwell       <= 2'd0;
            repeats     <= 2'd0;
            first_found <= 1'b0;
            first_index <= 3'd0;
        end else if (start) begin
            band    <= override_enable ? override_band : 2'd0;
            dwell   <= 2'd1;
            repeats <= 2'd0;
        end else if (load) begin
            band  <= load_band;
            dwell <= 2'd0;
        end else if (active) begin
            case (dwell)
                2'd1: dwell <= 2'd2;
                2'd2: begin
                    first_found <= reading_found;
                    first_index <= reading_index;
                    dwell       <= 2'd3;
                end
                2'd3: begin
                    if (retry) begin
                        repeats <= repeats + 2'd1;
                        dwell   <= 2'd2;
                    end else if (accept) begin
                        dwell <= 2'd0;
                    end else if (!last_band) begin
                        band    <= band + 2'd1;
                        repeats <= 2'd0;
                        dwell   <= 2'd1;
                    end else begin
                        dwell <= 2'd0;
                    end
                end
                default: ;
            endcase
        end
    end
endmodule
