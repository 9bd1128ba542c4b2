v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=VBP}
T {TAIL AND SECOND-STAGE SOURCES} 0 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MT
L=1
W=384
nf=48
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
C {devices/lab_pin.sym} 20 -270 0 0 {name=l1 sig_type=std_logic lab=common}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {6 x bias unit (8 um fingers, so nf=48: the drawn units are MB's 64/1 nf=8), 60 uA: wide for a low vdsat, since the pair leaves it about 0.23 V at ss_cold} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M5
L=1
W=1280
nf=160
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
C {devices/lab_pin.sym} 20 -170 0 0 {name=l5 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {20 x bias unit, 200 uA: L = 1 for output resistance} 60 -220 0 0 0.2 0.2 {}
T {INPUT PAIR} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -50 0 0 {name=M1
L=0.18
W=600
nf=30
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
C {devices/lab_pin.sym} 20 -20 0 0 {name=l9 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l10 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l11 sig_type=std_logic lab=common}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l12 sig_type=std_logic lab=common}
T {600/0.18 in weak inversion at 30 uA a side: VSG 0.87 V at ss_cold; 0.18 um gives 2.3 times the gm/gds of 0.15 um} 60 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 50 0 0 {name=M2
L=0.18
W=600
nf=30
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
C {devices/lab_pin.sym} 20 80 0 0 {name=l13 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} -20 50 0 0 {name=l14 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 20 20 0 0 {name=l15 sig_type=std_logic lab=common}
C {devices/lab_pin.sym} 20 50 0 0 {name=l16 sig_type=std_logic lab=common}
T {MIRROR LOAD AND SECOND STAGE} 0 130 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M3
L=3
W=18
nf=2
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
C {devices/lab_pin.sym} 20 170 0 0 {name=l17 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 20 230 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 200 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {long for gain; 30 uA at the current density of M6; a longer mirror cut its flicker but its pole cost 9 degrees; nf=2 so M3 and M4 interleave as M3 M4 M4 M3 in the layout} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M4
L=3
W=18
nf=2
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
C {devices/lab_pin.sym} 20 270 0 0 {name=l21 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} -20 300 0 0 {name=l22 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 20 330 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 300 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M6
L=3
W=120
nf=12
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
C {devices/lab_pin.sym} 20 370 0 0 {name=l25 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 400 0 0 {name=l26 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 20 430 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 400 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {6.7 x M3: same current density, so its gate sits at the mirror's VGS (offset about 0.4 mV)} 60 380 0 0 0.2 0.2 {}
T {COMPENSATION} 600 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 600 -300 0 0 {name=RZ
W=1.41
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l29 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 600 -270 0 0 {name=l30 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {about 1.6 kOhm, several times 1/gm6: puts the zero in the left half-plane (about 50 MHz by hand), for the 10 pF mux case at ff_hot} 660 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -150 0 0 {name=CC1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -180 0 0 {name=l32 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 600 -120 0 0 {name=l33 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 -150 0 0 {name=CC2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 -180 0 0 {name=l34 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 680 -120 0 0 {name=l35 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -150 0 0 {name=CC3 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 -180 0 0 {name=l36 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 760 -120 0 0 {name=l37 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -150 0 0 {name=CC4 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -180 0 0 {name=l38 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 840 -120 0 0 {name=l39 sig_type=std_logic lab=OUT}
T {Cc: four separate 25 x 25 um MIM cells of 1.25 pF in parallel, 5 pF, each with its own mismatch draw. 5 pF with twice the pair current of a 2.5 pF design: the same unity-gain frequency and half the sampled white noise; slew 12 V/us} 660 -90 0 0 0.2 0.2 {}
