// Every dll_ctrl output is known after reset, with and without clocks
`timescale 1ps/1ps
module reset_tb;
    logic       ck = 1'b0;
    logic       ck_out = 1'b0;
    logic       rst_n;
    logic       standby = 1'b0;
    logic       dec = 1'b0;
    logic       dec_fall = 1'b0;
    logic [7:0] q = 8'd0;
    logic [2:0] reg_addr = 3'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_we = 1'b0;
    wire  [1:0] band;
    wire  [8:0] se;
    wire  [7:0] so;
    wire  [7:0] w;
    wire  [4:0] duty;
    wire        meas;
    wire [15:0] line_en;
    wire        rx_en;
    wire        bias_en;
    wire        sa_en;
    wire        pd_en;
    wire        lock;
    wire        cal_fail;
    wire        clk_div4;
    wire  [7:0] reg_rdata;

    dll_ctrl dut (.*);

    int passed = 0;
    int failed = 0;
    int unknown = 0;

    task automatic known(input string name, input logic [8:0] value, input string when);
        if (^value === 1'bx) begin
            failed++;
            unknown++;
            $display("FAIL %s unknown %s (%b)", name, when, value);
        end else begin
            passed++;
        end
    endtask

    task automatic check_outputs(input string when);
        known("band", {7'd0, band}, when);
        known("se", se, when);
        known("so", {1'b0, so}, when);
        known("w", {1'b0, w}, when);
        known("duty", {4'd0, duty}, when);
        known("meas", {8'd0, meas}, when);
        known("line_en[7:0]", {1'b0, line_en[7:0]}, when);
        known("line_en[15:8]", {1'b0, line_en[15:8]}, when);
        known("rx_en", {8'd0, rx_en}, when);
        known("bias_en", {8'd0, bias_en}, when);
        known("sa_en", {8'd0, sa_en}, when);
        known("pd_en", {8'd0, pd_en}, when);
        known("lock", {8'd0, lock}, when);
        known("cal_fail", {8'd0, cal_fail}, when);
        known("clk_div4", {8'd0, clk_div4}, when);
        known("reg_rdata", {1'b0, reg_rdata}, when);
    endtask

    task automatic cycles(input int count);
        repeat (count) begin
            #833 ck = 1'b1;
            #250 ck_out = 1'b1;
            #417 ck_out = 1'b0;
            #166 ck = 1'b0;
            dec = ~dec;
            q   = {q[6:0], ~q[7]};
        end
    endtask

    initial begin
        // Reset asserted at power-up, no clock at all
        #5 rst_n = 1'b0;
        #10;
        check_outputs("in reset without clocks");

        cycles(8);
        check_outputs("in reset with clocks");

        rst_n = 1'b1;
        for (int i = 0; i < 400; i++) begin
            cycles(1);
            reg_addr = 3'(i);
            check_outputs($sformatf("cycle %0d after reset", i));
        end

        // Reset again while asleep, with CK stopped
        standby = 1'b1;
        cycles(40);
        if (rx_en !== 1'b0) begin
            failed++;
            $display("FAIL standby did not turn the receiver off");
        end else begin
            passed++;
        end
        rst_n = 1'b0;
        #10;
        check_outputs("reset while asleep");
        if (rx_en !== 1'b1) begin
            failed++;
            $display("FAIL reset must turn the receiver back on");
        end else begin
            passed++;
        end

        $display("unknown outputs: %0d", unknown);
        $display("reset: %0d passed, %0d failed", passed, failed);
        $finish;
    end
endmodule
