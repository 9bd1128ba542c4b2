* clkgen and modectl into the switch-gate loads, mode 00 then mode 01

vdd vdd 0 {vdd}
vss vss 0 0

* LOAD BIASES
* The load pfets' n-wells have their own source, so the supply current is that of clkgen and modectl.
vwell well 0 {vdd}
vsg sg 0 0.9

* CLOCK
vclock clocksource 0 pulse(0 {vdd} 100n 1n 1n 249n 500n)
rclock clocksource clk 50

* MODE INPUTS
* MODE0 rises with the fifth clock edge, as the sequencer drives it.
vmode1 mode1source 0 0
rmode1 mode1source mode1 1k
vmode0 mode0source 0 pwl(0 0 2.1u 0 2.101u {vdd})
rmode0 mode0source mode0 1k
virst irstsource 0 0
rirst irstsource irst 1k

xclock vdd vss clk p1 p1_b p2 p2_b p1e p1e_b p2e p2e_b clkgen
xmode vdd vss mode1 mode0 irst p1 p1_b p2 p2_b p1e p1e_b p2e p2e_b
+ k1 k1_b k2 k2_b k1e k1e_b k2e k2e_b l1 l1_b l2 l2_b l1e l1e_b l2e l2e_b
+ n1 n1_b t1 t1_b ra ra_b rb rb_b sel1 sel1_b sel2 sel2_b modectl

* SWITCH GATE LOADS
* One switch of the array: nfet_01v8_lvt 10/0.15 on the true phase, pfet_01v8 20/0.15 on the complement,
* channel at SG. Each output also gets 20 fF of estimated wire.
.subckt switch_gates on on_b sg well
xn sg on sg 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xp sg on_b sg well sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
.ends

.subckt wire on on_b
cwire on 0 20f
cwireb on_b 0 20f
.ends

* three switches each
xk1a k1 k1_b sg well switch_gates
xk1b k1 k1_b sg well switch_gates
xk1c k1 k1_b sg well switch_gates
xk1w k1 k1_b wire
xk2a k2 k2_b sg well switch_gates
xk2b k2 k2_b sg well switch_gates
xk2c k2 k2_b sg well switch_gates
xk2w k2 k2_b wire
xk1ea k1e k1e_b sg well switch_gates
xk1eb k1e k1e_b sg well switch_gates
xk1ec k1e k1e_b sg well switch_gates
xk1ew k1e k1e_b wire
xk2ea k2e k2e_b sg well switch_gates
xk2eb k2e k2e_b sg well switch_gates
xk2ec k2e k2e_b sg well switch_gates
xk2ew k2e k2e_b wire

* two switches each
xl1a l1 l1_b sg well switch_gates
xl1b l1 l1_b sg well switch_gates
xl1w l1 l1_b wire
xl2a l2 l2_b sg well switch_gates
xl2b l2 l2_b sg well switch_gates
xl2w l2 l2_b wire
xl1ea l1e l1e_b sg well switch_gates
xl1eb l1e l1e_b sg well switch_gates
xl1ew l1e l1e_b wire
xl2ea l2e l2e_b sg well switch_gates
xl2eb l2e l2e_b sg well switch_gates
xl2ew l2e l2e_b wire

* one switch each
xn1a n1 n1_b sg well switch_gates
xn1w n1 n1_b wire
xt1a t1 t1_b sg well switch_gates
xt1w t1 t1_b wire
xraa ra ra_b sg well switch_gates
xraw ra ra_b wire
xrba rb rb_b sg well switch_gates
xrbw rb rb_b wire

* test mux switches, twice the size
xsel1a sel1 sel1_b sg well switch_gates
xsel1b sel1 sel1_b sg well switch_gates
xsel1w sel1 sel1_b wire
xsel2a sel2 sel2_b sg well switch_gates
xsel2b sel2 sel2_b sg well switch_gates
xsel2w sel2 sel2_b wire

.control
set num_threads=1
save v(vdd) i(vdd) v(p1) v(p1_b) v(p2) v(p2_b) v(p1e) v(p1e_b) v(p2e) v(p2e_b)
+ v(k1) v(k1_b) v(k2) v(k2_b) v(k1e) v(k1e_b) v(k2e) v(k2e_b)
+ v(l1) v(l1_b) v(l2) v(l2_b) v(l1e) v(l1e_b) v(l2e) v(l2e_b) v(n1) v(n1_b)
+ v(t1) v(ra) v(rb) v(rb_b) v(sel1) v(sel1_b) v(sel2)
tran 0.1n 3.2u
let failed = 0
let supply = mean(v(vdd))
let low = 0.1 * supply
let middle = 0.5 * supply
let high = 0.9 * supply

