* A small extraction for tests/merge_fingers.test: three fingers of one device, one of them with
* drain and source the other way round, a second device, a dummy and a capacitor.
.subckt pair VDD VSS A B Y
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=2 l=0.5
X1 VSS A Y VSS sky130_fd_pr__nfet_01v8 ad=2 pd=6 as=1 ps=4 w=2 l=0.5
X2 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1k ps=1.5k w=2 l=0.5
X3 Y B VDD VDD sky130_fd_pr__pfet_01v8 ad=3 pd=8 as=3 ps=8 w=4 l=0.5
X4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=4 pd=10 as=4 ps=10 w=2 l=0.5
C0 Y VSS 1.5f
.ends pair
