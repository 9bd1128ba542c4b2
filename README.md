# kulna-biquad

kulna-biquad is a second-order Butterworth switched-capacitor low-pass filter for SKY130, built at transistor level. It has a 50 kHz corner at a 2 MHz clock and serves as the channel-select filter after the mixer of a sub-GHz low-IF receiver, where it is judged first on distortion and noise over a 0.8 Vpp output swing. Two stray-insensitive integrators run in a loop, and every capacitor is a whole number of one square 200 fF cap_mim_m3_1 unit. The counts come from a search over whole counts that includes the op-amps' finite gain and the parasitic at each virtual ground. A test mode lets a tester step each integrator alone, and a small sequencer, `kulna_seq`, runs that test from one START pin. The supply is 1.7 to 1.9 V and the temperature range -40 to 85 C. Every leaf block is drawn in Magic and signed off extracted: the capacitor array with its switches, the op-amp, its bias, the test mux, the clock generator and the mode logic. The same filter runs at 1 MHz and 500 kHz for 25 and 12.5 kHz corners. A real-number SystemVerilog model serves the receiver's simulations, and `doc/datasheet.md` describes the IP for integration and production test.

```
 Each sampling branch: input plate --[Cn]-- VG plate, with two switches on each plate.

        C1: VIN in P2, SG in P1                                  C2: V1 in P1 (VIN in mode 10), SG in P2
 VIN ---[C1]--- VG1 in P1E, VB in P2E              V1 ---[C2]--- VG2 in P2E, VB in P1E
                   |                                                 |
        C3: V2 in P1, SG in P2                                       |
 V2 ----[C3]--- VG1 in P1E, VB in P2E                                |
                   |                                                 |
        C4: V1 in P1, SG in P2                                       |
 V1 ----[C4]--- VG1 in P1E, VB in P2E  (across A1 in P1: damping)    |
                   |                                                 |
                  VG1 ---+---[CA]---+                               VG2 ---+---[CB]---+
                         |          |                                      |          |
                         +--(-)     |                                      +--(-)     |
                               A1 --+--- V1                                      A2 --+--- V2 = VOUT --> ADC 2 pF
                  VB -------(+)                                     VB -------(+)          |
                  A1 active in P1, holds in P2                      A2 active in P2,       +--> testmux --> TOUT
                                                                    holds in P1
 SG 0.9 V and VB 0.6 V come from outside; IREF 10 uA feeds the bias.
 CLK --> clkgen (P1, P2, early P1E, P2E) --> modectl <-- MODE1 MODE0 IRST (IRST shorts CA and CB)
```

The loop obeys (CA + C4) V1[k] = CA V1[k-1] + C1 VIN[k-1] - C3 V2[k-1] and CB V2[k] = CB V2[k-1] + C2 V1[k], with k counting clocks. In modes 01 and 10 the C3 and C4 branches stay in their reset phase (SG, VB).

## Results