* EDGES AND SKEW
* The third clock period, from the CLK rise at 1.1 us, in mode 00.
let edge_max = 0
let edge_min = 1
foreach out k1 k1_b k2 k2_b k1e k1e_b k2e k2e_b l1 l1_b l2 l2_b l1e l1e_b l2e l2e_b n1 n1_b
  let rise = -1
  let fall = -1
  meas tran rise trig v($out) val=$&low rise=1 targ v($out) val=$&high rise=1 from=1.1u
  meas tran fall trig v($out) val=$&high fall=1 targ v($out) val=$&low fall=1 from=1.1u
  if (rise <= 0) | (fall <= 0)
    echo "clkgen_tr: no edge on $out"
    let failed = 1
  end
  if rise > edge_max
    let edge_max = rise
  end
  if fall > edge_max
    let edge_max = fall
  end
  if rise < edge_min
    let edge_min = rise
  end
  if fall < edge_min
    let edge_min = fall
  end
end

let skew_max = 0
foreach out p1 p2 p1e p2e k1 k2 k1e k2e l1 l2 l1e l2e n1
  let true_rise = -1
  let true_fall = -1
  let complement_rise = -1
  let complement_fall = -1
  meas tran true_rise when v($out)=$&middle rise=1 from=1.1u
  meas tran true_fall when v($out)=$&middle fall=1 from=1.1u
  meas tran complement_rise when v({$out}_b)=$&middle rise=1 from=1.1u
  meas tran complement_fall when v({$out}_b)=$&middle fall=1 from=1.1u
  if (true_rise <= 0) | (true_fall <= 0) | (complement_rise <= 0) | (complement_fall <= 0)
    echo "clkgen_tr: no crossing on $out"
    let failed = 1
  end
  if (abs(true_rise - complement_fall)) > skew_max
    let skew_max = abs(true_rise - complement_fall)
  end
  if (abs(true_fall - complement_rise)) > skew_max
    let skew_max = abs(true_fall - complement_rise)
  end
end

* PHASE CROSSINGS
* Taken at the clkgen outputs, then at the modectl outputs; the worst of the two is printed.
let nonoverlap_12 = 1
let nonoverlap_21 = 1
let early_fall_1 = 1
let early_fall_2 = 1
let early_fall_max = 0
foreach level 1 2
  if $level = 1
    set late1 = ( p1 )
    set early1 = ( p1e )
    set late2 = ( p2 )
    set early2 = ( p2e )
  else
    set late1 = ( k1 l1 n1 )
    set early1 = ( k1e l1e )
    set late2 = ( k2 l2 )
    set early2 = ( k2e l2e )
  end
  let late1_fall_first = 1
  let late1_fall_last = 0
  let early1_fall_first = 1
  let early1_fall_last = 0
  let phase1_rise_first = 1
  let late2_fall_first = 1
  let late2_fall_last = 0
  let early2_fall_first = 1
  let early2_fall_last = 0
  let phase2_rise_first = 1
  foreach out $late1
    let falling = -1
    let rising = -1
    meas tran falling when v($out)=$&middle fall=1 from=1.1u
    meas tran rising when v($out)=$&middle rise=1 from=1.1u
    if (falling <= 0) | (rising <= 0)
      let failed = 1
    end
    if falling < late1_fall_first
      let late1_fall_first = falling
    end
    if falling > late1_fall_last
      let late1_fall_last = falling
    end
    if rising < phase1_rise_first
      let phase1_rise_first = rising
    end
  end
  foreach out $early1
    let falling = -1
    let rising = -1
    meas tran falling when v($out)=$&middle fall=1 from=1.1u
    meas tran rising when v($out)=$&middle rise=1 from=1.1u
    if (falling <= 0) | (rising <= 0)
      let failed = 1
    end
    if falling < early1_fall_first
      let early1_fall_first = falling
    end
    if falling > early1_fall_last
      let early1_fall_last = falling
    end
    if rising < phase1_rise_first
      let phase1_rise_first = rising
    end
  end
  foreach out $late2
    let falling = -1
    let rising = -1
    meas tran falling when v($out)=$&middle fall=1 from=1.1u
    meas tran rising when v($out)=$&middle rise=1 from=1.1u
    if (falling <= 0) | (rising <= 0)
      let failed = 1
    end
    if falling < late2_fall_first
      let late2_fall_first = falling
    end
    if falling > late2_fall_last
      let late2_fall_last = falling
    end
    if rising < phase2_rise_first
      let phase2_rise_first = rising
    end
  end
  foreach out $early2
    let falling = -1
    let rising = -1
    meas tran falling when v($out)=$&middle fall=1 from=1.1u
    meas tran rising when v($out)=$&middle rise=1 from=1.1u
    if (falling <= 0) | (rising <= 0)
      let failed = 1
    end
    if falling < early2_fall_first
      let early2_fall_first = falling
    end
    if falling > early2_fall_last
      let early2_fall_last = falling
    end
    if rising < phase2_rise_first
      let phase2_rise_first = rising
    end
  end
  if (phase2_rise_first - late1_fall_last) < nonoverlap_12
    let nonoverlap_12 = phase2_rise_first - late1_fall_last
  end
  if (phase1_rise_first - late2_fall_last) < nonoverlap_21
    let nonoverlap_21 = phase1_rise_first - late2_fall_last
  end
  if (late1_fall_first - early1_fall_last) < early_fall_1
    let early_fall_1 = late1_fall_first - early1_fall_last
  end
  if (late2_fall_first - early2_fall_last) < early_fall_2
    let early_fall_2 = late2_fall_first - early2_fall_last
  end
  if (late1_fall_last - early1_fall_first) > early_fall_max
    let early_fall_max = late1_fall_last - early1_fall_first
  end
  if (late2_fall_last - early2_fall_first) > early_fall_max
    let early_fall_max = late2_fall_last - early2_fall_first
  end
