* a cut-down capacitor array netlist in the form signoff writes, for the noise estimate's parser
.subckt sc_array VDD VSS V1 VG1
XCC1_0 C1_TOP C1_BOTTOM sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 mf=1
XCC2_0 C2_TOP C2_BOTTOM sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 mf=1
XCC2_1 C2_TOP C2_BOTTOM sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 mf=1
XCC3_0 C3_TOP C3_BOTTOM sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 mf=1
XCC4_0 C4_TOP C4_BOTTOM sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 mf=1
XCCA_0 VG1 V1 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 mf=1
XCCA_1 VG1 V1 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 mf=1
XCCA_2 VG1 V1 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 mf=1
XCCB_0 VG2 V2 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 mf=1
.ends
