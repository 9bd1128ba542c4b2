* kulna-biquad supply: average supply current with the clock running

.include supplies.spice
.include dut.spice

* SIGNAL
vin vin_source 0 sin(0.9 0.4 7.8125k)
rin vin_source vin 1k
.include mode00.spice

* Maximum step by the convergence check (make step-check)
.param maxstep = 40n
.option klu
.tran {maxstep} 20.5u 0 {maxstep}
* Only what the control block writes is kept: saving every node cost the tone bench about 6 per cent of its run at tt.
.save i(vdd)
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata supply.txt i(vdd)
* the run's CPU time, for the log
shell $ROOT/tools/ngspice_cpu.sh
.endc
.end
