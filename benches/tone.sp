* kulna-biquad tone: gain and THD at a 256th of the clock (7.8125 kHz) and 0.8 Vpp output

.include supplies.spice
.include filter.spice
* VOUT's load is the ADC's sampling capacitor, switched each clock (datasheet, "Connecting the filter").
.include adc_sampler.spice

* SIGNAL
* 0.4 V peak on signal ground from the mixer's 1 kOhm.
vin vin_source 0 sin(0.9 0.4 {1 / (256 * period)})
rin vin_source vin 1k
.include mode00.spice

* The first clock edge half a period in, 80 clocks to settle, 256 read, half a clock spare.
* Maximum step: 10 ns at 2 MHz and 1 MHz and 20 ns at 500 kHz. With the ADC's kick on VOUT, no
* step of the step check's ladders at ngspice's default reltol brings THD within a tenth of its
* margin of the converged reference, since the tolerance, not the step, sets the error: THD reads
* 3 to 13 dB worse (make step-check, signoff/pending). Reltol 3e-4 met the rule at 1 MHz and
* 500 kHz, but its CI run took 238 CPU minutes, the tone benches 94 of them against 35 before
* (doc/failures.md).
.param maxstep = 10n
* ngspice's own default; the converged reference of the step check takes it tighter (make step-check)
.param reltol = 1e-3
.option reltol = {reltol}
.option klu
.tran {maxstep} {337 * period} 0 {maxstep}
* Only what the control block writes is kept: saving every node cost the tone bench about 6 per cent of its run at tt.
.save v(vout) v(vin_source)
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata tone.txt v(vout) v(vin_source)
* the run's CPU time, for the log
shell $ROOT/tools/ngspice_cpu.sh
.endc
.end
