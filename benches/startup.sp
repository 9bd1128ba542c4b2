* kulna-biquad startup: supply ramp over 10 us with the clock running, no reset

* SUPPLIES
* Supply, references and bias current ramp together; the clock runs at full swing throughout.
vdd vdd 0 pwl(0 0 10u {vdd})
vsg sg_source 0 pwl(0 0 10u 0.9)
rsg sg_source sg 10
vvb vb_source 0 pwl(0 0 10u 0.6)
rvb vb_source vb 10
iref iref 0 pwl(0 0 10u 10u)

.include dut.spice

* SIGNAL AND MODE
* No signal: the input rests on signal ground, and IRST is never raised.
rin sg_source vin 1k
vmode mode_source 0 0
rmode1 mode_source mode1 1k
rmode0 mode_source mode0 1k
rirst mode_source irst 1k

* Maximum step by the convergence check (make step-check)
.param maxstep = 40n
.option klu
.tran {maxstep} 60.5u 0 {maxstep}
* Only what the control block writes is kept: saving every node cost the tone bench about 6 per cent of its run at tt.
.save v(vout)
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vout)
* the run's CPU time, for the log
shell $ROOT/tools/ngspice_cpu.sh
.endc
.end
