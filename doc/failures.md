# Design failures

Each entry is a failure met while building kulna-biquad, with its cause and the fix.

## Op-amp

- **Gain of 50 to 57 dB at ss_cold.** A pfet_01v8 pair at L = 0.15 um has gm/gds of only 11 at ss_cold. Fixed with the pair at 300/0.18 (2.3 times the gm/gds), the tail narrowed to 30 uA with wide devices to keep VSG at 0.87 V, the NMOS mirror and second stage at L = 3 um and the PMOS sources at L = 1 um. The ota_op bench now prints 68.1 to 69.8 dB at ss_cold.
- **Gain read 6 dB low.** The first gain bench drove INP from its DC servo while the AC signal went on INN, which put a common-mode signal on the inputs. Fixed by a servo that is open at every AC point (RC of 1e12 s), with AC on INN alone and INP fixed.
- **63.7 degrees into the tester load at ff_hot.** A nulling resistor of about 0.9 kOhm (res_high_po 1.41/2) left the zero too high for the 10 pF behind the test mux. Fixed with res_high_po 1.41/6 (about 1.6 kOhm): 69.4 degrees in ota_ac.
- **Slew rate read as 6.5 V/us.** A 20 to 80 % slope on a weak-inversion pair measures linear settling, not slewing. The bench now reports the peak output slope for a step that overdrives INN by about 0.18 V.

## Switches, array and test mux

- **Junctions forward while a switch is off.** Signal-side switches had their bodies on one fixed signal node, so with the switch off and its terminals elsewhere a junction went forward: THD -79.8 dB at ff_hot and 0.89 uA through the mux's off leg. Fixed with every body on a rail (nfets in the substrate, pfets in n-wells on VDD) and gates wide enough for the dead zone near 1.0 V at ss_cold: sw_signal 24/48 (4.5 kOhm peak in tgate_ron), sw_sg 8/16 (2.9 kOhm at SG). Bench tone then gave -84.5 dB at ss_cold and -89.9 dB at ff_hot on the schematic, and step_int2 at ff_hot went from -0.20 % to -0.08 %.
- **Test mux too slow with rail bodies.** The 40/80 gate settled TOUT to 0.1 % in 275 ns at ss_cold (testmux_tr, a step through 1.0 V). Fixed with a 160/320 gate on the TOUT side of the poly, so its junctions load the tester pin and not the op-amp: 236 ns at ss_cold, 2025 Ohm at ff_hot.

- **Test mux out of range at one corner or the other.** An 8/16 gate with 2 kOhm of poly gave 1.81 kOhm at ff_hot and 250 ns of settling at ss_cold. Fixed with a 40/80 gate and a res_high_po of 1 x 5.8 um, so the poly sets the resistance at both corners (2.05 kOhm at ff_hot, 199 ns at ss_cold in testmux_tr).
- **Switches netlisted as ngspice S elements.** Instances named S1 and up became voltage-controlled switches. Fixed by naming them XS1 and up.

## Clock and mode logic

- **Edges of 5 to 7 ns after the switches grew.** The drivers had been sized for light loads with long channels; with the rail-body switches, L1 rose in 7.0 ns and N1 in 6.6 ns at ss_cold (bench edges, in the whole filter). Fixed by sorting the lines into three driver sizes by load (VG-plate and reset lines, 8/16 to 16/32 um of gates, 24/48 to 48/96 um) and sizing each for 1 to 4 ns: 1.12 to 2.83 ns over tt, ss_cold and ff_hot, with at least 6.2 ns of non-overlap.
- **Clock lines loaded by their complements.** At 0.9 um pitch in the drawn array each clock line took about 10 fF from its neighbour, which switches the other way. The lines were moved to 1.5 um pitch.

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

## Layout and extraction

- **gain_50k of -2.2 dB with the extracted array.** Channel and bus tracks of driven nets ran beside top-plate tracks: 66 fF from V2 to VG1 (an unswitched path into integrator 1) and 39 fF from C4's bottom plate to C2's top plate (about 5 % more C2). Fixed by grouping every top-plate track together, since all of them sit near 0.6 V, with an SG track between them and the driven tracks in every channel and in the bus. The largest coupling onto a virtual ground is now 7 fF and gain_50k is -3.01 to -3.03 dB extracted.
- **The planted array fault stopped failing.** Once the rows ran on the extracted array, the CA-one-unit-short patch changed only the schematic netlist: its build remade the netlist, not the GDS, so step_int1 still passed. Its build now redraws the layout, which follows the netlist, and the layout script places an odd count's last unit without a partner instead of refusing it.
- **Metal1 minimum area.** The kit's transistor generator draws a gate contact at both ends; the unused top ones failed met1.6. Drawn with topc 0.
- **V1 shorted to VG1 with a larger unit.** The first channel track sat at a fixed offset that a 12 um unit's plate covered. The track start now follows the plate side.

