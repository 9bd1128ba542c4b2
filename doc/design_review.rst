Design review
=============

The plan was reviewed before design work by working concrete cases through it, and reviewed again by reading alone. The landed design was then measured against the plan, which gave findings T1 to T5, and the drawn design was reviewed in turn, which gave U1 to U5. Each finding that held is listed below with the fix that the design carries and the run that covers it. Figures come from ``signoff run`` and ``signoff sim`` runs of 2026-12-25 on the final design, with the capacitor array extracted from its layout and every other block on its schematic, unless a row says otherwise. The noise figures are estimates, since ngspice has no periodic noise analysis.

.. list-table::
   :header-rows: 1
   :widths: 5 26 9 28 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - R1
     - A pfet_01v8 pair biased from VB = 0.6 V has no tail headroom at ss_cold if it is long or strongly inverted.
     - High
     - Pair 600/0.18 um in weak inversion at 30 uA a side with its n-well on the common source; gain taken from L = 3 um NMOS devices.
     - Bench ota_op at ss_cold: tail margin 0.167 V over vdsat, DC gain 68.1 to 69.7 dB for outputs 0.5 to 1.3 V (66 dB floor met, 70 dB design target missed). Not run under mismatch.
   * - R2
     - A1's feedback factor in P1 must include C4, which joins V1 and VG1 throughout P1.
     - Medium
     - Beta1 = (CA + C4) / (CA + C4 + C1 + C3 + Cp), compensated there.
     - Bench noise measures it as the noise gain from A1's input: beta1 0.659 to 0.672 over the corners with the array, op-amps, bias and test mux extracted (``make extraction-compare``), so Cp is 1.8 to 2.4 units. Bench loop_states, state p1_m00, under the 20 mismatch samples of ``make loop-subset`` at ff_hot: 84.1 degrees or more.
   * - R3
     - The 10 pF tester load hangs on A1 or A2 in modes 01, 10, 11 and under IRST.
     - High
     - Test mux of a 160/320 transmission gate behind a res_high_po (2.02 kOhm at ff_hot); op-amp compensated for that case.
     - Bench loop, each op-amp's worst held states (T1), 20 mismatch samples at each corner: worst 72.5 degrees for A1 and 71.7 degrees for A2, both at ff_hot under IRST. Bench testmux_tr: TOUT settles to 0.1 % in 236 ns at ss_cold.
   * - R4
     - Transmission gates with bodies on the rails have a dead zone in mid-swing at ss_cold and 1.7 V.
     - High
     - Superseded by T2: rail bodies, with gates wide enough for the dead zone (sw_signal 24/48, sw_sg 8/16).
     - Bench tgate_ron on the schematic at ss_cold: sw_signal peaks at 4.5 kOhm over 0.3 to 1.5 V, sw_sg 2.9 kOhm at 0.9 V, sw_vg 2.0 kOhm at 0.6 V. Bench tone at ss_cold: THD -83.8 dB.
   * - R5
     - After IRST the outputs start at VB, and a -200 mV half ran them out of range while the other integrator kept integrating.
     - High
     - The integrator not under test is held in reset; one window from the same start (4 clocks of IRST, 4 up, 4 down); step = (D+ - D-)/2, read on TOUT.
     - Bench step at every corner: integrator 1 stays within 0.600 to 0.802 V and integrator 2 within 0.600 to 0.690 V; errors -0.07 to -0.14 % and -0.02 to -0.07 %. tcltest cases step-1 to step-6.
   * - R6
     - The settling budget did not add up at ss_cold.
     - Medium
     - fu at a feedback factor of 1 at least 10 MHz at ss_cold; switches given 30 ns.
     - Bench settle (A1 in mode 01, 0.1 V steps): residual 0.062 % at ss_cold and 0.047 % at ff_hot, against the 0.15 % share. At the crossing ff_hot_passives_high it is 0.162 %, over the share; the step rows hold there (-0.10 %). Listed, not mended.
   * - R7
     - The unit capacitor's mismatch was six times larger than planned.
     - Medium
     - Unit of 200 fF (9.85 um square); see the correction after the table.
     - ``make step-mismatch``, 20 fixed-seed samples at tt, ss_cold and ff_hot, record in ``doc/records/step_mismatch.log``: worst -0.194 % (integrator 1) and -0.124 % (integrator 2), both at ff_hot; sigma 0.032 % and 0.021 %. With the MIM mismatch held off (``sw_mm_cmim`` = 0 in ``benches/transistor_mismatch.toml``) sigma falls to 0.001 % and 0.0015 %, so the spread is the capacitors'.
   * - R8
     - The unit named for the 72 dB stretch was too small.
     - Low
     - Sampling capacitors of 0.8 pF.
     - Bench noise (estimate), CI run of 2026-12-25 with the array, op-amps, bias and test mux extracted: 69.00 dB at tt, 69.76 dB at ss_cold, 68.25 dB at ff_hot (68.64, 69.30 and 67.92 dB with the op-amps on their schematics, in the CI run before they were drawn). The 66 dB limit is met; the 72 dB stretch is not (three attempts in ``doc/failures.md``).
   * - S1
     - The noise bench had no rule for folding op-amp noise, so a bench that integrated .noise to 50 kHz would pass a design that misses 66 dB.
     - High
     - The estimate integrates each block's .noise over the whole band, keeps 2 x 50 kHz / fs of it, adds the in-band spectrum unfolded, and carries each source to VOUT from where it enters (see T5).
     - Bench noise as in R8; tcltest cases transfer-1 to transfer-7 and band-1 check the transfers by hand.
   * - S2
     - The plan gives 15.86 dB between 15.625 and 125 kHz for the starting counts; its own H(z) gives 15.82 dB.
     - Low
     - None needed: the limit is 14 dB.
     - tcltest case transfer-2; bench function: 15.83 dB at every corner.
   * - T1
     - The stability bench left out IRST in modes 01, 10 and 11.
     - Medium
     - All sixteen states (four modes, IRST low and high, both phases) in the loop bench. The extracted array's virtual-ground parasitics took the margins to 63.7 and 64.2 degrees at ff_hot, so the op-amp went to a 60 uA tail with Cc 5 pF.
     - Bench loop, 20 mismatch samples at every corner, array, op-amps, bias and test mux extracted (CI run of 2026-12-25): worst A1 70.5 degrees (p1, mode 00, IRST high) and A2 70.4 degrees (p2, mode 10, IRST high), both at ff_hot, above the 65-degree design target. Crossings: 71.5 degrees or more. The samples now run on each op-amp's states within 3 degrees of its worst at any corner (three for A1 and seven for A2), and bench loop_states runs all sixteen nominally at each corner and counts any near state left out (rows phase_margin_states and phase_margin_subset). ``make loop-subset`` (record ``doc/records/loop_subset.txt``) runs both benches on the same 20 samples at ff_hot, with the blocks extracted: 70.54 and 70.43 degrees from either, the worst state the same in every sample.
   * - T2
     - Signal-side switches held their bodies on one fixed signal node, so junctions went forward while off.
     - High
     - One scheme for every switch, the array's and the mux's: nfet bodies in the substrate on VSS, pfets in n-wells on VDD, with wider gates. The drawn array has no well pocket.
     - Bench tone: THD -90.0 dB at tt, -83.8 dB at ss_cold, -88.4 dB at ff_hot (landed: -79.8 dB at ff_hot). Bench testmux_tr in mode 11 with V1 - V2 at -0.9 V and +0.9 V: TOUT error under 0.2 uV and off-leg current under 20 pA at every corner (landed: -1.8 mV at -0.45 V).
   * - T3
     - Clock edges were budgeted on a light bench load.
     - Medium
     - Bench edges measures every control line at the array's pins in the whole filter. The wide rail-body switches had made the heavy lines slow (L1 7.0 ns at ss_cold), so the drivers were re-sorted into three sizes by load, and the clock lines spread to 1.5 um pitch.
     - Bench edges: 1.12 to 2.83 ns over tt, ss_cold, ff_hot and the crossings, non-overlap 6.2 ns or more, early-to-late 1.56 to 2.50 ns. Injection share, bench step with the landed and the new drivers on the same extracted array (op-amp then at 30 uA): the step errors move by at most 0.0015 %, and the part both halves share falls from 0.130 to 0.112 mV a clock (integrator 1, ff_hot).
   * - T4
     - The op-amp's gain falls below the 66 dB the count search assumed.
     - Medium
     - The count search rerun at the gain each corner gives (``make gain-budget``, record ``doc/records/gain_budget.txt``).
     - At 59.8 dB (ff_hot at 1.7 V, the lowest) the drawn counts give f0 +0.28 % and Q -0.40 %, gain_50k -3.012 dB (limit -3.0 +/- 0.35 dB); the search's best set there gives 0.47 % against 0.49 %. Bench step at ff_hot: -0.14 % and -0.07 %, inside the 0.15 % finite-gain share for integrator 2.
   * - T5
     - The noise estimate omitted A2's noise in its hold phase.
     - Medium
     - The cross-check (``make noise-check``) found three terms, each mended in ``tcl/noise.tcl`` with a tcltest case: A2's output noise in P1 reaches VOUT as C3's charge; the takeback uses the feedback factor measured with the parasitic; A2's sampled output noise reaches VOUT directly, since the hold phase replaces it before C3 takes V2.
     - Record ``doc/records/noise_check.txt``: with seeded white sources on each op-amp's input, the transient's in-band rms at VOUT against the mended estimate: A1 -0.66 dB and A2 -0.91 dB at tt (2 ms), A1 -0.49 dB and A2 -0.85 dB at ff_hot (1.3 ms, as a transient stopped there), so the estimate reads high by under 1 dB. Before the mend A2 read 3.7 dB low at tt. The 1/f part is not in the transient and stays with the estimate.
   * - U1
     - The settling bench described small steps only (0.1 V), while the filter kicks the top plates by up to 0.28 V and moves V1 by up to 0.4 V.
     - Low
     - Benches settle_int1 and settle_int2 step each integrator in its test mode over its whole output range (0.6 to 1.3 V) at the largest input step (VIN at SG +/- 0.4 V, 0.1 V and 44 mV a clock), against a clock at half the rate. The model takes the mean residual of each as its settling parameter.
     - ``make settle-swing``, record ``doc/records/settle_swing.txt``: mean residual 0.008, 0.010 and 0.006 % for integrator 1 and 0.003, 0.004 and 0.003 % for integrator 2 at tt, ss_cold and ff_hot, the worst single step 0.019 % (ff_hot). The filter's own kicks are larger than a test mode's, so a copy of the corner50 deck with its clock and tone at half rate was run once at tt, outside CI and not kept as a target: -3.0196 dB against -3.0195 dB at 2 MHz, so settling moves the 50 kHz gain by under 0.001 dB.
   * - U2
     - The count search assumed 60 fF at each virtual ground; the extracted array has about 360 fF.
     - Low
     - The search rerun at 360 fF and at 440 fF (bench ratios' figure with the op-amps' inputs and wires). The drawn counts stay.
     - ``make count-search``, record ``doc/records/count_search_parasitic.txt``: the drawn counts give f0 +0.310 % and Q -0.248 % (0.314 % and -0.249 % at 60 fF). The search's first row becomes 6, 7, 6, 7, 28, 54 units of 133.5 fF at 0.394 % combined error, against 0.397 % for the drawn set; README updated.
   * - U3
     - Phase margin was shown with each output at 0.9 V only.
     - Low
     - The loop bench takes the output level as a parameter; the servo's current sets it.
     - ``make loop-swing``, record ``doc/records/loop_swing.txt``, nominal devices: with the outputs held at 0.5 V and 1.3 V the worst states with IRST low give A1 79.5 degrees and A2 76.1 degrees at ff_hot (86.0 and 83.6 at tt, 96.7 and 94.3 at ss_cold). The overall worst states are under IRST, where the output sits at VB whatever the level: 72.9 and 72.1 degrees at ff_hot, as in the locked runs.
   * - U4
     - The compensation capacitor carried both MF=4 and m=4, and copies made with m share one mismatch draw.
     - Low
     - Cc is four separate 25 x 25 um cap_mim_m3_1 cells of 1.25 pF in parallel (CC1 to CC4), each with MF=1; the cell's note says so.
     - The op-amp's netlist has four instances with m=1. Bench ota_ac at tt before and after: 91.87 degrees, 8.369 MHz and 63.53 dB loop gain at 1 kHz in the P1 network, unchanged.
   * - U5
     - Couplings of the drawn array were not documented: VG1 to VG2 69.6 fF, VIN to V2 12.6 fF.
     - Low
     - The datasheet's layout notes say what each does. Both figures were read from the extracted netlist that bench model simulates.
     - ``make feedthrough``, record ``doc/records/feedthrough.txt``: with the clock held, VIN reaches VOUT at -89 to -91 dB in P1 and -70 to -72 dB in P2 at 125 kHz and 500 kHz over the three corners, against the filter's own -15.9 dB and -38.1 dB there.