The figures below are from `signoff run` on each configuration in `signoff/`, in the CI run of 2026-12-25 on a clean clone (`.ci/run`, which runs `make test`) of 98498fe; the run of a64371b (below) gave the same figures. The tone rows (gain_7k8, thd, thd_stretch and the mode rows' tones) are from the clean-clone CI run of 2026-12-26 of a487262, with the tone benches' switched ADC capacitor; in that run the gain at 50 kHz, the selectivity, both steps, start-up, the supply current and the nominal phase margins over all sixteen states read as below. In every row all six leaf blocks are their layouts extracted by Magic: the capacitor array `sc_array`, the clock generator `clkgen` and the mode logic `modectl` from signoff's own extraction, and the op-amps `ota`, their bias `bias` and the test mux `testmux` from that extraction with each group of parallel fingers merged into one device (`make extract`, `tools/merge_fingers.tcl`), which keeps every extracted capacitance and junction area. The wires between blocks are the estimates of `spice/kulna_wires.spice`. Where a row runs at every corner, the worst value over tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C, high R and C) and ff_hot (1.9 V, 85 C, low R and C) is given, with its corner.

| row | limit | figure | status | run |
|---|---|---|---|---|
| function_tt: selectivity 15.625 vs 125 kHz, tt | at least 14 dB | 15.83 dB | met | bench function |
| function: the same at every corner | at least 14 dB | 15.83 dB (tt) | met | bench function |
| gain_7k8, the ADC's 2 pF switched | -0.25 to 0.25 dB | -0.016 dB (ff_hot) | met | bench tone |
| gain_50k (kulna_biquad) | -3.35 to -2.65 dB | -3.035 dB (ff_hot) | met | bench corner50 |
| gain_50k (sc_array, with DRC 0 and LVS match) | -3.35 to -2.65 dB | -3.035 dB (ff_hot), -3.010 to -3.020 dB elsewhere | met, SIGNOFF PASS | bench corner50 |
| model_agreement | at most 0.2 dB | 0.0033 dB (ff_hot); 0.0027 dB at tt, 0.0024 dB at ss_cold | met | bench model |
| model_overload: the model's overload penalty less the transistors' | at most 1 clock | 1 clock (ss_cold), 0 elsewhere | met | bench model |
| model_overload_follow: VOUT, model against transistors, through both overloads | at most 5 mV | 1.49 mV (ss_cold) | met | bench model |
| thd at 0.8 Vpp, 7.8125 kHz, the ADC's 2 pF switched | at most -60 dB | -76.8 dB (ff_hot; -87.5 dB converged) | met | bench tone |
| thd_stretch | at most -70 dB | -76.8 dB (ff_hot) | met (stretch) | bench tone |
| dynamic_range (estimate) | at least 66 dB | 68.25 dB (ff_hot) | met | bench noise |
| dynamic_range_stretch (estimate) | at least 72 dB | 68.25 dB (ff_hot) | missed (stretch, gates nothing; in `signoff/pending`) | bench noise |
| phase_margin_1, 20 mismatch samples a corner on the worst states | at least 60 deg | 70.5 deg (ff_hot) | met | bench loop |
| phase_margin_2, 20 mismatch samples a corner on the worst states | at least 60 deg | 70.4 deg (ff_hot) | met | bench loop |
| phase_margin_states_1 and _2: all sixteen states, nominal | at least 60 deg | 70.9 and 70.8 deg (ff_hot) | met | bench loop_states |
| phase_margin_ota_1 and _2 (ota, with DRC 0 and LVS match): the same, op-amps extracted | at least 60 deg | 70.9 and 70.8 deg (ff_hot) | met, SIGNOFF PASS | bench loop_states |
| phase_margin_subset_1 and _2: near-worst states the samples leave out | none | none | met | bench loop_states |
| startup | at most 40 us | 7.26 us (ss_cold) | met | bench startup |
| startup (bias, with DRC 0 and LVS match) | at most 40 us | 7.26 us (ss_cold) | met, SIGNOFF PASS | bench startup |
| step_int1 | -1 to 1 % | -0.037 % (ff_hot) | met | bench step, sequencer in the loop |
| step_int1 (testmux and clkgen, each with DRC 0 and LVS match) | -1 to 1 % | -0.037 % (ff_hot) | met, SIGNOFF PASS | bench step, sequencer in the loop |
| step_int2 | -1 to 1 % | +0.040 % (ss_cold) | met | bench step, sequencer in the loop |
| step_int2 (modectl, with DRC 0 and LVS match) | -1 to 1 % | +0.040 % (ss_cold) | met, SIGNOFF PASS | bench step, sequencer in the loop |
| supply_current at tt | at most 1 mA | 0.531 mA | met | bench supply |
| mode rows at 1 MHz and 500 kHz (see Clock modes) | as the 2 MHz rows | all met | met | benches corner_1m, tone_1m, corner_500k, tone_500k, noise |
| sequencer_bench: failures of the self-checking bench | at most 0 | 0 of 13 checks | met | bench logic (model) |
| sequencer_reset: output bits unknown after reset | at most 0 | 0 | met | bench logic (RTL) |
| sequencer_routing: violations after detailed routing | at most 0 | 0 | met | bench flow |
| sequencer_setup: worst slack, 5 % derate | at least 0 ns | 11.18 ns | met | bench flow |
| sequencer_hold: worst slack, 5 % derate | at least 0 ns | 0.097 ns | met | bench flow |

All seven configurations end SIGNOFF PASS in the clean-clone runs of 2026-12-25, of 2b819ce and of ed65269 (in that of a487262 bench model ran out of time under a load beside it; see CI's cost): `signoff/kulna_biquad.toml`, and `signoff/sc_array.toml`, `signoff/ota.toml`, `signoff/bias.toml`, `signoff/testmux.toml`, `signoff/clkgen.toml` and `signoff/modectl.toml`, each of the last six with DRC clean in Magic and KLayout and LVS matched on every drawn block. `signoff/pending` holds three items that gate nothing: the dynamic-range stretch, the fully differential version kulna-fd4 not yet built, and the maximum-step check of the tone benches (see Clock modes). Nine planted faults are caught:

- a CA one unit short (`tests/faults/array_ca_short.patch`), by step_int1;
- the loop branches' phase pairs swapped on the array's line (`tests/faults/loop_phase_swap.patch`), by gain_50k (about -1.07 dB); the model, built from the block benches, does not follow this fault, so its comparison at 50 kHz is off by about 1 dB too, which CI does not rerun;
- IRST released a clock early by the sequencer (`tests/faults/seq_irst_early.patch`), by sequencer_bench;
- a common-centroid slip in the array's layout script (`tests/faults/layout_mirror_row.patch`), by LVS in `signoff/sc_array.toml`;
- an m1 strap across Rz in the op-amp's layout script (`tests/faults/layout_rz_strap.patch`), by LVS in `signoff/ota.toml`;
- a missing via that leaves the bias diode's gate open (`tests/faults/layout_diode_open.patch`), by LVS in `signoff/bias.toml`;
- TOUT's metal2 bar cut short between each leg's nfet and pfet of the test mux (`tests/faults/testmux_tout_open.patch`), by LVS in `signoff/testmux.toml`;
- clock_b's link into the clock generator's second path landed on the wrong track, which bypasses that path's input inverter (`tests/faults/clkgen_input_bypass.patch`), by LVS in `signoff/clkgen.toml`;
- one gating gate of the mode logic strapped to the wrong mode line (`tests/faults/modectl_n1_mode_line.patch`), by LVS in `signoff/modectl.toml`.

### CI's cost

The clean-clone `.ci/run` of ed65269 (issue 24, 2026-12-26, this 8-core machine, empty HOME, `/usr/bin/time -v`, nothing else running) exited 0 with all seven configurations at SIGNOFF PASS: 9815.5 s of user and 143.1 s of system time, **166.0 CPU minutes, with 26:22 of wall time**. Summed from each bench's `cpu_s` (the model bench by its command's total):
- `signoff/kulna_biquad.toml`'s benches took 7822 s:
  - the three tone benches 2958 s;
  - model 2143 s;
  - loop 610 s, function 454 s and corner50 375 s;
  - the rest 1282 s.
- Its planted faults took 422 s, so kulna-biquad's part was 8244 s (137.4 CPU minutes) against its 100.
- The six block configurations took 1227 s.
- The rest, by difference, 488 s.

The whole run is under the whole CI's 170 CPU minutes only because kulna-fd4 has none yet. On a 2-core machine, where CI has 120 minutes, the ratio of the earlier 2-core run (0.65 minutes of wall time a CPU minute, below) gives an estimate of 108 minutes; no 2-core run was made.

Two clean-clone `.ci/run`s of issue 21 (2026-12-26, this 8-core machine, empty HOME, `/usr/bin/time -v`):

- 2b819ce, the tone benches with the ADC's switched capacitor at reltol 3e-4, with nothing else running; it exited 0 with all seven configurations at SIGNOFF PASS: 14130.3 s of user and 153.3 s of system time, **238.1 CPU minutes, with 36:42 of wall time**. The three tone benches took 5634 CPU s against 2088 s in the run of a64371b below; the benches it did not change took about 1.5 times as long as in that run (function 601 against 370 s, corner50 462 against 290 s, model 2564 against 1693 s, loop 838 against 559 s), which the change does not explain: side by side on this machine, function at tt took 122 s on this tree and 139 s on 3ff5b3f. Over the whole CI's budget of 170 CPU minutes, reltol 3e-4 was reverted (`doc/failures.md`).
- a487262, the tone benches at ngspice's default reltol, with the step check's tone ladders (six decks) running beside it for its first 40 minutes (sixteen decks on 8 cores): 13833.6 s of user and 155.0 s of system time, 233.1 CPU minutes, with 52:53 of wall time. It exited 2: six configurations ended SIGNOFF PASS, and in `signoff/kulna_biquad.toml` 29 of 32 rows passed, the tone rows at all three corners among them, and its three planted faults were caught, but bench model did not finish within signoff's 30 minutes at tt under that load, so its three rows gave no value and the configuration ended SIGNOFF FAIL. Bench model was then run alone on the same clone at the three corners (`signoff sim ... model`): it finished in about 20 minutes of wall time, and the three rows were met: model_agreement 0.0033 dB at worst (ff_hot), model_overload 1 clock (ss_cold) and model_overload_follow 1.49 mV (ss_cold), as in the runs of 2026-12-25. The CPU figures of this run speak of the load, not of the design.

Side by side at tt, the switched capacitor takes the tone bench from 232 to 283 CPU s (22 %). The whole CI's budget is 170 CPU minutes, 100 of them kulna-biquad's; the runs of 2026-12-25 below already missed that share, and issue 16 ended with it missed.

The runs of 2026-12-25:

Three `.ci/run`s on a clean clone with a copy of the shared folder beside it, on this 8-core machine with an empty HOME, measured by `/usr/bin/time -v`, each exited 0 with all seven configurations at SIGNOFF PASS:

- a64371b, with nothing else running on the machine (23:53 to 00:15 UTC): 7794.4 s of user and 103.3 s of system time, **131.6 CPU minutes, with 21:06 of wall time**;
- 98498fe, with three record decks outside CI still running in its first five minutes: 142.5 CPU minutes, with 23:13 of wall time.
- 4b237b9, again with nothing else running (00:21 to 00:43 UTC): 8268.1 s of user and 108.3 s of system time, 139.6 CPU minutes, with 22:21 of wall time.

The three differ in docs, records and code that gives the same output: Magic's DRC, the GDS write and the netlist's instance reader moved into shared procedures (every GDS compared identical by KLayout's LayoutDiff), and one least-squares slope for the leakage and droop figures. Every configuration ended SIGNOFF PASS each time, with the same figures in every row compared (gain, THD, start-up, steps, the model's rows), and the two idle runs differ by 6 % in CPU time, which is how far runs spread on this machine. The aims were at most 100 CPU minutes and 20 minutes of wall time for kulna-biquad's whole part; both were missed, by 31.6 to 39.6 CPU minutes and 1:06 to 2:21 of wall time in the idle runs. On a 2-core machine, where CI has 120 minutes, the ratio of an earlier run pinned to 2 cores (0.65 minutes of wall time a CPU minute) gives an estimate of 86 to 91 minutes; no 2-core run was made.

Each bench prints its own CPU time (`cpu_s`); their sums over the folders of the run of a64371b, in CPU seconds:

| part | benches (CPU s) | total |
|---|---|---|
| `signoff/kulna_biquad.toml`, its benches | model 1693, tone_500k 726, tone_1m 710, tone 652, loop 559 (60 runs), function 370, corner50 290, corner_1m 211, corner_500k 208, startup 188, step 145, noise 140 (three clocks), flow 80, loop_states 70, supply 19, logic 1 | 6062 s (101.0 min) |
| its planted faults | loop_phase_swap (corner50), array_ca_short (step), seq_irst_early (logic) | 403 s (6.7 min) |
| the six block configurations | sc_array (corner50) 272, bias (startup) 203, modectl (step) 161, clkgen (step) 150, testmux (step) 144, ota (loop_states) 75; their layout faults are caught by LVS | 1005 s (16.8 min) |
| the rest | netlists, layout, extraction, DRC and LVS in seven configurations, tcltest and signoff's own work, by difference | 428 s (7.1 min) |

Against the earlier run of 106ee8e (124.7 CPU minutes):

- Cut: the ota configuration's rows now read bench loop_states (75 s) where it reran bench tone (555 s); the loop decks start each operating point at VG1 = VG2 = 0.6 V, which brought loop from 804 to 559 s and loop_states from 135 to 70 s (tt 42 to 12 s and ff_hot 35 to 18 s a run, ss_cold unchanged; every state's margin within 0.003 degree, `doc/records/loop_nodeset.txt`); the step bench runs at 40 ns (about 10 % less a run); the model bench's output range now comes from a DC sweep (4 s against 111 s at tt) and its settle decks from a ladder (63 s against 90 s at tt).
- Added: the clkgen and modectl configurations (311 s and their drawing, extraction, DRC and LVS); the model bench's overload deck in both directions with windows of 100 clocks (W3), about 230 s a corner at tt (540 clocks at about 0.42 s a clock), which with the cuts above leaves the model at 1693 s against 1254 s; tone_1m at 10 ns instead of 20 ns (710 s against 594 s), as the step check now keeps.
- Not explained: benches that this issue did not change took 14 to 21 % more CPU than in the run of 106ee8e (function 370 against 305 s, corner50 290 against 243 s, startup 188 against 165 s, tone 652 against 572 s). On this machine today a step run at tt took 57 s with the clock generator and the mode logic extracted and 61 s with them on their schematics, so their extraction is not the cause; the machine's speed against the earlier run's was not measured.