## Noise

- **A2's noise under-estimated by 3.7 dB.** The transient cross-check with a seeded white source on A2's input read 3.7 dB above the landed estimate at tt. Three terms were missing or wrong: A2's output noise in its hold phase, which C3 takes into integrator 1 (T5); the takeback of each op-amp's previous sample, which used feedback factors without the virtual ground's parasitic (about 1.8 units with the extracted array); and A2's sampled output noise, which the estimate sent round the loop through C3 although A2's hold phase replaces it on V2 before C3 takes it. Each is mended in `tcl/noise.tcl` with a tcltest case (transfer-5 to transfer-7). A1's estimate moved from +1.2 dB to +0.7 dB above its transient, A2's from -3.7 dB to +0.9 dB.

- **Cross-check transient stopped at the first clock edge.** The seeded source's 5 ns steps fell on the clock's edges, and ngspice stopped with a timestep too small. The source now steps half a step after them.
- **Cross-check transients stalled at SG.** At ff_hot, 2 ms runs stopped with a timestep too small at SG, at 0.90 ms with trapezoid integration and again at 1.36 ms (A2) with gear. Not resolved: ff_hot is compared over 1.3 ms, which the record says.
- **The loop bench lost phase margin with the extracted array.** A1 and A2 fell to 63.7 and 64.2 degrees at ff_hot (nominal), under the 65-degree design target, from the array's parasitics at the virtual grounds. A longer mirror (12/4 with a 160/4 second stage) to cut flicker made it worse, 54 degrees, through the mirror's pole. Fixed with the tail at 60 uA, the pair at 600/0.18 um, the mirror at 18/3 and Cc at 5 pF: 72.9 and 72.1 degrees, settling residual 0.062 % at ss_cold, dynamic range 68.4 dB at ff_hot on the estimate as it then stood (67.9 dB on the mended one).

## Dynamic-range stretch (72 dB), three attempts

Each attempt is one design change on the kept design (tail 60 uA, Cc 5 pF, 200 fF unit), run with the noise, loop (nominal) and settle benches at tt, ss_cold and ff_hot with the extracted array. Figures are the noise bench's estimate at ff_hot, the worst corner, as the estimate stood before the cross-check mended it; the kept design gives 68.41 dB on that estimate and 67.92 dB on the mended one, so each attempt's figure would read about 0.5 dB lower now. The attempts were not rerun. The stretch needs the output noise under 71 uV rms, and kT/C alone is 50 uV at ff_hot, so the op-amps would have to reach about 50 uV together from the 92 uV they give now. Flicker of the NMOS mirror is most of A1's in-band share.

1. **More Cc and pair current** (tail 75 uA, pair 750/0.18 um, mirror 22.5/3, Cc 6.25 pF): 68.76 dB, phase margins 76.5 and 75.2 degrees, settling residual 0.074 % at ss_cold, 14 uA more per op-amp. Missed by 3.2 dB. The folded white part falls as 1/Cc, but the mirror's flicker referred to the input does not change when the current and widths scale together.
2. **A longer mirror** (24/4 with the second stage at 160/4 to keep its current density): 68.51 dB, and the margins fall to 64.1 degrees at ff_hot through the mirror's pole, under the 65-degree design target. Missed by 3.5 dB and rejected for its margin.
3. **A 300 fF unit** (12.05 um square, the same counts): 69.06 dB, kT/C from 50 to 41 uV, margins 69.9 and 71.3 degrees. Missed by 2.9 dB, at 50 % more array area.

None reaches 72 dB, so the kept design is the one with the most settling margin and the least current. It stays printed as missed in the dynamic_range_stretch row. Reaching the stretch needs the mirror's flicker out of the signal path (chopping or correlated double sampling), which is an architecture change.

## Model and sequencer

