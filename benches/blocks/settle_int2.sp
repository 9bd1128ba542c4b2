* kulna-biquad settle_int2: second integrator's settling over its output range, test mode 10

.include ../supplies.spice

* CLOCK, MODE AND INPUT
* Times scale with the clock period; scale = 2 is the reference, as in settle_int1.
* Clock k falls at 500 ns + k x 500 ns, where C2 takes VIN in mode 10. Reset ends in the middle
* of P2 of clock 3. VIN sits at SG + 0.4 V for the samples that end P1 of clocks 4 to 19 and at
* SG - 0.4 V for clocks 20 to 35, so A2 steps 44 mV up in P2 of clocks 4 to 19 (0.6 to 1.31 V)
* and down in 20 to 35.
.param scale = 1
vclk clk_source 0 pulse(0 {vdd} {250n * scale} 1n 1n {249n * scale} {500n * scale})
rclk clk_source clk 50
vin vin_source 0 pwl(0 0.9 {2125n * scale} 0.9 {2126n * scale} 1.3 {10125n * scale} 1.3
+ {10126n * scale} 0.5 {18125n * scale} 0.5 {18126n * scale} 0.9)
rin vin_source vin 1k
vmode1 mode1_source 0 {vdd}
rmode1 mode1_source mode1 1k
vmode0 mode0_source 0 0
rmode0 mode0_source mode0 1k
virst irst_source 0 pwl(0 {vdd} {2125n * scale} {vdd} {2126n * scale} 0)
rirst irst_source irst 1k

* LOADS
cadc vout 0 2p
ctester tout 0 10p

xdut vdd 0 vin vout sg vb iref clk mode1 mode0 irst tout kulna_biquad
.include ../../spice/kulna_biquad.spice

.option klu
* Maximum steps 5 ns and 10 ns at half the rate, from a step ladder at tt (2026-12-25, array,
* op-amps, bias and test mux extracted, run in bench model's folder): against 2 and 4 ns the
* mean residual moved from 0.01397 to 0.01361 % (integrator 1) and from 0.00551 to 0.00578 %
* (integrator 2), and the worst step from 0.0267 to 0.0257 % and from 0.0244 to 0.0208 %; at
* 10 and 20 ns integrator 2's mean moved to 0.00639 %, for no further saving (CPU 23 and 37 s
* against 22 and 40 s; 31 and 59 s at 2 and 4 ns).
* Only what the control block reads and writes is kept: saving every node cost the tone bench about 6 per cent
* of its run at tt.
.save v(vout)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 18.7u
wrdata settle_int2_fast.txt v(vout)
alterparam scale = 2
reset
tran 10n 37.4u
wrdata settle_int2_slow.txt v(vout)
* the run's CPU time, for the log
shell $ROOT/tools/ngspice_cpu.sh
.endc
.end
