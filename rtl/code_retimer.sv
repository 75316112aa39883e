// Line and interpolator codes: launched on the falling edge of CK and retimed on the interpolator output
module code_retimer (
    input  logic       ck,
    input  logic       ck_out,
    input  logic       reset_n,
    input  logic       tick,
    input  logic       launch,
    input  logic [1:0] band_next,
    input  logic [8:0] even_next,
    input  logic [7:0] odd_next,
    input  logic [7:0] weight_next,
    input  logic       cells_all,
    input  logic [15:0] cells_next,
    output logic [1:0] band,
    output logic [8:0] se,
    output logic [7:0] so,
    output logic [7:0] w,
    output logic [15:0] cells
);
    // The clk_div4 tree hangs behind the divider register, so no clk_div4 register may feed the
    // half-period launch path. The band is held on CK as well, taken at the edge on which clk_div4
    // rises. The selects and weight come from the word and the phase code's mid-cycle registers.
    logic [1:0] code_band;
    logic       code_all;

    always_ff @(posedge ck or negedge reset_n) begin
        if (!reset_n) begin
            code_band <= 2'd0;
            code_all  <= 1'b1;
        end else if (tick) begin
            code_band <= band_next;
            code_all  <= cells_all;
        end
    end

    // The codes change once a logic cycle, on the falling edge of CK after clk_div4 rises. In lock
    // at 600 MHz the falling edge of ck_out can coincide with a rising edge of CK, and launching on
    // the falling edge keeps every change half a period away from the retiming edge.
    logic [1:0] launch_band;
    logic [8:0] launch_even;
    logic [7:0] launch_odd;
    logic [7:0] launch_weight;
    logic [15:0] launch_cells;
    logic [26:0] launch_next;
    assign launch_next = launch ? {code_band, even_next, odd_next, weight_next}
                                : {launch_band, launch_even, launch_odd, launch_weight};

    always_ff @(negedge ck or negedge reset_n) begin
        if (!reset_n)
            {launch_band, launch_even, launch_odd, launch_weight} <= {2'd0, 9'd1, 8'd1, 8'd0};
        else
            {launch_band, launch_even, launch_odd, launch_weight} <= launch_next;
    end

    // line cell enables travel with the selects
    always_ff @(negedge ck or negedge reset_n) begin
        if (!reset_n)
            launch_cells <= 16'hffff;
        else if (launch)
            launch_cells <= code_all ? 16'hffff : cells_next;
    end

    // Retime
    always_ff @(negedge ck_out or negedge reset_n) begin
        if (!reset_n) begin
            band <= 2'd0;
            se   <= 9'd1;
            so   <= 8'd1;
            w    <= 8'd0;
            cells <= 16'hffff;
        end else begin
            band <= launch_band;
            se   <= launch_even;
            so   <= launch_odd;
            w    <= launch_weight;
            cells <= launch_cells;
        end
    end
endmodule