- **Capacitances from AC currents counted couplings that move no charge.** The first ratio deck took each sampling branch as its AC capacitance into the virtual ground in its own phase less the other phase. That counts couplings from a switched node onto a virtual ground, which give their charge back within the clock, and the top plates' couplings to the reference tracks: C2 read 881 fF against about 836 fF, and the model read -2.61 dB at 50 kHz at tt against -3.02 dB on the transistors. Fixed by measuring the charge each branch moves a clock with the clock running (bench ratios), with VIN, V1 and VOUT stepped in turn.
- **Ratio deck read its branches twice too large.** Its first level changes fell inside the previous pair's measured window, so each window held two levels: C1 read 1668 fF. Each level now changes in the middle of P2 just before its own two measured clocks.
- **Transferred charges depended on the time step.** Integrating the virtual-ground source's current gave C3 from 828 to 846 fF between 1 ns and 0.5 ns steps: the pulse clock's breakpoints drop ngspice to first order at every edge, and the default reltol leaves the switching transients coarse. A smooth clock edge and reltol 1e-4 brought the branches within 0.25 % of each other but still 0.2 to 0.4 % under the step bench's ratios; reltol 1e-5 brings them within 0.05 %. The deck takes about twice as long.
- **A planted phase swap that latched the filter.** The first model fault swapped only the early phases of C3 and C4 (L1E with L2E). That reverses the sign of both branches' charge, so the loop's feedback turned positive and VOUT sat at the rail, which the model bench caught by 76 to 94 dB. The fault now swaps both phase pairs of the two branches, a slip that keeps the loop working with the branches half a clock late: +1.92 dB at 7.8125 kHz and -1.07 dB at 50 kHz at tt on the transistors, against +1.94 and -1.03 dB from the difference equations.
- **Loop-swing record showed only reset states.** Under IRST, and in the mode that holds the other integrator in reset, an op-amp's output sits at VB whatever the servo's level, so its worst state was the same at 0.5 V and 1.3 V. The record now also gives the worst state with the output held at the level.
- **Test cases wrote into the checkout.** tcltest's temporary folder defaults to the working directory. `tests/all.tcl` now points it at `build/tcltest`.
- **Model 0.02 to 0.06 dB above the transistors at 50 kHz.** With the capacitors measured to within 0.1 % of the step bench's ratios, the model reads 0.039, 0.023 and 0.059 dB above the transistors at tt, ss_cold and ff_hot; the aim was 0.05 dB. The gap scales with the op-amps' 1/A. Ruled out, each by one run at tt outside CI: settling (corner50 at half the clock rate, -3.0196 against -3.0195 dB), the transient's tolerance (reltol 1e-4, -3.0195 dB), the op-amp's static error in its P1 network (a closed-loop step, 0.068 % against the model's 0.066 %), the op-amp's gain over the swing (ota_op, 65.0 to 66.3 dB at tt), and couplings of C4's input plate onto VG1 (a model variant, 0.0001 dB). A three-tone run of the corner50 deck at ff_hot, outside CI, with V1, VOUT and VIN read once a clock and each integrator's difference equation fitted to them, puts the gap in integrator 1: its pole reads 0.7991 against the model's 0.8001 and its input coefficient 0.1994 against 0.2000, while integrator 2's agree within 0.05 %; the fitted coefficients give -3.038 dB against the transistors' -3.035 dB. V1 also drifts during its hold phase by about 0.05 % of itself, through the 70 to 115 fF between the virtual grounds; a model variant with that drift and its counterpart on V2 moved the gain by 0.002 dB only. Not mended; the limit of 0.2 dB holds.

## Test mux layout and the model's repairs

- **Test mux layout: the pfets' TOUT strips open.** The first script drew TOUT's metal2 bar along each transistor on its own, and the metal3 risers joined the two rows' bars over each column, so the two pfets joined each other but not the nfets or the TOUT port: LVS found 12 nets in the layout against 11 (`signoff run signoff/testmux.toml --only drc,lvs`). Fixed by one bar a row across the channel from the nfet to the pfet; the script refuses a netlist where the two devices of a leg differ in W, since the bar assumes one height. The planted layout fault (`tests/faults/testmux_tout_open.patch`) brings the open back.
- **Ratio deck read C4 low (V10).** With V1 forced by a bench source, A1's input carried a slow charge into the held VG1 source after each step, which the deck counted as C4's: 835.6 fF at tt. A 0 V source between each virtual ground and its op-amp's input now meters the op-amp's own charge, and each branch is the charge from the array, the held source's and the op-amp input's together: C4 reads 839.6 fF at tt (bench ratios, `signoff sim signoff/kulna_biquad.toml ratios --corner tt`, extracted array). C2 and C3 moved by +0.08 % and +0.07 %, C1 by less than 0.01 %.
- **The direct couplings first read from the wrong phase.** The V1 to VG2 coupling taken in P1 read 6.09 fF at tt, but in P1 C2's input plate sits on V1 and gives its charge back within the clock. Taken in P2, where no sampling plate joins V1, it reads 4.58 fF; VG1 to V2 reads 6.98 fF in P2 (bench ratios at tt).
- **Sequencer bench drove the model's mode pins unknown.** Once the model reports unknown pins, the logic bench showed MODE1, MODE0 and IRST unknown from 0 to 250 ns: RST_N started at 0 with no edge, so the sequencer's asynchronous reset waited for the first clock. The bench now drives RST_N low by an assignment at time 0, which the flip-flops see as a falling edge; the RTL is unchanged.
- **Model VIN case inside the window.** The first pin case changed VIN on CLK's rise itself and expected the model to take it on that rise, which the model does; the transistors take 80 to 98 % of such a step (record `doc/records/vin_window.txt`). The cases now change VIN at the window's two ends, 80 ns before and 10 ns after the rise, where model and transistors agree.
- **VIN window deck counted VIN's coupling as sampling.** Each VIN edge also moves V1 through VIN's coupling onto VG1 (about 0.2 % of the step), in whichever clock's reads the edge falls, and a step 40 ns ahead of the rise seemed 0.26 % short. The deck now gives each block a fourth clock, so no edge falls in the old level's clock, and the coupling, read from the block 20 ns after the rise, is taken out of each share.
- **Model 0.02 to 0.06 dB above the transistors: closed.** With the ratio deck's branches metered as above and the two direct couplings in the model's charge equations, model_agreement reads 0.0004, 0.0026 and 0.0053 dB at tt, ss_cold and ff_hot (bench model, `signoff sim signoff/kulna_biquad.toml model` at each corner, array and test mux extracted), against 0.039, 0.023 and 0.059 dB before. The 0.05 dB aim is met, and closed.
- **Model clipped each op-amp where its step falls 1 % short, and lost the charge past it (W3).** The transistors' op-amp does not stop there: its gain falls off over the last 100 mV or so toward each rail, and the output goes on. With VIN 0.8 V below SG for 40 clocks, VOUT reached 0.076 V on the transistors while the model stood at 0.190 V, 114 mV apart; the virtual ground VG2 moved by up to 6.4 mV, the input the op-amp needs at that output on its DC curve (one overload run at tt outside CI, VOUT, V1, VG1 and VG2 read once a clock, with the op-amp's DC curve from a closed-loop sweep). The model now takes each op-amp's need from its DC curve, 1/A of the swing plus an exponential excess through the two levels where the excess is 1 mV and 10 mV, clips only at the rails, and keeps each virtual ground as a state, so the charge the output cannot take stays on the virtual ground: CA and CP1 (CB and CP2) hold it through the hold phase, and the sampling branches take their share to VB as they reset. Over both overloads and their returns the model now follows the transistors within 0.9 mV, against 114 mV before (bench model at tt, figure model_follow_overloads_mv, and the old model on the same table). The clocks to 1 mV and 0.2 mV after each overload moved little: the old model read within 1 clock of the transistors on this bench's stimulus too, since the clocks grow with the logarithm of what is left to settle.

