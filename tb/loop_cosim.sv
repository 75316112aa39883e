// Logic for the loop runs: dll_ctrl as d_cosim sees it, plus a register writer that loads preset
// codes and resumes fine tracking after reset, as a system controller would.
`timescale 1ps/1ps
module loop_cosim (
    input  logic [24:0] din,
    output logic [60:0] dout,
    output logic [14:0] cells
);
    logic       preset;
    logic [1:0] preset_band;
    logic [3:0] preset_coarse;
    logic [3:0] preset_fine;
    logic       rst_n;
    logic       clk_div4;
    logic [2:0] reg_addr = 3'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_we = 1'b0;
    logic [2:0] step = 3'd0;

    assign rst_n = din[2];
    assign preset = din[13];
    assign preset_band = din[15:14];
    assign preset_coarse = din[19:16];
    assign preset_fine = din[23:20];
    assign clk_div4 = dout[35];

    dll_ctrl_cosim logic_core (
        .din  ({din[24], reg_we, reg_wdata, reg_addr, din[12:0]}),
        .dout  (dout),
        .cells (cells)
    );

    // Writes: coarse, band and fine, then resume
    always_ff @(posedge clk_div4 or negedge rst_n) begin
        if (!rst_n) begin
            step <= 3'd0;
            reg_we <= 1'b0;
            reg_addr <= 3'd0;
            reg_wdata <= 8'd0;
        end else if (preset && step != 3'd5) begin
            step <= step + 3'd1;
            reg_we <= step >= 3'd1 && step <= 3'd3;
            case (step)
                3'd1: begin reg_addr <= 3'd2; reg_wdata <= {4'd0, preset_coarse}; end
                3'd2: begin reg_addr <= 3'd3; reg_wdata <= {2'd0, preset_band, preset_fine}; end
                3'd3: begin reg_addr <= 3'd0; reg_wdata <= 8'b0000_0010; end
                default: begin reg_addr <= 3'd0; reg_wdata <= 8'd0; end
            endcase
        end else begin
            reg_we <= 1'b0;
        end
    end
endmodule
