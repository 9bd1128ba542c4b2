* kulna-biquad edges: 10 to 90 % rise and fall of every switch control at the array's pins

.include supplies.spice
.include dut.spice

* SIGNAL
vin vin_source 0 0.9
rin vin_source vin 1k
.include mode00.spice

* Clock edges of the fifth clock, after reset.
.option klu
.tran 0.05n 2.8u 0 0.1n
.control
set num_threads=1
run
let fastest = 1000
let slowest = 0
foreach line k1 k1_b k2 k2_b k1e k1e_b k2e k2e_b l1 l1_b l2 l2_b l1e l1e_b l2e l2e_b n1 n1_b
  let level = v(xdut.xcore.$line) / v(vdd)
  meas tran rise_$line trig level val=0.1 rise=1 td=2.0u targ level val=0.9 rise=1 td=2.0u
  meas tran fall_$line trig level val=0.9 fall=1 td=2.0u targ level val=0.1 fall=1 td=2.0u
  let rise = rise_$line * 1e9
  let fall = fall_$line * 1e9
  if (rise <= 0) | (fall <= 0)
    echo "edges: no edge measured on $line"
    quit 1
  end
  echo "rise_{$line}_ns = $&rise"
  echo "fall_{$line}_ns = $&fall"
  if rise < fastest
    let fastest = rise
  end
  if fall < fastest
    let fastest = fall
  end
  if rise > slowest
    let slowest = rise
  end
  if fall > slowest
    let slowest = fall
  end
end
echo "edge_min_ns = $&fastest"
echo "edge_max_ns = $&slowest"

* TIMING
* Half-swing instants of the true lines; P2 ends at 2.25 us and P1 at 2.5 us.
foreach line k1 k2 k1e k2e l1 l2 l1e l2e n1
  let level = v(xdut.xcore.$line) / v(vdd)
  meas tran up_$line when level=0.5 rise=1 td=2.0u
  meas tran down_$line when level=0.5 fall=1 td=2.0u
end

* Each plate's switch of one phase opens before the other phase's closes.
let gaps = 1e9 * vector(10)
let gaps[0] = 1e9 * (up_k2 - down_k1)
let gaps[1] = 1e9 * (up_k1 - down_k2)
let gaps[2] = 1e9 * (up_k2e - down_k1e)
let gaps[3] = 1e9 * (up_k1e - down_k2e)
let gaps[4] = 1e9 * (up_l2 - down_l1)
let gaps[5] = 1e9 * (up_l1 - down_l2)
let gaps[6] = 1e9 * (up_l2e - down_l1e)
let gaps[7] = 1e9 * (up_l1e - down_l2e)
let gaps[8] = 1e9 * (up_k2 - down_n1)
let gaps[9] = 1e9 * (up_n1 - down_k2)
let nonoverlap_min = vecmin(gaps)
echo "nonoverlap_min_ns = $&nonoverlap_min"

* The VG-plate switch opens before the input-plate switch of its capacitor.
let leads = vector(5)
let leads[0] = 1e9 * (down_k1 - down_k1e)
let leads[1] = 1e9 * (down_k2 - down_k2e)
let leads[2] = 1e9 * (down_l1 - down_l1e)
let leads[3] = 1e9 * (down_l2 - down_l2e)
let leads[4] = 1e9 * (down_n1 - down_k1e)
let early_min = vecmin(leads)
let early_max = vecmax(leads)
echo "early_to_late_min_ns = $&early_min"
echo "early_to_late_max_ns = $&early_max"

* C3 joins VOUT to VG1 through P1 and leaves it when its VG1-side switch opens: L1E falls and
* L1E_B rises, each read at half swing from CLK's fall at the pin (2.5 us). The ADC's sampling
* capacitor may connect to VOUT only after this (datasheet, "Connecting the filter").
let clk_level = v(clk) / v(vdd)
meas tran down_clk when clk_level=0.5 fall=1 td=2.0u
let l1e_b_level = v(xdut.xcore.l1e_b) / v(vdd)
meas tran up_l1e_b when l1e_b_level=0.5 rise=1 td=2.0u
let c3_off_l1e = 1e9 * (down_l1e - down_clk)
let c3_off_l1e_b = 1e9 * (up_l1e_b - down_clk)
echo "c3_off_l1e_ns = $&c3_off_l1e"
echo "c3_off_l1e_b_ns = $&c3_off_l1e_b"
* the run's CPU time, for the log
shell $ROOT/tools/ngspice_cpu.sh
.endc
.end
