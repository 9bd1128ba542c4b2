// Tone bench of the biquad model: the corner50 stimulus and sampling, one table row a clock.
`timescale 1ns / 1ps

module tone_tb;

    // STIMULUS
    parameter real FREQUENCY = 50.0e3;  // Hz
    parameter real AMPLITUDE = 0.4;     // V
    parameter int CLOCKS = 161;         // the corner50 run of 80.5 us
    parameter int SOURCE_STEP = 5;      // ns between updates of VIN; the model samples on this grid

    // MODEL PARAMETERS
    parameter real A1_GAIN = 2249.4;
    parameter real A2_GAIN = 2226.6;
    parameter real A1_RESIDUAL = -8.37e-5;
    parameter real A2_RESIDUAL = -2.84e-5;
    parameter real OUT_LOW = 0.029;
    parameter real OUT_HIGH = 1.80;
    parameter real C1 = 836.5;
    parameter real C2 = 835.5;
    parameter real C3 = 835.9;
    parameter real C4 = 835.6;
    parameter real CA = 3344.2;
    parameter real CB = 7520.3;
    parameter real CP1 = 433.0;
    parameter real CP2 = 427.2;

    localparam real PI = 3.14159265358979;
    localparam real SG = 0.9;

    real vin, vout, tout;
    logic clk = 1'b0;
    logic irst = 1'b1;

    kulna_biquad #(
        .A1_GAIN(A1_GAIN), .A2_GAIN(A2_GAIN), .A1_RESIDUAL(A1_RESIDUAL), .A2_RESIDUAL(A2_RESIDUAL),
        .OUT_LOW(OUT_LOW), .OUT_HIGH(OUT_HIGH), .C1(C1), .C2(C2), .C3(C3), .C4(C4), .CA(CA), .CB(CB),
        .CP1(CP1), .CP2(CP2)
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
