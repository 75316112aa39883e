// The loop model for ngspice runs: CK and the logic's inputs played from stimulus.mem in the working folder.
// d_cosim applies an input that arrives in the same time step as one of the model's outputs at the
// output's time, up to a whole step early, so every input is made here and the library has none.
// stimulus.mem holds a magic word, the CK period in as, its first rising edge in fs, its number of
// cycles and the number of events, then one word an event: its time in fs above the 14 input bits.
`timescale 1ps/1fs
module loop_drive (
    input  logic        unused,
    output logic [19:0] dout
);
    localparam logic [63:0] MAGIC = 64'h53544d4c;
    localparam logic [63:0] EVENTS = 64'd65536;

    logic [63:0] words [0:65540];
    logic [13:0] inputs = 14'd0;
    logic        ck = 1'b0;
    logic [17:0] model_out;

    model_top loop (
        .din  ({inputs[13:1], ck}),
        .dout (model_out)
    );

    // A missing or garbled stimulus makes no CK, and valid stays low for the bench to see
    logic stimulus_ok = 1'b0;
    initial begin
        $readmemh("stimulus.mem", words);
        stimulus_ok = words[0] == MAGIC && words[4] <= EVENTS;
    end

    function automatic real fs_to_ps(input logic [63:0] value);
        return real'(value) / 1000.0;
    endfunction

    // CK edges from their own times, so rounding does not build up over a long run
    initial begin
        for (longint k = 0; stimulus_ok && k < longint'(words[3]); k++) begin
            #(fs_to_ps(words[2] + (k * words[1] + 500) / 1000) - $realtime) ck = 1'b1;
            #(fs_to_ps(words[2] + ((2 * k + 1) * words[1] / 2 + 500) / 1000) - $realtime) ck = 1'b0;
        end
    end

    initial begin
        for (int k = 0; stimulus_ok && k < int'(words[4]); k++)
            #(fs_to_ps(words[5 + k] >> 14) - $realtime) inputs = words[5 + k][13:0];
    end

    assign dout = {stimulus_ok & loop.behaviour.table_ok, ck, model_out};
endmodule
