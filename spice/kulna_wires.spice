* kulna_wires: estimated wire loads of kulna_core's nets between blocks

* These are estimates, not extraction: about 0.1 fF/um of metal 2 to 4 over field, for the
* runs between blocks in a floorplan with the op-amps, the mux and modectl along the drawn
* array's left edge, where its bus and clock pins are, and the clock generator beside the mode
* logic's phase inputs. Each value is the estimated length times that figure, rounded up. Every
* leaf block is drawn, and the wiring inside each comes from its extraction; none of these lines
* lies inside a block.
.subckt kulna_wires VSS VIN VOUT SG VB VBP V1 VG1 VG2 TOUT
+ K1 K1_B K2 K2_B K1E K1E_B K2E K2E_B L1 L1_B L2 L2_B L1E L1E_B L2E L2E_B
+ N1 N1_B T1 T1_B RA RA_B RB RB_B SEL1 SEL1_B SEL2 SEL2_B
+ P1 P1_B P2 P2_B P1E P1E_B P2E P2E_B

* SIGNAL NETS
cvin VIN VSS 20f
cvout VOUT VSS 40f
csg SG VSS 20f
cvb VB VSS 20f
cvbp VBP VSS 30f
cv1 V1 VSS 20f
cvg1 VG1 VSS 10f
cvg2 VG2 VSS 10f
ctout TOUT VSS 20f

* PHASES
* The clock generator's eight lines leave on its right edge (layout/clkgen.tcl) and the mode
* logic's phase inputs enter on its left edge beside the rows they gate (layout/modectl.tcl):
* about 50 um between them, the lines of one phase pair alike.
cp1 P1 VSS 5f
cp1b P1_B VSS 5f
cp2 P2 VSS 5f
cp2b P2_B VSS 5f
cp1e P1E VSS 5f
cp1eb P1E_B VSS 5f
cp2e P2E VSS 5f
cp2eb P2E_B VSS 5f

* SWITCH CONTROLS
* modectl to the array's clock pins; the lines across the array are extracted.
* The selects run to the mux and keep their own length.
ck1 K1 VSS 10f
ck1b K1_B VSS 10f
ck2 K2 VSS 10f
ck2b K2_B VSS 10f
ck1e K1E VSS 10f
ck1eb K1E_B VSS 10f
ck2e K2E VSS 10f
ck2eb K2E_B VSS 10f
cl1 L1 VSS 10f
cl1b L1_B VSS 10f
cl2 L2 VSS 10f
cl2b L2_B VSS 10f
cl1e L1E VSS 10f
cl1eb L1E_B VSS 10f
cl2e L2E VSS 10f
cl2eb L2E_B VSS 10f
cn1 N1 VSS 10f
cn1b N1_B VSS 10f
ct1 T1 VSS 10f
ct1b T1_B VSS 10f
cra RA VSS 10f
crab RA_B VSS 10f
crb RB VSS 10f
crbb RB_B VSS 10f
csel1 SEL1 VSS 30f
csel1b SEL1_B VSS 30f
csel2 SEL2 VSS 30f
csel2b SEL2_B VSS 30f
.ends kulna_wires
