Design review
=============

The plan was reviewed before design work by working concrete cases through it, and reviewed again by reading alone. Each finding that held is listed below with the fix that the design carries and the run that covers it. Figures come from ``signoff sim signoff/kulna_biquad.toml BENCH`` runs of 2026-12-24 on the schematics, unless a row says otherwise. The noise figures are estimates, since ngspice has no periodic noise analysis.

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
     - Pair 300/0.18 um in weak inversion with its n-well on the common source; gain taken from L = 3 um NMOS devices.
     - Bench ota_op at ss_cold: tail margin 0.164 V over vdsat, pair VSG 0.868 V, DC gain 68.1 to 69.8 dB for outputs 0.5 to 1.3 V (66 dB floor met, 70 dB design target missed). The margin is thin and has not been run under mismatch.
   * - R2
     - A1's feedback factor in P1 must include C4, which joins V1 and VG1 throughout P1.
     - Medium
     - Beta1 = (CA + C4) / (CA + C4 + C1 + C3 + Cp), compensated there.
     - Bench loop, state p1_m00 with C4 in place: 83.7 to 84.2 degrees at tt, 80.2 to 80.6 at ff_hot over 20 mismatch samples.
   * - R3
     - The 10 pF tester load hangs on A1 or A2 in modes 01, 10, 11 and under IRST.
     - High
     - Test mux of a 40/80 transmission gate and a res_high_po (2.05 kOhm at ff_hot); op-amp compensated for that case.
     - Bench loop, ten held states, 20 mismatch samples at each corner: worst 67.8 degrees for A1 (reset in P1) and 68.1 degrees for A2 (mode 11 in P1), both at ff_hot. Bench testmux_tr: TOUT settles to 0.1 % in 199 ns at ss_cold.
   * - R4
     - Transmission gates with bodies on the rails have a dead zone in mid-swing at ss_cold and 1.7 V.
     - High
     - Signal-side gates with bodies on their signal node; virtual-ground gates at 0.6 V, where the nfet conducts.
     - Bench tgate_ron at ss_cold: sw_signal peaks at 3.68 kOhm over 0.3 to 1.5 V, sw_sg 3.33 kOhm at 0.9 V, sw_vg 2.0 kOhm at 0.6 V. Bench tone at ss_cold: THD -85.1 dB.
   * - R5
     - After IRST the outputs start at VB, and a -200 mV half ran them out of range while the other integrator kept integrating.
     - High
     - The integrator not under test is held in reset; one window from the same start (4 clocks of IRST, 4 up, 4 down); step = (D+ - D-)/2, read on TOUT.
     - Bench step at every corner: integrator 1 stays within 0.600 to 0.800 V and integrator 2 within 0.600 to 0.689 V; errors -0.03 to -0.09 % and -0.03 to -0.20 %. tcltest cases step-1 to step-4 on staircases in both orders.
   * - R6
     - The settling budget did not add up at ss_cold.
     - Medium
     - fu at a feedback factor of 1 at least 10 MHz at ss_cold; switches given 30 ns.
     - Bench settle (A1 in mode 01, 0.1 V output steps, 2 MHz against a four-times-slower clock): residual at the fall of P1E 0.038 % at ss_cold and 0.060 % at ff_hot, against 0.15 %.
   * - R7
     - The unit capacitor's mismatch was six times larger than planned.
     - Medium
     - Unit of 200 fF (9.85 um square).
     - ``make step-mismatch``, 20 fixed-seed samples at tt, record in ``doc/records/step_mismatch.log``: integrator 1 from -0.088 to +0.015 % (sigma 0.028 %), integrator 2 from -0.105 to -0.013 % (sigma 0.026 %), against 1 %. The spread is about a tenth of the plan's capacitor estimate; the run does not separate capacitor from transistor mismatch, and the kit's mismatch section was not read to explain it.
   * - R8
     - The unit named for the 72 dB stretch was too small.
     - Low
     - Sampling capacitors of 0.8 pF.
     - Bench noise (estimate): 67.5 dB at tt, 68.2 dB at ss_cold, 66.7 dB at ff_hot. The 66 dB limit is met; the 72 dB stretch is not, because op-amp noise folds (second review, case 1).
   * - S1
     - The noise bench had no rule for folding op-amp noise, so a bench that integrated .noise to 50 kHz would pass a design that misses 66 dB.
     - High
     - The estimate integrates each op-amp's .noise over the whole band, keeps 2 x 50 kHz / fs of it, adds the in-band spectrum unfolded, and carries each source to VOUT through the filter's own transfer from where it enters.
     - Bench noise as in R8: the folded op-amp noise (96 to 110 uV at VOUT) outweighs kT/C (36 to 50 uV). tcltest cases transfer-1 to transfer-4 check the transfers by hand.
   * - S2
     - The plan gives 15.86 dB between 15.625 and 125 kHz for the starting counts; its own H(z) gives 15.82 dB (15.86 dB is the attenuation at 125 kHz alone).
     - Low
     - None needed: the limit is 14 dB.
     - tcltest case transfer-2; bench function: 15.82 to 15.83 dB at every corner.

Crossings of the ranges
-----------------------

``make crossings`` ran each block's shortest bench once, outside CI, at three crossings that the corners leave out: ff at 85 C and 1.7 V with low passives (ff_hot_low), ss at -40 C and 1.7 V with low passives (ss_cold_passives_low), and ff at 85 C and 1.9 V with high passives (ff_hot_passives_high). The record is ``doc/records/crossings.log`` (the loop bench's A2 margins are read from its run logs, since the summary cuts them). No block stopped working and no row was missed:

- ota_op: DC gain 59.8 dB at ff_hot_low (the lowest), tail margin 0.164 V at ss_cold_passives_low.
- ota_ac: 69.3 degrees or more in every case, 15.8 V/us or more.
- clkgen_tr: non-overlap 3.9 ns or more, edges 1.2 to 3.0 ns, skew 0.56 ns at most.
- testmux_tr: 1.98 kOhm at ss_cold_passives_low, just under the plan's 2 kOhm, and 193 ns of settling at ff_hot_passives_high.
- settle: residual 0.097 % at most, at ff_hot_passives_high.
- step: -0.22 % at most, at ff_hot_low.
- loop (no mismatch): A1 67.8 degrees and A2 68.4 degrees at ff_hot_low, the lowest.