Crossings of the ranges
-----------------------

``make crossings`` ran each block's shortest bench once, outside CI, on the final design at three crossings that the corners leave out: ff at 85 C and 1.7 V with low passives (ff_hot_low), ss at -40 C and 1.7 V with low passives (ss_cold_passives_low), and ff at 85 C and 1.9 V with high passives (ff_hot_passives_high). The record is ``doc/records/crossings.log``; the edges and tgate_ron runs were added to it after the first pass, on the same design. No block stopped working and no row was missed. One budget was missed:

- settle: residual 0.162 % at ff_hot_passives_high, over the plan's 0.15 % settling share (0.050 % at ff_hot_low). The step rows hold there (-0.10 % and -0.06 %), so it is listed and not mended.

The rest:

- ota_op: DC gain 59.8 dB at ff_hot_low (the lowest), tail margin 0.167 V at ss_cold_passives_low.
- ota_ac: 77.7 degrees or more into the mux case, 18.0 V/us or more.
- edges (the whole filter): 1.12 to 2.83 ns, non-overlap 6.2 ns or more, early-to-late 1.56 to 2.50 ns.
- clkgen_tr: non-overlap 4.5 ns or more. Its edges (0.58 to 2.3 ns) are into its own light bench load, not the filter's; bench edges gives those.
- tgate_ron (schematic): sw_signal peaks at 4.97 kOhm at ss_cold_passives_low.
- testmux_tr: 1.98 kOhm at ss_cold_passives_low, just under the plan's 2 kOhm, and 209 ns of settling at ff_hot_passives_high.
- step: -0.14 % at most, at ff_hot_low.
- loop (no mismatch): 71.5 degrees or more, A2 at ff_hot_low the lowest.

