// Clock gate, power enables and wake count, on the ungated CK.
// The enables follow the standby pin asynchronously on the way out, because CK
// itself stops while the receiver is off. The logic clock stays gated until 32
// CK cycles have been counted after the pin falls.
module standby_control (
    input  logic ck,
    input  logic reset_n,
    input  logic standby,
    input  logic sleep,        // logic has frozen its codes
    input  logic phase_zero,
    output logic hold,
    output logic enable
);
    logic       standby_meta;
    logic       standby_ck;
    logic       asleep;
    logic [4:0] wake_count;

    always_ff @(posedge ck or negedge reset_n) begin
        if (!reset_n) begin
            standby_meta <= 1'b0;
            standby_ck   <= 1'b0;
        end else begin
            standby_meta <= standby;
            standby_ck   <= standby_meta;
        end
    end

    logic go_to_sleep;
    logic wake_done;
    assign go_to_sleep = sleep && standby_ck && phase_zero && !asleep;
    assign wake_done   = asleep && !standby_ck && (wake_count == 5'd31);

    always_ff @(posedge ck or negedge reset_n) begin
        if (!reset_n) begin
            asleep     <= 1'b0;
            wake_count <= 5'd0;
        end else begin
            if (go_to_sleep)
                asleep <= 1'b1;
            else if (wake_done)
                asleep <= 1'b0;

            if (asleep && !standby_ck)
                wake_count <= wake_count + 5'd1;
            else
                wake_count <= 5'd0;
        end
    end

    assign hold   = asleep || go_to_sleep;
    assign enable = !(asleep && standby);
endmodule