## Op-amp and bias layout

- **The mirror row's gate net stood apart from the pair's mirror.** The first LVS of the op-amp found one net more: the NMOS row's mirror bar ran onto the pair's metal4 riser with no via stack where they crossed. The riser now ends in a stack at the bar.
- **Metal1 under column vias and ring contacts.** The first drawing had Magic DRC errors: a via1 on a 0.23 um diffusion column needs metal1 0.03 um beyond it in one direction, and the tap rings' metal1 contacts run into each other at the corners. Each column via now has its own metal1 pad, and the rings' metal1 covers 90 % of each side.

## Mode logic layout

- **Metal1 minimum area on the unused gate contacts.** The first drawing of `layout/modectl.tcl` kept the kit generator's gate contacts at both ends of every transistor, so that each device's box is centred on its diffusion, and wires only the pair that faces the middle of the row. Magic's check then found met1.6 on every unused contact (0.29 by 0.23 um of metal1). Fixed by lengthening each unused contact's metal1 outwards to 0.29 by 0.33 um; Magic's and KLayout's DRC then find no error (`signoff run signoff/modectl.toml --only drc,lvs`).

## Clock generator layout

- **The gap-side tap ring metal stopped short of the last columns.** The first LVS of the clock generator found the always-on gates' nfet gates of the early drivers, in the last column, apart from VDD: the kit's ring puts metal1 on 90 % of each side, and the tie's via landed past its end. The script now runs metal1 along the full length of each ring's gap side.
- **The extracted wiring stretched the early-to-late fall past 4 ns.** With the first floor plan (tracks in a 4.8 um gap between the rings), bench clkgen_tr with the clock generator extracted gave an early-to-late fall of 3.69 to 4.10 ns at tt against 1.61 to 2.03 ns on the schematic, and non-overlap of 8.4 ns against 5.5 ns (`signoff sim` of clkgen_tr on a copy of `signoff/clkgen.toml`, 2026-12-25). The second short delay inverter's output had 5.9 fF of wiring against about 3 fF of gate load, so that stage's delay more than doubled. The tracks were moved over the rings' near sides and the gap narrowed to 0.9 um, and each driver's two input gates were made to share one riser. That cut the node to 3.9 fF of wiring and the fall to 3.10 to 3.52 ns at tt, but it still read 3.71 to 4.07 ns at ss_cold, over the 1 to 4 ns budget. The layout's wiring forced a schematic change: `ck_delay_short` went from L = 1.5 to L = 1.2 um (both devices). Extracted, the fall now reads 2.25 to 2.66 ns at tt, 2.71 to 3.07 ns at ss_cold and 1.71 to 2.15 ns at ff_hot, and non-overlap reads 7.8, 10.0 and 6.4 ns. L = 1.0 um was tried too and gave 1.23 to 2.40 ns extracted over the three corners, nearer the lower bound. On its schematic, with no wiring, the clock generator at L = 1.2 um gives 1.06 to 1.48 ns at tt and 0.80 to 1.25 ns at ff_hot (bench clkgen_tr with `--schematic`), under the budget's 1 ns at ff_hot: the schematic alone no longer stands for the block's timing, and the rows should read the extracted clock generator.

