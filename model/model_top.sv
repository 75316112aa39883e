// Loop model for d_cosim: the logic with its register writer closed around the behavioural plant.
// Both share one library because two Verilator libraries in one ngspice clash.
`timescale 1ps/1fs
module model_top (
    input  logic [13:0] din,
    output logic [17:0] dout
);
    logic [31:0] plant_in;
    logic [13:0] plant_out;
    logic [60:0] logic_out;
    logic [14:0] logic_cells;

    plant behaviour (
        .din  (plant_in),
        .dout (plant_out)
    );

    // ck_logic, ck_out, rst_n, standby, dec, q and the preset bits
    loop_cosim control (
        .din  ({1'b0, din[13:3], plant_out[10:3], plant_out[2], din[2], din[1], plant_out[1], plant_out[0]}),
        .dout  (logic_out),
        .cells (logic_cells)
    );

    // ck, band, se, so, w, meas, rx_en, bias_en, and line_en[0] for the line, whose plant has no gating
    assign plant_in = {logic_out[28], logic_out[30], logic_out[29], logic_out[27], logic_out[26:19], logic_out[18:11],
                       logic_out[10:2], logic_out[1:0], din[0]};

    // pad, lock, cal_fail, coarse, fine, state, dll_clk, band
    assign dout = {logic_out[1:0], plant_out[13], logic_out[55:52], logic_out[51:48], logic_out[47:44],
                   logic_out[34], logic_out[33], plant_out[11]};
endmodule
