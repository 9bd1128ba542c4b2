* a cut-down extracted array in the form Magic and signoff write, for the noise estimate's parser
.subckt ota VDD VSS INP INN OUT VBP
X9 zero OUT sky130_fd_pr__cap_mim_m3_1 l=25 w=25
.ends
.subckt sc_array VDD VSS VIN SG VB V1 VG1 V2 VG2
X0 SG SG sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X1 VG2 V2 sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X2 c1_top c1_bottom sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X3 VG2 V2 sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X4 c2_top c2_bottom sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X5 c3_top c3_bottom sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X6 VG1 V1 sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X7 c4_top c4_bottom sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
.ends
