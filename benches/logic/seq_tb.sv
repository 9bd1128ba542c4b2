// Self-checking bench of kulna_seq driving the biquad model, with a tester on VIN and TOUT.
`timescale 1ns / 1ps

module seq_tb;

    localparam real SG = 0.9;
    localparam real VB = 0.6;
    localparam real TEST_STEP = 0.2;   // V, the tester's input step from SG
    localparam real RATIO_1 = 0.25;    // C1/CA, 4/16 units
    localparam real RATIO_2 = 4.0 / 36.0;  // C2/CB
    localparam int RUN_CLOCKS = 16 + 16 + 512;

    logic clk = 1'b0;
    // RST_N falls at time 0, so the sequencer's asynchronous reset clears its outputs at once;
    // the model reports any pin left unknown.
    logic rst_n;
    initial rst_n = 1'b0;
    logic start = 1'b0;
    logic mode1, mode0, irst, busy;
    real vin = SG;
    real vout, tout;

    kulna_seq sequencer (
        .CLK(clk), .RST_N(rst_n), .START(start),
        .MODE1(mode1), .MODE0(mode0), .IRST(irst), .BUSY(busy)
    );

    kulna_biquad filter (
        .VIN(vin), .SG(SG), .VB(VB), .CLK(clk), .MODE1(mode1), .MODE0(mode0), .IRST(irst),
        .VOUT(vout), .TOUT(tout)
    );

    // 2 MHz
    always #250 clk = !clk;

    integer checks = 0;
    integer failures = 0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0d ns: %s", $time, what);
        end
    endtask

    // OUTPUT RECORD
    // The sequencer's pins 1 ns after each rising edge, one entry a clock.
    logic [3:0] pins [$];
    bit recording = 1'b0;
    always @(posedge clk) begin
        #1;
        if (recording)
            pins.push_back({mode1, mode0, irst, busy});
    end

    // Checks that the record holds one whole run: mode 01 for 16 clocks and mode 10 for 16,
    // each with IRST for its first 4, then mode 11 for 512, then mode 00 with BUSY low.
    task automatic check_run(input int first, input string name);
        int clock;
        logic [3:0] expected, got;
        int index;
        int wrong = 0;
        for (clock = 0; clock < RUN_CLOCKS + 2; clock++) begin
            if (clock < 16)
                expected = {2'b01, clock < 4, 1'b1};
            else if (clock < 32)
                expected = {2'b10, clock - 16 < 4, 1'b1};
            else if (clock < RUN_CLOCKS)
                expected = 4'b1101;
            else
                expected = 4'b0000;
            got = 4'bxxxx;
            index = first + clock;
            if (index < pins.size())
                got = pins[index];
            if (got !== expected) begin
                if (wrong < 5)
                    $display("FAIL: %s clock %0d: MODE1 MODE0 IRST BUSY = %b, not %b", name, clock, got, expected);
                wrong++;
            end
        end
        check(wrong == 0, {name, ": window order and lengths"});
    endtask

    // Index of the first recorded clock with BUSY high from a given clock on; -1 if none.
    function automatic int busy_from(input int from);
        logic [3:0] entry;
        for (int clock = from; clock < pins.size(); clock++) begin
            entry = pins[clock];
            if (entry[0] === 1'b1)
                return clock;
        end
        return -1;
    endfunction

    // TESTER
    // The tester counts clocks from BUSY's rise. Integrator 1 (C1 samples VIN at the end of P2):
    // VIN changes on falling edges, SG + 200 mV from the last IRST clock for 4 samples, then
    // SG - 200 mV for 4; TOUT is read 2 ns before the rising edges of clocks 4 to 12.
    // Integrator 2 (C2 samples VIN at the end of P1): VIN changes on the rising edges of clocks
    // 20, 24 and 28; TOUT is read 2 ns before the falling edges of clocks 20 to 28.
    real reads1 [0:8];
    real reads2 [0:8];

    task automatic tester_window_1();
        // from the rise of clock 0
        repeat (3) @(posedge clk);
        @(negedge clk) vin = SG + TEST_STEP;  // clock 3
        fork
            begin
                repeat (4) @(negedge clk);
                vin = SG - TEST_STEP;         // clock 7
                repeat (4) @(negedge clk);
                vin = SG;                     // clock 11
            end
            begin
                for (int read = 0; read < 9; read++) begin
                    #248;
                    reads1[read] = tout;     // 2 ns before the rise of clock 4 + read
                    @(posedge clk);
                    #250;
                end
            end
        join
    endtask

    // Step per clock from a window's reads: (D+ - D-)/2 with D+ = (r4 - r0)/4 and D- = (r8 - r4)/4.
    task automatic check_step(input real r0, input real r4, input real r8, input real ratio,
            input string name, input string capacitors);
        real step;
        step = ((r4 - r0) / 4.0 - (r8 - r4) / 4.0) / 2.0;
        $display("%s: step %.4f mV a clock, ratio %.5f (%s %.5f)", name, 1e3 * step, step / TEST_STEP, capacitors, ratio);
        check(step / TEST_STEP > 0.99 * ratio && step / TEST_STEP < 1.01 * ratio, {name, " step within 1 % of ", capacitors});
    endtask

    task automatic tester_window_2();
        // from the rise of clock 20
        vin = SG + TEST_STEP;
        fork
            begin
                repeat (4) @(posedge clk);
                vin = SG - TEST_STEP;         // clock 24
                repeat (4) @(posedge clk);
                vin = SG;                     // clock 28
            end
            begin
                for (int read = 0; read < 9; read++) begin
                    #248;
                    reads2[read] = tout;     // 2 ns before the fall of clock 20 + read
                    @(posedge clk);
                end
            end
        join
    endtask

    // Third window (mode 11, VOUT on TOUT), from the rise of clock 32: the generator gives a
    // 7.8125 kHz tone of 0.4 V peak for 352 clocks, then a 50 kHz tone of 0.4 V peak for 160.
    // TOUT and VIN are read 2 ns before the falling edges of clocks 128 to 383 (one coherent
    // period of 256 clocks, after 96 to settle) and of clocks 464 to 543 (two periods of 40
    // clocks, after 80 to settle). The pass limits are the transistors' span over tt, ss_cold
    // and ff_hot in make closed-loop (doc/records/closed_loop.txt), widened by GAIN_GUARD.
    localparam real PI = 3.14159265358979;
    localparam real TONE_PEAK = 0.4;
    localparam real GAIN_GUARD = 0.1;   // dB, half the model_agreement limit
    // Transistors with the array, op-amps, bias and test mux extracted (make closed-loop,
    // 2026-12-25): 7.8125 kHz -0.00752 (tt), -0.00552 (ss_cold), -0.01085 dB (ff_hot);
    // 50 kHz -3.0214 (tt), -3.0110 (ss_cold), -3.0374 dB (ff_hot); rounded outwards.
    localparam real GAIN_7K8_LOW = -0.0109;  // dB
    localparam real GAIN_7K8_HIGH = -0.0055;
    localparam real GAIN_50K_LOW = -3.0374;
    localparam real GAIN_50K_HIGH = -3.0110;
    real vin3 [0:255];
    real tout3 [0:255];
    real vin4 [0:79];
    real tout4 [0:79];
    bit window3_done = 1'b0;

    task automatic tester_window_3();
        realtime start;
        start = $realtime;
        fork
            begin
                // the generator, updated every 5 ns
                while ($realtime < start + 512 * 500.0) begin
                    if ($realtime < start + 352 * 500.0)
                        vin = SG + TONE_PEAK * $sin(2.0 * PI * 7812.5e-9 * ($realtime - start));
                    else
                        vin = SG + TONE_PEAK * $sin(2.0 * PI * 50.0e-6 * ($realtime - start - 352 * 500.0));
                    #5;
                end
                vin = SG;
            end
            begin
                repeat (96) @(posedge clk);       // clock 128
                for (int read = 0; read < 256; read++) begin
                    #248;
                    vin3[read] = vin;
                    tout3[read] = tout;
                    @(posedge clk);
                end
                repeat (80) @(posedge clk);       // clock 464
                for (int read = 0; read < 80; read++) begin
                    #248;
                    vin4[read] = vin;
                    tout4[read] = tout;
                    @(posedge clk);
                end
            end
        join
        window3_done = 1'b1;
    endtask

    // Magnitude of bin k of a record's discrete Fourier transform.
    function automatic real bin_magnitude(input real samples [], input int k);
        real re = 0.0;
        real im = 0.0;
        for (int n = 0; n < samples.size(); n++) begin
            re += samples[n] * $cos(2.0 * PI * k * n / samples.size());
            im -= samples[n] * $sin(2.0 * PI * k * n / samples.size());
        end
        return $sqrt(re * re + im * im);
    endfunction

    task automatic check_gain(input real gain, input real low, input real high, input string name);
        $display("%s: gain %.4f dB (pass %.4f to %.4f dB)", name, gain, low - GAIN_GUARD, high + GAIN_GUARD);
        check(gain >= low - GAIN_GUARD && gain <= high + GAIN_GUARD, {name, " gain within the transistors' span"});
    endtask

    task automatic check_window_3();
        real in3 [], out3 [], in4 [], out4 [];
        in3 = new[256];
        out3 = new[256];
        in4 = new[80];
        out4 = new[80];
        for (int n = 0; n < 256; n++) begin
            in3[n] = vin3[n];
            out3[n] = tout3[n];
        end
        for (int n = 0; n < 80; n++) begin
            in4[n] = vin4[n];
            out4[n] = tout4[n];
        end
        check_gain(20.0 * $log10(bin_magnitude(out3, 1) / bin_magnitude(in3, 1)), GAIN_7K8_LOW, GAIN_7K8_HIGH,
            "closed loop at 7.8125 kHz");
        check_gain(20.0 * $log10(bin_magnitude(out4, 2) / bin_magnitude(in4, 2)), GAIN_50K_LOW, GAIN_50K_HIGH,
            "closed loop at 50 kHz");
    endtask

    // TRACE
    // With +trace=PATH, VIN, TOUT and the sequencer's pins every 10 ns through the first 40
    // clocks of the first run, from 10 ns after BUSY rises, for the datasheet's figure.
    integer trace = 0;
    string trace_path;
    initial begin
        if ($value$plusargs("trace=%s", trace_path)) begin
            trace = $fopen(trace_path, "w");
            $fdisplay(trace, "time_us vin tout mode1 mode0 irst busy");
            @(posedge busy);
            #10;
            repeat (4000) begin
                $fdisplay(trace, "%.3f %.6f %.6f %0d %0d %0d %0d", $realtime * 1.0e-3, vin, tout,
                    mode1, mode0, irst, busy);
                #10;
            end
            $fclose(trace);
        end
    end

    // SEQUENCE
    int first;
    int clocks_before;

    initial begin
        // reset, then one run
        repeat (3) @(posedge clk);
        #100 rst_n = 1'b1;
        recording = 1'b1;
        repeat (4) @(posedge clk);
        #2;
        check(pins.size() == 4 && pins[3] === 4'b0000, "idle after reset: mode 00, IRST and BUSY low");

        @(negedge clk);
        clocks_before = pins.size();
        start = 1'b1;
        @(posedge busy);
        // the third window runs on while the checks below go on
        fork
            begin
                repeat (32) @(posedge clk);
                tester_window_3();
            end
        join_none
        fork
            begin
                #2;
                first = busy_from(0);
                // START rose in clock clocks_before - 1; two synchroniser stages, then the window register
                check(first == clocks_before + 2, "BUSY rises on the third rising edge after START");
            end
            tester_window_1();
            begin
                repeat (20) @(posedge clk);
                tester_window_2();
            end
        join
        check_step(reads1[0], reads1[4], reads1[8], RATIO_1, "integrator 1", "C1/CA");
        check_step(reads2[0], reads2[4], reads2[8], RATIO_2, "integrator 2", "C2/CB");

        // START falls and rises again during the run, and is held high past its end: neither
        // starts another run
        start = 1'b0;
        repeat (100) @(posedge clk);
        start = 1'b1;
        wait (busy === 1'b0);
        repeat (10) @(posedge clk);
        #2;
        check_run(first, "run 1");
        check(window3_done, "the third window's reads were all taken");
        check_window_3();
        check(busy_from(first + RUN_CLOCKS) == -1, "a START rise during a run, held high past its end, starts no second run");

        // a new rise starts the next run
        start = 1'b0;
        repeat (3) @(posedge clk);
        @(negedge clk) start = 1'b1;
        @(posedge busy);
        #2;
        first = busy_from(first + RUN_CLOCKS);
        @(negedge clk) start = 1'b0;
        wait (busy === 1'b0);
        repeat (4) @(posedge clk);
        #2;
        check_run(first, "run 2");

        // reset during a run, with START low: every pin drops at once and stays so until a new START rise
        start = 1'b1;
        @(posedge busy);
        start = 1'b0;
        repeat (20) @(posedge clk);
        #100 rst_n = 1'b0;
        #1;
        check({mode1, mode0, irst, busy} === 4'b0000, "reset during a run drops MODE, IRST and BUSY at once");
        repeat (2) @(posedge clk);
        #100 rst_n = 1'b1;
        repeat (20) @(posedge clk);
        #1;
        check({mode1, mode0, irst, busy} === 4'b0000, "after a reset the sequencer stays idle");
        @(negedge clk) start = 1'b1;
        repeat (4) @(posedge clk);
        #1;
        check(busy === 1'b1 && {mode1, mode0} === 2'b01 && irst === 1'b1, "a START rise after a reset starts a run");

        $display("checks = %0d", checks);
        $display("bench_failures = %0d", failures);
        $finish;
    end

    // A bound on the whole bench, by clocks
    initial begin
        repeat (4000) @(posedge clk);
        $display("FAIL: the bench ran out of clocks");
        $display("checks = %0d", checks);
        $display("bench_failures = %0d", failures + 1);
        $finish;
    end

endmodule