## Clock modes, stability samples and maximum steps

- **Droop read at the rows' step was the step's own error.** The corner benches at 500 kHz first printed the held outputs' droop at the step the convergence check keeps for the gain, 80 ns. At tt the worst droop read 44, -64, -142, 225 and 225 uV at 5, 10, 20, 40 and 80 ns while the gain moved by 0.0001 dB. The droop is now read by its own bench at 2.5 and 5 ns (`make droop`), and the mode rows read the gain alone.
- **A maximum step chosen at tt alone.** The first ladder ran at tt only and kept 20 ns for the tone bench. At ss_cold, 20 ns read -75.9 dB of THD against -83.5 dB at 2.5 ns (the CI run's 5 ns: -83.8 dB), outside a tenth of the margin, though still inside the limit. The tone benches now run a ladder at ss_cold too and keep 10 ns at 2 MHz and 1 MHz and 20 ns at 500 kHz; at 40 ns THD had moved by 15.5 dB at tt as well.
- **The modes record found no noise figure.** A command bench writes its figures to command.log, not post.log or run.log, so `tcl/records.tcl` listed every noise run as printing nothing and failed the record. It now reads command.log too, with a test case.

## Integration of the drawn blocks

- **The drawn op-amp made every filter bench six times slower.** Magic extracts each finger as a device of its own: the op-amp's 311 fingers against the schematic's 7 devices with nf, 622 devices in the filter's two op-amps. The step bench at tt took 202 s of ngspice CPU against 33 s. The drawn op-amp, bias and test mux are now simulated from Magic's extraction with each group of parallel fingers (same model, gate, bulk, drain and source nets, W and L) merged into one device with nf, the junction areas and perimeters summed on their nets, and every extracted capacitance kept (`make extract`, `tools/merge_fingers.tcl`, set as each cell's `extracted` netlist, which signoff's pex check matches to the schematic). The step bench at tt then took 35 s and gave step errors of -0.00093 % and 0.00275 % against -0.00080 % and 0.00270 % from Magic's netlist as extracted.
- **The stability samples' states went stale when the op-amps were drawn.** The states sampled under mismatch had been chosen with the op-amps on their schematics. With them extracted, bench loop_states found three of A2's states within 3 degrees of its worst at ff_hot (P2 in modes 00 and 01 under IRST, and P2 in mode 01 without it) and one at ss_cold (P1 in mode 00 under IRST) that the list left out, and row phase_margin_subset_2 failed with 3 (`signoff sim signoff/kulna_biquad.toml loop_states` at each corner, 2026-12-25). The loop deck's list now holds those states too, seven for A2 in all; the row reads 0 at every corner.
- **A deck's CPU-time line needed ROOT in the model bench.** Each deck's control block ends by running `$ROOT/tools/ngspice_cpu.sh`, and ngspice takes ROOT from the environment; signoff sets it for its own decks, but the model bench runs its decks itself, and ngspice stopped with "ROOT: no such variable". `tcl/model.tcl` now sets ROOT to the checkout's top before it runs them.

- **The schematic-against-extracted record stopped on a row missed on the schematic.** `signoff sim --schematic` exits non-zero when a row is missed. On the schematic, phase_margin_subset_2 reads 1 at ss_cold, because the stability subset is chosen for the extracted op-amps. make therefore stopped the record after half its benches. The rule now accepts that run's exit only when its last line is signoff's "Not a sign-off" and every row line reads met or missed on the schematic. Any other end stops the record, as does any miss with the blocks extracted.
- **Two record targets rebuilt one extraction at once.** `make loop-subset` and `make closed-loop`, started together after a layout script changed, both remade the op-amp's extraction. signoff refused the second ("another run is using build/signoff/extract.extract.ota"), and loop-subset failed. The merged netlists were compared equal to those of an earlier run, and loop-subset was run again alone. Record targets that share `netlist layout extract` are run after one `make extract`.

## Model overload windows

- **The model bench's windows too short to settle.** `make extraction-compare` stopped on bench model at tt with every block on its schematic: "the window still moved by 2.49e-05 V at its end". With the loop's envelope falling as exp(-0.707 x 2 pi x fclk/40 x t), a 0.4 V step still moves by tens of microvolts a clock after 80 clocks, against the reader's tenth of the 0.2 mV tolerance. Each window of `benches/model/overload.sp` is now 100 clocks (about 34 CPU s more a corner).

## Records of this round

- **The step check's references stopped after 30 minutes.** The tone benches at reltol 1e-5 and 1.25 ns ran past signoff's default time-out of 30 minutes on a loaded machine and were ended with no figure. The references now run at reltol 1e-4, where the two finest steps already agree within 0.002 to 0.14 dB, and the tone benches carry `minutes = 90`.
- **The 500 kHz tone meets no step against its converged reference.** At ss_cold its ladder at ngspice's default reltol reads 4.2 dB (10 ns) and 3.2 dB (20 ns) from the reference, against a tenth of the margin of 2.9 dB, and a finer step is no nearer, so the tolerance, not the step, sets the error. Not mended: meeting it needs reltol 1e-4 at about three times the bench's CPU; it stays in `signoff/pending`.
- **make alias kept one clock's runs only.** Its three `signoff sim` calls shared one `--out` folder, which each call empties first, so the record found only the last clock's runs. Each clock now has a folder of its own.
- **A stopped extraction-compare reruns every bench.** Its rules depend on the phony targets netlist, layout and extract, so after the model bench stopped it (see Model overload windows) a second `make extraction-compare` began again from the first bench. The remaining benches were run by naming their files as targets.

## CI's cost

- **CI over its aim of 90 CPU minutes.** The aim is 90 CPU minutes and 20 minutes of wall time on 8 cores. Two clean-clone runs were measured with `/usr/bin/time -v` on 2026-12-25:
  - e6eea8f: 120.5 CPU minutes (user and system), 19:00 minutes of wall time;
  - 106ee8e: 124.7 CPU minutes, 20:07 minutes of wall time.

  In the second run the filter's own benches take 93.5 minutes. The four block configurations rerun four of those benches on the same extracted views for 18.7 minutes, and the planted faults take 7.4 minutes (README, CI's cost). The 1 MHz tone's larger step, kept by the rerun step check, saved 16 s, which is within the runs' spread. Not met. Three levers were tried at one corner outside CI and not taken:
  - **The tone bench's truncation tolerance.** The tone bench ran at ss_cold with trtol 28: 152 s against 205 s, with THD -82.18 dB against -83.47 dB at the finest step. With trtol 14 it took 269 s for -83.02 dB. The figure does not move steadily with the setting, so the default stays.
  - **The swing deck's maximum step.** In the model bench, 10 and 20 ns took 112 and 111 s against 121 s at 5 ns, with the same figures. The gain is too small to take.
  - **The stability bench's operating points.** `ac dec 10`, KLU and `noopiter` made no difference. The operating point dominates: at tt it takes 547 Newton iterations through dynamic gmin stepping, 0.33 s of each 0.45 s AC analysis. A `.nodeset` of every top-level node, written by `wrnodev` from one state's operating point, brought it to 7 iterations and 0.09 s. It was not taken, for two reasons. A node set picks among the latch states of the clock generator and the mode logic. Every state's margin would then have to be compared at three corners. It would save about 5 CPU minutes, which leaves the aim missed.

  Reaching 90 minutes takes more than these levers. Each clock edge costs about 0.3 s of CPU and 100 time points in the whole filter, and the locked rows need the block configurations to rerun their benches.
