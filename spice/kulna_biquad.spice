* kulna_biquad: second-order Butterworth switched-capacitor low-pass filter

* FILTER
* The op-amp outputs reach the array through the same net here; the loop bench opens them apart
* through kulna_core's separate ports.
.subckt kulna_biquad VDD VSS VIN VOUT SG VB IREF CLK MODE1 MODE0 IRST TOUT
xcore VDD VSS VIN VOUT SG VB IREF CLK MODE1 MODE0 IRST TOUT V1 V1 VOUT VG1 VG2 kulna_core
.ends kulna_biquad

* CORE
* A1OUT and A2OUT are the op-amps' outputs, V1 and VOUT the nets they drive.
.subckt kulna_core VDD VSS VIN VOUT SG VB IREF CLK MODE1 MODE0 IRST TOUT A1OUT V1 A2OUT VG1 VG2
xbias VDD VSS IREF VBP bias
xclock VDD VSS CLK P1 P1_B P2 P2_B P1E P1E_B P2E P2E_B clkgen
xmode VDD VSS MODE1 MODE0 IRST P1 P1_B P2 P2_B P1E P1E_B P2E P2E_B
+ K1 K1_B K2 K2_B K1E K1E_B K2E K2E_B L1 L1_B L2 L2_B L1E L1E_B L2E L2E_B
+ N1 N1_B T1 T1_B RA RA_B RB RB_B SEL1 SEL1_B SEL2 SEL2_B modectl
xa1 VDD VSS VB VG1 A1OUT VBP ota
xa2 VDD VSS VB VG2 A2OUT VBP ota
xarray VDD VSS VIN SG VB V1 VG1 VOUT VG2
+ K1 K1_B K2 K2_B K1E K1E_B K2E K2E_B L1 L1_B L2 L2_B L1E L1E_B L2E L2E_B
+ N1 N1_B T1 T1_B RA RA_B RB RB_B sc_array
xmux VDD VSS V1 VOUT TOUT SEL1 SEL1_B SEL2 SEL2_B testmux
xwires VSS VIN VOUT SG VB VBP V1 VG1 VG2 TOUT
+ K1 K1_B K2 K2_B K1E K1E_B K2E K2E_B L1 L1_B L2 L2_B L1E L1E_B L2E L2E_B
+ N1 N1_B T1 T1_B RA RA_B RB RB_B SEL1 SEL1_B SEL2 SEL2_B
+ P1 P1_B P2 P2_B P1E P1E_B P2E P2E_B kulna_wires
.ends kulna_core

.include kulna_wires.spice
