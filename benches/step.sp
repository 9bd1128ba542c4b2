* kulna-biquad step: test-mode step per clock of each integrator, run by the sequencer and read on TOUT

.include supplies.spice
.include dut.spice

* SEQUENCER
.include sequencer.spice

* TESTER
* Clock k rises at 250 ns + k x 500 ns, and BUSY with clock 6, the tester's clock 0.
* VIN follows the tester procedure from there: SG + 200 mV on the falling edge of clock 3, SG - 200 mV
* on that of clock 7 and SG on that of clock 11; then SG + 200 mV, SG - 200 mV and SG on the rising
* edges of clocks 20, 24 and 28, each with a 1 ns edge through the tester's 1 kOhm.
vin vin_source 0 pwl(0 0.9 5.0u 0.9 5.001u 1.1 7.0u 1.1 7.001u 0.7 9.0u 0.7 9.001u 0.9
+ 13.25u 0.9 13.251u 1.1 15.25u 1.1 15.251u 0.7 17.25u 0.7 17.251u 0.9)
rin vin_source vin 1k

* Maximum step by the convergence check (make step-check)
.param maxstep = 40n
.option klu
.tran {maxstep} 17.55u 0 {maxstep}
* Only what the control block writes is kept: saving every node cost the tone bench about 6 per cent of its run at tt.
.save v(tout) v(xdut.v1) v(vout) v(busy)
.control
set num_threads=1
shell iverilog -g2012 -o seq_port.vvp $ROOT/benches/cosim/seq_port.sv $ROOT/rtl/kulna_seq.sv
run
set wr_singlescale
set wr_vecnames
wrdata step.txt v(tout) v(xdut.v1) v(vout) v(busy)
* the run's CPU time, for the log
shell $ROOT/tools/ngspice_cpu.sh
.endc
.end