`doc/failures.md` lists the levers tried and not taken. The largest single cost is the model bench (28 CPU minutes over three corners), then the three tone benches (35 CPU minutes together).

### Schematic against extracted

`make extraction-compare` (record `doc/records/schematic_vs_extracted.txt`, 2026-12-25) ran before the tone benches switched VOUT's capacitor and moved to reltol 3e-4 (issue 21), so its THD and tone-gain figures are with a fixed 2 pF on VOUT at reltol 1e-3; it was not rerun. It runs each row's bench nominally at the three corners twice: with every block on its schematic (`signoff sim --schematic`), and with all six leaf blocks extracted as in CI. It marks each figure that moved by more than a tenth of the row's margin. The causes below come from the same benches with one block extracted at a time, run outside CI on copies of the configuration that extract that block alone: for the array, op-amps, bias and test mux in the earlier round (2026-12-25, with the clock generator and the mode logic on their schematics), and for the clock generator and the mode logic, and the four earlier blocks together, in this round (bench tone at tt and ff_hot).

- **THD at tt: from -90.1 to -86.9 dB (11 % of the thd row's margin, 16 % of the stretch's), and the stretch at ff_hot from -89.9 to -87.7 dB (11 %).** At tt, with one block extracted, THD reads -88.6 dB for the mode logic alone, -89.2 dB for the clock generator alone and -89.4 dB for the array, op-amps, bias and test mux together; at ff_hot -87.9 dB for the mode logic alone and -88.4 dB for the four blocks. The mode logic's extraction takes the largest share; its switch-control lines carry 2.4 to 2.7 fF of wiring on the true lines and 2.1 to 2.2 fF on the complements, so each switch's halves turn at slightly different moments, but the cause inside the mode logic was not run down. With the clock generator alone extracted, THD at ff_hot read -76.2 dB; in that configuration the array's lines carry only their 10 fF estimates and the switch edges fall to 0.31 ns (bench edges), so it speaks of the unloaded schematic array more than of the clock generator. With all six blocks extracted the switch edges are 1.11 to 2.79 ns, the non-overlap at least 8.5 ns and the early-to-late delay 1.91 to 3.09 ns over the three corners (bench edges), and the thd row keeps 23 dB of margin.
- **Dynamic range, at every clock: up by 0.85 to 1.29 dB.** As in the earlier round: the extracted capacitance on the virtual grounds lowers each op-amp's feedback factor, and with it the loop's bandwidth, so the estimate samples less of the op-amps' broadband noise. The clock generator and the mode logic do not enter the noise estimate's per-phase .noise, and the figures equal the earlier round's.
- **Phase margins over all sixteen states: down 3.3 to 5.5 degrees.** As in the earlier round (the array takes the larger share, the op-amp the rest); the loop bench holds the clock, and A1 and A2 read 70.86 and 70.77 degrees at ff_hot as before.
- **phase_margin_subset_2 at ss_cold: 1 on the schematic, 0 extracted.** The loop deck's states were chosen with the op-amps extracted.
- **model_overload_follow at ff_hot: from 0.49 to 1.33 mV (18 % of its margin), and model_overload at tt: from 1 to 0 clocks.** The model takes every parameter from decks on the same view, so both sides move; the cause was not run down with one block extracted at a time (six runs of the model bench at about 500 CPU s each were not made).

