v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -160 0 0 {name=p3 lab=V1}
C {devices/ipin.sym} -300 -140 0 0 {name=p4 lab=V2}
C {devices/opin.sym} -300 -120 0 0 {name=p5 lab=TOUT}
C {devices/ipin.sym} -300 -100 0 0 {name=p6 lab=SEL1}
C {devices/ipin.sym} -300 -80 0 0 {name=p7 lab=SEL1_B}
C {devices/ipin.sym} -300 -60 0 0 {name=p8 lab=SEL2}
C {devices/ipin.sym} -300 -40 0 0 {name=p9 lab=SEL2_B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
L=0.15
W=160
nf=16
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=MIDDLE1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=SEL1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=TOUT}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M2
L=0.15
W=320
nf=32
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
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=MIDDLE1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=SEL1_B}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=TOUT}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 450 0 0 0 {name=R1
W=1
L=5.8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 450 -30 0 0 {name=l9 sig_type=std_logic lab=V1}
C {devices/lab_pin.sym} 450 30 0 0 {name=l10 sig_type=std_logic lab=MIDDLE1}
C {devices/lab_pin.sym} 430 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {160/0.15 and 320/0.15, bodies on the rails: 0.75 kOhm peak near 1.0 V at ss_cold and 1.7 V; on the TOUT side of the poly, so its junctions load the tester pin, not the op-amp} 40 60 0 0 0.2 0.2 {}
T {1 x 5.8 um: about 2.0 kOhm at ff_hot and 2.5 kOhm at ss_cold, a smaller spread than a gate's} 470 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M3
L=0.15
W=160
nf=16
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
C {devices/lab_pin.sym} 20 370 0 0 {name=l12 sig_type=std_logic lab=MIDDLE2}
C {devices/lab_pin.sym} -20 400 0 0 {name=l13 sig_type=std_logic lab=SEL2}
C {devices/lab_pin.sym} 20 430 0 0 {name=l14 sig_type=std_logic lab=TOUT}
C {devices/lab_pin.sym} 20 400 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=M4
L=0.15
W=320
nf=32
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
C {devices/lab_pin.sym} 220 370 0 0 {name=l16 sig_type=std_logic lab=MIDDLE2}
C {devices/lab_pin.sym} 180 400 0 0 {name=l17 sig_type=std_logic lab=SEL2_B}
C {devices/lab_pin.sym} 220 430 0 0 {name=l18 sig_type=std_logic lab=TOUT}
C {devices/lab_pin.sym} 220 400 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 450 400 0 0 {name=R2
W=1
L=5.8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 450 370 0 0 {name=l20 sig_type=std_logic lab=V2}
C {devices/lab_pin.sym} 450 430 0 0 {name=l21 sig_type=std_logic lab=MIDDLE2}
C {devices/lab_pin.sym} 430 400 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {160/0.15 and 320/0.15, bodies on the rails: 0.75 kOhm peak near 1.0 V at ss_cold and 1.7 V; on the TOUT side of the poly, so its junctions load the tester pin, not the op-amp} 40 460 0 0 0.2 0.2 {}
T {1 x 5.8 um: about 2.0 kOhm at ff_hot and 2.5 kOhm at ss_cold, a smaller spread than a gate's} 470 460 0 0 0.2 0.2 {}
T {The poly comes first from the op-amp. The series resistance isolates the 10 pF tester load from the op-amp, so it must stay above 2 kOhm at ff_hot.} -300 -280 0 0 0.2 0.2 {}
