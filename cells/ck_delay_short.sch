v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -180 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -160 0 0 {name=p3 lab=A}
C {devices/opin.sym} -200 -140 0 0 {name=p4 lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1
L=1.2
W=0.42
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
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l3 lab=Y}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
T {L = 1.2: two stages give 1.7 to 3.1 ns of early fall with the drawn layout's wiring (bench clkgen_tr, clkgen extracted, three corners; L = 1.5 gave up to 4.07 ns at ss_cold)} 60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2
L=1.2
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
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=Y}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