Every other figure moved by less than a tenth of its margin; the largest moves are gain_50k at ff_hot (9.7 %), the 25 kHz corner's gain at ff_hot (9.5 %), step_int2 at ss_cold (9.4 %) and the 1 MHz THD at ff_hot (9.2 %). The step bench's pair ran at its earlier 5 ns step, before the step check moved it to 40 ns, which moves its errors by 0.006 % at most. The mismatch rows phase_margin_1 and _2 give no figure without samples, so the record leaves them out; bench loop_states stands for them nominally.

### Clock modes

The corner is a 40th of the clock, so a slower clock narrows the channel with no other change: 1 MHz gives a 25 kHz corner and 500 kHz gives 12.5 kHz. The mode rows (`mode25_*` and `mode12_*` in `signoff/kulna_biquad.toml`) run the 2 MHz decks at the mode's clock period, at the three corners, against the limits of the 2 MHz rows. The figures below are from the CI run above, with all six blocks extracted; `make modes` (record `doc/records/modes.txt`) ran the same benches earlier on 2026-12-25 with the array, op-amps, bias and test mux extracted and the clock generator and mode logic on their schematics, and was not rerun.

| clock | corner | figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| 2 MHz | 50 kHz | gain at 50 kHz | -3.020 dB | -3.010 dB | -3.035 dB | -3.0 +/- 0.35 dB |
| 1 MHz | 25 kHz | gain at 25 kHz | -3.020 dB | -3.008 dB | -3.035 dB | -3.0 +/- 0.35 dB |
| 500 kHz | 12.5 kHz | gain at 12.5 kHz | -3.020 dB | -3.009 dB | -3.035 dB | -3.0 +/- 0.35 dB |
| 2 MHz | 50 kHz | gain at 7.8125 kHz | -0.011 dB | -0.005 dB | -0.016 dB | 0 +/- 0.25 dB |
| 1 MHz | 25 kHz | gain at 3.90625 kHz | -0.012 dB | -0.005 dB | -0.016 dB | 0 +/- 0.25 dB |
| 500 kHz | 12.5 kHz | gain at 1.953125 kHz | -0.012 dB | -0.005 dB | -0.016 dB | 0 +/- 0.25 dB |
| 2 MHz | 50 kHz | THD, 0.8 Vpp out, 7.8125 kHz | -80.6 dB | -80.3 dB (-83.2 dB converged) | -76.8 dB (-87.5 dB converged) | at most -60 dB |
| 1 MHz | 25 kHz | THD, 0.8 Vpp out, 3.90625 kHz | -81.1 dB | -80.9 dB (-87.6 dB converged) | -76.5 dB (-88.7 dB converged) | at most -60 dB |
| 500 kHz | 12.5 kHz | THD, 0.8 Vpp out, 1.953125 kHz | -81.0 dB | -81.9 dB (-90.0 dB converged) | -76.2 dB (-89.0 dB converged) | at most -60 dB |
| 2 MHz | 50 kHz | dynamic range to 50 kHz (estimate) | 69.00 dB | 69.76 dB | 68.25 dB | at least 66 dB |
| 1 MHz | 25 kHz | dynamic range to 25 kHz (estimate) | 69.16 dB | 69.91 dB | 68.41 dB | at least 66 dB |
| 500 kHz | 12.5 kHz | dynamic range to 12.5 kHz (estimate) | 69.30 dB | 70.04 dB | 68.54 dB | at least 66 dB |

The gain at 2 MHz is read over two periods of the tone and at the other clocks over one, which moves the 2 MHz figure by 0.0004 dB at tt. The noise estimate changes little with the clock because the sampled white noise folds into the same share of the band at any rate, and only the in-band flicker shrinks with the band.

At 500 kHz each hold lasts 1 us. The off switches' leakage comes from bench leakage (`make leakage`, record `doc/records/leakage.txt`, ff_hot at 1.9 V and 85 C, all six blocks extracted): the clock is stopped in each phase after 100 clocks, and a known 1 nA stepped into each virtual ground in turn calibrates each held output's drift into the current that flows there. With P2 held, 2.44 pA flow into VG1 and 2.39 pA into VG2 (V1 drifts by -0.83 uV/us); with P1 held, 5.85 to 5.94 pA into VG1 and 1.22 pA into VG2 (VOUT drifts by -0.18 uV/us); VOUT at 0.5 or 1.3 V changes them by 0.09 pA at most. Averaged over a clock, that is 4.2 pA into VG1: a DC offset at VOUT of 5.7 x T V for a clock period T (11 uV at 500 kHz), and a level-dependent part that moves the loop's coefficients by 0.075 x T. From leakage alone the gain rows would lose a tenth of their margin only below a 21 to 27 Hz clock, its distortion reaches -80 dB below 750 Hz and the offset 10 mV at 570 Hz, so leakage limits no row above about 1 kHz; the earlier droop record could not resolve it (about 100 uV of step error). No row was run below 500 kHz, the lowest characterised clock. The gain at 12.5 kHz with a 500 kHz clock is -3.0348 dB against -3.0351 dB at 50 kHz with a 2 MHz clock, at ff_hot and the same 5 ns step (`make droop`, record `doc/records/droop.txt`, run with the array, op-amps, bias and test mux extracted).

The stability bench holds the clock in each phase, so its margins hold for every clock rate. Its 20 mismatch samples a corner run on each op-amp's states within 3 degrees of its worst nominal state at any corner, with the drawn op-amps extracted: A1 in P1 under IRST in modes 00, 01 and 11; A2 under IRST in P1 in modes 00 and 11 and in P2 in every mode, and in P2 in mode 01 without IRST (ten states in all). Bench `loop_states` runs all sixteen states nominally at each corner and counts any state near the worst that the samples leave out (rows `phase_margin_states_*` and `phase_margin_subset_*`): A1 77.1, 87.4 and 70.9 degrees and A2 78.1, 90.0 and 70.8 degrees at tt, ss_cold and ff_hot, with no near state left out (CI run). With all six blocks extracted, the same 20 samples at each corner give the same worst figure on the full set of states and on the reduced one: 70.54 and 70.43 degrees for A1 and A2 at ff_hot, 86.91 and 89.21 at ss_cold and 76.80 and 77.64 at tt, with the worst state A1 in P1 in mode 00 under IRST and A2 in P2 in mode 10 under IRST (`make loop-subset`, record `doc/records/loop_subset.txt`, 2026-12-25). Under 100 samples at ff_hot the reduced set gives 70.37 degrees for A1 and 70.08 degrees for A2 at worst, with standard deviations of 0.24 and 0.22 degrees (`make loop-mismatch`, record `doc/records/loop_mismatch.txt`).

