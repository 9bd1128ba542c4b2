* kulna-biquad settle: first integrator's settling at the fall of P1E, in test mode 01

.include ../supplies.spice

* CLOCK, MODE AND INPUT
* Times scale with the clock period: scale = 1 is the 2 MHz clock, scale = 4 a clock four
* times slower, whose transfer has settled fully and serves as the reference.
* Clock k rises at 250 ns + k x 500 ns. Reset ends in the middle of P2 of clock 3; the input
* steps 0.4 V up for the sample of P2 of clock 4 and 0.4 V down for that of clock 6, so A1
* makes a 0.1 V step up in P1 of clock 5 and down in P1 of clock 7.
.param scale = 1
vclk clk_source 0 pulse(0 {vdd} {250n * scale} 1n 1n {249n * scale} {500n * scale})
rclk clk_source clk 50
vin vin_source 0 pwl(0 0.9 {2375n * scale} 0.9 {2376n * scale} 1.3 {2875n * scale} 1.3
+ {2876n * scale} 0.9 {3375n * scale} 0.9 {3376n * scale} 0.5 {3875n * scale} 0.5 {3876n * scale} 0.9)
rin vin_source vin 1k
vmode1 mode1_source 0 0
rmode1 mode1_source mode1 1k
vmode0 mode0_source 0 {vdd}
rmode0 mode0_source mode0 1k
virst irst_source 0 pwl(0 {vdd} {2125n * scale} {vdd} {2126n * scale} 0)
rirst irst_source irst 1k

* LOADS
cadc vout 0 2p
ctester tout 0 10p

xdut vdd 0 vin vout sg vb iref clk mode1 mode0 irst tout kulna_biquad
.include ../../spice/kulna_biquad.spice

.option klu
.control
set num_threads=1
* Results are kept in the const plot, which the second run leaves alone.
tran 2n 4.5u
meas tran up_before find v(xdut.v1) at=2.748u
meas tran up_after find v(xdut.v1) when v(xdut.xcore.k1e)=0.85 fall=1 td=2.8u
meas tran down_before find v(xdut.v1) at=3.748u
meas tran down_after find v(xdut.v1) when v(xdut.xcore.k1e)=0.85 fall=1 td=3.8u
setplot const
let fast_up = tran1.up_after - tran1.up_before
let fast_down = tran1.down_after - tran1.down_before
alterparam scale = 4
reset
tran 8n 18u
meas tran slow_up_before find v(xdut.v1) at=10.992u
meas tran slow_up_after find v(xdut.v1) when v(xdut.xcore.k1e)=0.85 fall=1 td=11.2u
meas tran slow_down_before find v(xdut.v1) at=14.992u
meas tran slow_down_after find v(xdut.v1) when v(xdut.xcore.k1e)=0.85 fall=1 td=15.2u
setplot const
let slow_up = tran2.slow_up_after - tran2.slow_up_before
let slow_down = tran2.slow_down_after - tran2.slow_down_before
let residual_up = 100 * (fast_up / slow_up - 1)
let residual_down = 100 * (fast_down / slow_down - 1)
let step_up_mv = 1e3 * fast_up
echo "step_up_mv = $&step_up_mv"
echo "residual_up_pct = $&residual_up"
echo "residual_down_pct = $&residual_down"
* the run's CPU time, for the log
shell $ROOT/tools/ngspice_cpu.sh
.endc
.end
