* testmux step onto the tester load

vdd vdd 0 {vdd}
vss vss 0 0

* OP-AMP OUTPUTS
* 50 Ohm stands for a closed-loop op-amp output.
vstep v1source 0 pwl(0 0.9 100n 0.9 101n 1.0)
rstep v1source v1 50
vhold v2source 0 0.9
rhold v2source v2 50

* SELECTS
vsel1 sel1source 0 {vdd}
rsel1 sel1source sel1 1k
vsel1b sel1bsource 0 0
rsel1b sel1bsource sel1_b 1k
vsel2 sel2source 0 0
rsel2 sel2source sel2 1k
vsel2b sel2bsource 0 {vdd}
rsel2b sel2bsource sel2_b 1k

xmux vdd vss v1 v2 tout sel1 sel1_b sel2 sel2_b testmux
ctester tout 0 10p

* RESISTANCE COPY
* TOUT forced 1 mV above V1 at 0.9 V
vflat flat 0 0.9
vforce forced flat 1m
xflat vdd vss flat v2 forced sel1 sel1_b sel2 sel2_b testmux

* OFF-LEG LEAKAGE
* Mode 11 selects V2; V1 sits 0.9 V below or above it, each from a 50 Ohm op-amp output, and
* TOUT carries only the tester's capacitance, so at DC any current through the off leg shows
* as TOUT - V2.
vlow_v1 low_v1_source 0 0.45
rlow_v1 low_v1_source low_v1 50
vlow_v2 low_v2_source 0 1.35
rlow_v2 low_v2_source low_v2 50
xlow vdd vss low_v1 low_v2 low_tout sel2 sel2_b sel1 sel1_b testmux
clow low_tout 0 10p
vhigh_v1 high_v1_source 0 1.35
rhigh_v1 high_v1_source high_v1 50
vhigh_v2 high_v2_source 0 0.45
rhigh_v2 high_v2_source high_v2 50
xhigh vdd vss high_v1 high_v2 high_tout sel2 sel2_b sel1 sel1_b testmux
chigh high_tout 0 10p

.control
set num_threads=1
save v(tout) i(vforce) v(low_tout) v(low_v2) v(high_tout) v(high_v2) i(vlow_v1) i(vhigh_v1)
tran 0.1n 1.2u 0 0.2n
let final = v(tout)[length(v(tout)) - 1]
let step = final - 0.9
let error = abs(v(tout) - final)
meas tran settle_at when error=1e-4 cross=last
let settle_ns = (settle_at - 100n) * 1e9
op
let mux_ohm = -1m / i(vforce)
let step = tran1.step
let settle_ns = tran1.settle_ns
if (abs(step - 0.1) > 0.005) | (settle_ns <= 0) | (settle_ns > 1000)
  echo "testmux_tr: step $&step V or settling $&settle_ns ns out of range"
  quit 1
end
if (mux_ohm <= 0) | (mux_ohm > 1e6)
  echo "testmux_tr: resistance $&mux_ohm out of range"
  quit 1
end
let error_low = 1e3 * (v(low_tout) - v(low_v2))
let error_high = 1e3 * (v(high_tout) - v(high_v2))
let leak_low = 1e6 * i(vlow_v1)
let leak_high = 1e6 * i(vhigh_v1)
echo "mux_ohm = $&mux_ohm"
echo "mux_error_v1_below_mv = $&error_low"
echo "mux_error_v1_above_mv = $&error_high"
echo "off_leg_ua_v1_below = $&leak_low"
echo "off_leg_ua_v1_above = $&leak_high"
echo "settle_ns = $&settle_ns"
* the run's CPU time, for the log
shell $ROOT/tools/ngspice_cpu.sh
.endc
.end
