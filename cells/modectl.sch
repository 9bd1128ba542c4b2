v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -160 0 0 {name=p3 lab=MODE1}
C {devices/ipin.sym} -400 -140 0 0 {name=p4 lab=MODE0}
C {devices/ipin.sym} -400 -120 0 0 {name=p5 lab=IRST}
C {devices/ipin.sym} -400 -100 0 0 {name=p6 lab=P1}
C {devices/ipin.sym} -400 -80 0 0 {name=p7 lab=P1_B}
C {devices/ipin.sym} -400 -60 0 0 {name=p8 lab=P2}
C {devices/ipin.sym} -400 -40 0 0 {name=p9 lab=P2_B}
C {devices/ipin.sym} -400 -20 0 0 {name=p10 lab=P1E}
C {devices/ipin.sym} -400 0 0 0 {name=p11 lab=P1E_B}
C {devices/ipin.sym} -400 20 0 0 {name=p12 lab=P2E}
C {devices/ipin.sym} -400 40 0 0 {name=p13 lab=P2E_B}
C {devices/opin.sym} -400 60 0 0 {name=p14 lab=K1}
C {devices/opin.sym} -400 80 0 0 {name=p15 lab=K1_B}
C {devices/opin.sym} -400 100 0 0 {name=p16 lab=K2}
C {devices/opin.sym} -400 120 0 0 {name=p17 lab=K2_B}
C {devices/opin.sym} -400 140 0 0 {name=p18 lab=K1E}
C {devices/opin.sym} -400 160 0 0 {name=p19 lab=K1E_B}
C {devices/opin.sym} -400 180 0 0 {name=p20 lab=K2E}
C {devices/opin.sym} -400 200 0 0 {name=p21 lab=K2E_B}
C {devices/opin.sym} -400 220 0 0 {name=p22 lab=L1}
C {devices/opin.sym} -400 240 0 0 {name=p23 lab=L1_B}
C {devices/opin.sym} -400 260 0 0 {name=p24 lab=L2}
C {devices/opin.sym} -400 280 0 0 {name=p25 lab=L2_B}
C {devices/opin.sym} -400 300 0 0 {name=p26 lab=L1E}
C {devices/opin.sym} -400 320 0 0 {name=p27 lab=L1E_B}
C {devices/opin.sym} -400 340 0 0 {name=p28 lab=L2E}
C {devices/opin.sym} -400 360 0 0 {name=p29 lab=L2E_B}
C {devices/opin.sym} -400 380 0 0 {name=p30 lab=N1}
C {devices/opin.sym} -400 400 0 0 {name=p31 lab=N1_B}
C {devices/opin.sym} -400 420 0 0 {name=p32 lab=T1}
C {devices/opin.sym} -400 440 0 0 {name=p33 lab=T1_B}
C {devices/opin.sym} -400 460 0 0 {name=p34 lab=RA}
C {devices/opin.sym} -400 480 0 0 {name=p35 lab=RA_B}
C {devices/opin.sym} -400 500 0 0 {name=p36 lab=RB}
C {devices/opin.sym} -400 520 0 0 {name=p37 lab=RB_B}
C {devices/opin.sym} -400 540 0 0 {name=p38 lab=SEL1}
C {devices/opin.sym} -400 560 0 0 {name=p39 lab=SEL1_B}
C {devices/opin.sym} -400 580 0 0 {name=p40 lab=SEL2}
C {devices/opin.sym} -400 600 0 0 {name=p41 lab=SEL2_B}
T {The complementary phase inputs have no load here. Every phase output passes one gate and one balanced driver, so the early and non-overlap timing of clkgen carries through.} -400 660 0 0 0.2 0.2 {}
T {mode decode} -80 -60 0 0 0.3 0.3 {}
C {cells/ck_inv.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -80 0 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -80 20 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -80 40 0 0 {name=l3 lab=MODE1}
C {devices/lab_pin.sym} -80 60 0 0 {name=l4 lab=mode1_b}
C {cells/ck_inv.sym} 0 200 0 0 {name=x2}
C {devices/lab_pin.sym} -80 200 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -80 220 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -80 240 0 0 {name=l7 lab=MODE0}
C {devices/lab_pin.sym} -80 260 0 0 {name=l8 lab=mode0_b}
C {cells/ck_nor2.sym} 0 400 0 0 {name=x3}
C {devices/lab_pin.sym} -80 400 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -80 420 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} -80 440 0 0 {name=l11 lab=MODE1}
C {devices/lab_pin.sym} -80 460 0 0 {name=l12 lab=mode0_b}
C {devices/lab_pin.sym} -80 480 0 0 {name=l13 lab=mode01}
C {cells/ck_nor2.sym} 0 600 0 0 {name=x4}
C {devices/lab_pin.sym} -80 600 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} -80 620 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -80 640 0 0 {name=l16 lab=mode1_b}
C {devices/lab_pin.sym} -80 660 0 0 {name=l17 lab=MODE0}
C {devices/lab_pin.sym} -80 680 0 0 {name=l18 lab=mode10}
C {cells/ck_nor2.sym} 0 800 0 0 {name=x5}
C {devices/lab_pin.sym} -80 800 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} -80 820 0 0 {name=l20 lab=VSS}
C {devices/lab_pin.sym} -80 840 0 0 {name=l21 lab=mode01}
C {devices/lab_pin.sym} -80 860 0 0 {name=l22 lab=mode10}
C {devices/lab_pin.sym} -80 880 0 0 {name=l23 lab=loop}
C {cells/ck_inv.sym} 0 1000 0 0 {name=x6}
C {devices/lab_pin.sym} -80 1000 0 0 {name=l24 lab=VDD}
C {devices/lab_pin.sym} -80 1020 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} -80 1040 0 0 {name=l26 lab=loop}
C {devices/lab_pin.sym} -80 1060 0 0 {name=l27 lab=loop_b}
C {cells/ck_inv.sym} 0 1200 0 0 {name=x7}
C {devices/lab_pin.sym} -80 1200 0 0 {name=l28 lab=VDD}
C {devices/lab_pin.sym} -80 1220 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} -80 1240 0 0 {name=l30 lab=mode10}
C {devices/lab_pin.sym} -80 1260 0 0 {name=l31 lab=mode10_b}
T {phase gates} 320 -60 0 0 0.3 0.3 {}
C {cells/ck_nand2.sym} 400 0 0 0 {name=x8}
C {devices/lab_pin.sym} 320 0 0 0 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 320 20 0 0 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 320 40 0 0 {name=l34 lab=P1}
C {devices/lab_pin.sym} 320 60 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 320 80 0 0 {name=l36 lab=gate_k1}
C {cells/ck_nand2.sym} 400 200 0 0 {name=x9}
C {devices/lab_pin.sym} 320 200 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 320 220 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 320 240 0 0 {name=l39 lab=P2}
C {devices/lab_pin.sym} 320 260 0 0 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 320 280 0 0 {name=l41 lab=gate_k2}
C {cells/ck_nand2.sym} 400 400 0 0 {name=x10}
C {devices/lab_pin.sym} 320 400 0 0 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 320 420 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 320 440 0 0 {name=l44 lab=P1E}
C {devices/lab_pin.sym} 320 460 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 320 480 0 0 {name=l46 lab=gate_k1e}
C {cells/ck_nand2.sym} 400 600 0 0 {name=x11}
C {devices/lab_pin.sym} 320 600 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 320 620 0 0 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 320 640 0 0 {name=l49 lab=P2E}
C {devices/lab_pin.sym} 320 660 0 0 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 320 680 0 0 {name=l51 lab=gate_k2e}
C {cells/ck_nand2.sym} 400 800 0 0 {name=x12}
C {devices/lab_pin.sym} 320 800 0 0 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 320 820 0 0 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 320 840 0 0 {name=l54 lab=P1}
C {devices/lab_pin.sym} 320 860 0 0 {name=l55 lab=loop}
C {devices/lab_pin.sym} 320 880 0 0 {name=l56 lab=gate_l1}
C {cells/ck_nor2.sym} 400 1000 0 0 {name=x13}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 320 1020 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 320 1040 0 0 {name=l59 lab=P2}
C {devices/lab_pin.sym} 320 1060 0 0 {name=l60 lab=loop_b}
C {devices/lab_pin.sym} 320 1080 0 0 {name=l61 lab=gate_l2}
C {cells/ck_nand2.sym} 400 1200 0 0 {name=x14}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 320 1220 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 320 1240 0 0 {name=l64 lab=P1E}
C {devices/lab_pin.sym} 320 1260 0 0 {name=l65 lab=loop}
C {devices/lab_pin.sym} 320 1280 0 0 {name=l66 lab=gate_l1e}
C {cells/ck_nor2.sym} 400 1400 0 0 {name=x15}
C {devices/lab_pin.sym} 320 1400 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 320 1420 0 0 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 320 1440 0 0 {name=l69 lab=P2E}
C {devices/lab_pin.sym} 320 1460 0 0 {name=l70 lab=loop_b}
C {devices/lab_pin.sym} 320 1480 0 0 {name=l71 lab=gate_l2e}
C {cells/ck_nand2.sym} 400 1600 0 0 {name=x16}
C {devices/lab_pin.sym} 320 1600 0 0 {name=l72 lab=VDD}
C {devices/lab_pin.sym} 320 1620 0 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 320 1640 0 0 {name=l74 lab=P1}
C {devices/lab_pin.sym} 320 1660 0 0 {name=l75 lab=mode10_b}
C {devices/lab_pin.sym} 320 1680 0 0 {name=l76 lab=gate_n1}
C {cells/ck_nand2.sym} 400 1800 0 0 {name=x17}
C {devices/lab_pin.sym} 320 1800 0 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 320 1820 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 320 1840 0 0 {name=l79 lab=P1}
C {devices/lab_pin.sym} 320 1860 0 0 {name=l80 lab=mode10}
C {devices/lab_pin.sym} 320 1880 0 0 {name=l81 lab=gate_t1}
C {cells/ck_nor2.sym} 400 2000 0 0 {name=x18}
C {devices/lab_pin.sym} 320 2000 0 0 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 320 2020 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 320 2040 0 0 {name=l84 lab=IRST}
C {devices/lab_pin.sym} 320 2060 0 0 {name=l85 lab=mode10}
C {devices/lab_pin.sym} 320 2080 0 0 {name=l86 lab=gate_ra}
C {cells/ck_nor2.sym} 400 2200 0 0 {name=x19}
C {devices/lab_pin.sym} 320 2200 0 0 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 320 2220 0 0 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 320 2240 0 0 {name=l89 lab=IRST}
C {devices/lab_pin.sym} 320 2260 0 0 {name=l90 lab=mode01}
C {devices/lab_pin.sym} 320 2280 0 0 {name=l91 lab=gate_rb}
C {cells/ck_nand2.sym} 400 2400 0 0 {name=x20}
C {devices/lab_pin.sym} 320 2400 0 0 {name=l92 lab=VDD}
C {devices/lab_pin.sym} 320 2420 0 0 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 320 2440 0 0 {name=l94 lab=mode1_b}
C {devices/lab_pin.sym} 320 2460 0 0 {name=l95 lab=MODE0}
C {devices/lab_pin.sym} 320 2480 0 0 {name=l96 lab=gate_sel1}
T {switch drivers} 720 -60 0 0 0.3 0.3 {}
C {cells/ck_drive2.sym} 800 0 0 0 {name=x21}
C {devices/lab_pin.sym} 720 0 0 0 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 720 20 0 0 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 720 40 0 0 {name=l99 lab=gate_k1}
C {devices/lab_pin.sym} 720 60 0 0 {name=l100 lab=K1}
C {devices/lab_pin.sym} 720 80 0 0 {name=l101 lab=K1_B}
C {cells/ck_drive3.sym} 800 200 0 0 {name=x22}
C {devices/lab_pin.sym} 720 200 0 0 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 720 220 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 720 240 0 0 {name=l104 lab=gate_k2}
C {devices/lab_pin.sym} 720 260 0 0 {name=l105 lab=K2}
C {devices/lab_pin.sym} 720 280 0 0 {name=l106 lab=K2_B}
C {cells/ck_drive1.sym} 800 400 0 0 {name=x23}
C {devices/lab_pin.sym} 720 400 0 0 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 720 420 0 0 {name=l108 lab=VSS}
C {devices/lab_pin.sym} 720 440 0 0 {name=l109 lab=gate_k1e}
C {devices/lab_pin.sym} 720 460 0 0 {name=l110 lab=K1E}
C {devices/lab_pin.sym} 720 480 0 0 {name=l111 lab=K1E_B}
C {cells/ck_drive1.sym} 800 600 0 0 {name=x24}
C {devices/lab_pin.sym} 720 600 0 0 {name=l112 lab=VDD}
C {devices/lab_pin.sym} 720 620 0 0 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 720 640 0 0 {name=l114 lab=gate_k2e}
C {devices/lab_pin.sym} 720 660 0 0 {name=l115 lab=K2E}
C {devices/lab_pin.sym} 720 680 0 0 {name=l116 lab=K2E_B}
C {cells/ck_drive3.sym} 800 800 0 0 {name=x25}
C {devices/lab_pin.sym} 720 800 0 0 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 720 820 0 0 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 720 840 0 0 {name=l119 lab=gate_l1}
C {devices/lab_pin.sym} 720 860 0 0 {name=l120 lab=L1}
C {devices/lab_pin.sym} 720 880 0 0 {name=l121 lab=L1_B}
C {cells/ck_drive2.sym} 800 1000 0 0 {name=x26}
C {devices/lab_pin.sym} 720 1000 0 0 {name=l122 lab=VDD}
C {devices/lab_pin.sym} 720 1020 0 0 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 720 1040 0 0 {name=l124 lab=gate_l2}
C {devices/lab_pin.sym} 720 1060 0 0 {name=l125 lab=L2}
C {devices/lab_pin.sym} 720 1080 0 0 {name=l126 lab=L2_B}
C {cells/ck_drive1.sym} 800 1200 0 0 {name=x27}
C {devices/lab_pin.sym} 720 1200 0 0 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 720 1220 0 0 {name=l128 lab=VSS}
C {devices/lab_pin.sym} 720 1240 0 0 {name=l129 lab=gate_l1e}
C {devices/lab_pin.sym} 720 1260 0 0 {name=l130 lab=L1E}
C {devices/lab_pin.sym} 720 1280 0 0 {name=l131 lab=L1E_B}
C {cells/ck_drive1.sym} 800 1400 0 0 {name=x28}
C {devices/lab_pin.sym} 720 1400 0 0 {name=l132 lab=VDD}
C {devices/lab_pin.sym} 720 1420 0 0 {name=l133 lab=VSS}
C {devices/lab_pin.sym} 720 1440 0 0 {name=l134 lab=gate_l2e}
C {devices/lab_pin.sym} 720 1460 0 0 {name=l135 lab=L2E}
C {devices/lab_pin.sym} 720 1480 0 0 {name=l136 lab=L2E_B}
C {cells/ck_drive3.sym} 800 1600 0 0 {name=x29}
C {devices/lab_pin.sym} 720 1600 0 0 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 720 1620 0 0 {name=l138 lab=VSS}
C {devices/lab_pin.sym} 720 1640 0 0 {name=l139 lab=gate_n1}
C {devices/lab_pin.sym} 720 1660 0 0 {name=l140 lab=N1}
C {devices/lab_pin.sym} 720 1680 0 0 {name=l141 lab=N1_B}
C {cells/ck_drive3.sym} 800 1800 0 0 {name=x30}
C {devices/lab_pin.sym} 720 1800 0 0 {name=l142 lab=VDD}
C {devices/lab_pin.sym} 720 1820 0 0 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 720 1840 0 0 {name=l144 lab=gate_t1}
C {devices/lab_pin.sym} 720 1860 0 0 {name=l145 lab=T1}
C {devices/lab_pin.sym} 720 1880 0 0 {name=l146 lab=T1_B}
C {cells/ck_drive1.sym} 800 2000 0 0 {name=x31}
C {devices/lab_pin.sym} 720 2000 0 0 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 720 2020 0 0 {name=l148 lab=VSS}
C {devices/lab_pin.sym} 720 2040 0 0 {name=l149 lab=gate_ra}
C {devices/lab_pin.sym} 720 2060 0 0 {name=l150 lab=RA}
C {devices/lab_pin.sym} 720 2080 0 0 {name=l151 lab=RA_B}
C {cells/ck_drive1.sym} 800 2200 0 0 {name=x32}
C {devices/lab_pin.sym} 720 2200 0 0 {name=l152 lab=VDD}
C {devices/lab_pin.sym} 720 2220 0 0 {name=l153 lab=VSS}
C {devices/lab_pin.sym} 720 2240 0 0 {name=l154 lab=gate_rb}
C {devices/lab_pin.sym} 720 2260 0 0 {name=l155 lab=RB}
C {devices/lab_pin.sym} 720 2280 0 0 {name=l156 lab=RB_B}
C {cells/ck_drive2.sym} 800 2400 0 0 {name=x33}
C {devices/lab_pin.sym} 720 2400 0 0 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 720 2420 0 0 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 720 2440 0 0 {name=l159 lab=gate_sel1}
C {devices/lab_pin.sym} 720 2460 0 0 {name=l160 lab=SEL1}
C {devices/lab_pin.sym} 720 2480 0 0 {name=l161 lab=SEL1_B}
C {cells/ck_drive2.sym} 800 2600 0 0 {name=x34}
C {devices/lab_pin.sym} 720 2600 0 0 {name=l162 lab=VDD}
C {devices/lab_pin.sym} 720 2620 0 0 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 720 2640 0 0 {name=l164 lab=mode1_b}
C {devices/lab_pin.sym} 720 2660 0 0 {name=l165 lab=SEL2}
C {devices/lab_pin.sym} 720 2680 0 0 {name=l166 lab=SEL2_B}
