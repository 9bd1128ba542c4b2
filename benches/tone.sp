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
* Maximum step: the step check (make step-check) keeps 2.5 ns at 2 MHz, since 5 ns reads THD at
* ff_hot 2.82 dB from the converged reference against a tenth of the margin of 2.75 dB; 10 ns
* reads 2.0 dB from it and 1 MHz and 500 kHz keep 20 ns, so the rows keep 10 ns and
* signoff/pending lists the miss.
.param maxstep = 10n
* Three times tighter than ngspice's default of 1e-3: with the ADC's kick on VOUT each clock, THD at
* 1e-3 read 3 to 13 dB worse than the converged reference at every clock (doc/failures.md); the
* converged reference of the step check takes it tighter still (make step-check)
.param reltol = 3e-4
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
