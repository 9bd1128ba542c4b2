// Real-number model of kulna_biquad, stepped once a clock phase by its charge equations.
`timescale 1ns / 1ps

module kulna_biquad #(
    // Defaults are the tt figures of bench model in the CI run of 2026-12-25, with the array, the
    // op-amps, the bias and the test mux extracted, and the rails and knees from signoff sim of
    // bench model at tt on the same views (2026-12-25); the bench passes each corner's own.

    // OP-AMPS
    parameter real A1_GAIN = 2266.5,      // V/V, A1 at its P1 load and 0.9 V out (bench ota_ac)
    parameter real A2_GAIN = 2240.5,      // V/V, A2 at its P2 load and 0.9 V out (bench ota_ac)
    // Share of each step left unsettled at its phase's end (benches settle_int1 and settle_int2);
    // below zero the step ends just past its settled value.
    parameter real A1_RESIDUAL = -0.00014,
    parameter real A2_RESIDUAL = -5.51e-05,
    // V, where each op-amp's output stops (bench ota_swing, open loop and overdriven by 50 mV):
    // the model clips there, and the virtual ground takes what the output cannot.
    parameter real OUT_LOW = 0.0284,
    parameter real OUT_HIGH = 1.8,
    // V, compression: the output levels at which the op-amp needs 1 mV and 5 mV more input than
    // its gain asks, below and above SG (DC sweep of the op-amp in deck swing, run by bench model);
    // the excess grows exponentially between them and is extended so past them. Both op-amps are
    // the same cell with the same bias, so at DC they share one curve.
    parameter real KNEE_LOW_1MV = 0.1446,
    parameter real KNEE_LOW_5MV = 0.0820,
    parameter real KNEE_HIGH_1MV = 1.7359,
    parameter real KNEE_HIGH_5MV = 1.7826,

    // CAPACITORS
    // fF, each sampling branch the charge it moves a clock per volt, CA and CB each output's
    // capacitance onto its virtual ground in its hold phase, and CP1 and CP2 all else on each
    // virtual ground in its active phase, on the extracted array (bench ratios)
    parameter real C1 = 836.5,
    parameter real C2 = 836.2,
    parameter real C3 = 836.4,
    parameter real C4 = 839.6,
    parameter real CA = 3344.3,
    parameter real CB = 7520.4,
    parameter real CP1 = 417.0,
    parameter real CP2 = 415.0,
    // fF, direct couplings of the drawn array that move a held output: VG1 to V2, which takes
    // V2's step in P2 onto CA, and V1 to VG2, which takes V1's step in P1 onto CB (bench ratios)
    parameter real C_VG1_V2 = 6.96,
    parameter real C_V1_VG2 = 4.57,

    // The model takes the mode pins and its samples this long after each CLK edge, where the
    // phases start behind the clock generator's delay and non-overlap. A round figure, the same
    // at every corner. On the transistors C1 opens about 6 ns after CLK's rise, and VIN must hold
    // from 80 ns before the rise to 10 ns after (record vin_window); this lies inside that window.
    parameter real PHASE_DELAY = 5.0      // ns
) (
    input  real  VIN,
    input  real  SG,
    input  real  VB,
    input  logic CLK,
    input  logic MODE1,
    input  logic MODE0,
    input  logic IRST,
    output real  VOUT,
    output real  TOUT
);

    real v1;         // A1's output
    real v2;         // A2's output, VOUT
    real g1;         // VG1, A1's virtual ground
    real g2;         // VG2, A2's virtual ground
    real vin_c1;     // VIN on C1 at the end of P2
    real sample_c2;  // V1, or VIN in mode 10, on C2 at the end of P1

    logic filter_mode, int1_mode, int2_mode;
    logic reset_a, reset_b;

    assign filter_mode = MODE1 == MODE0;
    assign int1_mode = !MODE1 && MODE0;
    assign int2_mode = MODE1 && !MODE0;
    assign reset_a = IRST || int2_mode;
    assign reset_b = IRST || int1_mode;

    // OP-AMP
    // An op-amp holds its virtual ground below VB by the input its output needs: 1/A of the
    // output's swing from SG, and near either end an excess that grows exponentially toward the
    // rail as the output stage leaves saturation (compression). At OUT_LOW and OUT_HIGH the output
    // stops, and its virtual ground moves by what the output cannot take (the clip).
    function automatic real excess(input real out);
        real low_width, high_width;
        low_width = (KNEE_LOW_1MV - KNEE_LOW_5MV) / $ln(5.0);
        high_width = (KNEE_HIGH_5MV - KNEE_HIGH_1MV) / $ln(5.0);
        return 1.0e-3 * ($exp((out - KNEE_HIGH_1MV) / high_width) - $exp((KNEE_LOW_1MV - out) / low_width));
    endfunction

    function automatic real need(input real out, input real gain);
        return (out - SG) / gain + excess(out);
    endfunction

    // The output of an op-amp whose virtual ground's node obeys  total VG - k out = q  (its
    // charge), with VG = VB - need(out): the level that meets both, found by bisection since the
    // left side falls as the output rises, or the rail where none does. The node's VG is then
    // (q + k out) / total, away from VB by more than the op-amp's need when it clips. A charge
    // that is no number (the charge lost to an unknown pin) gives no number.
    function automatic real balanced(input real total, input real k, input real q, input real gain);
        real low, high, middle;
        if (!finite(q))
            return nan();
        low = OUT_LOW;
        high = OUT_HIGH;
        if (total * (VB - need(low, gain)) - k * low - q <= 0.0)
            return low;
        if (total * (VB - need(high, gain)) - k * high - q >= 0.0)
            return high;
        repeat (60) begin
            middle = 0.5 * (low + high);
            if (total * (VB - need(middle, gain)) - k * middle - q > 0.0)
                low = middle;
            else
                high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    // Output of an op-amp whose capacitor is shorted: out = VG = VB - need(out).
    function automatic real in_reset(input real gain);
        return balanced(1.0, 1.0, 0.0, gain);
    endfunction

    function automatic real clip(input real value);
        if (value < OUT_LOW)
            return OUT_LOW;
        if (value > OUT_HIGH)
            return OUT_HIGH;
        return value;
    endfunction

    // P1: A1 TRANSFERS
    // Charge on the VG1 node before P1 (CA and CP1 at VG1, and the VG plates of C1, C3 and C4 on
    // VB) equals the charge after, with VG1 where A1's output needs it:
    //   G VG1 - (CA + C4) V1 = Q + C1 SG + C3 V2,  G = CA + C4 + C1 + C3 + CP1.
    // The output moves toward that level less the share the phase leaves (A1_RESIDUAL), and VG1
    // carries the rest of the charge. C3 and C4 stay in their reset phase in the test modes. When
    // P1 ends, C1, C3 and C4 leave with their VG plates at VG1 and give that charge to VB as they
    // reset; CA and CP1 keep theirs, which VG1 holds through P2.
    // A2 holds meanwhile: V1's step reaches VG2 through C_V1_VG2, and A2 puts its charge on CB.
    task automatic transfer_1();
        real c3, c4, total, charge, settled, start;
        c3 = filter_mode ? C3 : 0.0;
        c4 = filter_mode ? C4 : 0.0;
        total = CA + c4 + C1 + c3 + CP1;
        charge = (CA + CP1) * g1 - CA * v1 + C1 * (VB - vin_c1) + (c3 + c4) * (VB - SG) + C1 * SG + c3 * v2;
        settled = balanced(total, CA + c4, charge, A1_GAIN);
        start = v1;
        v1 = clip(v1 + (1.0 - A1_RESIDUAL) * (settled - v1));
        g1 = (charge + (CA + c4) * v1) / total;
        if (!reset_b)
            hold_2(v1 - start);
    endtask

    // P2: A2 TRANSFERS
    //   G VG2 - CB V2 = Q + C2 SG,  G = CB + C2 + CP2.
    // A1 holds meanwhile: V2's step reaches VG1 through C_VG1_V2, and A1 puts its charge on CA.
    task automatic transfer_2();
        real total, charge, settled, start;
        total = CB + C2 + CP2;
        charge = (CB + CP2) * g2 - CB * v2 + C2 * (VB - sample_c2) + C2 * SG;
        settled = balanced(total, CB, charge, A2_GAIN);
        start = v2;
        v2 = clip(v2 + (1.0 - A2_RESIDUAL) * (settled - v2));
        g2 = (charge + CB * v2) / total;
        if (!reset_a)
            hold_1(v2 - start);
    endtask

    // HOLD
    // A held op-amp's virtual ground keeps the charge of CA and CP1 (CB and CP2), which a step of
    // the other output moves through the direct coupling:
    //   (CA + CP1 + C_VG1_V2) VG1 - CA V1 = Q + C_VG1_V2 dV2.
    task automatic hold_1(input real step);
        real total, charge;
        total = CA + CP1 + C_VG1_V2;
        charge = total * g1 - CA * v1 + C_VG1_V2 * step;
        v1 = balanced(total, CA, charge, A1_GAIN);
        g1 = (charge + CA * v1) / total;
    endtask

    task automatic hold_2(input real step);
        real total, charge;
        total = CB + CP2 + C_V1_VG2;
        charge = total * g2 - CB * v2 + C_V1_VG2 * step;
        v2 = balanced(total, CB, charge, A2_GAIN);
        g2 = (charge + CB * v2) / total;
    endtask

    // RESET
    // A shorted capacitor holds no charge, and its op-amp's output is its virtual ground.
    task automatic reset_1();
        v1 = in_reset(A1_GAIN);
        g1 = v1;
    endtask

    task automatic reset_2();
        v2 = in_reset(A2_GAIN);
        g2 = v2;
    endtask

    // TEST MUX
    // V1 in mode 01, V2 in modes 10 and 11; in mode 00 TOUT keeps what its tester load holds.
    task automatic test_out();
        if (int1_mode)
            TOUT = v1;
        else if (MODE1)
            TOUT = v2;
    endtask

    // UNKNOWN INPUTS
    // An unknown CLK, MODE1, MODE0 or IRST leaves the switches in no known state, and a VIN that
    // is not finite is no voltage. Either gives an $error naming the pin and the time, and both
    // integrators lose their charge: V1, V2, VOUT and TOUT are NaN until the pins are known again
    // and IRST (or a test mode, for the integrator it resets) puts the charge back in a known state.
    string unknown = "";  // the pins last reported unknown

    function automatic real nan();
        return $bitstoreal(64'h7FF8_0000_0000_0000);
    endfunction

    function automatic bit finite(input real value);
        return value - value == 0.0;
    endfunction

    task automatic lose();
        v1 = nan();
        v2 = nan();
        g1 = nan();
        g2 = nan();
        VOUT = nan();
        TOUT = nan();
    endtask

    // Reports once each time the set of unknown pins changes; returns 1 while any is unknown.
    function automatic bit pins_unknown();
        string found;
        found = "";
        if ($isunknown(CLK))
            found = {found, " CLK"};
        if ($isunknown(MODE1))
            found = {found, " MODE1"};
        if ($isunknown(MODE0))
            found = {found, " MODE0"};
        if ($isunknown(IRST))
            found = {found, " IRST"};
        if (found != "" && found != unknown)
            $error("kulna_biquad: unknown%s at %.3f ns; outputs NaN until the pins are known and IRST resets",
                   found, $realtime);
        unknown = found;
        return found != "";
    endfunction

    always @(CLK or MODE1 or MODE0 or IRST)
        if (pins_unknown())
            lose();

    // Reported once each time VIN stops being finite.
    bit vin_lost = 1'b0;
    always @(VIN) begin
        if (!finite(VIN) && !vin_lost)
            $error("kulna_biquad: VIN is %f at %.3f ns; outputs NaN until IRST resets", VIN, $realtime);
        vin_lost = !finite(VIN);
    end

    // POWER-UP
    // The transistors power up with no charge on CA and CB, so each op-amp starts where it sits
    // with its capacitor shorted, as under IRST: near VB. The model starts there, and stays
    // there while VB or SG settle before the first CLK edge.
    bit started = 1'b0;

    task automatic power_up();
        reset_1();
        reset_2();
        VOUT = v2;
        TOUT = 0.0;  // the tester's load, discharged; the mux drives it in the test modes
        test_out();
    endtask

    initial begin
        vin_c1 = 0.0;
        sample_c2 = 0.0;
        power_up();
    end

    always @(VB or SG)
        if (!started)
            power_up();

    // PHASES
    // Each phase's output is set at its start to the value it reaches at its end; the other
    // output holds, so VOUT is held through P1 as on the transistors. A pin unknown or a VIN not
    // finite when a phase takes it loses the charge.
    always @(posedge CLK) begin
        started = 1'b1;
        #(PHASE_DELAY);
        vin_c1 = VIN;
        if (reset_a)
            reset_1();
        else
            transfer_1();
        if (reset_b)
            reset_2();
        if (pins_unknown() || (!reset_a && !finite(vin_c1)))
            lose();
        VOUT = v2;
        test_out();
    end

    always @(negedge CLK) begin
        started = 1'b1;
        #(PHASE_DELAY);
        sample_c2 = int2_mode ? VIN : v1;
        if (reset_b)
            reset_2();
        else
            transfer_2();
        if (reset_a)
            reset_1();
        if (pins_unknown() || (int2_mode && !finite(sample_c2)))
            lose();
        VOUT = v2;
        test_out();
    end

endmodule
