* kulna-biquad function: selectivity between 15.625 kHz and 125 kHz, whole filter

.include supplies.spice
.include dut.spice

* SIGNAL
* Two tones of 0.2 V peak on signal ground from the mixer's 1 kOhm; one record of 64 us holds
* one period of the low tone and eight of the high one.
vin vin_source vin_mid sin(0 0.2 125k)
vlow vin_mid 0 sin(0.9 0.2 15.625k)
rin vin_source vin 1k
.include mode00.spice

* Maximum step by the convergence check (make step-check)
.param maxstep = 40n
.option klu
.tran {maxstep} 104.5u 0 {maxstep}
* Only what the control block writes is kept: saving every node cost the tone bench about 6 per cent of its run at tt.
.save v(vout) v(vin_source)
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata function.txt v(vout) v(vin_source)
* the run's CPU time, for the log
shell $ROOT/tools/ngspice_cpu.sh
.endc
.end
