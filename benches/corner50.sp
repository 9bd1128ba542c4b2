* kulna-biquad corner50: gain at the corner, a 40th of the clock (50 kHz), 0.8 Vpp input

.include supplies.spice
.include dut.spice

* SIGNAL
vin vin_source 0 sin(0.9 0.4 {1 / (40 * period)})
rin vin_source vin 1k
.include mode00.spice

* The first clock edge half a period in, 80 clocks to settle, then the clocks read and half a
* clock spare.
.param read = 80
* Maximum step by the convergence check (make step-check)
.param maxstep = 40n
.option klu
.tran {maxstep} {(81 + read) * period} 0 {maxstep}
* Only what the control block writes is kept: saving every node cost the tone bench about 6 per cent of its run at tt.
.save v(vout) v(vin_source) v(xdut.v1)
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata corner50.txt v(vout) v(vin_source) v(xdut.v1)
* the run's CPU time, for the log
shell $ROOT/tools/ngspice_cpu.sh
.endc
.end
