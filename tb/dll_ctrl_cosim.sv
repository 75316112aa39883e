// dll_ctrl with one input vector and two output vectors, for d_cosim. vlnggen lists ports by width, so
// the 15-bit cells vector (line_en[15:1]) comes ahead of dout in the model's output list.
module dll_ctrl_cosim #(
    parameter logic signed [7:0] OFFSET_BAND0 = 8'sd4,
    parameter logic signed [7:0] OFFSET_BAND1 = -8'sd6,
    parameter logic signed [7:0] OFFSET_BAND2 = 8'sd2,
    parameter logic signed [7:0] OFFSET_BAND3 = 8'sd2
) (
    input  logic [25:0] din,
    output logic [60:0] dout,
    output logic [14:0] cells
);
    dll_ctrl #(
        .OFFSET_BAND0 (OFFSET_BAND0),
        .OFFSET_BAND1 (OFFSET_BAND1),
        .OFFSET_BAND2 (OFFSET_BAND2),
        .OFFSET_BAND3 (OFFSET_BAND3)
    ) control (
        .ck        (din[0]),
        .ck_out    (din[1]),
        .rst_n     (din[2]),
        .standby   (din[3]),
        .dec       (din[4]),
        .dec_fall  (din[25]),
        .q         (din[12:5]),
        .reg_addr  (din[15:13]),
        .reg_wdata (din[23:16]),
        .reg_we    (din[24]),
        .band      (dout[1:0]),
        .se        (dout[10:2]),
        .so        (dout[18:11]),
        .w         (dout[26:19]),
        .duty      (dout[60:56]),
        .meas      (dout[27]),
        .line_en   ({cells, dout[28]}),
        .rx_en     (dout[29]),
        .bias_en   (dout[30]),
        .sa_en     (dout[31]),
        .pd_en     (dout[32]),
        .lock      (dout[33]),
        .cal_fail  (dout[34]),
        .clk_div4  (dout[35]),
        .reg_rdata (dout[43:36])
    );

    // Live codes and state for the model's logs
    assign dout[47:44] = control.coarse_code;
    assign dout[51:48] = control.fine_code;
    assign dout[55:52] = control.state;
endmodule
