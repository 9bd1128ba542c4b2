# kulna-biquad datasheet

kulna-biquad is a second-order Butterworth switched-capacitor low-pass filter for SKY130 (sky130A, 1.8 V devices). It has a 50 kHz corner at a 2 MHz clock and is meant as the channel-select filter between the mixer and the ADC of a sub-GHz low-IF receiver. Two stray-insensitive integrators run in a loop, and every capacitor is a whole number of one 200 fF cap_mim_m3_1 unit (C1 = C2 = C3 = C4 = 4, CA = 16, CB = 36). The filter has no trim. A test mode steps each integrator alone onto a test pin, and a small synthesised sequencer, `kulna_seq`, runs the production test from one START pin.

Every figure is given with the run that made it and with what was simulated: "extracted" means all six leaf blocks as drawn in Magic and extracted: the capacitor array `sc_array`, the clock generator `clkgen` and the mode logic `modectl` from signoff's own extraction, and the op-amps `ota`, their bias `bias` and the test mux `testmux` with parallel fingers merged (`make extract`), with the estimated wire loads between blocks. "Model" means the real-number model. Unless a line says otherwise, figures come from `signoff run signoff/kulna_biquad.toml` in the CI run of 2026-12-25 (`.ci/run` on a clean clone of 98498fe, which runs `make test`); the gain at the tones and THD, with VOUT's 2 pF switched as the ADC does, come from the CI run of 2026-12-26 of a487262, in which the other transistor figures checked (gain at the corner, selectivity, steps, start-up, supply current, phase margins) read the same. THD is quoted converged where a line says so: a reference at two fine steps and a tight tolerance (reltol 1e-4), within 0.2 dB of each other but for 2 MHz at ff_hot, 0.35 dB (`make step-check`). CI's own figure, at ngspice's default tolerance with the ADC's kick on VOUT, reads 2.9 to 12.8 dB worse than the reference, so the rows judge THD on the pessimistic side.

## Views

