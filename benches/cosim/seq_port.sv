// The test sequencer with one input and one output vector, as ngspice's d_cosim connects them.
`timescale 1ns / 1ps

module seq_port (
    input  logic [2:0] pins_in,   // {START, RST_N, CLK}
    output logic [3:0] pins_out   // {BUSY, IRST, MODE0, MODE1}
);

    kulna_seq sequencer (
        .CLK(pins_in[0]),
        .RST_N(pins_in[1]),
        .START(pins_in[2]),
        .MODE1(pins_out[0]),
        .MODE0(pins_out[1]),
        .IRST(pins_out[2]),
        .BUSY(pins_out[3])
    );

endmodule
