* kulna-biquad ratios: charge-transfer capacitances of the array and each virtual ground's parasitic

* The array, its clock and mode logic, the op-amps' inputs and the wire estimates, in mode 00,
* with V1, VOUT, VG1 and VG2 held by bench sources at their operating levels.
* Each sampling branch is the charge it moves into its virtual ground a clock, per volt of its
* input from SG, with the clock running: VIN, V1 and VOUT in turn sit 0.2 V above and below SG
* for one measured clock each, and half the difference cancels injection. The charge is what
* reaches the virtual ground from the array: the held source's and the op-amp input's together.
* Couplings that a plate's node keeps to a virtual ground move no net charge over a clock, so
* they drop out. The integrating capacitors CA and
* CB are the capacitance from each output onto its virtual ground in its hold phase, where no
* sampling branch is on it, and each parasitic is all else on the virtual ground in its active
* phase. These come from a 100 kHz AC volt with the clock held, as do the direct couplings from
* V2 onto VG1 and from V1 onto VG2, which move a held output in the other integrator's phase.

.include ../supplies.spice

* CLOCK AND MODE
* Held by vclk for the AC runs, running from brun for the transfers: 2 MHz, rising at 125 ns +
* k x 500 ns with 1 ns edges. A pulse source's breakpoints drop ngspice to first order at every
* edge, and the charges need a tight reltol too: at ngspice's default the branches read up to
* 1.5 % apart, at 1e-4 0.2 to 0.4 % under the step bench's ratios, at 1e-5 within 0.05 % of them.
vclk clk_source clk_run 0
brun clk_run 0 v = {vdd} * (0.5 + 0.5 * tanh(100 * sin(2 * pi * 2e6 * (time - 125n))))
rclk clk_source clk 50
vmode mode_source 0 0
rmode1 mode_source mode1 1k
rmode0 mode_source mode0 1k
rirst mode_source irst 1k

