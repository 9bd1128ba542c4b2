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
    real vout, tout;
    logic clk = 1'b0;
    logic irst = 1'b1;

    kulna_biquad #(
        `KULNA_PARAMETERS
    ) dut (
        .VIN(vin), .SG(SG), .VB(0.6), .CLK(clk), .MODE1(1'b0), .MODE0(1'b0), .IRST(irst),
        .VOUT(vout), .TOUT(tout)
    );

    // CLOCK
    // 2 MHz, first rising edge at 250 ns as on the transistor benches
    initial begin
        #250;
        forever begin
            clk = 1'b1;
            #250;
            clk = 1'b0;
            #250;
        end
    end

    initial begin
        #1125 irst = 1'b0;
        #(1750 - 1125 + 625) vin = VIN_HIGH;  // 1.875 us, the middle of P1 of clock 3
        #10000 vin = SG;                       // 11.875 us, that of clock 23
    end

    // RECORD
    // A row 2 ns before each rising edge, the transistor benches' sampling instant.
    integer record;
    string path;
    initial begin
        if (!$value$plusargs("table=%s", path)) begin
            $display("Error: no +table=PATH");
            $finish;
        end
        record = $fopen(path, "w");
        if (record == 0) begin
            $display("Error: cannot write %s", path);
            $finish;
        end
        $fdisplay(record, "time v(vout) v(vin_source)");
        #248;
        repeat (CLOCKS + 1) begin
            $fdisplay(record, "%.9e %.12e %.12e", $realtime * 1.0e-9, vout, vin);
            #500;
        end
        $fclose(record);
        $finish;
    end

endmodule
