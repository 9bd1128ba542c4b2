* kulna-biquad alias: a blocker at fclk - fold from the mixer's 1 kOhm, read where it folds in
* the channel (review item W7)

.include supplies.spice
.include dut.spice

* SIGNAL
* 0.4 V peak on signal ground at the clock's frequency less the fold (20 or 50 kHz).
.param fold = 20k
vin vin_source 0 sin(0.9 0.4 {1 / period - fold})
rin vin_source vin 1k
.include mode00.spice

* The first clock edge half a period in, 80 clocks to settle, 200 read, half a clock spare.
* The maximum step holds 50 points on a cycle of the blocker (10 ns at 2 MHz); the row benches
* sample a tone 40 to 256 times slower.
.param maxstep = {period / 50}
.option klu
.tran {maxstep} {281 * period} 0 {maxstep}
.save v(vout) v(vin_source)
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata alias.txt v(vout) v(vin_source)
* the run's CPU time, for the log
shell $ROOT/tools/ngspice_cpu.sh
.endc
.end
