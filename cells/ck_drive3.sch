v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -180 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -160 0 0 {name=p3 lab=IN}
C {devices/opin.sym} -200 -140 0 0 {name=p4 lab=OUT}
C {devices/opin.sym} -200 -120 0 0 {name=p5 lab=OUT_B}
T {OUT takes one inverter and an always-on pass gate, OUT_B two inverters, so the two cross together} -200 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l3 lab=middle}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
T {first stage, sized for the stages it drives; load: 24/48 to 48/96 um of switch gates} 0 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=middle}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M3
L=0.3
W=1.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l10 lab=middle}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l11 lab=OUT_B}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l12 lab=VDD}
T {1.2/0.3: the complement rises in 1.2 ns at ff_hot into 96 um of pfet gates} 200 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M4
L=0.5
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 70 0 0 {name=l13 lab=OUT_B}
C {devices/lab_pin.sym} 180 100 0 0 {name=l14 lab=middle}
C {devices/lab_pin.sym} 220 130 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 220 100 0 0 {name=l16 lab=VSS}
T {L = 0.5: fall near 1.2 ns at every corner} 200 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M5
L=0.2
W=1.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l18 lab=IN}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l19 lab=pass}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l20 lab=VDD}
T {1.2/0.2: OUT rises through the pass gate in 2.8 ns at ss_cold} 400 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M6
L=0.5
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 70 0 0 {name=l21 lab=pass}
C {devices/lab_pin.sym} 380 100 0 0 {name=l22 lab=IN}
C {devices/lab_pin.sym} 420 130 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 100 0 0 {name=l24 lab=VSS}
T {L = 0.5: fall near 1.7 ns} 400 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M7
L=0.15
W=1.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l25 lab=pass}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l27 lab=OUT}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l28 lab=VDD}
T {1.6: small drop, both gates on} 600 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=M8
L=0.15
W=1.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 70 0 0 {name=l29 lab=pass}
C {devices/lab_pin.sym} 580 100 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 620 130 0 0 {name=l31 lab=OUT}
C {devices/lab_pin.sym} 620 100 0 0 {name=l32 lab=VSS}