Each transient bench's maximum step is the largest that moves every figure a row judges by less than a tenth of its margin, with every finer step doing the same (`make step-check`, record `doc/records/step_check.txt`, 2026-12-26, all six blocks extracted). The tone benches, which switch VOUT's 2 pF as the ADC does, run at ss_cold and ff_hot, where THD moves most, against a converged reference: the two finest steps at reltol 1e-4 with as many points a clock at each clock (1.25 and 2.5 ns at 2 MHz, 2.5 and 5 ns at 1 MHz, 5 and 10 ns at 500 kHz), which agree within 0.04 to 0.19 dB but for the 2 MHz reference at ff_hot, 0.35 dB apart against the 0.2 dB of a converged one. With the ADC's kick, no step of any tone ladder at ngspice's default reltol of 1e-3 comes within a tenth of the margin of its reference, since the tolerance, not the step, sets the error: at the rows' steps THD reads 2.9 to 12.8 dB worse than the references. Reltol 3e-4 brought the 1 MHz and 500 kHz tones within the rule at 20 ns, but took the CI run to 238 CPU minutes, so the tones stay at 1e-3 with the steps kept before (10 ns at 2 MHz and 1 MHz, 20 ns at 500 kHz), and `signoff/pending` lists the miss (`doc/failures.md`). The corner benches, each at its own clock, and function, startup and supply at tt keep the largest step tried, 40 ns (80 ns at 1 MHz and 500 kHz); the step bench keeps 40 ns at all three corners (its step errors move by 0.006 % at most against a tenth of the margin of about 0.1 %). Start-up is read at the interpolated crossing of the 50 mV band, not at the next clock. The edges bench, whose edge times no row judges, keeps its 0.1 ns.

The THD figures the datasheet quotes are the converged references, each beside CI's figure at the rows' step:

| clock | corner | converged THD (reltol 1e-4) | CI's figure | CI's error |
|---|---|---|---|---|
| 2 MHz | ss_cold | -83.23 dB | -80.32 dB (10 ns) | +2.91 dB |
| 2 MHz | ff_hot | -87.45 dB | -76.81 dB (10 ns) | +10.64 dB |
| 1 MHz | ss_cold | -87.61 dB | -80.89 dB (10 ns) | +6.72 dB |
| 1 MHz | ff_hot | -88.74 dB | -76.47 dB (10 ns) | +12.27 dB |
| 500 kHz | ss_cold | -90.04 dB | -81.87 dB (20 ns) | +8.17 dB |
| 500 kHz | ff_hot | -88.99 dB | -76.16 dB (20 ns) | +12.83 dB |

An error is CI's figure less the converged one; CI's figures are from the CI run below, at the rows' steps and ngspice's default reltol. No tt reference was run.

A 4 MHz clock (100 kHz corner) was explored outside the specification, with IREF at 10 and 20 uA (`make fast-mode`, record `doc/records/fast_mode.txt`, 2026-12-25, array, op-amps, bias and test mux extracted). The gain at 100 kHz stays within the corner's limits, -3.004 to -3.030 dB at 10 uA and -3.017 to -3.046 dB at 20 uA over the three corners. Each integrator's settling falls behind. Against a 1 MHz clock, at 10 uA integrator 1 falls short by 0.15 to 0.39 % on average (0.54 % at worst, ff_hot), against 0.013 to 0.014 % at 2 MHz (bench model, the same method against a clock at half the rate), and integrator 2 by 0.10 to 0.17 %. At 20 uA the shortfall is 0.06 to 0.09 % (0.14 % at worst) and 0.03 % (0.09 % at worst), but the supply current is 1.04 to 1.07 mA, over the 1 mA limit, against 0.53 to 0.54 mA at 10 uA. No row covers this clock.

### The model

`model/kulna_biquad.sv` steps once a clock phase by the charge equations of the two integrators, with each op-amp's finite gain at its own feedback factor and the virtual ground's parasitic, the settling residual of each transfer, the capacitors as measured on the extracted array, and the direct couplings VG1 to V2 and V1 to VG2, which move each held output in the other integrator's phase. Each op-amp takes the input its output needs: 1/A of the output's swing from SG, plus a compression that grows exponentially through the output levels where that excess reaches 1 mV and 5 mV (`KNEE_*`), both from a DC sweep of the op-amp with its bias in a loop of bench resistors (`benches/blocks/swing.sp`). The output clips only at the op-amp's rails (`OUT_LOW`, `OUT_HIGH`, from `ota_swing`), each virtual ground is a state of the model, and the charge the output cannot take stays on it, to go with the next transfers as on the transistors. The model starts in the transistors' power-up state and gives an `$error` and NaN outputs on an unknown logic pin or a VIN that is not finite. Bench `model` takes every parameter at the corner from decks (`ota_ac`, `settle_int1`, `settle_int2`, `ratios` and `swing.sp`), runs the model in Icarus and the transistor filter on the corner50 stimulus, runs both on the overload deck `benches/model/overload.sp` (VOUT driven to each end of its range for 40 clocks by VIN 0.8 V from SG, then VIN back by 0.4 V, against an in-range 0.4 V step each way, each window 100 clocks, read to 1 mV and 0.2 mV), runs the model's pin bench (`benches/model/pins_tb.sv`), and prints the gains, the recovery clocks and every parameter; the datasheet lists them. In `signoff sim signoff/kulna_biquad.toml model` at each corner with all six blocks extracted (2026-12-25, the same code as the CI run below), the model's gain at 50 kHz differs from the transistors' by 0.0027, 0.0024 and 0.0033 dB at tt, ss_cold and ff_hot (model_agreement); the overload costs the transistors 0 clocks to 1 mV at every corner and at most 1 clock to 0.2 mV, and the model's penalty is the same but for one clock at ss_cold (row model_overload); through both overloads and their returns the model's VOUT stays within 0.75, 1.49 and 1.33 mV of the transistors' (row model_overload_follow, at most 5 mV), where the model that clipped at its closed-loop range read 79 to 140 mV (review item W3). The coarse case kept from before, VIN at VDD for 20 clocks, recovers to within 50 mV of SG in 20, 20 and 21 clocks on both.

The model is linear up to each op-amp's range and leaves out what follows, with its size on the transistors:

- noise, 92 to 109 uV rms at VOUT to 50 kHz (estimate, bench noise);
- slewing, as each transfer settles by one linear residual (under 0.02 % of a step in settle_int1 and settle_int2);
- charge injection and offset, 0.12 to 0.13 mV a clock on integrator 1 and 0.027 to 0.034 mV on integrator 2 in test mode (bench step with the sequencer in the loop, the part both halves share), a DC offset of a few millivolts in the filter;
- distortion, -83.4 dB THD or better at 0.8 Vpp (bench tone);
- the waveform inside a phase, and TOUT's settling through the mux (up to 236 ns at ss_cold);
- couplings from switched plates onto a virtual ground, which return their charge within the clock, and the 70 fF between the virtual grounds.