| view | where | made by |
|---|---|---|
| leaf cell schematics and symbols (ota, bias, clkgen, modectl, sc_array, testmux) | `cells/` | hand, except `sc_array.sch`, written by `tools/gen_sc_array.tcl` from the count search |
| leaf cell netlists | `build/netlist/` | `make netlist` (xschem) |
| filter netlist `kulna_biquad` above the leaf cells | `spice/kulna_biquad.spice` | hand |
| estimated wire loads between blocks | `spice/kulna_wires.spice` | hand |
| layout of `sc_array` | `build/layout/sc_array.gds` | `make layout` from `layout/sc_array.tcl` (Magic) |
| extracted `sc_array` | `build/extracted/sc_array.spice` | `signoff extract signoff/sc_array.toml sc_array` after `make layout` |
| layout of `testmux` | `build/layout/testmux.gds` | `make layout` from `layout/testmux.tcl` (Magic, the kit's device generators) |
| extracted `testmux` | `build/extracted/testmux.spice` | `signoff extract signoff/testmux.toml testmux` after `make layout` |
| layouts of `ota` and `bias` | `build/layout/ota.gds`, `build/layout/bias.gds` | `make layout` from `layout/ota.tcl` and `layout/bias.tcl` (Magic, with the kit's device generators) |
| extracted `ota` and `bias` | `build/extracted/ota.spice`, `build/extracted/bias.spice` | `signoff extract signoff/ota.toml ota bias` after `make layout` |
| layouts of `clkgen` and `modectl` | `build/layout/clkgen.gds`, `build/layout/modectl.gds` | `make layout` from `layout/clkgen.tcl` and `layout/modectl.tcl` (Magic, with the kit's device generators) |
| extracted `clkgen` and `modectl` | in each configuration's run folder | signoff's own extraction of their layouts in `signoff run` |
| real-number model | `model/kulna_biquad.sv` | hand |
| test sequencer RTL | `rtl/kulna_seq.sv` | hand |
| sequencer flow set-up | `flow/config.mk`, `flow/constraint.sdc`, `flow/run.tcl` | hand; `make flow` runs it |

## Pins

| pin | direction | connect to |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V, and ground |
| VIN | input | mixer output, about 1 kOhm, centred on SG, up to 0.8 Vpp |
| VOUT | output | ADC sampling capacitor, 2 pF, connecting between 25 ns after CLK's falling edge and 175 ns before its rising edge and staying on until the rise (see Connecting the filter); valid at the end of P2 (CLK's rising edge) and held through P1 |
| SG | input | 0.9 V signal ground from a reference buffer |
| VB | input | 0.6 V op-amp input bias from a reference buffer |
| IREF | input | 10 uA drawn out of the pin |
| CLK | input | 2 MHz (1 MHz or 500 kHz for a narrower channel), 50 % duty, full swing; P1 is high while CLK is high |
| MODE1, MODE0 | input | 00 filter, 01 first integrator alone on TOUT, 10 second integrator alone on TOUT, 11 filter with VOUT on TOUT |
| IRST | input | shorts CA and CB while high; each output then sits at VB |
| TOUT | output | test pin, 10 pF tester load; floats in mode 00 |

The sequencer's pins are CLK, RST_N (asynchronous, active low) and START in, and MODE1, MODE0, IRST and BUSY out. Its outputs are registered and change on CLK's rising edge.

## Operating conditions

| quantity | range |
|---|---|
| supply VDD | 1.7 to 1.9 V |
| temperature | -40 to 85 C |
| clock | 2 MHz, 1 MHz or 500 kHz (see Clock modes), 50 % duty |
| input | 0.8 Vpp at most, centred on SG, from 1 kOhm |
| output load | an ADC's 2 pF sampling capacitor on VOUT, connecting between 25 ns after CLK's fall and 175 ns before its rise and staying on until the rise; 10 pF on TOUT |
| references | SG 0.9 V, VB 0.6 V, IREF 10 uA |

The three corners are tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, high R and C) and ff_hot (ff, 1.9 V, 85 C, low R and C).

## Electrical characteristics

Transistor figures, stability included, are with all six blocks extracted, from the CI run of 2026-12-25, but for the tone rows, from that of 2026-12-26 (a487262). Stability is the worst of 20 fixed-seed mismatch samples at each corner, taken on each op-amp's states within 3 degrees of its worst nominal state; every state runs nominally at each corner as well (bench loop_states). On the same 20 samples at each corner all sixteen states gave the same worst figure as the reduced set, and 100 samples at ff_hot gave 70.37 and 70.08 degrees at worst (records `doc/records/loop_subset.txt` and `doc/records/loop_mismatch.txt`). The clock is held in the stability bench, so its margins hold at every clock rate.

| parameter | condition | tt | ss_cold | ff_hot | limit | run |
|---|---|---|---|---|---|---|
| gain at 7.8125 kHz | 0.8 Vpp out, the ADC's 2 pF switched (Connecting the filter) | -0.011 dB | -0.005 dB | -0.016 dB | 0 +/- 0.25 dB | tone, extracted |
| gain at 50 kHz | 0.8 Vpp in | -3.020 dB | -3.010 dB | -3.035 dB | -3.0 +/- 0.35 dB | corner50, extracted |
| selectivity, 15.625 against 125 kHz | | 15.83 dB | 15.84 dB | 15.83 dB | at least 14 dB | function, extracted |
| THD | 0.8 Vpp out, 7.8125 kHz, the ADC's 2 pF switched | -80.6 dB | -80.3 dB (-83.2 dB converged) | -76.8 dB (-87.5 dB converged) | at most -60 dB (-70 dB stretch) | tone, extracted; converged: step check |
| output noise to 50 kHz | estimate | 100.4 uV | 92.0 uV | 109.4 uV | | noise, extracted |
| dynamic range, 0.8 Vpp | estimate | 69.00 dB | 69.76 dB | 68.25 dB | at least 66 dB (72 dB stretch, missed) | noise, extracted |
| phase margin, A1 | worst state, 20 samples | 76.8 deg | 86.9 deg | 70.5 deg | at least 60 deg | loop, extracted |
| phase margin, A2 | worst state, 20 samples | 77.6 deg | 89.2 deg | 70.4 deg | at least 60 deg | loop, extracted |
| start-up | to within 50 mV of SG after a 10 us supply ramp, at the interpolated crossing | 6.27 us | 7.26 us | 5.65 us | at most 40 us | startup, extracted |
| integrator 1 step against C1/CA | tester procedure, sequencer in the loop | -0.011 % | +0.012 % | -0.037 % | within 1 % | step, extracted |
| integrator 2 step against C2/CB | tester procedure, sequencer in the loop | +0.023 % | +0.040 % | -0.018 % | within 1 % | step, extracted |
| supply current | clock running, 1.8 V | 0.531 mA | | | at most 1 mA | supply, extracted |
| model against transistors at 50 kHz | magnitude of the difference | 0.0027 dB | 0.0024 dB | 0.0033 dB | at most 0.2 dB | model, model and extracted |
| model against transistors after an overload | penalty to 1 mV and 0.2 mV, model less transistors, worst of four | 0 clocks | 1 clock | 0 clocks | at most 1 clock | model, model and extracted |
| model against transistors through both overloads | largest difference in VOUT | 0.75 mV | 1.49 mV | 1.33 mV | at most 5 mV | model, model and extracted |

The noise figures are estimates. ngspice has no periodic noise analysis, so `tcl/noise.tcl` takes each op-amp's .noise in each phase, folds its broadband part into the band and adds each sampling capacitor's kT/C. A transient cross-check with seeded white sources read 0.5 to 0.9 dB under the estimate (`doc/records/noise_check.txt`).

The drawn array alone, in its own configuration (`signoff/sc_array.toml`, DRC clean in Magic and KLayout, LVS matched), gives the same gain at 50 kHz: -3.020, -3.010 and -3.035 dB. Each block configuration runs its own row with every block extracted, in the same CI run: `signoff/ota.toml` phase margins of 77.1, 87.4 and 70.9 degrees (A1) and 78.1, 90.0 and 70.8 degrees (A2) over all sixteen states, nominal; `signoff/bias.toml` start-up of 6.27, 7.26 and 5.65 us; `signoff/testmux.toml` and `signoff/clkgen.toml` integrator 1's step of -0.011, +0.012 and -0.037 %; `signoff/modectl.toml` integrator 2's step of +0.023, +0.040 and -0.018 % (tt, ss_cold, ff_hot). Each ends SIGNOFF PASS with DRC clean in both tools and LVS matched, and catches its planted layout fault.

The clock generator's and the mode logic's layouts moved step_int1 at ss_cold from +0.062 % with the clock generator on its schematic to +0.019 % extracted, and step_int2 by 0.005 % at most (runs of the helpers that drew them, with the other block on its schematic, 2026-12-25).

## Clock modes

The corner is a 40th of the clock and every coefficient a ratio of unit counts, so the same filter serves a narrower channel at a slower clock. No pin selects the mode: the clock does. Each op-amp settles within its half period at 2 MHz, and a slower clock only lengthens each phase. The mode rows hold each figure to the limit of its 2 MHz row at the three corners.

| clock | corner | parameter | condition | tt | ss_cold | ff_hot | limit | run |
|---|---|---|---|---|---|---|---|---|
| 2 MHz | 50 kHz | gain at the corner | 0.8 Vpp in | -3.020 dB | -3.010 dB | -3.035 dB | -3.0 +/- 0.35 dB | corner50, CI run, extracted |
| 1 MHz | 25 kHz | gain at the corner | 0.8 Vpp in | -3.020 dB | -3.008 dB | -3.035 dB | -3.0 +/- 0.35 dB | corner_1m, CI run, extracted |
| 500 kHz | 12.5 kHz | gain at the corner | 0.8 Vpp in | -3.020 dB | -3.009 dB | -3.035 dB | -3.0 +/- 0.35 dB | corner_500k, CI run, extracted |
| 2 MHz | 50 kHz | gain at 7.8125 kHz | 0.8 Vpp out | -0.011 dB | -0.005 dB | -0.016 dB | 0 +/- 0.25 dB | tone, CI run, extracted |
| 1 MHz | 25 kHz | gain at 3.90625 kHz | 0.8 Vpp out | -0.012 dB | -0.005 dB | -0.016 dB | 0 +/- 0.25 dB | tone_1m, CI run, extracted |
| 500 kHz | 12.5 kHz | gain at 1.953125 kHz | 0.8 Vpp out | -0.012 dB | -0.005 dB | -0.016 dB | 0 +/- 0.25 dB | tone_500k, CI run, extracted |
| 2 MHz | 50 kHz | THD | 0.8 Vpp out, 7.8125 kHz | -80.6 dB | -80.3 dB (-83.2 dB converged) | -76.8 dB (-87.5 dB converged) | at most -60 dB | tone, CI run, extracted; converged: step check |
| 1 MHz | 25 kHz | THD | 0.8 Vpp out, 3.90625 kHz | -81.1 dB | -80.9 dB (-87.6 dB converged) | -76.5 dB (-88.7 dB converged) | at most -60 dB | tone_1m, CI run, extracted; converged: step check |
| 500 kHz | 12.5 kHz | THD | 0.8 Vpp out, 1.953125 kHz | -81.0 dB | -81.9 dB (-90.0 dB converged) | -76.2 dB (-89.0 dB converged) | at most -60 dB | tone_500k, CI run, extracted; converged: step check |
| 2 MHz | 50 kHz | dynamic range to the corner | estimate, 0.8 Vpp | 69.00 dB | 69.76 dB | 68.25 dB | at least 66 dB | noise, CI run, extracted |
| 1 MHz | 25 kHz | dynamic range to the corner | estimate, 0.8 Vpp | 69.16 dB | 69.91 dB | 68.41 dB | at least 66 dB | noise, CI run, extracted |
| 500 kHz | 12.5 kHz | dynamic range to the corner | estimate, 0.8 Vpp | 69.30 dB | 70.04 dB | 68.54 dB | at least 66 dB | noise, CI run, extracted |

The output noise to the corner is 97.0, 89.1 and 105.8 uV at 500 kHz and 98.6, 90.4 and 107.5 uV at 1 MHz against 100.4, 92.0 and 109.4 uV at 2 MHz (tt, ss_cold, ff_hot; bench noise, CI run): the sampled white noise folds into the same share of the band at any clock, and only the in-band flicker shrinks with the band. `make modes` (record `doc/records/modes.txt`) ran the same benches earlier on 2026-12-25 with the op-amps, bias and test mux on their schematics.

At 500 kHz each hold lasts 1 us, four times as long as at 2 MHz. The off switches' leakage is measured with the clock stopped (bench leakage, `make leakage`, record `doc/records/leakage.txt`, ff_hot at 1.9 V and 85 C, all six blocks extracted): after 100 clocks at 2 MHz the clock is held in one phase for 54 us, and a known 1 nA, stepped into each virtual ground in turn, calibrates each held output's drift into the current that flows there on its own. With P2 held (A1 holding V1) 2.44 pA flow into VG1 and 2.39 pA into VG2, and V1 drifts by -0.83 uV/us; with P1 held (A2 holding VOUT) 5.85 to 5.94 pA flow into VG1 and 1.22 pA into VG2, and VOUT drifts by -0.18 uV/us. VOUT at 0.5 V or 1.3 V moves the currents by 0.09 pA at most. Averaged over a clock that is 4.2 pA into VG1 and 1.8 pA into VG2: a DC offset at VOUT of 2.8 uV at 2 MHz, 11 uV at 500 kHz and 5.7 x T V at a clock period T, and a level-dependent part of 0.055 pA/V, which moves the loop's coefficients by 0.075 x T (T in seconds). From leakage alone, the gain rows would use a tenth of their margin only below a 21 Hz (corner) and 27 Hz (passband) clock, the distortion it could cause reaches -80 dB below a 750 Hz clock, and the offset reaches 10 mV at 570 Hz: leakage limits no row above about 1 kHz. The rows were run at 2 MHz, 1 MHz and 500 kHz only, so 500 kHz is the lowest characterised clock. The gain at 12.5 kHz with a 500 kHz clock is -3.0348 dB against -3.0351 dB at 50 kHz with a 2 MHz clock, at ff_hot and the same 5 ns step (`make droop`, record `doc/records/droop.txt`, run before the clock generator and the mode logic were drawn).

A 4 MHz clock is outside the specification. At the 10 uA IREF the gain at 100 kHz still reads -3.004 to -3.030 dB, but each integrator falls 0.10 to 0.39 % short of its settled step on average (`make fast-mode`, record `doc/records/fast_mode.txt`, array, op-amps, bias and test mux extracted); 20 uA brings that to 0.09 % or less at 1.04 to 1.07 mA of supply current, over the 1 mA limit.

## Aliasing

The filter samples VIN once a clock (C1 takes VIN at the end of P2), so a tone near the clock folds into the channel: a blocker at fclk - f lands at f with about the filter's gain at f. Neither the mixer's 1 kOhm nor C1 (about 0.8 ns together) attenuates it. Bench alias drives a 0.4 V peak blocker through the 1 kOhm source and reads VOUT once a clock, as the ADC does, on the bin of the fold (`make alias`, record `doc/records/alias.txt`, tt, all six blocks extracted):

| clock | blocker | folds to | gain into the channel |
|---|---|---|---|
| 2 MHz | 1.98 MHz | 20 kHz | -0.11 dB |
| 2 MHz | 1.95 MHz | 50 kHz | -3.01 dB |
| 1 MHz | 980 kHz | 20 kHz | -1.50 dB |
| 1 MHz | 950 kHz | 50 kHz | -12.19 dB |
| 500 kHz | 480 kHz | 20 kHz | -8.72 dB |
| 500 kHz | 450 kHz | 50 kHz | -23.74 dB |

The same holds about every multiple of the clock (k fclk +/- f). For a blocker at fclk - f to reach VOUT at least R dB below its level at the mixer's output, the mixer's output needs a prefilter of at least R + G dB at fclk - f, where G is the gain above (negative). At 2 MHz, a blocker at 1.98 MHz rejected by 40 dB needs 39.9 dB of prefilter there, and by 60 dB needs 59.9 dB. An n-th order Butterworth prefilter with its corner at 200 kHz (four times the channel's corner) gives 20.0, 39.8 and 59.7 dB at 1.98 MHz for n = 1, 2 and 3, and takes 0.017 dB (n = 2) or 0.001 dB (n = 3) off the gain at 50 kHz (10 log10(1 + (f/fc)^2n)). The ratio of blocker to prefilter corner is the same at the other clocks when the prefilter's corner scales with the clock (100 kHz at 1 MHz, 50 kHz at 500 kHz). These prefilter figures are arithmetic on the formula, not a simulation.

## Typical curves

![Gain of the model at each corner, with the transistor benches' tones](response.png)

The lines are the model from 1 kHz to 995 kHz at each corner's parameters (`make model-response`, record `doc/records/model_response.txt`, model). The points are the transistor benches at their tones in the CI run (tone, function and corner50, extracted). The response falls to -38.1 dB at 500 kHz and -44.1 dB at 995 kHz on the model.

![Output spectrum at 0.8 Vpp, ss_cold](thd_spectrum.png)

The THD bench's output at ss_cold: 256 samples once a clock over one coherent period, each bin against the fundamental (`make thd-spectrum`, record `doc/records/thd_spectrum_ss_cold.txt`, extracted, from an earlier `make test` with a fixed 2 pF on VOUT, before the tone bench switched it as the ADC does; not renewed). The largest harmonic is the second, at -89.7 dB.

![TOUT through one tester sequence](tester_sequence.png)

TOUT and the sequencer's pins through the first two windows of one test run, with the tester's VIN, on the model driven by the RTL in Icarus (`make plots`, model).

![The drawn sc_array](sc_array_layout.png)

![The drawn testmux](testmux_layout.png)

The test mux (`make layout-png`, from `build/layout/testmux.gds`): each leg in a row, V1's above and V2's below, with the poly resistor, the nfet (16 fingers) and the pfet (32 fingers) from the left; TOUT on metal2 along each row and on metal3 between them; VSS between the rows, VDD at the right; 1267 um2.

![The drawn op-amp](ota_layout.png)

The op-amp as drawn by `layout/ota.tcl` (`make layout-png`): the source bank of MT and M5 units across the top, the cross-coupled input pair at the lower left, the mirror and M6 beside it, Rz between its dummy stripes, and the four Cc units at the right.

## Connecting the filter

- Drive VIN from the mixer's output. The benches use 1 kOhm; C1 samples VIN through it during P2, and a VIN step is taken to 0.1 % when it comes 40 ns before CLK's rise at tt and ff_hot and 80 ns at ss_cold (see "VIN timing"). VIN should stay within 0.8 Vpp of SG.
- Load VOUT with the ADC's 2 pF sampling capacitor and sample VOUT at the end of P2, at CLK's rising edge. The ADC's capacitor must connect to VOUT between 25 ns after CLK's falling edge and 175 ns before its rising edge, and stay connected until the rise; at 2 MHz that is 25 to 75 ns after the fall. The tone benches load VOUT this way, with the largest kick: the 2 pF held at VSS while open, connected through a transmission gate 25 ns after CLK's fall and opened at CLK's rise; their gain and THD rows above are with that load. The other benches load VOUT with a fixed 2 pF, which never kicks it. Figures below are from `make adc-connect` (record `doc/records/adc_connect.txt`, tone bench in mode 00, all six blocks extracted).
  - Early end: C3 joins VOUT to VG1 through P1 and leaves it when L1E and L1E_B open, 10.1 to 16.2 ns after CLK's fall (bench edges, half swing, ff_hot to ss_cold); a kick on VOUT before then goes into the first integrator through C3, which keeps it. A capacitor held at VSS that connects at CLK's fall fails the THD and gain rows: -31.1 dB of THD and +2.41 dB of gain at 7.8125 kHz at tt, against -80.6 dB and -0.011 dB when it connects 25 ns after the fall.
  - Late end: each connection kicks VOUT, A2's output, while integrator 2 is still taking its charge in P2, so A2 must bring VG2 back to VB before CLK's rise ends the transfer. Connected 175 ns before the rise, THD is -79.0, -78.9 and -76.5 dB at tt, ss_cold and ff_hot, and the gain is within 0.017 dB of 0. Later connections were run for the margin: 150 and 125 ns before the rise still meet both THD rows at every corner (-77.0 and -72.5 dB at worst, ss_cold); at 100 ns before the rise the THD row still holds at every corner (-65.5 dB at worst, ss_cold) but the stretch does not. A capacitor held at VSS that connects 25 ns before the rise fails the THD and gain rows: -39.1 dB of THD and +1.29 dB of gain at tt.
  - The window is stated for the 1 MHz and 500 kHz modes by the same times from CLK's edges; those modes' tone benches connect 25 ns after the fall, and no later connection was run in them.
- SG and VB must come from low-impedance reference buffers (10 Ohm in the benches). SG carries the sampling capacitors' input plates, and VB every virtual-ground plate in its reset phase, so a soft reference adds charge errors.
- IREF takes 10 uA out of the pin. After a supply ramp the output settles within 50 mV of SG in 7.2 us or less.
- CLK is a 2 MHz full-swing clock with 50 % duty; the clock generator makes the four non-overlapping phases. A 1 MHz or 500 kHz clock moves the corner to 25 or 12.5 kHz (Clock modes).
- Hold MODE1 and MODE0 at 00 and IRST low for normal use. TOUT may be left open.

### Layout notes

The array is a 6 by 12 common-centroid grid of 9.85 um units with a ring of dummy units on SG, top plates facing the virtual grounds and the switches in a row along the bottom edge. Its extraction shows two couplings that the schematic does not have:

- VG1 to VG2, 69.6 fF. Both nodes end every phase within a few millivolts of VB, so little charge crosses. The kick each virtual ground takes at the start of its active phase still leaves the other integrator's output about 0.05 % of V1 off at the phase's end (a three-tone run at ff_hot on the transistors with the array extracted, outside CI); a model variant with that drift moved the gain at 50 kHz by 0.002 dB, and the model leaves it out.
- VIN to V2, 12.6 fF, where the bus runs VIN beside V2. With the clock held in each phase, VIN reaches VOUT at -90.2 dB in P1 and -71.0 dB in P2 at 125 kHz, and -89.9 and -70.9 dB at 500 kHz at tt (bench feedthrough, extracted; three corners in `doc/records/feedthrough.txt`). The filter's own response there is -15.9 dB and -38.1 dB, so the feedthrough stays more than 30 dB below it.

## Power-up, reset and VIN timing

### Power-up and IRST

The filter needs no reset at power-up. CA and CB hold no charge when the supply comes up, so each op-amp starts where IRST would hold it, with its output near VB (0.6 V) (design review, "Review of the finished IP", V4), and the model starts in that state too: VOUT = 0.6001 V at time 0 (bench model's pin case, model at tt). With VIN on SG and the clock running, VOUT then comes within 50 mV of SG 5.7 to 7.2 us after the end of a 10 us supply ramp on the transistors (startup, extracted, table above) and 9.26 us after time 0 on the model, whose first clock edge is at 0.25 us (bench model's pin case at tt, model).

To start from a known state at a known clock, hold IRST high while VDD, SG, VB and IREF come into range, and for at least two whole clocks (1 us) after that with CLK running, then release it; the sequencer holds it four clocks in each test window and releases it on a rising edge of CLK. While IRST is high each output sits at its reset level near VB, so VOUT reads about 0.6 V, not SG; after the release VOUT takes about 9.3 us (19 clocks) to come within 50 mV of SG on the model.

The model reports bad logic instead of running on: an unknown (x or z) CLK, MODE1, MODE0 or IRST, or a VIN that is NaN or infinite, gives an `$error` that names the pin and the time, and sets V1, V2, VOUT and TOUT to NaN. They stay NaN with the pins known again until IRST, high over a clock edge, resets both integrators (a test mode's reset brings back only the integrator that it resets). Drive the logic pins from time 0 in a testbench: a pin left unknown until its first assignment shows as such an error. The model's pin bench (`benches/model/pins_tb.sv`, run by bench model at every corner) has a case of each pin and of each kind of VIN.

### VIN timing

C1 samples VIN as its switches open at the end of P2, about 6 ns after CLK's rising edge starts: half of a VIN step that comes 5.6 to 6.3 ns after the start of the edge is taken (ff_hot to tt, read between the offsets below). From a 1 kOhm source, a step is taken whole, to 0.1 % of the step, when it comes 40 ns or more before the rise at tt and ff_hot, and 80 ns at ss_cold, and the old level is kept whole when VIN changes 10 ns or more after the rise (8 ns at ff_hot). VIN must therefore hold its level from 80 ns before CLK's rise to 10 ns after it. The model reads VIN 5 ns after the rise, inside that window, so a VIN that holds through it gives the same sample on the model and on the transistors; the model's pin bench has a case at each end (a change 80 ns before a rise is taken on that rise, one 10 ns after a rise on the next). A change inside the window is taken in part on the transistors and wholly on one clock or the other on the model. The tester procedure's VIN edges come on CLK's falling edges, 250 ns clear of it.

Share of a 200 mV VIN step that C1 takes on a clock, by the step's time from the start of CLK's rising edge (`make vin-window`, record `doc/records/vin_window.txt`, bench vin_window, array, op-amps, bias and test mux extracted; each VIN edge's own coupling onto VG1, 0.2 to 0.26 % of the step, taken out):

| step at | -80 ns | -40 ns | -20 ns | -10 ns | -3 ns | 0 | +4 ns | +6 ns | +8 ns | +10 ns |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.0002 | 0.9997 | 0.9987 | 0.9969 | 0.9813 | 0.9635 | 0.7792 | 0.5774 | 0.0429 | 0.0000 |
| ss_cold | 1.0001 | 0.9982 | 0.9830 | 0.9430 | 0.8642 | 0.7987 | 0.6738 | 0.4807 | 0.2973 | 0.0005 |
| ff_hot | 1.0003 | 0.9997 | 0.9985 | 0.9975 | 0.9867 | 0.9796 | 0.8166 | 0.4028 | 0.0001 | 0.0000 |

## The model

`model/kulna_biquad.sv` is a real-number SystemVerilog model for receiver simulations. It has the IP's signal pins (VIN, SG, VB, VOUT and TOUT as `real`; CLK, MODE1, MODE0 and IRST as logic) and steps once a clock phase. Each phase's charge transfer is solved from charge balance on the virtual ground, with the op-amp's finite gain at its own feedback factor and the virtual ground's parasitic, and then left short of its settled value by the settling residual; the held output of the other integrator moves by the direct coupling between them (VG1 to V2, V1 to VG2). Each op-amp takes the input its output needs, 1/A of the swing plus a compression near its rails from the op-amp's DC curve, and clips at its rails; the charge it cannot take stays on its virtual ground. It covers every mode and IRST, holds VOUT through P1, starts at the power-up state and reports unknown pins (see "Power-up, reset and VIN timing").

Instantiate it with the parameters of the corner you want (defaults are tt):

```systemverilog
// ss_cold, from the table below
kulna_biquad #(
    .A1_GAIN(3302.3), .A2_GAIN(3265.3), .A1_RESIDUAL(-0.000162), .A2_RESIDUAL(-7.30e-05),
    .OUT_LOW(0.016), .OUT_HIGH(1.700), .KNEE_LOW_1MV(0.101), .KNEE_LOW_5MV(0.050),
    .KNEE_HIGH_1MV(1.657), .KNEE_HIGH_5MV(1.695),
    .C1(944.9), .C2(944.8), .C3(944.7), .C4(947.9), .CA(3780.5), .CB(8501.7),
    .CP1(409.7), .CP2(406.0), .C_VG1_V2(6.97), .C_V1_VG2(4.57)
) filter (
    .VIN(mixer_out), .SG(0.9), .VB(0.6), .CLK(clk_2m), .MODE1(1'b0), .MODE0(1'b0), .IRST(1'b0),
    .VOUT(adc_in), .TOUT(test_out));
```

Compile with `iverilog -g2012` (Icarus 13). The model reads VIN and the mode pins 5 ns after each CLK edge, inside VIN's window about CLK's rise (see "VIN timing").

### Parameters at each corner

From bench `model` (`signoff sim signoff/kulna_biquad.toml model` at each corner, 2026-12-25, all six blocks extracted, the code of the CI run). Each comes from a deck at that corner: the op-amps' DC gain from `ota_ac` (loop gain at 1 kHz over the feedback factor, at the active-phase network and load), the settling residual from `settle_int1` and `settle_int2` (each integrator stepped over its whole output range at the largest input step, against a clock at half the rate), each op-amp's rails from `ota_swing` and its compression from `benches/blocks/swing.sp` (a DC sweep of one op-amp with its bias in a loop of bench resistors, from rail to rail; each knee is the output level at which the input the op-amp needs exceeds the linear part fitted between 0.6 and 1.2 V by 1 mV or 5 mV), and the capacitors and couplings from `ratios`, a deck on the extracted array that measures the charge each branch moves a clock with the clock running, as the held virtual ground's and the op-amp input's charge together.

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| A1_GAIN (V/V) | 2266 (67.1 dB) | 3302 (70.4 dB) | 1460 (63.3 dB) |
| A2_GAIN (V/V) | 2241 (67.0 dB) | 3265 (70.3 dB) | 1442 (63.2 dB) |
| A1_RESIDUAL | -0.00014 | -0.00016 | -0.00013 |
| A2_RESIDUAL | -5.2e-05 | -7.3e-05 | -7.4e-05 |
| OUT_LOW, OUT_HIGH (V) | 0.028, 1.800 | 0.016, 1.700 | 0.047, 1.900 |
| KNEE_LOW_1MV, KNEE_LOW_5MV (V) | 0.145, 0.082 | 0.101, 0.050 | 0.191, 0.119 |
| KNEE_HIGH_1MV, KNEE_HIGH_5MV (V) | 1.736, 1.783 | 1.657, 1.695 | 1.812, 1.864 |
| C1, C2, C3, C4 (fF) | 836.5, 836.2, 836.5, 839.5 | 944.9, 944.8, 944.7, 947.9 | 735.2, 734.9, 735.2, 738.4 |
| CA, CB (fF) | 3344.3, 7520.4 | 3780.5, 8501.7 | 2938.3, 6607.0 |
| CP1, CP2 (fF) | 417.0, 415.0 | 409.7, 406.0 | 430.7, 429.0 |
| C_VG1_V2, C_V1_VG2 (fF) | 6.96, 4.57 | 6.97, 4.57 | 6.96, 4.56 |
| C1/CA, C3/CA, C4/CA against 4/16 | +0.06, +0.05, +0.41 % | -0.02, -0.04, +0.30 % | +0.08, +0.09, +0.52 % |
| C2/CB against 4/36 | +0.07 % | +0.02 % | +0.10 % |

A negative residual means the step ends a little past its settled value. The parasitics include the op-amps' inputs and the wire estimates.

The model's output clips only at the op-amp's own rails from `ota_swing`; inside them each op-amp compresses as its DC curve does. Bench model compares model and transistors on an overload in each direction (`benches/model/overload.sp`: VIN 0.8 V from SG for 40 clocks drives VOUT to the end of its range, then VIN steps back by 0.4 V; against an in-range 0.4 V step the same way), read once a clock to 1 mV and 0.2 mV of where each window ends. The overload costs the transistors 0 clocks to 1 mV at every corner, and to 0.2 mV between -1 and +1 clock; the model's cost is within 1 clock of theirs at every corner (row model_overload), and its VOUT stays within 0.75, 1.49 and 1.33 mV of the transistors' through both overloads and returns at tt, ss_cold and ff_hot (row model_overload_follow, at most 5 mV). A 0.4 V step takes 47 clocks to 1 mV and 69 to 70 clocks to 0.2 mV on both. On the coarse case, VIN at VDD for 20 clocks and back to SG, both come and stay within 50 mV of SG 20, 20 and 21 clocks after VIN's last clock at VDD (same runs).

### What the model leaves out

- Noise. The estimate above gives 92 to 109 uV rms at VOUT to 50 kHz.
- Slewing. Settling is one linear residual a phase; the residuals above are 0.01 % of a step or less, and the op-amp slews at 22 V/us into its bench load (ota_ac, tt).
- Charge injection and offset. In test mode they add 0.12 to 0.13 mV a clock to integrator 1 and 0.027 to 0.034 mV to integrator 2 (step bench with the sequencer in the loop, the part both halves share); in the filter they show as a DC offset of a few millivolts.
- Distortion other than the op-amps' static compression: the model compresses near the rails as each op-amp's DC curve does, but leaves out the transient's extra shortfall near the rails (A1's step falls 1 % short at 1.647 V in the earlier transient swing deck against 1.699 V on the DC curve at tt) and the switches' signal-dependent charge injection; the transistors give THD of -82.8 dB or better at 0.8 Vpp (converged, see the README's step check).
- The ADC's kick on VOUT: the model's VOUT takes no load, so an ADC capacitor that connects before C3 has left VOUT or too late in P2, which fails the THD row on the transistors (Connecting the filter), does not show on the model.
- The waveform inside a phase: each output jumps to its end-of-phase value when the phase starts, and TOUT follows at once, where the mux and 10 pF take up to 236 ns at ss_cold.
- Couplings from a switched plate's node onto a virtual ground, which return their charge within the clock, and the VG1 to VG2 coupling.

With these left out, the model's gain at 50 kHz differs from the transistors' by 0.0027, 0.0024 and 0.0033 dB at tt, ss_cold and ff_hot (model_agreement, bench model, all six blocks extracted, the runs above). The earlier gap of 0.039 to 0.059 dB came from the ratio deck, which counted the slow charge of A1's input after each step of V1 into C4, and from the two direct couplings that the model left out (`doc/failures.md`).

## Production test

### The sequencer

One START rise runs the test; BUSY is high from the first window's first clock to the last clock of the third.

| window | clocks from BUSY's rise | MODE1 MODE0 | IRST |
|---|---|---|---|
| integrator 1 | 0 to 15 | 01 | high in clocks 0 to 3 |
| integrator 2 | 16 to 31 | 10 | high in clocks 16 to 19 |
| filter on TOUT | 32 to 543 | 11 | low |
| idle | 544 on | 00 | low, BUSY low |

START passes two flip-flops, so BUSY rises on the third rising edge of CLK after START rises. A START rise during a run is ignored, and START held high past the end of a run starts nothing; the next run needs a new rise. RST_N low clears every output at once, whatever the state. A START that is still high when RST_N returns high counts as a rise and starts a run, so hold START low through a reset to keep the sequencer idle. The self-checking bench (`benches/logic/seq_tb.sv`) shows each of these on the model but the last: it lowers START before its reset case, so it never holds START through a reset. That case is read from the RTL (`rtl/kulna_seq.sv`), whose reset clears START's synchroniser to 0.

Through the stock OpenROAD flow on sky130hd at a 20 ns clock, with Liberty at ss, -40 C, 1.60 V (slow), ss, 100 C, 1.60 V (slowhot, the kit's hot ss view; the block runs to 85 C) and ff, -40 C, 1.95 V (fast), and a 5 % derate on every delay, the sequencer routes with no violation, 112 cells (20 flip-flops and 30 tap cells) with 1099 um2 of cell area in a 50 by 50 um core. Each corner timed alone on the routed block with its parasitics (`flow/corners.tcl` in OpenROAD) gives:

| corner | setup slack | hold slack |
|---|---|---|
| slow: ss, -40 C, 1.60 V | 11.18 ns | 0.917 ns |
| slowhot: ss, 100 C, 1.60 V | 11.77 ns | 0.850 ns |
| fast: ff, -40 C, 1.95 V | 15.17 ns | 0.106 ns |

The worst slow corner is slow (ss, -40 C, 1.60 V): at 1.60 V these cells are slower cold than hot. The flow's own worst over its three corners is 11.18 ns of setup and 0.097 ns of hold slack (bench flow, CI run of 2026-12-25). The filter clocks it at 2 MHz, 25 times slower than the constraint.

### Tester procedure

1. Power the filter, apply SG, VB and IREF, run CLK at 2 MHz, and hold RST_N low for at least two clocks with START low. Load TOUT with the tester's 10 pF.
2. Release RST_N, wait two clocks, then raise START. Count CLK's rising edges from BUSY's rise as clock 0.
3. Integrator 1 (clocks 0 to 15). Hold VIN at SG. On the falling edge of clock 3 set VIN to SG + 200 mV, on the falling edge of clock 7 to SG - 200 mV, and on the falling edge of clock 11 back to SG. C1 samples VIN at the end of P2, so these edges sit half a clock clear of it. Read TOUT 2 ns before the rising edges of clocks 4 to 12 (nine reads, r0 to r8), the end of integrator 1's hold phase.
4. Integrator 2 (clocks 16 to 31). On the rising edge of clock 20 set VIN to SG + 200 mV, on that of clock 24 to SG - 200 mV, and on that of clock 28 back to SG. C2 samples VIN at the end of P1 in this mode. Read TOUT 2 ns before the falling edges of clocks 20 to 28 (r0 to r8), the end of integrator 2's hold phase.
5. For each integrator compute D+ = (r4 - r0)/4 and D- = (r8 - r4)/4, the mean steps of the two halves, and the step per clock (D+ - D-)/2, which cancels offset and charge injection. The ratio is the step over 200 mV.
6. Pass if integrator 1's ratio is within 1 % of 0.25 (C1/CA = 4/16) and integrator 2's within 1 % of 0.1111 (C2/CB = 4/36). Each output starts at VB (0.6 V) and stays between 0.6 and 0.81 V (integrator 1) and 0.6 and 0.69 V (integrator 2), inside the op-amps' 0.5 to 1.3 V range.
7. Clocks 32 to 543 run the filter with VOUT on TOUT (closed-loop check). From the rising edge of clock 32 apply a 7.8125 kHz tone of 0.4 V peak about SG, and from the rising edge of clock 384 a 50 kHz tone of 0.4 V peak, each through the generator's 1 kOhm. Read VIN and TOUT 2 ns before the falling edges of clocks 128 to 383 (256 reads, one coherent period, after 96 clocks to settle) and of clocks 464 to 543 (80 reads, two periods, after 80 clocks). VOUT is held through P1, so these reads give TOUT the whole of P1 to settle. Each gain is the magnitude of the tone's bin of the discrete Fourier transform of TOUT's reads over that of VIN's (bin 1 of 256, bin 2 of 80). Pass if the gain at 7.8125 kHz lies within -0.1109 to +0.0945 dB and that at 50 kHz within -3.1374 to -2.9110 dB: the transistors' span over tt, ss_cold and ff_hot, widened by 0.1 dB on each side. At clock 544 the filter returns to mode 00 and BUSY falls.

On the transistors, with the sequencer in the loop (its RTL in Icarus through ngspice's d_cosim, its outputs through bridges with 1 ns edges and 1 kOhm into the mode pins, bench step), the steps read at these instants are given in the table of figures above; on the model with the sequencer, 0.25002 and 0.11114 (+0.01 % and +0.03 %, bench logic, model at its tt defaults).

The closed-loop check on the transistors (`make closed-loop`, record `doc/records/closed_loop.txt`, sequencer in the loop, array, op-amps, bias and test mux extracted, clock generator and mode logic on their schematics, run of 2026-12-25) reads:

| tone | tt | ss_cold | ff_hot | pass |
|---|---|---|---|---|
| 7.8125 kHz | -0.0075 dB | -0.0055 dB | -0.0109 dB | -0.1109 to +0.0945 dB |
| 50 kHz | -3.0214 dB | -3.0110 dB | -3.0374 dB | -3.1374 to -2.9110 dB |

The model with the sequencer reads -0.0075 dB and -3.0167 dB (bench logic, model at its tt defaults), inside the pass limits.

