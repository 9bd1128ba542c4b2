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
L 4 60 -20 60 1340 {}
L 4 60 1340 -60 1340 {}
L 4 -60 1340 -60 -20 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDD dir=inout}
T {VDD} -55 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
T {VSS} -55 14 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VIN dir=in}
T {VIN} -55 34 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=SG dir=in}
T {SG} -55 54 0 0 0.15 0.15 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=VB dir=in}
T {VB} -55 74 0 0 0.15 0.15 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=V1 dir=inout}
T {V1} -55 94 0 0 0.15 0.15 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=VG1 dir=inout}
T {VG1} -55 114 0 0 0.15 0.15 {}
L 4 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=V2 dir=inout}
T {V2} -55 134 0 0 0.15 0.15 {}
L 4 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=VG2 dir=inout}
T {VG2} -55 154 0 0 0.15 0.15 {}
L 4 -80 180 -60 180 {}
B 5 -82.5 177.5 -77.5 182.5 {name=K1 dir=in}
T {K1} -55 174 0 0 0.15 0.15 {}
L 4 -80 200 -60 200 {}
B 5 -82.5 197.5 -77.5 202.5 {name=K1_B dir=in}
T {K1_B} -55 194 0 0 0.15 0.15 {}
L 4 -80 220 -60 220 {}
B 5 -82.5 217.5 -77.5 222.5 {name=K2 dir=in}
T {K2} -55 214 0 0 0.15 0.15 {}
L 4 -80 240 -60 240 {}
B 5 -82.5 237.5 -77.5 242.5 {name=K2_B dir=in}
T {K2_B} -55 234 0 0 0.15 0.15 {}
L 4 -80 260 -60 260 {}
B 5 -82.5 257.5 -77.5 262.5 {name=K1E dir=in}
T {K1E} -55 254 0 0 0.15 0.15 {}
L 4 -80 280 -60 280 {}
B 5 -82.5 277.5 -77.5 282.5 {name=K1E_B dir=in}
T {K1E_B} -55 274 0 0 0.15 0.15 {}
L 4 -80 300 -60 300 {}
B 5 -82.5 297.5 -77.5 302.5 {name=K2E dir=in}
T {K2E} -55 294 0 0 0.15 0.15 {}
L 4 -80 320 -60 320 {}
B 5 -82.5 317.5 -77.5 322.5 {name=K2E_B dir=in}
T {K2E_B} -55 314 0 0 0.15 0.15 {}
L 4 -80 340 -60 340 {}
B 5 -82.5 337.5 -77.5 342.5 {name=L1 dir=in}
T {L1} -55 334 0 0 0.15 0.15 {}
L 4 -80 360 -60 360 {}
B 5 -82.5 357.5 -77.5 362.5 {name=L1_B dir=in}
T {L1_B} -55 354 0 0 0.15 0.15 {}
L 4 -80 380 -60 380 {}
B 5 -82.5 377.5 -77.5 382.5 {name=L2 dir=in}
T {L2} -55 374 0 0 0.15 0.15 {}
L 4 -80 400 -60 400 {}
B 5 -82.5 397.5 -77.5 402.5 {name=L2_B dir=in}
T {L2_B} -55 394 0 0 0.15 0.15 {}
L 4 -80 420 -60 420 {}
B 5 -82.5 417.5 -77.5 422.5 {name=L1E dir=in}
T {L1E} -55 414 0 0 0.15 0.15 {}
L 4 -80 440 -60 440 {}
B 5 -82.5 437.5 -77.5 442.5 {name=L1E_B dir=in}
T {L1E_B} -55 434 0 0 0.15 0.15 {}
L 4 -80 460 -60 460 {}
B 5 -82.5 457.5 -77.5 462.5 {name=L2E dir=in}
T {L2E} -55 454 0 0 0.15 0.15 {}
L 4 -80 480 -60 480 {}
B 5 -82.5 477.5 -77.5 482.5 {name=L2E_B dir=in}
T {L2E_B} -55 474 0 0 0.15 0.15 {}
L 4 -80 500 -60 500 {}
B 5 -82.5 497.5 -77.5 502.5 {name=N1 dir=in}
T {N1} -55 494 0 0 0.15 0.15 {}
L 4 -80 520 -60 520 {}
B 5 -82.5 517.5 -77.5 522.5 {name=N1_B dir=in}
T {N1_B} -55 514 0 0 0.15 0.15 {}
L 4 -80 540 -60 540 {}
B 5 -82.5 537.5 -77.5 542.5 {name=T1 dir=in}
T {T1} -55 534 0 0 0.15 0.15 {}
L 4 -80 560 -60 560 {}
B 5 -82.5 557.5 -77.5 562.5 {name=T1_B dir=in}
T {T1_B} -55 554 0 0 0.15 0.15 {}
L 4 -80 580 -60 580 {}
B 5 -82.5 577.5 -77.5 582.5 {name=RA dir=in}
T {RA} -55 574 0 0 0.15 0.15 {}
L 4 -80 600 -60 600 {}
B 5 -82.5 597.5 -77.5 602.5 {name=RA_B dir=in}
T {RA_B} -55 594 0 0 0.15 0.15 {}
L 4 -80 620 -60 620 {}
B 5 -82.5 617.5 -77.5 622.5 {name=RB dir=in}
T {RB} -55 614 0 0 0.15 0.15 {}
L 4 -80 640 -60 640 {}
B 5 -82.5 637.5 -77.5 642.5 {name=RB_B dir=in}
T {RB_B} -55 634 0 0 0.15 0.15 {}
T {@symname} -55 1345 0 0 0.2 0.2 {}
T {@name} -55 -40 0 0 0.2 0.2 {}