### The sequencer

`rtl/kulna_seq.sv` runs mode 01 for 16 clocks, mode 10 for 16 and mode 11 for 512 on one START rise, with IRST in each test window's first four clocks and BUSY high throughout; the datasheet gives the tester procedure. Through the stock OpenROAD flow on sky130hd (`flow/`, CLK at 20 ns, ss at -40 C and 1.60 V, ss at 100 C and 1.60 V, and ff at -40 C and 1.95 V, 5 % derate) it takes 112 cells, 20 of them flip-flops and 30 tap cells, with 1099 um2 of cell area in a 50 by 50 um core (bench flow in the CI run). The bench then times each corner alone and names the slow corner with the least setup slack; the datasheet gives each.

### Noise

The dynamic range is an estimate, because ngspice has no periodic noise analysis (`tcl/noise.tcl` gives the method). Its contributors at VOUT, in-band rms from bench noise in the earlier CI run of 106ee8e with the array, op-amps, bias and test mux extracted; the CI run above, with all six extracted, gave the same totals (100.4, 92.0 and 109.4 uV), since the clock generator and the mode logic do not enter the per-phase .noise:

| contributor | tt | ss_cold | ff_hot |
|---|---|---|---|
| kT/C of C1, C2, C3, C4 together | 43.2 uV | 35.7 uV | 50.4 uV |
| A1, active (P1) | 66.7 uV | 62.3 uV | 71.4 uV |
| A1, holding (P2) | 3.1 uV | 3.8 uV | 3.0 uV |
| A2, active (P2) | 54.5 uV | 51.0 uV | 58.3 uV |
| A2, holding (P1), through C3 | 27.4 uV | 25.6 uV | 29.3 uV |
| bias | 6.6 uV | 5.7 uV | 7.6 uV |
| total | 100.4 uV | 92.0 uV | 109.4 uV |
| dynamic range, 0.8 Vpp | 69.00 dB | 69.76 dB | 68.25 dB |

With the op-amps on their schematics the same bench gave 104.6, 97.0 and 113.6 uV (68.64, 69.30 and 67.92 dB), in the CI run before they were drawn. Each capacitor's own kT/C and each block's sampled and folded parts are printed by the bench too. Most of A1's share is the flicker of its NMOS mirror. A transient cross-check with seeded white sources on each op-amp's input (`make noise-check`, record `doc/records/noise_check.txt`) found three terms missing or wrong in the landed estimate, now mended; the transient then reads 0.5 to 0.9 dB under the estimate for each op-amp at tt and ff_hot. The 72 dB stretch was attempted three times (`doc/failures.md`) and stays missed.

### The drawn array

`layout/sc_array.tcl` draws `sc_array` in Magic from its schematic netlist: 68 units of 9.85 um cap_mim_m3_1 in a common-centroid grid of 6 by 12 (each capacitor's units in pairs mirrored through the centre, C1 to C4 nearest it, CA and CB interleaved outwards), a ring of dummy units tied to SG, top plates on the virtual-ground side, and the 19 switches in a row along the bottom edge with every nfet in the substrate and every pfet in an n-well on VDD. Each unit column has a routing channel in which the top-plate tracks, which all sit near 0.6 V, are kept apart from the driven tracks by an SG track; the same holds in the bus below the array. The clock lines run along the bottom, away from the top plates. Its GDS bounds 200 um by 283 um, and signoff's LVS reports 53,800 um2; Magic's and KLayout's DRC find no error and netgen matches it to the schematic. The extracted wiring adds 2.97 pF in all, about 8.9 fF between the plates of every unit alike, and at most 7 fF from any driven net onto a virtual ground.

![sc_array layout](doc/sc_array_layout.png)

### The drawn op-amp and bias

`layout/ota.tcl` draws the op-amp in Magic from its schematic netlist; the kit's transistor and resistor generators draw the devices, and the script places them, draws the MIM units, tap rings and straps, and wires them by hand. The tail MT and the second-stage source M5 are 26 units of the bias's diode device (64/1 um in eight 8 um fingers) in two rows on one VDD n-well, MT's six in the middle of the rows, with a two-finger dummy tied to VDD at each row end. The input pair is a cross-coupled quad (M1 M2 over M2 M1, each half 300/0.18 um in 15 fingers) with two-finger dummies at the row ends, in its own n-well tied to the sources. The mirror is drawn M3 M4 M4 M3 with one-finger dummies tied to VSS, and M6's twelve fingers sit between dummies, in one VSS tap ring. Rz is the middle of three res_high_po stripes whose outer two are tied to VSS, and Cc is its four 25 um MIM units on one bottom plate (OUT). INN leaves the pair at the left edge, away from OUT on the right. `layout/bias.tcl` draws MB between two-finger dummies in its n-well and RI between dummy stripes. The op-amp's GDS bounds 178 um by 97 um and the bias's 44 um by 20 um. In `signoff run` of `signoff/ota.toml` and `signoff/bias.toml` on 2026-12-25, Magic's and KLayout's DRC find no error, netgen matches both, and the extraction adds 1.84 pF of wiring to each op-amp (225 fF of it in parallel with Cc, 107 fF from stage1 to the pair's well) and 63 fF to the bias. With both op-amps, the bias and the test mux extracted, THD is -83.4 dB at worst (ss_cold, -83.8 dB with their schematics) and the start-up 7.25 us at worst (ss_cold, 7.2 us), and the nominal phase margins fall by 1 to 2 degrees, to 70.9 and 70.8 degrees at ff_hot (bench loop_states; CI run).

![op-amp layout](doc/ota_layout.png)

![bias layout](doc/bias_layout.png)

### The drawn clock generator

`layout/clkgen.tcl` draws `clkgen` in Magic from its schematic netlist; the kit's generator draws each of its 64 single-finger transistors, and the script places and wires them. Path 1 (P1E, P1) lies above a central VSS rail and path 2 (P2E, P2) is its mirror image below it, so each phase and its partner see the same devices, wires and neighbours. Each path runs left to right along the signal's way: the input inverter, the NOR latch, three long and two short delay inverters, then the late phase's driver and the early phase's driver, each driver ending in its always-on transmission gate. Each path's nfets sit in a p tap ring (the two p rings are the cell's only substrate taps), and its pfets in an n-well closed by an n tap ring. CLK enters on the left; the eight clock lines leave on the right, each phase and its complement on metal3 tracks of equal length, away from the array's top-plate tracks. Its GDS bounds 49.8 um by 24.0 um. In `signoff run signoff/clkgen.toml` (2026-12-25, run by the helper that drew it, with the mode logic on its schematic), Magic's and KLayout's DRC find no error and netgen matches it; the extraction adds 173 fF of wiring: 16.2 fF on each of P1 and P2 (mostly their return to the other path's NOR), 4.9 fF on P1_B and P2_B, 3.3 fF on P1E and P2E and 3.7 fF on their complements. The drawn wiring pushed the early-to-late fall past its 4 ns budget with `ck_delay_short` at L = 1.5 um (4.07 ns at ss_cold, bench clkgen_tr), so that inverter is now L = 1.2 um (`doc/failures.md`); extracted, bench clkgen_tr gives an early-to-late fall of 1.71 to 3.07 ns and a non-overlap of 6.4 to 10.1 ns over the three corners. On its schematic alone, without wiring, the same inverter gives 0.80 to 1.25 ns at ff_hot, under the 1 ns floor: the block's timing is the extracted one, which every row simulates.