Correction to R7, from the kit: the combined models that signoff runs give each cap_mim_m3_1 unit sigma(C)/C = 0.47 % x um / sqrt(area), 0.048 % for the 200 fF unit, about 0.03 % on C1/CA; the plan had used the older model's 2.8 % / sqrt(area). The step-mismatch record agrees: 0.032 % for integrator 1.

Review of the finished IP (V1 to V10)
-------------------------------------

The finished IP was read apart by its netlists, benches, model and RTL, and used from its README and datasheet alone; that review found V1 to V9, and two investigations of the model's remaining gap with charge meters in the running filter found V10. Each repair and its run:

.. list-table::
   :header-rows: 1
   :widths: 5 26 9 28 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - V1
     - The step bench did not run the tester's sequence: it released IRST in the middle of P2 of clock 3, where the sequencer releases it on clock 4's rising edge, and the sequencer's logic never drove the transistors.
     - Medium
     - Bench step runs ``rtl/kulna_seq.sv`` in Icarus through ngspice's d_cosim (``benches/sequencer.spice``, ``benches/cosim/seq_port.sv``), clocked from the filter's CLK pin; START, RST_N and the clock enter through adc_bridge, and MODE1, MODE0 and IRST leave through dac_bridge with 1 ns edges and 1 kOhm into modectl. VIN follows the datasheet's tester procedure from BUSY's rise (a PWL generator behind the tester's 1 kOhm) and TOUT is read at the procedure's instants. The post script fails the run if BUSY does not rise with the clock edge the procedure counts from.
     - Bench step at tt, ss_cold and ff_hot with the sequencer in the loop, array, op-amps, bias and test mux extracted: see the README's results (CI run). With the op-amps on their schematics (``signoff sim``, 2026-12-25): step_int1 -0.007, +0.049 and -0.040 %, step_int2 +0.006, +0.075 and -0.051 % at tt, ss_cold and ff_hot; BUSY rose within 2.6 ns of the clock edge at 3.25 us at each corner. The review's run with the sequencer's timing moved step_int1 at tt from -0.092 % to -0.052 %; this bench, which also drives VIN at SG under IRST as the procedure does, reads -0.007 %. The cause of the further move was not run down; both are far inside 1 %.
   * - V2
     - The model's output limits were the rails.
     - Medium
     - Bench model runs ``benches/blocks/swing.sp``, which steps each integrator to the top and the bottom of its range in its own test mode, in its own network; each op-amp's range ends where a step falls 1 % short, and the model clips each integrator's output there. The model bench also runs one overload case on both: VIN at VDD for 20 clocks and back, compared by the clocks each takes to come within 50 mV of SG.
     - Bench model at each corner (``signoff sim``, 2026-12-25, op-amps on their schematics): A1 0.218 to 1.649 V (tt), 0.188 to 1.600 V (ss_cold), 0.278 to 1.699 V (ff_hot); A2 0.192 to 1.711 V, 0.133 to 1.622 V, 0.228 to 1.755 V. Overload recovery 21, 20 and 21 clocks on the transistors against 21, 21 and 22 on the model. With the drawn op-amps extracted, at tt: A1 0.214 to 1.647 V, A2 0.190 to 1.709 V, 21 clocks on both. CI prints each at every corner.
   * - V3
     - Bad logic input passed silently into wrong voltages.
     - Medium
     - The model checks CLK, MODE1, MODE0 and IRST for unknown values and VIN for a non-finite value; each gives a $error naming the pin and the time, and VOUT, TOUT and the held outputs are NaN until IRST brings back a known state.
     - ``benches/model/pins_tb.sv``, run by bench model at every corner: a case of each pin, 0 failures of 23 checks, each of the six errors naming its pin (figure model_pin_failures = 0).
   * - V4
     - The model started at 0 V.
     - Low
     - The model starts at the transistors' power-up state, each integrator at the reset level; the datasheet's section on power-up, reset and VIN timing says to hold IRST high for at least two clocks once the supplies are up.
     - Bench model: VOUT starts at 0.6001 V and, without IRST, comes within 50 mV of SG in 9.26 us (figure model_startup_us).
   * - V5
     - The datasheet did not give the input's timing window.
     - Low
     - The datasheet gives VIN's window about CLK's rise: VIN holds from 80 ns before the rise to 10 ns after. The model reads VIN 5 ns after the rise, inside the window; ``benches/model/pins_tb.sv`` has a case at each end of it.
     - ``make vin-window``, record ``doc/records/vin_window.txt``, three corners, array, op-amps, bias and test mux extracted: a step is taken whole (to 0.1 %) from 40 ns before the rise at tt and ff_hot and 80 ns at ss_cold, and left out when it comes 10 ns after (8 ns at ff_hot); half a step is taken at 5.6 to 6.3 ns. Model cases at both ends pass in bench model.
   * - V6
     - The README's block diagram drew C4 from A2's column, with no switch phases.
     - Low
     - The README's diagram draws every sampling branch where it sits (C1, C3 and C4 into VG1, C4 from V1; C2 from V1 into VG2) with the phase of each of its four switches, and the loop's two charge equations below it.
     - README, section one; read against ``cells/sc_array.sch``'s switch map and the plan's branch table.
   * - V7
     - The sequencer was timed at cold corners only.
     - Low
     - ``flow/config.mk`` adds the kit's ss, 100 C, 1.60 V Liberty as a third corner (slowhot), so the flow repairs against it too; ``flow/corners.tcl`` then times the routed block at each corner alone with its parasitics, and bench flow prints each corner's slacks and names the slow corner with the least setup slack.
     - Bench flow (``tclsh flow/run.tcl``, 2026-12-25): setup 11.18, 11.77 and 15.17 ns and hold 0.917, 0.850 and 0.106 ns at slow (ss, -40 C, 1.60 V), slowhot (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V), each corner timed alone; worst slow corner: slow. The flow's worst over its three corners: 11.18 ns setup, 0.097 ns hold. tcltest cases flow-corners-1 and -2, flow-worst-slow-1 and -2.
   * - V8
     - The tester's closed-loop window had no measurement.
     - Medium
     - Tester procedure step 7: a 7.8125 kHz tone from clock 32 and a 50 kHz tone from clock 384, each 0.4 V peak; VIN and TOUT read at the end of P1 over one coherent period (256 clocks) and two periods (80 clocks); gain from the tone's DFT bin. Pass limits are the transistors' span over three corners, widened by 0.1 dB.
     - ``make closed-loop``, record ``doc/records/closed_loop.txt`` (sequencer in the loop, array, op-amps, bias and test mux extracted): 7.8125 kHz -0.0075, -0.0055 and -0.0109 dB, 50 kHz -3.0214, -3.0110 and -3.0374 dB at tt, ss_cold and ff_hot. Bench logic on the model at its tt defaults: -0.0075 dB and -3.0167 dB, inside -0.1109 to +0.0945 dB and -3.1374 to -2.9110 dB; sequencer_bench counts these two checks.
   * - V9
     - The dynamic-range stretch was missed but not listed.
     - Low
     - ``signoff/pending`` lists ``dynamic_range_stretch`` under a key with no colon, with its best figure and the architecture change it needs (the NMOS mirror's flicker out of the signal path by chopping or correlated double sampling, or twice the swing by a fully differential path).
     - ``signoff/pending``; CI prints it.
   * - V10
     - The ratio deck read the sampling branches low, and the model left out two direct couplings.
     - Medium
     - The ratio deck has a 0 V source between each virtual ground and its op-amp's input, and each branch is the charge from the array, the held source's and the op-amp input's together; the model's charge equations carry the two direct couplings, VG1 to V2 and V1 to VG2, each measured in P2 by the same deck (V1 to VG2 taken in P1 read 6.09 fF, where C2's input plate sits on V1 and returns its charge within the clock).
     - Bench ratios at tt: C4 839.6 fF (835.6 fF before), VG1 to V2 6.98 fF, V1 to VG2 4.58 fF (the review's estimate was about 3.3 fF). Bench model, ``signoff sim`` at each corner on 2026-12-25 with the op-amps on their schematics: model_agreement 0.0004, 0.0026 and 0.0053 dB at tt, ss_cold and ff_hot (0.039, 0.023 and 0.059 dB before); with the drawn op-amps extracted, 0.0027 dB at tt. The 0.05 dB aim in ``doc/failures.md`` is closed.

Review of the drawn op-amp, bias and test mux, the clock modes and the model's repairs (W1 to W7)
-------------------------------------------------------------------------------------------------

The landed design with the array, op-amps, bias and test mux drawn was read apart by its layout scripts, extractions, records and model, beside a clean-clone CI run; no row was broken, and seven findings came out. They were repaired in the same issue that drew the clock generator and the mode logic, so every run below has all six leaf blocks extracted unless the row says otherwise; CI's figures are from the clean-clone run of 98498fe. Each repair and its run:

.. list-table::
   :header-rows: 1
   :widths: 5 26 9 28 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - W1
     - The off switches' leakage was claimed, not measured: the droop record resolves about 100 uV and cannot tell leakage from settling, and the lowest working clock was not known.
     - Medium
     - Bench leakage (``benches/leakage.sp``, ``tcl/leakage.tcl``): 100 clocks at 2 MHz with VIN at 0.5 or 1.3 V, then the clock stopped in P1 or P2 for 54 us; a known 1 nA stepped into VG1 and then VG2 calibrates each held output's drift into the current that flows into each virtual ground on its own. The README's and datasheet's droop paragraphs are worded from it.
     - ``make leakage``, record ``doc/records/leakage.txt``, ff_hot (1.9 V, 85 C): P2 held, 2.44 pA into VG1 and 2.39 pA into VG2, V1 drifts by -0.83 uV/us; P1 held, 5.85 to 5.94 pA into VG1 and 1.22 pA into VG2, VOUT drifts by -0.18 uV/us; VOUT at 0.5 or 1.3 V moves them by 0.09 pA at most. The calibration reads the feedback capacitances back (2.94 pF, 3.69 pF with C4, 6.61 pF). From leakage alone, an offset of 5.7 x T V at VOUT (11 uV at 500 kHz) and a coefficient change of 0.075 x T: no row is limited above about 1 kHz (gain rows at a tenth of their margin below 21 to 27 Hz, distortion -80 dB below 750 Hz, offset 10 mV at 570 Hz). Rows were run down to 500 kHz only.
   * - W2
     - The maximum-step check was loose and uneven: a tenth of THD's margin allows 2 to 3 dB of step error, the finest step was not itself converged, no tone ladder ran at ff_hot, corner_1m took its step from the 500 kHz ladder, and start-up was quantised to a clock.
     - Medium
     - ``make step-check`` runs each tone bench at ss_cold and ff_hot against a converged reference (its two finest steps at reltol 1e-4, with equal points a clock at each clock), each corner bench at its own clock, the step bench at three corners, and reads start-up at the interpolated crossing of the band's edge (``settle_time`` in ``tcl/measure.tcl``, tcltest cases settle-1 to settle-1c). The README and datasheet print the converged THD beside CI's figure and its step error.
     - ``make step-check``, record ``doc/records/step_check.txt``: every reference converged, its two finest steps 0.035 and 0.14 dB apart at 2 MHz (ss_cold, ff_hot), 0.024 and 0.002 dB at 1 MHz, 0.020 and 0.098 dB at 500 kHz; converged THD -82.80, -89.07, -86.92, -91.05, -88.88 and -91.61 dB. Kept: 10 ns at 2 MHz, 10 ns at 1 MHz (was 20 ns: 20 ns moves THD at ff_hot by 4.1 dB against 3.1 dB), 40 ns for the step bench (was 5 ns), 40 and 80 ns for the corner benches at their own clocks. Not met: at 500 kHz no step at the default reltol comes within a tenth of the margin at ss_cold (10 ns 4.2 dB, 20 ns 3.2 dB off, against 2.9 dB); 20 ns stays and ``signoff/pending`` lists it. The review's 0.5 dB was not taken as the rule; the issue's tenth of the margin was, with the step error printed beside CI's figure in the README.
   * - W3
     - The model recovered from overload 10 clocks late at tt and ff_hot, and the model bench compared recovery only to 50 mV.
     - Medium
     - Each op-amp in the model now follows its DC curve (1/A and an exponential compression through the levels where the excess reaches 1 mV and 5 mV, from a DC sweep of the op-amp with its bias, ``benches/blocks/swing.sp``) and clips only at its rails; the charge the output cannot take stays on the virtual ground, which is a state of the model. Bench model runs ``benches/model/overload.sp`` on both model and transistors: VOUT driven to either end of its range for 40 clocks, then back in range, against an in-range step of the same size each way, read to 1 mV and 0.2 mV. New rows model_overload (penalty difference at most 1 clock) and model_overload_follow (VOUT within 5 mV through both overloads).
     - Bench model (``signoff sim`` at each corner, 2026-12-25, with the array, op-amps, bias and test mux extracted, run by the helper that made the repair): the transistors' penalty is 0 clocks at every corner; the model's differs by 1, 0 and 0 clocks at tt, ss_cold and ff_hot; through the overloads the model's VOUT stays within 0.88, 1.49 and 1.35 mV of the transistors' against 114, 79 and 140 mV for the old model on the same tables. The review's 13 against 3 clocks was not reproduced on this stimulus, where the old model's penalty was also within 1 clock; the follow figure is the one that separates the two models. In the clean-clone CI run of 98498fe, with all six blocks extracted and windows of 100 clocks (80 clocks left a 0.4 V step still moving by 25 uV a clock on the schematic at tt, ``doc/failures.md``): model_overload 0, 1 and 0 clocks and model_overload_follow 0.75, 1.49 and 1.33 mV at tt, ss_cold and ff_hot; model_agreement 0.0027, 0.0024 and 0.0033 dB.
   * - W4
     - loop_swing and loop_subset predated the drawn op-amps, and loop_subset ran at ff_hot alone.
     - Low
     - Both rerun with every block extracted; loop-subset at three corners, its record giving the worst figure at each corner.
     - ``make loop-swing`` (``doc/records/loop_swing.txt``): worst states under IRST 70.86 and 70.77 degrees at ff_hot, 77.13 and 78.09 at tt, 87.42 and 90.01 at ss_cold; with the outputs held at 0.5 and 1.3 V and IRST low, 78.40 and 74.81 degrees at ff_hot at worst. ``make loop-subset`` (``doc/records/loop_subset.txt``): on the same 20 samples at each corner the worst states alone give the worst figure of all sixteen states for both op-amps: 70.54 and 70.43 degrees at ff_hot, 86.91 and 89.21 at ss_cold, 76.80 and 77.64 at tt.
   * - W5
     - Small errors in the drawn blocks' text: a tap called the cell's only substrate tap, no reason given for the missing ring between the input pair's well and the NMOS ring, and the README's account of ``make test``.
     - Low
     - ``layout/ota.tcl`` names Rz's VSS ring as the cell's other substrate tap and gives the reason no further p+ ring is drawn: the NMOS ring's own p+ side, on VSS, faces the pair's well across the gap where a second ring would sit, the well carries the pair's sources, a common-mode node, and the 12 fF from INN to the mirror bar is wiring capacitance between metal layers, which a substrate ring does not cut (Magic extracts no substrate resistance). ``layout/bias.tcl`` says RI's ring is its only p tap. The README says ``make test`` runs the tcltest cases and every configuration. ``signoff/pending`` lists kulna-fd4 under a key with no colon.
     - The layout scripts, README and ``signoff/pending``; the drawn GDS is unchanged (comments only).
   * - W6
     - 20 mismatch samples show about 2 sigma; no run showed the worst states further out.
     - Medium
     - ``make loop-mismatch``: bench loop on the worst states under 100 fixed-seed samples at ff_hot, the corner with the least margin, every sample's margin listed with the least and the count under 60 degrees. The review asked for 200 samples of the stability and step rows at three corners; the issue that carried it out asked for 100 samples of the stability rows at ff_hot, which is what was run.
     - ``make loop-mismatch``, record ``doc/records/loop_mismatch.txt``: 100 samples at ff_hot, no sample under 60 degrees; least A1 70.37 degrees and A2 70.08 degrees, means 70.87 and 70.75 degrees with standard deviations of 0.24 and 0.22 degrees, so the rows' 60 degrees lies over 40 standard deviations below the mean. Not run: the step rows and the other corners under 100 or 200 samples (the step bench's 20 samples at three corners are in ``doc/records/step_mismatch.log``, made before the op-amps were drawn).
   * - W7
     - The datasheet said nothing of aliasing, though the filter samples VIN at the clock.
     - Medium
     - Bench alias (``benches/alias.sp``, reader ``alias`` in ``tcl/figures.tcl``): a 0.4 V blocker at fclk - 20 kHz and fclk - 50 kHz through the 1 kOhm source, VOUT and the source sampled once a clock as the ADC samples VOUT, read on the bin of the fold; the datasheet's alias table for each clock, and the prefilter attenuation a stated blocker rejection needs.
     - ``make alias``, record ``doc/records/alias.txt``, tt: a blocker at fclk - 20 kHz comes into the channel at -0.11 dB (2 MHz), -1.50 dB (1 MHz) and -8.72 dB (500 kHz); at fclk - 50 kHz at -3.01, -12.19 and -23.74 dB, the filter's own gain at the fold. The datasheet's section Aliasing gives the table and the prefilter's attenuation, R + G dB at the blocker for a rejection of R dB, with Butterworth examples worked by formula.

Found after the W review
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 26 9 28 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - X1
     - No bench kicked VOUT like a sampling ADC.
     - High
     - Window: 25 ns after CLK's fall to 175 ns before its rise.
     - ``make adc-connect``: THD at most -76.5 dB at 175 ns, three corners; -31.1 and -39.1 dB outside (tt).
