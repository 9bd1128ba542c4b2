# Design failures

Each entry is a failure met while building kulna-biquad, with its cause and the fix.

## Op-amp

- **Gain of 50 to 57 dB at ss_cold.** A pfet_01v8 pair at L = 0.15 um has gm/gds of only 11 at ss_cold. Fixed with the pair at 300/0.18 (2.3 times the gm/gds), the tail narrowed to 30 uA with wide devices to keep VSG at 0.87 V, the NMOS mirror and second stage at L = 3 um and the PMOS sources at L = 1 um. The ota_op bench now prints 68.1 to 69.8 dB at ss_cold.
- **Gain read 6 dB low.** The first gain bench drove INP from its DC servo while the AC signal went on INN, which put a common-mode signal on the inputs. Fixed by a servo that is open at every AC point (RC of 1e12 s), with AC on INN alone and INP fixed.
- **63.7 degrees into the tester load at ff_hot.** A nulling resistor of about 0.9 kOhm (res_high_po 1.41/2) left the zero too high for the 10 pF behind the test mux. Fixed with res_high_po 1.41/6 (about 1.6 kOhm): 69.4 degrees in ota_ac.
- **Slew rate read as 6.5 V/us.** A 20 to 80 % slope on a weak-inversion pair measures linear settling, not slewing. The bench now reports the peak output slope for a step that overdrives INN by about 0.18 V.

## Switches, array and test mux

- **Test mux out of range at one corner or the other.** An 8/16 gate with 2 kOhm of poly gave 1.81 kOhm at ff_hot and 250 ns of settling at ss_cold. Fixed with a 40/80 gate and a res_high_po of 1 x 5.8 um, so the poly sets the resistance at both corners (2.05 kOhm at ff_hot, 199 ns at ss_cold in testmux_tr).
- **Switches netlisted as ngspice S elements.** Instances named S1 and up became voltage-controlled switches. Fixed by naming them XS1 and up.

## Clock and mode logic

- **Edges of 0.66 ns.** Minimum-length final drivers were faster than the 1 ns lower edge budget. Fixed with long-channel last stages (nfet L = 0.75 to 2.2 um, pfet L = 0.3 to 0.6 um), which hold edges near 2 ns.
- **0.46 to 0.63 ns of skew on L2.** Taking L2 from the swapped outputs of a NAND driver put its light load on the two-inverter path. Fixed by gating L2 and L2E as NOR(P2, not loop), so their true outputs come through the transmission-gate path like every other output.
- **"Formula() error" in a subcell.** A subcircuit parameter named `ln` collides with ngspice's ln() function. Fixed by renaming the parameter.
- **Wrong maxima in a bench.** In ngspice's control language `max(a, b)` is not a two-argument maximum and `a > b ? a : b` gave wrong values. Fixed with explicit `if` blocks.

## Netlists and benches

- **Cells with long port lists lost ports.** xschem wraps a long top-level `.subckt` line onto `*+` lines, and the Makefile restored only the first line, so sc_array and modectl failed with "Too many parameters for subcircuit". Fixed in the Makefile's netlist rule, which now restores the continuation lines too.
- **Symbols "IS MISSING" in netlists.** Subcell symbols placed as `name.sym` were not found by xschem in batch. Fixed by placing them as `cells/name.sym`, which resolves from the checkout's top, where make runs xschem.
- **Loop bench lost its counters.** Every `ac` makes a new plot, and vectors made with `let` in the previous plot are gone. Fixed by keeping counters and state tables in the const plot, which analyses leave alone.
- **Step bench found no vector.** It probed `v(xdut.xcore.v1)`, but V1 is a net of kulna_biquad that reaches the core through a port, so its name is `v(xdut.v1)`.
- **Noise estimate of 56.5 dB at tt.** The first estimate treated an op-amp's sampled output noise as charge that stays on the integrating capacitor every clock, which gave A2's noise a gain of 9 to VOUT at low frequencies. Charge balance on the virtual ground shows that the next transfer takes back beta times the previous sample, so only about (1 - beta) of it accumulates. With that model the estimate is 67.5 dB at tt.
- **Noise decks wrote into the project's root.** ngspice was started from the root, so its wrdata files landed there. Fixed by writing them under the run's own folder by absolute path.