- **Model bench not halved with its overload runs.** The aim was half of 346 s at tt. The swing deck became a DC sweep (111 s to 4 s) and the settle decks moved to 5 and 10 ns maximum steps (90 s to 63 s), but the new overload deck, 460 clocks of the whole filter, takes 193 s: the bench reads 414 s at tt, 549 s at ss_cold and 397 s at ff_hot (`signoff sim signoff/kulna_biquad.toml model` at each corner, 2026-12-25, array, op-amps, bias and test mux extracted). Its 0.2 mV figures need windows of 80 clocks after 0.4 V steps, and four of them. Tried on 60 clocks of the same deck at tt and not taken: a 100 ns maximum step (no saving), trtol 10 (20 % less), reltol 2e-3 (30 % less) and gear (60 % more). Against reltol 1e-4, VOUT's reads at the default tolerance lie up to 0.29 mV off, 0.1 mV in quiet stretches, near the 0.2 mV tolerance already, so the tolerance was not loosened; tightening it triples the cost.

- **CI over its aim of 100 CPU minutes and 20 minutes of wall time, with all six blocks drawn (issue 16).** The clean-clone run of a64371b with nothing else running (2026-12-25, `/usr/bin/time -v`, empty HOME) took 131.6 CPU minutes and 21:06 of wall time on 8 cores, every configuration at SIGNOFF PASS (an earlier run of 98498fe, with record decks running beside it for five minutes, took 142.5 minutes and 23:13). Cuts made, each with its figures in the README's CI's cost: the ota configuration on loop_states instead of tone (555 to 72 s); the loop decks' starting guess at the virtual grounds (loop 804 to 559 s, loop_states 135 to 70 s); the step bench at 40 ns; the model bench's range from a DC sweep and its settle decks from a ladder. What outweighed them: the two new configurations (311 s), the model's overload deck in both directions (W3; the model bench 1254 to 1693 s), tone_1m at 10 ns as the step check against its converged reference keeps (594 to 710 s), and 14 to 21 % more CPU in benches this issue did not change, whose cause was not found (the extraction of the clock generator and the mode logic is not it: 57 s against 61 s for a step run at tt). Levers tried and not taken in this round: at ss_cold the loop decks' operating point still takes 663 iterations of gmin stepping with the virtual grounds set, and `rshunt`, `noopiter`, `itl1` and a smaller gmin saved at most 15 % of it (rshunt 1e10: 542 iterations) or cost more; a node set of the clock generator's and mode logic's nodes reaches 22 iterations but picks their states, which differ from state to state, and was not taken; reltol 1e-4 in the tone benches would close the 500 kHz step check but costs about three times the CPU. Not met; the issue stays open on it.

