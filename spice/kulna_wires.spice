* kulna_wires: estimated wire loads of kulna_core's routed nets

* These are estimates, not extraction: about 0.1 fF/um of metal 2 to 4 over field, for the
* lengths that a floorplan with the array in the middle and the op-amps on its long edges gives.
* Each net's value is its estimated length times that figure, rounded up. The virtual grounds
* are kept short on purpose.
.subckt kulna_wires VSS VIN VOUT SG VB VBP V1 VG1 VG2 TOUT
+ K1 K1_B K2 K2_B K1E K1E_B K2E K2E_B L1 L1_B L2 L2_B L1E L1E_B L2E L2E_B
+ N1 N1_B T1 T1_B RA RA_B RB RB_B SEL1 SEL1_B SEL2 SEL2_B

* SIGNAL NETS
cvin VIN VSS 30f
cvout VOUT VSS 40f
csg SG VSS 60f
cvb VB VSS 40f
cvbp VBP VSS 30f
cv1 V1 VSS 40f
cvg1 VG1 VSS 15f
cvg2 VG2 VSS 15f
ctout TOUT VSS 20f

* SWITCH CONTROLS
ck1 K1 VSS 25f
ck1b K1_B VSS 25f
ck2 K2 VSS 30f
ck2b K2_B VSS 30f
ck1e K1E VSS 30f
ck1eb K1E_B VSS 30f
ck2e K2E VSS 30f
ck2eb K2E_B VSS 30f
cl1 L1 VSS 25f
cl1b L1_B VSS 25f
cl2 L2 VSS 25f
cl2b L2_B VSS 25f
cl1e L1E VSS 25f
cl1eb L1E_B VSS 25f
cl2e L2E VSS 25f
cl2eb L2E_B VSS 25f
cn1 N1 VSS 20f
cn1b N1_B VSS 20f
ct1 T1 VSS 20f
ct1b T1_B VSS 20f
cra RA VSS 20f
crab RA_B VSS 20f
crb RB VSS 20f
crbb RB_B VSS 20f
csel1 SEL1 VSS 30f
csel1b SEL1_B VSS 30f
csel2 SEL2 VSS 30f
csel2b SEL2_B VSS 30f
.ends kulna_wires
