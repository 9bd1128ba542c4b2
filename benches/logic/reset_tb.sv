// Reset test of kulna_seq: every input unknown until reset, then each output bit must be known.
`timescale 1ns / 1ps

module reset_tb;

    logic clk = 1'bx;
    logic rst_n = 1'bx;
    logic start = 1'bx;
    logic mode1, mode0, irst, busy;

    kulna_seq sequencer (
        .CLK(clk), .RST_N(rst_n), .START(start),
        .MODE1(mode1), .MODE0(mode0), .IRST(irst), .BUSY(busy)
    );

    // Bits found x or z at any check after reset, each counted once.
    logic [3:0] unknown = 4'b0000;
    integer checks = 0;

    task automatic look();
        logic [3:0] pins;
        pins = {mode1, mode0, irst, busy};
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if (pins[bit_index] === 1'bx || pins[bit_index] === 1'bz)
                unknown[bit_index] = 1'b1;
        checks++;
    endtask

    initial begin
        // inputs unknown, then the clock toggling from an unknown start
        #1000;
        repeat (4) begin
            #250 clk = 1'b1;
            #250 clk = 1'b0;
        end

        // reset asserted with START still unknown
        rst_n = 1'b0;
        #10 look();
        repeat (2) begin
            #250 clk = 1'b1;
            #250 clk = 1'b0;
            look();
        end

        // released with START low: outputs stay known for a few clocks
        start = 1'b0;
        #100 rst_n = 1'b1;
        repeat (8) begin
            #250 clk = 1'b1;
            #1 look();
            #249 clk = 1'b0;
        end

        $display("checks = %0d", checks);
        $display("reset_unknowns = %0d", unknown[0] + unknown[1] + unknown[2] + unknown[3]);
        $finish;
    end

endmodule