## VOUT's ADC load and the sequencer's reset (issue 21)

- **No bench kicked VOUT as a sampling ADC does.** The datasheet said to sample VOUT at CLK's rising edge but gave no time before which the ADC's sampling capacitor must stay off VOUT. C3 joins VOUT to VG1 through P1 and leaves it when L1E and L1E_B open, 10.1 to 16.2 ns after CLK's fall (bench edges, half swing, ff_hot to ss_cold); a kick on VOUT before then goes through C3 into the first integrator, which keeps it. Cause: every bench loaded VOUT with a fixed 2 pF, which never kicks it, so none could show the fault. Fix: the tone benches switch the 2 pF as a sampling ADC does (`benches/adc_sampler.spice`: held at VSS while open, the largest kick, connected through a kit transmission gate 25 ns after CLK's fall, opened at CLK's rise), and the datasheet and README state the window. Connected at CLK's fall at tt, the same capacitor gives -31.1 dB of THD and +2.41 dB of gain at 7.8125 kHz, against -80.6 dB and -0.011 dB at 25 ns (`make adc-connect`, record `doc/records/adc_connect.txt`). The `make adc-connect` rule first stopped at the failing case's run, since `signoff sim` exits 1 when a row is missed; the rule now goes on past that run, and the record's reader fails on any figure not printed. The switched capacitor costs the tone bench 283 s of CPU against 232 s with the fixed one at tt (`signoff sim` at tt, the two runs and the failing case at once on 8 cores).
- **The ADC's kick took the tone benches' THD away from the converged figure.** At ngspice's default reltol of 1e-3, THD with the switched capacitor read worse than the converged reference (reltol 1e-4, `make step-check`) at every step of every ladder at ss_cold and ff_hot: at 10 ns at 2 MHz, -80.3 dB against -83.2 dB at ss_cold and -76.8 dB against -87.5 dB at ff_hot; at 500 kHz at ff_hot, -76.4 dB against -89.0 dB. With the fixed capacitor, CI's figures at the rows' steps had been 0.65 to 3.17 dB from the references of that load. The likely cause, not isolated by a run: each kick draws milliamperes from A2 for a few nanoseconds, and ngspice's current tolerance scales with the largest current, so its iterations stop further from the solution in those steps. Tried on the 2 MHz tone at 10 ns, each run beside others on 8 cores: the trapezoidal rule's damping (xmu 0.4, 0.25 and 0.1: -81.8, -78.6 and -78.1 dB at ff_hot) did not close the gap; Gear integration did (-88.0 dB at ff_hot, -83.5 dB at ss_cold) for 1.7 times the CPU of the default at ff_hot; reltol 3e-4 did (-89.5 and -83.3 dB) for 1.45 times at ss_cold. With the tone deck at 3e-4, the rerun step check kept 20 ns at 1 MHz and 500 kHz, and missed the rule at 2 MHz only by 0.07 dB (5 ns at ff_hot, 2.82 dB from the reference against 2.75 dB). But the clean-clone CI run of 2b819ce took 238 CPU minutes and 36:42 of wall time: the three tone benches 94 CPU minutes against 35 in the run of a64371b, and the benches it did not change 1.5 times as long as then, so the machine was slower as well. Over the whole CI's budget of 170 CPU minutes, that was reverted: the tone deck runs at the default 1e-3, the rows judge THD on the pessimistic side (2.9 to 12.8 dB worse than the references at their steps), the datasheet quotes the references, and `signoff/pending` lists the step check as unmet (row step_check_tone).
- **The sequencer's reset was described wrongly.** The datasheet said the sequencer stays idle after RST_N until a new START rise. RST_N clears START's synchroniser to 0, so a START still high when RST_N returns reads as a rise and starts a run. The self-checking bench lowers START before its reset case, so it never showed this. Fix: the datasheet says so, and tells the user to hold START low through a reset; the RTL is unchanged.

## The ADC's window on VOUT had no late end (issue 24)

- **The window allowed a capacitor that connects late in P2.** The datasheet and README said the ADC's sampling capacitor may connect 25 ns or more after CLK's fall, so an ADC that converts through most of the clock and tracks only briefly before the rise was allowed. Each connection kicks VOUT, A2's output, while integrator 2 is still taking its charge in P2, and A2 must bring VG2 back to VB before the rise ends the transfer. Cause: every run connected the capacitor at CLK's fall or 25 ns after it, so none reached the window's late end. Connected 25 ns before the rise at tt, the tone bench's sampler gives -39.1 dB of THD and +1.29 dB of gain at 7.8125 kHz (`make adc-connect`, record `doc/records/adc_connect.txt`, all six blocks extracted). Fix: the window now has a late end, 175 ns before the rise, where THD is -79.0, -78.9 and -76.5 dB at tt, ss_cold and ff_hot. Connections 25 and 50 ns later still meet both THD rows at every corner (-72.5 dB at worst, ss_cold); 100 ns before the rise meets the THD row but not the stretch (-65.5 dB at ss_cold). No circuit was changed. The rule's record is now written to its file before it is shown, so a table that fails fails the rule; through `tee` its status had been `tee`'s.
