v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -160 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} -400 -140 0 0 {name=p4 lab=P1}
C {devices/opin.sym} -400 -120 0 0 {name=p5 lab=P1_B}
C {devices/opin.sym} -400 -100 0 0 {name=p6 lab=P2}
C {devices/opin.sym} -400 -80 0 0 {name=p7 lab=P2_B}
C {devices/opin.sym} -400 -60 0 0 {name=p8 lab=P1E}
C {devices/opin.sym} -400 -40 0 0 {name=p9 lab=P1E_B}
C {devices/opin.sym} -400 -20 0 0 {name=p10 lab=P2E}
C {devices/opin.sym} -400 0 0 0 {name=p11 lab=P2E_B}
T {input buffer} -80 -60 0 0 0.3 0.3 {}
C {cells/ck_input_inv.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -80 0 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -80 20 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -80 40 0 0 {name=l3 lab=CLK}
C {devices/lab_pin.sym} -80 60 0 0 {name=l4 lab=clock_b}
C {cells/ck_input_inv.sym} 0 200 0 0 {name=x2}
C {devices/lab_pin.sym} -80 200 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -80 220 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -80 240 0 0 {name=l7 lab=clock_b}
C {devices/lab_pin.sym} -80 260 0 0 {name=l8 lab=clock_delayed}
T {non-overlap latch} -80 340 0 0 0.3 0.3 {}
T {Each NOR takes the other side's late phase, so a phase and its early version rise only after the other late phase has fallen.} -80 370 0 0 0.2 0.2 {}
C {cells/ck_nor2_slow.sym} 0 400 0 0 {name=x3}
C {devices/lab_pin.sym} -80 400 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -80 420 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} -80 440 0 0 {name=l11 lab=clock_b}
C {devices/lab_pin.sym} -80 460 0 0 {name=l12 lab=P2}
C {devices/lab_pin.sym} -80 480 0 0 {name=l13 lab=set1}
C {cells/ck_nor2_slow.sym} 0 600 0 0 {name=x4}
C {devices/lab_pin.sym} -80 600 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} -80 620 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -80 640 0 0 {name=l16 lab=clock_delayed}
C {devices/lab_pin.sym} -80 660 0 0 {name=l17 lab=P1}
C {devices/lab_pin.sym} -80 680 0 0 {name=l18 lab=set2}
T {phase 1 delay chain} 220 -60 0 0 0.3 0.3 {}
C {cells/ck_delay_long.sym} 300 0 0 0 {name=x5}
C {devices/lab_pin.sym} 220 0 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 220 20 0 0 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 220 40 0 0 {name=l21 lab=set1}
C {devices/lab_pin.sym} 220 60 0 0 {name=l22 lab=chain1_1}
C {cells/ck_delay_long.sym} 300 200 0 0 {name=x6}
C {devices/lab_pin.sym} 220 200 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 220 220 0 0 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 220 240 0 0 {name=l25 lab=chain1_1}
C {devices/lab_pin.sym} 220 260 0 0 {name=l26 lab=chain1_2}
C {cells/ck_delay_long.sym} 300 400 0 0 {name=x7}
C {devices/lab_pin.sym} 220 400 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 220 420 0 0 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 220 440 0 0 {name=l29 lab=chain1_2}
C {devices/lab_pin.sym} 220 460 0 0 {name=l30 lab=chain1_3}
C {cells/ck_delay_short.sym} 300 600 0 0 {name=x8}
C {devices/lab_pin.sym} 220 600 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 220 620 0 0 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 220 640 0 0 {name=l33 lab=chain1_3}
C {devices/lab_pin.sym} 220 660 0 0 {name=l34 lab=chain1_4}
C {cells/ck_delay_short.sym} 300 800 0 0 {name=x9}
C {devices/lab_pin.sym} 220 800 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 220 820 0 0 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 220 840 0 0 {name=l37 lab=chain1_4}
C {devices/lab_pin.sym} 220 860 0 0 {name=l38 lab=chain1_5}
T {phase 2 delay chain} 520 -60 0 0 0.3 0.3 {}
C {cells/ck_delay_long.sym} 600 0 0 0 {name=x10}
C {devices/lab_pin.sym} 520 0 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 520 20 0 0 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 520 40 0 0 {name=l41 lab=set2}
C {devices/lab_pin.sym} 520 60 0 0 {name=l42 lab=chain2_1}
C {cells/ck_delay_long.sym} 600 200 0 0 {name=x11}
C {devices/lab_pin.sym} 520 200 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 520 220 0 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 520 240 0 0 {name=l45 lab=chain2_1}
C {devices/lab_pin.sym} 520 260 0 0 {name=l46 lab=chain2_2}
C {cells/ck_delay_long.sym} 600 400 0 0 {name=x12}
C {devices/lab_pin.sym} 520 400 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 520 420 0 0 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 520 440 0 0 {name=l49 lab=chain2_2}
C {devices/lab_pin.sym} 520 460 0 0 {name=l50 lab=chain2_3}
C {cells/ck_delay_short.sym} 600 600 0 0 {name=x13}
C {devices/lab_pin.sym} 520 600 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 520 620 0 0 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 520 640 0 0 {name=l53 lab=chain2_3}
C {devices/lab_pin.sym} 520 660 0 0 {name=l54 lab=chain2_4}
C {cells/ck_delay_short.sym} 600 800 0 0 {name=x14}
C {devices/lab_pin.sym} 520 800 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 520 820 0 0 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 520 840 0 0 {name=l57 lab=chain2_4}
C {devices/lab_pin.sym} 520 860 0 0 {name=l58 lab=chain2_5}
T {balanced outputs} 820 -60 0 0 0.3 0.3 {}
C {cells/ck_phase_driver.sym} 900 0 0 0 {name=x15}
C {devices/lab_pin.sym} 820 0 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 820 20 0 0 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 820 40 0 0 {name=l61 lab=chain1_3}
C {devices/lab_pin.sym} 820 60 0 0 {name=l62 lab=P1E}
C {devices/lab_pin.sym} 820 80 0 0 {name=l63 lab=P1E_B}
C {cells/ck_phase_driver.sym} 900 200 0 0 {name=x16}
C {devices/lab_pin.sym} 820 200 0 0 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 820 220 0 0 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 820 240 0 0 {name=l66 lab=chain1_5}
C {devices/lab_pin.sym} 820 260 0 0 {name=l67 lab=P1}
C {devices/lab_pin.sym} 820 280 0 0 {name=l68 lab=P1_B}
C {cells/ck_phase_driver.sym} 900 400 0 0 {name=x17}
C {devices/lab_pin.sym} 820 400 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 820 420 0 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 820 440 0 0 {name=l71 lab=chain2_3}
C {devices/lab_pin.sym} 820 460 0 0 {name=l72 lab=P2E}
C {devices/lab_pin.sym} 820 480 0 0 {name=l73 lab=P2E_B}
C {cells/ck_phase_driver.sym} 900 600 0 0 {name=x18}
C {devices/lab_pin.sym} 820 600 0 0 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 820 620 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 820 640 0 0 {name=l76 lab=chain2_5}
C {devices/lab_pin.sym} 820 660 0 0 {name=l77 lab=P2}
C {devices/lab_pin.sym} 820 680 0 0 {name=l78 lab=P2_B}
