* kulna-biquad leakage: the clock stopped in one phase, and the held outputs' drift with the
* current into each virtual ground (review item W1)

.include supplies.spice

* CLOCK
* 2 MHz for 100 clocks from a 50 Ohm driver with 1 ns edges, then stopped: low (P2 held: A2
* active, A1 holding V1) when hold = 0, high (P1 held: A1 active, A2 holding VOUT) when hold = 1.
* The second source adds the last rise half a period after the last fall.
.param period = 500n
.param clocks = 100
.param hold = 0
vclk clk_run 0 pulse(0 {vdd} {period / 2} 1n 1n {period / 2 - 1n} {period} {clocks})
vstop clk_source clk_run pwl(0 0 {clocks * period + period / 2} 0 {clocks * period + period / 2 + 1n} {hold * vdd})
rclk clk_source clk 50

* SIGNAL
* VIN at a DC level from the mixer's 1 kOhm, so both outputs settle near it before the stop.
.param level = 1.3
vin vin_source 0 {level}
rin vin_source vin 1k
.include mode00.spice

* LOADS
cadc vout 0 2p
ctester tout 0 10p

* METER
* A known current into each virtual ground in turn calibrates the drift: 1 nA into VG1 from 20 us
* after the stop, moved to VG2 from 37 us (10 ns edges). The drift with no current in the first
* window, against the drift each known current adds, gives the current that flows there on its
* own (tcl/leakage.tcl).
.param stop = {clocks * period + period / 2}
.param meter = 1n
imeter1 0 vg1 pwl(0 0 {stop + 20u} 0 {stop + 20.01u} {meter} {stop + 37u} {meter} {stop + 37.01u} 0)
imeter2 0 vg2 pwl(0 0 {stop + 37u} 0 {stop + 37.01u} {meter})

* The core with its virtual grounds brought out, each op-amp driving its own net as in kulna_biquad.
xdut vdd 0 vin vout sg vb iref clk mode1 mode0 irst tout v1 v1 vout vg1 vg2 kulna_core
.include ../spice/kulna_biquad.spice

* A drift of tens of microvolts over tens of microseconds needs charge kept to well under a
* femtocoulomb: reltol 1e-5 as the ratio deck takes it.
.option reltol = 1e-5
.option klu
.param maxstep = 20n
.tran {maxstep} {stop + 54u} 0 {maxstep}
.save v(v1) v(vout) v(clk)
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata leakage.txt v(v1) v(vout) v(clk)
* the run's CPU time, for the log
shell $ROOT/tools/ngspice_cpu.sh
.endc
.end
