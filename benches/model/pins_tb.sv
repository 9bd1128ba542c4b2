// Self-checking bench of the biquad model's pins: the power-up state, unknown logic pins and a
// VIN that is not finite, VIN changing at each end of its window about CLK's rise, and start-up
// without IRST.
// Prints one "case NAME: ..." line a case, "startup_ns = T", "checks = N" and "failures = N";
// each $error the model gives is checked by tcl/model.tcl against the pins the cases make unknown.
`timescale 1ns / 1ps

module pins_tb;

    localparam real SG = 0.9;
    localparam real VB = 0.6;
    localparam real PERIOD = 500.0;  // ns; the first rising edge is at 250 ns
    localparam real STEP = 0.2;      // V, VIN's step from SG in the timing cases
    localparam real RATIO_1 = 0.25;  // C1/CA, 4/16 units
    // ns, VIN's window about CLK's rise, within which it must not change (record vin_window,
    // transistors from a 1 kOhm source: a step taken whole to 0.1 % from 80 ns ahead at
    // ss_cold, the old level kept from 10 ns after at every corner)
    localparam real WINDOW_BEFORE = 80.0;
    localparam real WINDOW_AFTER = 10.0;

    // MODEL PARAMETERS (the defaults, tt)
    parameter real PHASE_DELAY = 5.0;

    real vin = SG;
    real vout, tout;
    logic clk_run = 1'b0;
    logic clk_unknown = 1'b0;
    logic clk;
    logic mode1 = 1'b0;
    logic mode0 = 1'b0;
    logic irst = 1'b0;

    assign clk = clk_unknown ? 1'bx : clk_run;

    kulna_biquad #(.PHASE_DELAY(PHASE_DELAY)) dut (
        .VIN(vin), .SG(SG), .VB(VB), .CLK(clk), .MODE1(mode1), .MODE0(mode0), .IRST(irst),
        .VOUT(vout), .TOUT(tout)
    );

    initial begin
        #250;
        forever begin
            clk_run = 1'b1;
            #250;
            clk_run = 1'b0;
            #250;
        end
    end

    integer checks = 0;
    integer failures = 0;

    function automatic bit finite(input real value);
        return value - value == 0.0;
    endfunction

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // The next rising edge of CLK, then past the model's phase delay.
    task automatic after_rise();
        @(posedge clk_run);
        #(PHASE_DELAY + 5.0);
    endtask

    // IRST high for two clocks, then low for one: both integrators reset and running again.
    task automatic reset_pulse();
        @(negedge clk_run);
        irst = 1'b1;
        repeat (2) @(negedge clk_run);
        irst = 1'b0;
        after_rise();
    endtask

    // After a pin was unknown: VOUT NaN, still NaN three clocks on with the pins known, and
    // finite once IRST has reset both integrators.
    task automatic expect_lost_until_reset(input string name);
        check(!finite(vout), {name, ": VOUT is NaN once the pin was unknown"});
        repeat (3) after_rise();
        check(!finite(vout), {name, ": VOUT stays NaN with the pins known again, before IRST"});
        reset_pulse();
        check(finite(vout) && finite(tout) || !mode1 && !mode0 && finite(vout),
              {name, ": VOUT is a voltage again after IRST"});
        $display("case %s: NaN until IRST, then VOUT = %.6f V", name, vout);
    endtask

    real earlier, taken, startup_ns;
    initial begin
        // POWER-UP (V4): each output at its op-amp's reset level, near VB, at time 0
        #0.001;
        check(finite(vout) && vout > VB - 0.001 && vout < VB + 0.001, "power-up: VOUT starts near VB");
        $display("case power_up: VOUT = %.6f V at time 0", vout);

        // START-UP without IRST: VIN on SG, VOUT to within 50 mV of SG
        startup_ns = -1.0;
        repeat (200) begin
            after_rise();
            if (startup_ns < 0.0 && vout > SG - 0.05 && vout < SG + 0.05)
                startup_ns = $realtime;
        end
        check(startup_ns > 0.0, "start-up: VOUT comes within 50 mV of SG in 200 clocks");
        $display("startup_ns = %.1f", startup_ns);

        // UNKNOWN LOGIC PINS (V3), each unknown for part of a clock
        @(negedge clk_run) mode1 = 1'bx;
        #100 mode1 = 1'b0;
        after_rise();
        expect_lost_until_reset("MODE1");

        @(negedge clk_run) mode0 = 1'bx;
        #100 mode0 = 1'b0;
        after_rise();
        expect_lost_until_reset("MODE0");

        @(negedge clk_run) irst = 1'bx;
        #100 irst = 1'b0;
        after_rise();
        expect_lost_until_reset("IRST");

        @(negedge clk_run);
        #100 clk_unknown = 1'b1;
        #50 clk_unknown = 1'b0;
        after_rise();
        expect_lost_until_reset("CLK");

        // VIN NOT FINITE (V3), over one rising edge
        @(negedge clk_run);
        #200 vin = $bitstoreal(64'h7FF8_0000_0000_0000);
        after_rise();
        vin = SG;
        expect_lost_until_reset("VIN NaN");

        @(negedge clk_run);
        #200 vin = 1.0 / 0.0;
        after_rise();
        vin = SG;
        expect_lost_until_reset("VIN infinite");

        // VIN'S TIMING ABOUT CLK'S RISE (V5), integrator 1 alone on TOUT (mode 01)
        mode0 = 1'b1;
        reset_pulse();
        repeat (2) after_rise();
        // VIN changes at the window's start, 80 ns before CLK's rise: taken on that rise.
        @(posedge clk_run);
        #(PERIOD - WINDOW_BEFORE);
        earlier = tout;
        vin = SG + STEP;
        @(posedge clk_run);
        #(PHASE_DELAY + 5.0);
        taken = (tout - earlier) / STEP;
        check(taken > RATIO_1 * 0.99 && taken < RATIO_1 * 1.01,
              "timing: VIN changed 80 ns before CLK's rise is taken on that rise");
        $display("case vin_before_rise: step on that rise %.5f of VIN's step", taken);
        // VIN changes at the window's end, 10 ns after the next rise: that rise keeps the old
        // level, and the one after takes the new.
        @(posedge clk_run);
        earlier = tout;
        #(WINDOW_AFTER) vin = SG;
        taken = (tout - earlier) / STEP;
        check(taken > RATIO_1 * 0.99 && taken < RATIO_1 * 1.01,
              "timing: VIN changed 10 ns after CLK's rise leaves that rise the old level");
        $display("case vin_after_rise: step on that rise %.5f of VIN's old step", taken);
        earlier = tout;
        after_rise();
        taken = (tout - earlier) / STEP;
        check(taken > -0.01 * RATIO_1 && taken < 0.01 * RATIO_1,
              "timing: the rise after takes VIN back on SG");
        $display("case vin_after_rise: step on the next rise %.5f of VIN's step", taken);
        mode0 = 1'b0;

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
