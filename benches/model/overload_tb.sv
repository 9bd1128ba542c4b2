// Overload bench of the biquad model: the swing deck's last window (benches/blocks/swing.sp) on the
// model, one table row a clock. Mode 00; IRST until the middle of P2 of clock 1; VIN at VIN_HIGH
// from the middle of P1 of clock 3 to that of clock 23, then at SG to clock 63.
`timescale 1ns / 1ps

module overload_tb;

    parameter real VIN_HIGH = 1.8;  // V, the corner's VDD, as the deck drives it
    localparam int CLOCKS = 63;

    // MODEL PARAMETERS
    `include "parameters.svh"

    localparam real SG = 0.9;

    real vin = SG;

    `include "harness.svh"

    initial begin
        #1125 irst = 1'b0;
        #(1750 - 1125 + 625) vin = VIN_HIGH;  // 1.875 us, the middle of P1 of clock 3
        #10000 vin = SG;                       // 11.875 us, that of clock 23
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
