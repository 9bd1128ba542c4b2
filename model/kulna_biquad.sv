// Real-number model of kulna_biquad, stepped once a clock phase by its charge equations.
`timescale 1ns / 1ps

module kulna_biquad #(
    // Defaults are the tt figures of bench model in the signoff run of 2026-12-25 (make test);
    // the bench passes each corner's own.

    // OP-AMPS
    parameter real A1_GAIN = 2249.4,      // V/V, A1 at its P1 load and 0.9 V out (bench ota_ac)
    parameter real A2_GAIN = 2226.6,      // V/V, A2 at its P2 load and 0.9 V out (bench ota_ac)
    // Share of each step left unsettled at its phase's end (benches settle_int1 and settle_int2);
    // below zero the step ends just past its settled value.
    parameter real A1_RESIDUAL = -8.37e-5,
    parameter real A2_RESIDUAL = -2.84e-5,
    parameter real OUT_LOW = 0.029,       // V, op-amp output limits (bench ota_swing)
    parameter real OUT_HIGH = 1.80,

    // CAPACITORS
    // fF, each sampling branch the charge it moves a clock per volt, CA and CB each output's
    // capacitance onto its virtual ground in its hold phase, and CP1 and CP2 all else on each
    // virtual ground in its active phase, on the extracted array (bench ratios)
    parameter real C1 = 836.5,
    parameter real C2 = 835.5,
    parameter real C3 = 835.9,
    parameter real C4 = 835.6,
    parameter real CA = 3344.2,
    parameter real CB = 7520.3,
    parameter real CP1 = 433.0,
    parameter real CP2 = 427.2,

    // The model takes the mode pins and its samples this long after each CLK edge, where the
    // phases start behind the clock generator's delay and non-overlap. A round figure, the same
    // at every corner.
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
    // A virtual ground sits 1/A of the output's swing from SG below VB.
    function automatic real ground(input real out, input real gain);
        return VB - (out - SG) / gain;
    endfunction

    // Output of an op-amp whose capacitor is shorted: out = VB - (out - SG)/A.
    function automatic real in_reset(input real gain);
        return (gain * VB + SG) / (gain + 1.0);
    endfunction

    function automatic real clip(input real value);
        if (value < OUT_LOW)
            return OUT_LOW;
        if (value > OUT_HIGH)
            return OUT_HIGH;
        return value;
    endfunction

    // The settled output moved toward from the start, less the share the phase leaves.
    function automatic real settle(input real start, input real settled, input real residual);
        return clip(start + (1.0 - residual) * (settled - start));
    endfunction

    // P1: A1 TRANSFERS
    // Charge on the VG1 node before P1 (CA, CP1, and the VG plates of C1, C3 and C4 on VB)
    // equals the charge after, with VG1 at its finite-gain level:
    //   V1 (CA + C4 + G/A1) = G VB + G SG/A1 - C1 SG - C3 V2 - Q,  G = CA + C4 + C1 + C3 + CP1.
    // C3 and C4 stay in their reset phase in the test modes.
    task automatic transfer_1();
        real c3, c4, total, charge, settled;
        c3 = filter_mode ? C3 : 0.0;
        c4 = filter_mode ? C4 : 0.0;
        total = CA + c4 + C1 + c3 + CP1;
        charge = (CA + CP1) * ground(v1, A1_GAIN) - CA * v1 + C1 * (VB - vin_c1) + (c3 + c4) * (VB - SG);
        settled = (total * VB + total * SG / A1_GAIN - C1 * SG - c3 * v2 - charge) / (CA + c4 + total / A1_GAIN);
        v1 = settle(v1, settled, A1_RESIDUAL);
    endtask

    // P2: A2 TRANSFERS
    //   V2 (CB + G/A2) = G VB + G SG/A2 - C2 SG - Q,  G = CB + C2 + CP2.
    task automatic transfer_2();
        real total, charge, settled;
        total = CB + C2 + CP2;
        charge = (CB + CP2) * ground(v2, A2_GAIN) - CB * v2 + C2 * (VB - sample_c2);
        settled = (total * VB + total * SG / A2_GAIN - C2 * SG - charge) / (CB + total / A2_GAIN);
        v2 = settle(v2, settled, A2_RESIDUAL);
    endtask

    // TEST MUX
    // V1 in mode 01, V2 in modes 10 and 11; in mode 00 TOUT keeps what its tester load holds.
    task automatic test_out();
        if (int1_mode)
            TOUT = v1;
        else if (MODE1)
            TOUT = v2;
    endtask

    // PHASES
    // Each phase's output is set at its start to the value it reaches at its end; the other
    // output holds, so VOUT is held through P1 as on the transistors.
    initial begin
        v1 = 0.0;
        v2 = 0.0;
        vin_c1 = 0.0;
        sample_c2 = 0.0;
        VOUT = 0.0;
        TOUT = 0.0;
    end

    always @(posedge CLK) begin
        #(PHASE_DELAY);
        vin_c1 = VIN;
        if (reset_a)
            v1 = in_reset(A1_GAIN);
        else
            transfer_1();
        if (reset_b)
            v2 = in_reset(A2_GAIN);
        VOUT = v2;
        test_out();
    end

    always @(negedge CLK) begin
        #(PHASE_DELAY);
        sample_c2 = int2_mode ? VIN : v1;
        if (reset_b)
            v2 = in_reset(A2_GAIN);
        else
            transfer_2();
        if (reset_a)
            v1 = in_reset(A1_GAIN);
        VOUT = v2;
        test_out();
    end

endmodule
