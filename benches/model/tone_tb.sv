// Tone bench of the biquad model: the corner50 stimulus and sampling, one table row a clock.
`timescale 1ns / 1ps

module tone_tb;

    // STIMULUS
    parameter real FREQUENCY = 50.0e3;  // Hz
    parameter real AMPLITUDE = 0.4;     // V
    parameter int CLOCKS = 161;         // the corner50 run of 80.5 us
    parameter int SOURCE_STEP = 5;      // ns between updates of VIN; the model samples on this grid

    // MODEL PARAMETERS
    `include "parameters.svh"

    localparam real PI = 3.14159265358979;
    localparam real SG = 0.9;

    real vin, vout, tout;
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

    function automatic real source(input real time_ns);
        return SG + AMPLITUDE * $sin(2.0 * PI * FREQUENCY * time_ns * 1.0e-9);
    endfunction

    always begin
        vin = source($realtime);
        #(SOURCE_STEP);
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
        #2000 irst = 1'b0;
    end

    initial begin
        #248;
        repeat (CLOCKS) begin
            $fdisplay(record, "%.9e %.12e %.12e", $realtime * 1.0e-9, vout, source($realtime));
            #500;
        end
        $fclose(record);
        $finish;
    end

endmodule
