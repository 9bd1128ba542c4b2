// Overload bench of the biquad model: the stimulus of benches/model/overload.sp on the model, one
// table row a clock. Mode 00; IRST until the middle of P2 of clock 1; VIN changes in the middle of
// P1 of clock k, at 375 ns + k x 500 ns:
//   clock   3: VDD for 20 clocks, then SG
//   clock  60: SG + 0.4 V        clock 160: SG + 0.8 V        clock 200: SG + 0.4 V
//   clock 300: SG                clock 400: SG - 0.8 V        clock 440: SG - 0.4 V
// and rows from 248 ns to the read before clock 540's rise.
`timescale 1ns / 1ps

module overload_tb;

    parameter real VIN_HIGH = 1.8;  // V, the corner's VDD, as the deck drives it
    localparam int CLOCKS = 540;

    // MODEL PARAMETERS
    `include "parameters.svh"

    localparam real SG = 0.9;

    real vin = SG;

    `include "harness.svh"

    // VIN from the middle of P1 of the given clock
    task automatic at_clock(input int clock, input real level);
        #(375.0 + 500.0 * clock - $realtime);
        vin = level;
    endtask

    initial begin
        #1125 irst = 1'b0;
    end

    initial begin
        at_clock(3, VIN_HIGH);
        at_clock(23, SG);
        at_clock(60, SG + 0.4);
        at_clock(160, SG + 0.8);
        at_clock(200, SG + 0.4);
        at_clock(300, SG);
        at_clock(400, SG - 0.8);
        at_clock(440, SG - 0.4);
    end

    initial begin
        open_table();
        #248;
        repeat (CLOCKS + 1) begin
            $fdisplay(record, "%.9e %.12e %.12e", $realtime * 1.0e-9, vout, vin);
            #500;
        end
        $fclose(record);
        $finish;
    end

endmodule
