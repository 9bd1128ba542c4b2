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

    real vin;

    `include "harness.svh"

    function automatic real source(input real time_ns);
        return SG + AMPLITUDE * $sin(2.0 * PI * FREQUENCY * time_ns * 1.0e-9);
    endfunction

    always begin
        vin = source($realtime);
        #(SOURCE_STEP);
    end

    initial begin
        open_table();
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
