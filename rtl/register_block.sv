// Control, status, code, measure-offset and lock-detect registers on the logic clock.
// Addresses 4 to 7 hold the measure offsets while the page bit of the control register is 0, and the
// lock-detect settings while it is 1. Each setting is stored within its range, so it reads back as
// the lock detector uses it.
module register_block #(
    // Offset reset values, fitted to the model's plant at three corners. Band 1's takes one period
    // back at slow 600 MHz, where the measure path finds its first period a few taps in, band 0
    // rejects that estimate, and the loop locks a period later.
    parameter logic signed [7:0] OFFSET_BAND0 = 8'sd4,
    parameter logic signed [7:0] OFFSET_BAND1 = -8'sd6,
    parameter logic signed [7:0] OFFSET_BAND2 = 8'sd2,
    parameter logic signed [7:0] OFFSET_BAND3 = 8'sd2
) (
    input  logic              clock,
    input  logic              reset_n,
    input  logic [2:0]        address,
    input  logic [7:0]        write_data,
    input  logic              write_enable,
    output logic [7:0]        read_data,
    input  logic [3:0]        state,
    input  logic              lock,
    input  logic              cal_fail,
    input  logic              codes_valid,
    input  logic [3:0]        coarse,
    input  logic [3:0]        fine,
    input  logic [1:0]        band,
    output logic              restart,
    output logic              resume,
    output logic              override_enable,
    output logic [1:0]        override_band,
    output logic [3:0]        resume_coarse,
    output logic [3:0]        resume_fine,
    output logic [1:0]        resume_band,
    output logic signed [7:0] offset_band0,
    output logic signed [7:0] offset_band1,
    output logic signed [7:0] offset_band2,
    output logic signed [7:0] offset_band3,
    output logic [3:0]        lock_window,
    output logic [3:0]        lock_threshold,
    output logic [3:0]        loss_run
);
    // Lock-detect settings after reset: three of eight, loss after eight
    localparam logic [3:0] LOCK_WINDOW    = 4'd8;
    localparam logic [3:0] LOCK_THRESHOLD = 4'd3;
    localparam logic [3:0] LOSS_RUN       = 4'd8;

    logic page;

    function automatic logic [3:0] clamp(input logic [7:0] value, input logic [3:0] highest);
        if (value == 8'd0)
            return 4'd1;
        if (value > {4'd0, highest})
            return highest;
        return value[3:0];
    endfunction

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            restart         <= 1'b0;
            resume          <= 1'b0;
            override_enable <= 1'b0;
            override_band   <= 2'd0;
            page            <= 1'b0;
            resume_coarse   <= 4'd0;
            resume_fine     <= 4'd0;
            resume_band     <= 2'd0;
            offset_band0    <= OFFSET_BAND0;
            offset_band1    <= OFFSET_BAND1;
            offset_band2    <= OFFSET_BAND2;
            offset_band3    <= OFFSET_BAND3;
            lock_window     <= LOCK_WINDOW;
            lock_threshold  <= LOCK_THRESHOLD;
            loss_run        <= LOSS_RUN;
        end else begin
            restart <= write_enable && (address == 3'd0) && write_data[0];
            resume  <= write_enable && (address == 3'd0) && write_data[1];
            if (write_enable) begin
                case (address)
                    3'd0: begin
                        override_enable <= write_data[2];
                        override_band   <= write_data[4:3];
                        page            <= write_data[5];
                    end
                    3'd2: resume_coarse <= write_data[3:0];
                    3'd3: begin
                        resume_band <= write_data[5:4];
                        resume_fine <= write_data[3:0];
                    end
                    3'd4: if (page) lock_window <= clamp(write_data, 4'd8);
                          else offset_band0 <= write_data;
                    3'd5: if (page) lock_threshold <= clamp(write_data, 4'd8);
                          else offset_band1 <= write_data;
                    3'd6: if (page) loss_run <= clamp(write_data, 4'd15);
                          else offset_band2 <= write_data;
                    3'd7: if (!page) offset_band3 <= write_data;
                    default: ;
                endcase
            end
        end
    end

    // Code registers read back the live codes
    always_comb begin
        case (address)
            3'd0:    read_data = {2'd0, page, override_band, override_enable, 2'd0};
            3'd1:    read_data = {1'b0, codes_valid, cal_fail, lock, state};
            3'd2:    read_data = {4'd0, coarse};
            3'd3:    read_data = {2'd0, band, fine};
            3'd4:    read_data = page ? {4'd0, lock_window} : offset_band0;
            3'd5:    read_data = page ? {4'd0, lock_threshold} : offset_band1;
            3'd6:    read_data = page ? {4'd0, loss_run} : offset_band2;
            default: read_data = page ? 8'd0 : offset_band3;
        endcase
    end
endmodule
