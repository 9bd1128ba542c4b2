* kulna-biquad loop benches: the filter core with its op-amps opened at their outputs
.include supplies.spice

* CLOCK, MODE AND RESET HELD
* The clock is held high (P1) or low (P2) and the mode and reset pins are set for each of
* sixteen states: the four modes with IRST low and with IRST high, in each phase.
vclk clk_source 0 0
rclk clk_source clk 50
vmode1 mode1_source 0 0
rmode1 mode1_source mode1 1k
vmode0 mode0_source 0 0
rmode0 mode0_source mode0 1k
virst irst_source 0 0
rirst irst_source irst 1k

* SIGNAL AND LOADS
rin sg_source vin 1k
cadc load2 0 2p
ctester tout 0 10p

xdut vdd 0 vin load2 sg vb iref clk mode1 mode0 irst tout a1out load1 a2out vg1 vg2 kulna_core
.include ../spice/kulna_biquad.spice

* LOOP PROBES
* Each op-amp's output is opened from the net it drives (load1 is V1, load2 is VOUT)
* by a 0 V source (voltage injection)
* with a current source into the driven side (current injection).
vprobe1 a1out load1 dc 0 ac 0
iprobe1 0 load1 dc 0 ac 0
vprobe2 a2out load2 dc 0 ac 0
iprobe2 0 load2 dc 0 ac 0

* OPERATING POINT
* With the switches held, an integrator has no DC feedback. 1 GOhm from each output to its
* virtual ground, with (level - 0.6 V) / 1 GOhm drawn from the virtual ground, holds the output
* at level (0.9 V, 0.3 nA); the pole this adds lies below 1 Hz.
.param level = 0.9
rdc1 load1 vg1 1g
idc1 vg1 0 {(level - 0.6) * 1n}
rdc2 load2 vg2 1g
idc2 vg2 0 {(level - 0.6) * 1n}

* STARTING GUESS
* Each op-amp holds its virtual ground at VB in every state, so the operating point's Newton
* iteration starts there. Without it each state's operating point took 547 iterations of gmin
* stepping at tt, with it 40; a node set moves only the start, and every state's margin read the
* same at three corners (doc/records/loop_nodeset.txt). No node of the clock generator or the
* mode logic is set.
.nodeset v(vg1)=0.6 v(vg2)=0.6

