* kulna-biquad feedthrough: VIN to VOUT past the sampling, with the clock held in each phase

.include supplies.spice

* CLOCK AND MODE HELD
vclk clk_source 0 0
rclk clk_source clk 50
vmode mode_source 0 0
rmode1 mode_source mode1 1k
rmode0 mode_source mode0 1k
rirst mode_source irst 1k

* SIGNAL AND LOADS
vin vin_source 0 dc 0.9 ac 1
rin vin_source vin 1k
cadc vout 0 2p
ctester tout 0 10p

xdut vdd 0 vin vout sg vb iref clk mode1 mode0 irst tout v1 v1 vout vg1 vg2 kulna_core
.include ../spice/kulna_biquad.spice

* With the switches held an integrator has no DC feedback: 1 GOhm from each output to its
* virtual ground, with 0.3 nA drawn from the virtual ground, holds the output at 0.9 V.
rdc1 v1 vg1 1g
idc1 vg1 0 0.3n
rdc2 vout vg2 1g
idc2 vg2 0 0.3n

.control
set num_threads=1
set noaskquit
op
let supply = v(vdd)
setplot const
let high = op1.supply
foreach phase 1 2
  if $phase = 1
    alter vclk dc = high
  else
    alter vclk dc = 0
  end
  foreach frequency 125k 500k
    ac lin 1 $frequency $frequency
    let gain = db(v(vout) / v(vin_source))
    echo "feedthrough_p{$phase}_{$frequency}_db = $&gain"
    setplot const
  end
end
* the run's CPU time, for the log
shell $ROOT/tools/ngspice_cpu.sh
.endc
.end