* BLOCKS
xclock vdd 0 clk p1 p1_b p2 p2_b p1e p1e_b p2e p2e_b clkgen
xmode vdd 0 mode1 mode0 irst p1 p1_b p2 p2_b p1e p1e_b p2e p2e_b
+ k1 k1_b k2 k2_b k1e k1e_b k2e k2e_b l1 l1_b l2 l2_b l1e l1e_b l2e l2e_b
+ n1 n1_b t1 t1_b ra ra_b rb rb_b sel1 sel1_b sel2 sel2_b modectl
xarray vdd 0 vin sg vb v1 vg1 vout vg2
+ k1 k1_b k2 k2_b k1e k1e_b k2e k2e_b l1 l1_b l2 l2_b l1e l1e_b l2e l2e_b
+ n1 n1_b t1 t1_b ra ra_b rb rb_b sc_array
xbias vdd 0 iref vbp bias
* A 0 V source between each virtual ground and its op-amp's input meters the charge the op-amp
* input gives or takes as its output is stepped (found in the first design review's V10).
xa1 vdd 0 vb vg1_a1 v1 vbp ota
va1 vg1 vg1_a1 0
xa2 vdd 0 vb vg2_a2 vout vbp ota
va2 vg2 vg2_a2 0
xmux vdd 0 v1 vout tout sel1 sel1_b sel2 sel2_b testmux
xwires 0 vin vout sg vb vbp v1 vg1 vg2 tout
+ k1 k1_b k2 k2_b k1e k1e_b k2e k2e_b l1 l1_b l2 l2_b l1e l1e_b l2e l2e_b
+ n1 n1_b t1 t1_b ra ra_b rb rb_b sel1 sel1_b sel2 sel2_b
+ p1 p1_b p2 p2_b p1e p1e_b p2e p2e_b kulna_wires
.include ../../spice/kulna_wires.spice
ctester tout 0 10p

* HELD NODES
* Each level changes in the middle of P2 just before its measured clock, which starts with P1
* and ends with P2; the level holds through the P1 after it, so no change falls in a window.
vin vin_source 0 dc 0.9 ac 0 pwl(0 0.9 1500n 0.9 1501n 1.1 2500n 1.1 2501n 0.7 3500n 0.7 3501n 0.9)
rin vin_source vin 1k
vv1 v1 0 dc 0.9 ac 0 pwl(0 0.9 3500n 0.9 3501n 1.1 4500n 1.1 4501n 0.7 5500n 0.7 5501n 0.9)
vvout vout 0 dc 0.9 ac 0 pwl(0 0.9 5500n 0.9 5501n 1.1 6500n 1.1 6501n 0.7)
vvg1 vg1 0 dc 0.6 ac 0
vvg2 vg2 0 dc 0.6 ac 0

.option reltol=1e-5
.control
set num_threads=1
set noaskquit
op
let supply = v(vdd)
setplot const
let high = op1.supply
set omega = 628318.530718

* y_NODE_PHASE_GROUND: capacitance from NODE into virtual ground GROUND, in fF
alter vclk dc = high
alter vsg acmag = 1
ac lin 1 100k 100k
let found1 = 1e15 * abs(imag(i(vvg1))) / ($omega * abs(v(sg)))
let found2 = 1e15 * abs(imag(i(vvg2))) / ($omega * abs(v(sg)))
set y_sg_p1_1 = "$&found1"
set y_sg_p1_2 = "$&found2"
alter vsg acmag = 0
alter vv1 acmag = 1
ac lin 1 100k 100k
let found1 = 1e15 * abs(imag(i(vvg1))) / ($omega * abs(v(v1)))
let found2 = 1e15 * abs(imag(i(vvg2))) / ($omega * abs(v(v1)))
set y_v1_p1_1 = "$&found1"
set y_v1_p1_2 = "$&found2"
alter vv1 acmag = 0
alter vvout acmag = 1
ac lin 1 100k 100k
let found1 = 1e15 * abs(imag(i(vvg1))) / ($omega * abs(v(vout)))
let found2 = 1e15 * abs(imag(i(vvg2))) / ($omega * abs(v(vout)))
set y_vout_p1_1 = "$&found1"
set y_vout_p1_2 = "$&found2"
alter vvout acmag = 0
alter vvg1 acmag = 1
ac lin 1 100k 100k
let found1 = 1e15 * abs(imag(i(vvg1))) / ($omega * abs(v(vg1)))
let found2 = 1e15 * abs(imag(i(vvg2))) / ($omega * abs(v(vg1)))
set y_vg1_p1_1 = "$&found1"
set y_vg1_p1_2 = "$&found2"
alter vvg1 acmag = 0
alter vvg2 acmag = 1
ac lin 1 100k 100k
let found1 = 1e15 * abs(imag(i(vvg1))) / ($omega * abs(v(vg2)))
let found2 = 1e15 * abs(imag(i(vvg2))) / ($omega * abs(v(vg2)))
set y_vg2_p1_1 = "$&found1"
set y_vg2_p1_2 = "$&found2"
alter vvg2 acmag = 0

alter vclk dc = 0
alter vsg acmag = 1
ac lin 1 100k 100k
let found1 = 1e15 * abs(imag(i(vvg1))) / ($omega * abs(v(sg)))
let found2 = 1e15 * abs(imag(i(vvg2))) / ($omega * abs(v(sg)))
set y_sg_p2_1 = "$&found1"
set y_sg_p2_2 = "$&found2"
alter vsg acmag = 0
alter vv1 acmag = 1
ac lin 1 100k 100k
let found1 = 1e15 * abs(imag(i(vvg1))) / ($omega * abs(v(v1)))
let found2 = 1e15 * abs(imag(i(vvg2))) / ($omega * abs(v(v1)))
set y_v1_p2_1 = "$&found1"
set y_v1_p2_2 = "$&found2"
alter vv1 acmag = 0
alter vvout acmag = 1
ac lin 1 100k 100k
let found1 = 1e15 * abs(imag(i(vvg1))) / ($omega * abs(v(vout)))
let found2 = 1e15 * abs(imag(i(vvg2))) / ($omega * abs(v(vout)))
set y_vout_p2_1 = "$&found1"
set y_vout_p2_2 = "$&found2"
alter vvout acmag = 0
alter vvg1 acmag = 1
ac lin 1 100k 100k
let found1 = 1e15 * abs(imag(i(vvg1))) / ($omega * abs(v(vg1)))
let found2 = 1e15 * abs(imag(i(vvg2))) / ($omega * abs(v(vg1)))
set y_vg1_p2_1 = "$&found1"
set y_vg1_p2_2 = "$&found2"
alter vvg1 acmag = 0
alter vvg2 acmag = 1
ac lin 1 100k 100k
let found1 = 1e15 * abs(imag(i(vvg1))) / ($omega * abs(v(vg2)))
let found2 = 1e15 * abs(imag(i(vvg2))) / ($omega * abs(v(vg2)))
set y_vg2_p2_1 = "$&found1"
set y_vg2_p2_2 = "$&found2"
alter vvg2 acmag = 0

* TRANSFERS
* Each branch's charge is what reaches its virtual ground from the array: the held ground's
* charge and the op-amp input's together, so that the op-amp's own charge as its output steps
* is not counted in the branch.
alter vclk dc = 0
tran 1n 7.2u
let into1 = i(vvg1) + i(va1)
let into2 = i(vvg2) + i(va2)
meas tran q_vin_up integ into1 from=1625n to=2125n
meas tran q_vin_down integ into1 from=2625n to=3125n
meas tran q_v1_up integ into1 from=3625n to=4125n
meas tran q_v1_down integ into1 from=4625n to=5125n
meas tran q2_v1_up integ into2 from=3625n to=4125n
meas tran q2_v1_down integ into2 from=4625n to=5125n
meas tran q_vout_up integ into1 from=5625n to=6125n
meas tran q_vout_down integ into1 from=6625n to=7125n

* one clock a window, 0.4 V between the windows of a pair
let c1 = 1e15 * abs(q_vin_up - q_vin_down) / 0.4
let c4 = 1e15 * abs(q_v1_up - q_v1_down) / 0.4
let c2 = 1e15 * abs(q2_v1_up - q2_v1_down) / 0.4
let c3 = 1e15 * abs(q_vout_up - q_vout_down) / 0.4
let ca = $y_v1_p2_1
let cb = $y_vout_p1_2
let cp1 = $y_vg1_p1_1 - ca - c4 - c3 - c1
let cp2 = $y_vg2_p2_2 - cb - c2
echo "c1_ff = $&c1"
echo "c2_ff = $&c2"
echo "c3_ff = $&c3"
echo "c4_ff = $&c4"
echo "ca_ff = $&ca"
echo "cb_ff = $&cb"
echo "cp1_ff = $&cp1"
echo "cp2_ff = $&cp2"
* The direct couplings that move a held output: V2 onto VG1 and V1 onto VG2, each in P2, where
* no sampling plate joins V2 or V1 (C2's input plate sits on V1 in P1 and gives its charge back
* within the clock).
echo "c_vg1_v2_ff = $y_vout_p2_1"
echo "c_v1_vg2_ff = $y_v1_p2_2"
* the run's CPU time, for the log
shell $ROOT/tools/ngspice_cpu.sh
.endc
.end
