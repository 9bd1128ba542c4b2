v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 820 {}
L 4 60 820 -60 820 {}
L 4 -60 820 -60 -20 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDD dir=inout}
T {VDD} -55 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
T {VSS} -55 14 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=MODE1 dir=in}
T {MODE1} -55 34 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=MODE0 dir=in}
T {MODE0} -55 54 0 0 0.15 0.15 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=IRST dir=in}
T {IRST} -55 74 0 0 0.15 0.15 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=P1 dir=in}
T {P1} -55 94 0 0 0.15 0.15 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=P1_B dir=in}
T {P1_B} -55 114 0 0 0.15 0.15 {}
L 4 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=P2 dir=in}
T {P2} -55 134 0 0 0.15 0.15 {}
L 4 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=P2_B dir=in}
T {P2_B} -55 154 0 0 0.15 0.15 {}
L 4 -80 180 -60 180 {}
B 5 -82.5 177.5 -77.5 182.5 {name=P1E dir=in}
T {P1E} -55 174 0 0 0.15 0.15 {}
L 4 -80 200 -60 200 {}
B 5 -82.5 197.5 -77.5 202.5 {name=P1E_B dir=in}
T {P1E_B} -55 194 0 0 0.15 0.15 {}
L 4 -80 220 -60 220 {}
B 5 -82.5 217.5 -77.5 222.5 {name=P2E dir=in}
T {P2E} -55 214 0 0 0.15 0.15 {}
L 4 -80 240 -60 240 {}
B 5 -82.5 237.5 -77.5 242.5 {name=P2E_B dir=in}
T {P2E_B} -55 234 0 0 0.15 0.15 {}
L 4 -80 260 -60 260 {}
B 5 -82.5 257.5 -77.5 262.5 {name=K1 dir=out}
T {K1} -55 254 0 0 0.15 0.15 {}
L 4 -80 280 -60 280 {}
B 5 -82.5 277.5 -77.5 282.5 {name=K1_B dir=out}
T {K1_B} -55 274 0 0 0.15 0.15 {}
L 4 -80 300 -60 300 {}
B 5 -82.5 297.5 -77.5 302.5 {name=K2 dir=out}
T {K2} -55 294 0 0 0.15 0.15 {}
L 4 -80 320 -60 320 {}
B 5 -82.5 317.5 -77.5 322.5 {name=K2_B dir=out}
T {K2_B} -55 314 0 0 0.15 0.15 {}
L 4 -80 340 -60 340 {}
B 5 -82.5 337.5 -77.5 342.5 {name=K1E dir=out}
T {K1E} -55 334 0 0 0.15 0.15 {}
L 4 -80 360 -60 360 {}
B 5 -82.5 357.5 -77.5 362.5 {name=K1E_B dir=out}
T {K1E_B} -55 354 0 0 0.15 0.15 {}
L 4 -80 380 -60 380 {}
B 5 -82.5 377.5 -77.5 382.5 {name=K2E dir=out}
T {K2E} -55 374 0 0 0.15 0.15 {}
L 4 -80 400 -60 400 {}
B 5 -82.5 397.5 -77.5 402.5 {name=K2E_B dir=out}
T {K2E_B} -55 394 0 0 0.15 0.15 {}
L 4 -80 420 -60 420 {}
B 5 -82.5 417.5 -77.5 422.5 {name=L1 dir=out}
T {L1} -55 414 0 0 0.15 0.15 {}
L 4 -80 440 -60 440 {}
B 5 -82.5 437.5 -77.5 442.5 {name=L1_B dir=out}
T {L1_B} -55 434 0 0 0.15 0.15 {}
L 4 -80 460 -60 460 {}
B 5 -82.5 457.5 -77.5 462.5 {name=L2 dir=out}
T {L2} -55 454 0 0 0.15 0.15 {}
L 4 -80 480 -60 480 {}
B 5 -82.5 477.5 -77.5 482.5 {name=L2_B dir=out}
T {L2_B} -55 474 0 0 0.15 0.15 {}
L 4 -80 500 -60 500 {}
B 5 -82.5 497.5 -77.5 502.5 {name=L1E dir=out}
T {L1E} -55 494 0 0 0.15 0.15 {}
L 4 -80 520 -60 520 {}
B 5 -82.5 517.5 -77.5 522.5 {name=L1E_B dir=out}
T {L1E_B} -55 514 0 0 0.15 0.15 {}
L 4 -80 540 -60 540 {}
B 5 -82.5 537.5 -77.5 542.5 {name=L2E dir=out}
T {L2E} -55 534 0 0 0.15 0.15 {}
L 4 -80 560 -60 560 {}
B 5 -82.5 557.5 -77.5 562.5 {name=L2E_B dir=out}
T {L2E_B} -55 554 0 0 0.15 0.15 {}
L 4 -80 580 -60 580 {}
B 5 -82.5 577.5 -77.5 582.5 {name=N1 dir=out}
T {N1} -55 574 0 0 0.15 0.15 {}
L 4 -80 600 -60 600 {}
B 5 -82.5 597.5 -77.5 602.5 {name=N1_B dir=out}
T {N1_B} -55 594 0 0 0.15 0.15 {}
L 4 -80 620 -60 620 {}
B 5 -82.5 617.5 -77.5 622.5 {name=T1 dir=out}
T {T1} -55 614 0 0 0.15 0.15 {}
L 4 -80 640 -60 640 {}
B 5 -82.5 637.5 -77.5 642.5 {name=T1_B dir=out}
T {T1_B} -55 634 0 0 0.15 0.15 {}
L 4 -80 660 -60 660 {}
B 5 -82.5 657.5 -77.5 662.5 {name=RA dir=out}
T {RA} -55 654 0 0 0.15 0.15 {}
L 4 -80 680 -60 680 {}
B 5 -82.5 677.5 -77.5 682.5 {name=RA_B dir=out}
T {RA_B} -55 674 0 0 0.15 0.15 {}
L 4 -80 700 -60 700 {}
B 5 -82.5 697.5 -77.5 702.5 {name=RB dir=out}
T {RB} -55 694 0 0 0.15 0.15 {}
L 4 -80 720 -60 720 {}
B 5 -82.5 717.5 -77.5 722.5 {name=RB_B dir=out}
T {RB_B} -55 714 0 0 0.15 0.15 {}
L 4 -80 740 -60 740 {}
B 5 -82.5 737.5 -77.5 742.5 {name=SEL1 dir=out}
T {SEL1} -55 734 0 0 0.15 0.15 {}
L 4 -80 760 -60 760 {}
B 5 -82.5 757.5 -77.5 762.5 {name=SEL1_B dir=out}
T {SEL1_B} -55 754 0 0 0.15 0.15 {}
L 4 -80 780 -60 780 {}
B 5 -82.5 777.5 -77.5 782.5 {name=SEL2 dir=out}
T {SEL2} -55 774 0 0 0.15 0.15 {}
L 4 -80 800 -60 800 {}
B 5 -82.5 797.5 -77.5 802.5 {name=SEL2_B dir=out}
T {SEL2_B} -55 794 0 0 0.15 0.15 {}
T {@symname} -55 825 0 0 0.2 0.2 {}
T {@name} -55 -40 0 0 0.2 0.2 {}
