* switch on-resistance over the signal range

vdd vdd 0 {vdd}
vss vss 0 0
von on 0 {vdd}
voff off 0 0

* SWEPT NODE
* Each closed switch has its plate side held 1 mV above the swept node, bodies on the rails as in sc_array.
vnode node 0 0.9

* SIGNAL SWITCH
vsignal signalplate node 1m
xsignal node signalplate on off vss vdd sw_signal

* SG SWITCH
vsgswitch sgplate node 1m
xsg node sgplate on off vss vdd sw_sg

* VIRTUAL-GROUND SWITCH
vvg vgplate node 1m
xvg node vgplate on off vss vdd sw_vg

* ARRAY WITH EVERY SWITCH OPEN
* The switch cells are netlisted inside sc_array, so one array is placed to bring them in.
vsg sg 0 0.9
vvb vb 0 0.6
xarray vdd vss sg sg vb sg vb sg vb
+ off on off on off on off on off on off on off on off on off on off on off on off on
+ sc_array

.control
set num_threads=1
save i(vsignal) i(vsgswitch) i(vvg)
dc vnode 0.3 1.5 0.01
let ron_signal = -1m / i(vsignal)
let ron_sg = -1m / i(vsgswitch)
let ron_vg = -1m / i(vvg)
let peak_signal = vecmax(ron_signal)
let peak_sg = vecmax(ron_sg)
let peak_vg = vecmax(ron_vg)
meas dc mid_signal find ron_signal at=0.9
meas dc mid_sg find ron_sg at=0.9
meas dc mid_vg find ron_vg at=0.9
meas dc vb_vg find ron_vg at=0.6
let checks = vecmin(ron_signal) * vecmin(ron_sg) * vecmin(ron_vg)
if (checks <= 0) | (mid_signal <= 0) | (mid_sg <= 0) | (mid_vg <= 0) | (vb_vg <= 0)
  echo "tgate_ron: a resistance came out non-positive"
  quit 1
end
echo "ron_peak_sw_signal = $&peak_signal"
echo "ron_mid_sw_signal = $&mid_signal"
echo "ron_peak_sw_sg = $&peak_sg"
echo "ron_mid_sw_sg = $&mid_sg"
echo "ron_peak_sw_vg = $&peak_vg"
echo "ron_mid_sw_vg = $&mid_vg"
echo "ron_vb_sw_vg = $&vb_vg"
* the run's CPU time, for the log
shell $ROOT/tools/ngspice_cpu.sh
.endc
.end
