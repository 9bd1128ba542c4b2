v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=IREF}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=VBP}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MB
L=1
W=64
nf=8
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
C {devices/lab_pin.sym} 20 -70 0 0 {name=l1 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {bias unit, 10 uA: the op-amps' tail and second-stage sources repeat it} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 100 0 0 {name=RI
W=1.41
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 70 0 0 {name=l5 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 0 130 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -20 100 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {keeps the reference pin a net apart from the mirror gates; 14 mV drop at 10 uA} 60 80 0 0 0.2 0.2 {}