![clock generator layout](doc/clkgen_layout.png)

### The drawn mode logic

`layout/modectl.tcl` draws the mode logic in Magic from its schematic netlist: 184 single-finger transistors from the kit's generator in 17 rows, three decode rows and then one row a switch-control pair with its gating gate and its driver. Each row has its nfets in a p tap ring on VSS and its pfets in their own n-well with an n tap ring on VDD. The phases and mode pins enter on the left, each beside the first row it gates; the 28 switch-control lines leave on metal3 on the right, toward the array's clock pins, and every driver sits at the same x, so equal drivers get identical routing. Its GDS bounds 36.6 um by 186.5 um. In `signoff run signoff/modectl.toml` (2026-12-25, run by the helper that drew it, with the clock generator on its schematic), Magic's and KLayout's DRC find no error and netgen matches it; the extraction adds 663 fF of wiring, 298 fF of it between VDD and VSS, 2.05 to 2.68 fF on each switch-control line, and 5.8 to 12.7 fF on the phase inputs. With it extracted, the switch edges at tt stay within 0.1 ns of the schematic's (1.154 to 2.079 ns, bench edges), with at least 7.49 ns of non-overlap.

![mode logic layout](doc/modectl_layout.png)

### Records outside CI

| record | made by | what it holds |
|---|---|---|
| `doc/records/noise_check.txt` | `make noise-check` | transient against estimate for each op-amp, tt and ff_hot |
| `doc/records/step_mismatch.log` | `make step-mismatch` | 20 samples at three corners, with and without the MIM mismatch |
| `doc/records/crossings.log` | `make crossings` | each block's shortest bench at three crossings of the ranges |
| `doc/records/gain_budget.txt` | `make gain-budget` | the count search at the op-amp gain each corner gives |
| `doc/records/count_search_parasitic.txt` | `make count-search` | the count search at 60, 360 and 440 fF on each virtual ground |
| `doc/records/settle_swing.txt` | `make settle-swing` | each integrator's settling over its output range, three corners |
| `doc/records/loop_swing.txt` | `make loop-swing` | phase margin with the outputs held at 0.5 V and 1.3 V, three corners |
| `doc/records/loop_subset.txt` | `make loop-subset` | worst phase margin from the worst states alone and from all sixteen, on the same 20 samples at each corner |
| `doc/records/step_check.txt` | `make step-check` | each transient bench's figures over a ladder of maximum steps, and the step kept |
| `doc/records/modes.txt` | `make modes` | the clock modes' benches and noise estimate at three corners |
| `doc/records/droop.txt` | `make droop` | the held outputs' droop at a 500 kHz clock, ff_hot |
| `doc/records/leakage.txt` | `make leakage` | the clock stopped in each phase at ff_hot: each held output's drift and the current into each virtual ground |
| `doc/records/adc_connect.txt` | `make adc-connect` | when C3 leaves VOUT after CLK's fall at three corners; the tone bench with VOUT's sampling capacitor connecting at CLK's fall, 25 ns after it and 25 ns before its rise at tt, and 75 to 150 ns after the fall at three corners |
| `doc/records/alias.txt` | `make alias` | a blocker at fclk - 20 kHz and fclk - 50 kHz read where it folds, at each clock, tt |
| `doc/records/loop_mismatch.txt` | `make loop-mismatch` | each op-amp's worst-state phase margin under 100 mismatch samples at ff_hot |
| `doc/records/loop_nodeset.txt` | two runs of bench loop_states, with and without the loop decks' starting guess | every state's margin at three corners, and the CPU time |
| `doc/records/fast_mode.txt` | `make fast-mode` | a 4 MHz clock with IREF at 10 and 20 uA, three corners |
| `doc/records/feedthrough.txt` | `make feedthrough` | VIN to VOUT with the clock held, three corners |
| `doc/records/closed_loop.txt` | `make closed-loop` | the tester's third window on the transistors with the sequencer in the loop: gain at 7.8125 and 50 kHz, three corners |
| `doc/records/vin_window.txt` | `make vin-window` | the share of a VIN step that C1 takes by the step's time about CLK's rise, three corners |
| `doc/records/schematic_vs_extracted.txt` | `make extraction-compare` | each row's figure with every block on its schematic and with the drawn blocks extracted, nominal, three corners |
| `doc/records/model_response.txt` | `make model-response` | the model's gain from 1 kHz to 995 kHz at each corner's parameters |
| `doc/records/thd_spectrum_ss_cold.txt` | `make thd-spectrum` | the THD bench's spectrum at ss_cold |

`make model-response`, `make thd-spectrum` and the datasheet's curves (`make plots`, gnuplot) read the run folders of the last `make test`. Each record says its run and which blocks were extracted. Run with all six blocks extracted and the tone benches' switched ADC capacitor (2026-12-26): step-check and adc-connect. Run with all six blocks extracted before the tone benches switched VOUT's capacitor (2026-12-25; any tone figure in them is with a fixed 2 pF): leakage, alias, loop-mismatch, loop-swing, loop-subset, loop_nodeset and schematic-against-extracted. Not rerun since the clock generator and the mode logic were drawn: modes, droop, fast-mode, closed-loop, vin-window, feedthrough, settle-swing, step-mismatch, crossings, noise-check, gain-budget, count-search, model-response and thd-spectrum (the last two, and the datasheet's curves, read the run folders of a `make test` and were not renewed; the THD spectrum is with a fixed 2 pF on VOUT). The design review, with the run that covers each finding, is `doc/design_review.rst`; design failures and their fixes are in `doc/failures.md`.

## Use

The filter's main job, the tone bench at the typical corner (it makes the netlists first and prints gain and THD):

```
make tone
```

The tests (tcltest, then `signoff run` on each configuration in `signoff/`), as CI runs them:

```
make test
```

Both need the project's one outside tool, `signoff`, which judges what the project builds. Only a last line of SIGNOFF PASS is signed off. `make test` runs the tcltest cases (`tests/all.tcl`), then `signoff run` on every configuration in `signoff/` (the `*.toml` files other than the locked `*.limits.toml`): `signoff/kulna_biquad.toml` in the background beside the block configurations, which run one after another. Each ends on its own verdict line, and the logs are printed in order once all have ended; CI then prints the open items of `signoff/pending`. They also need the sky130A kit under `$PDK_ROOT`, ngspice 45, xschem, Magic, Icarus Verilog 13, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, tclsh 8.6 with tcllib, make and gnuplot. `.ci/run` installs the Debian packages (make, tcl, tcllib, gnuplot-nox) and checks that the rest is there.

