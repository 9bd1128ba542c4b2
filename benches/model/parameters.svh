// The biquad model's parameters as a bench's own, for iverilog's -P at each corner, and the list
// that passes them to the model; the defaults are the model's (tt).
parameter real A1_GAIN = 2266.5;
parameter real A2_GAIN = 2240.5;
parameter real A1_RESIDUAL = -0.00014;
parameter real A2_RESIDUAL = -5.51e-05;
parameter real OUT_LOW = 0.0284;
parameter real OUT_HIGH = 1.8;
parameter real KNEE_LOW_1MV = 0.1446;
parameter real KNEE_LOW_5MV = 0.0820;
parameter real KNEE_HIGH_1MV = 1.7359;
parameter real KNEE_HIGH_5MV = 1.7826;
parameter real C1 = 836.5;
parameter real C2 = 836.2;
parameter real C3 = 836.4;
parameter real C4 = 839.6;
parameter real CA = 3344.3;
parameter real CB = 7520.4;
parameter real CP1 = 417.0;
parameter real CP2 = 415.0;
parameter real C_VG1_V2 = 6.96;
parameter real C_V1_VG2 = 4.57;

`define KULNA_PARAMETERS .A1_GAIN(A1_GAIN), .A2_GAIN(A2_GAIN), .A1_RESIDUAL(A1_RESIDUAL), \
    .A2_RESIDUAL(A2_RESIDUAL), .OUT_LOW(OUT_LOW), .OUT_HIGH(OUT_HIGH), \
    .KNEE_LOW_1MV(KNEE_LOW_1MV), .KNEE_LOW_5MV(KNEE_LOW_5MV), .KNEE_HIGH_1MV(KNEE_HIGH_1MV), \
    .KNEE_HIGH_5MV(KNEE_HIGH_5MV), \
    .C1(C1), .C2(C2), .C3(C3), .C4(C4), .CA(CA), .CB(CB), .CP1(CP1), .CP2(CP2), \
    .C_VG1_V2(C_VG1_V2), .C_V1_VG2(C_V1_VG2)