end

* SUPPLY CURRENT
* Two whole clock periods in mode 00.
let supply_current = 0
meas tran supply_current avg i(vdd) from=1.1u to=2.1u
let idd = -supply_current

* MODE 01
let l1_max = -1
let l1e_max = -1
let l2_min = -1
let rb_min = -1
let sel1_min = -1
let ra_max = -1
meas tran l1_max max v(l1) from=2.4u to=3.2u
meas tran l1e_max max v(l1e) from=2.4u to=3.2u
meas tran l2_min min v(l2) from=2.4u to=3.2u
meas tran rb_min min v(rb) from=2.4u to=3.2u
meas tran sel1_min min v(sel1) from=2.4u to=3.2u
meas tran ra_max max v(ra) from=2.4u to=3.2u
if (l1_max < -0.5) | (l1e_max < -0.5) | (l2_min < -0.5) | (rb_min < -0.5) | (sel1_min < -0.5) | (ra_max < -0.5)
  let failed = 1
end

if (failed > 0) | (nonoverlap_12 <= 0) | (nonoverlap_21 <= 0) | (early_fall_1 <= 0) | (early_fall_2 <= 0) | (idd <= 0)
  echo "clkgen_tr: a measurement failed or the phases overlap"
  quit 1
end

let nonoverlap_12_ns = nonoverlap_12 * 1e9
let nonoverlap_21_ns = nonoverlap_21 * 1e9
let early_fall_1_ns = early_fall_1 * 1e9
let early_fall_2_ns = early_fall_2 * 1e9
let early_fall_max_ns = early_fall_max * 1e9
let edge_max_ns = edge_max * 1e9
let edge_min_ns = edge_min * 1e9
let skew_max_ns = skew_max * 1e9
let idd_ua = idd * 1e6
let mode01_l1_max_v = l1_max
if l1e_max > l1_max
  let mode01_l1_max_v = l1e_max
end
let mode01_l2_min_v = l2_min
let mode01_rb_min_v = rb_min
let mode01_sel1_min_v = sel1_min
let mode01_ra_max_v = ra_max
echo "nonoverlap_12_ns = $&nonoverlap_12_ns"
echo "nonoverlap_21_ns = $&nonoverlap_21_ns"
echo "early_fall_1_ns = $&early_fall_1_ns"
echo "early_fall_2_ns = $&early_fall_2_ns"
echo "early_fall_max_ns = $&early_fall_max_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "edge_min_ns = $&edge_min_ns"
echo "skew_max_ns = $&skew_max_ns"
echo "idd_ua = $&idd_ua"
echo "mode01_l1_max_v = $&mode01_l1_max_v"
echo "mode01_l2_min_v = $&mode01_l2_min_v"
echo "mode01_rb_min_v = $&mode01_rb_min_v"
echo "mode01_sel1_min_v = $&mode01_sel1_min_v"
echo "mode01_ra_max_v = $&mode01_ra_max_v"
* the run's CPU time, for the log
shell $ROOT/tools/ngspice_cpu.sh
.endc
.end