`make sim BENCH=step CORNER=ss_cold` runs any one bench at one corner. `make layout` draws all six leaf blocks into `build/layout/`, `make extract` writes the op-amp's, the bias's and the test mux's extractions with parallel fingers merged into `build/extracted/` (the netlists the configurations simulate for those three; signoff extracts the array, the clock generator and the mode logic itself), and `make layout-png` renews the blocks' pictures with KLayout's Python module (`$PYTHON_EXE`).

The model and the sequencer have commands of their own:

- `make sim BENCH=model CORNER=ss_cold` takes the model's parameters from the block benches at that corner, runs the model in Icarus and the transistor filter on the corner50 stimulus, and prints both gains and every parameter. It writes `model_parameters.txt` in its run folder.
- `make model-response` sweeps the model from 1 kHz to 995 kHz at the parameters of the last `make test`.
- `make logic` runs the sequencer's self-checking bench around the model and its reset test in Icarus (`tcl/logic.tcl`); `make flow` takes the sequencer through the stock OpenROAD flow (`flow/run.tcl`) and prints its routing violations and slacks.

## Ports

| port | direction | use |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| VIN | input | from the mixer's 1 kOhm output, centred on SG |
| VOUT | output | to the ADC's 2 pF sampling capacitor, which connects between 25 ns after CLK's fall and 175 ns before its rise and stays on until the rise |
| SG | input | 0.9 V signal ground |
| VB | input | 0.6 V op-amp input bias |
| IREF | input | 10 uA drawn out of the pin |
| CLK | input | 2 MHz, 50 % duty, full swing |
| MODE1, MODE0 | input | 00 filter, 01 first integrator alone, 10 second integrator alone, 11 filter with VOUT on TOUT |
| IRST | input | shorts CA and CB while high |
| TOUT | output | test pin, 10 pF tester load |

VOUT is valid at the end of P2 (the clock's rising edge) and held through P1. The ADC's sampling capacitor must connect to VOUT between 25 ns after CLK's falling edge and 175 ns before its rising edge (25 to 75 ns after the fall at 2 MHz), and stay connected until the rise. C3 joins VOUT to VG1 through P1 and leaves it 10.1 to 16.2 ns after the fall (bench edges, ff_hot to ss_cold), and a kick on VOUT before then goes into the first integrator; a kick late in P2 leaves A2 too little time to bring VG2 back to VB before the rise. The tone benches switch VOUT's 2 pF 25 ns after the fall, held at VSS while open. The same capacitor fails the THD and gain rows at tt when it connects at CLK's fall (-31.1 dB, +2.41 dB) or 25 ns before its rise (-39.1 dB, +1.29 dB), and meets them at tt, ss_cold and ff_hot when it connects 175 ns before the rise (-76.5 dB of THD at worst, ff_hot) (`make adc-connect`, record `doc/records/adc_connect.txt`, mode 00, all six blocks extracted). The other benches load VOUT with a fixed 2 pF.

## Capacitor counts

`tclsh tcl/sizing.tcl` searches whole counts and the unit for the least error in f0 and Q, with the op-amps' gain at its 66 dB floor and 60 fF at each virtual ground, within 120 units, every sampling capacitor at least 0.8 pF and C2/CB within 25 % of 0.111 (equal swing at V1 and V2). It printed:

```
 C1  C2  C3  C4  CA  CB side_um unit_fF units f0_err_%  Q_err_%  C2/CB  gain_7k8  gain_50k
  4   4   4   4  16  36    9.85   200.0    68    0.314   -0.249  0.111   -0.0075    -2.991
  5   5   5   5  20  45    8.80   160.2    85    0.314   -0.249  0.111   -0.0075    -2.991
  6   6   6   6  24  54    8.02   133.5   102    0.314   -0.249  0.111   -0.0075    -2.991
  7   7   7   7  28  63    7.41   114.3   119    0.314   -0.249  0.111   -0.0075    -2.991
  6   7   6   7  28  54    8.02   133.5   108    0.318   -0.236  0.130   -0.0082    -2.991
  7   6   7   7  28  54    8.02   133.5   109    0.314   -0.249  0.111   -0.0075    -2.991
  5   6   5   6  24  45    8.80   160.2    91    0.319   -0.234  0.133   -0.0083    -2.990
  6   5   6   6  24  45    8.80   160.2    92    0.314   -0.249  0.111   -0.0075    -2.991
  5   4   5   6  24  30    9.85   200.0    74    0.319   -0.234  0.133   -0.0083    -2.990
  5   4   5   5  20  36    9.85   200.0    75    0.314   -0.249  0.111   -0.0075    -2.991
```

The first row is drawn: 68 units of 9.85 um (200.0 fF at tt). C4/CA cannot come nearer its target of 0.2488 than 1/4 within 120 units, which leaves about 0.4 % of combined error in f0 and Q. `tools/gen_sc_array.tcl` writes `cells/sc_array.sch` from that row.

The drawn array has about 360 fF on each virtual ground, and bench ratios finds 406 to 431 fF with the op-amps' inputs and the wires (bench model in the CI run, array, op-amps, bias and test mux extracted, three corners), against the 60 fF above. At 360 and at 440 fF the drawn counts give f0 +0.310 % and Q -0.248 % (record `doc/records/count_search_parasitic.txt`). The search's first row then becomes 6, 7, 6, 7, 28 and 54 units of 133.5 fF, at 0.394 % of combined error against the drawn set's 0.397 %. The two differ by 0.003 %, far below what the transistor benches resolve, so the drawn counts stay.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | xschem schematics and symbols of the leaf cells (ota, bias, clkgen, modectl, sc_array, testmux) and their subcells |
| `layout/` | the Magic Tcl scripts that draw every leaf block, and their shared procedures (`draw.tcl`) |
| `spice/` | the filter `kulna_biquad` above the leaf cells, and its estimated wire loads |
| `model/` | the real-number model `kulna_biquad.sv` |
| `rtl/` | the test sequencer `kulna_seq.sv` |
| `flow/` | the sequencer's stock-flow configuration, constraints and run script |
| `benches/` | ngspice decks of the filter; `benches/blocks/` those of single blocks; `benches/model/` and `benches/logic/` the Icarus benches of the model and the sequencer |
| `tcl/` | measurements, the noise estimate, the count search, the model bench and the logic bench |
| `tests/` | tcltest cases; inputs written by the project in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the locked limits, the configurations and the pending list |
| `doc/` | the datasheet with its curves, the design review, the design failures and the records |
| `tools/` | the script that writes sc_array's schematic from the count search, and the scripts of the datasheet's pictures |
