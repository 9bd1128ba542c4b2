* kulna-biquad loop states: phase margin of each op-amp in every phase, mode and under reset

.include loop_setup.spice

.control
set num_threads=1
* Loop counters and state tables live in the const plot, which every analysis leaves alone.
op
let supply = v(vdd)
setplot const
let high = op1.supply
compose clocks values 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0
compose modes1 values 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1
compose modes0 values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1
compose resets values 0 0 0 0 1 1 1 1 0 0 0 0 1 1 1 1
set wr_singlescale
set wr_vecnames
let state = 0
while state < 16
  let setting = clocks[state] * high
  alter vclk dc = setting
  let setting = modes1[state] * high
  alter vmode1 dc = setting
  let setting = modes0[state] * high
  alter vmode0 dc = setting
  let setting = resets[state] * high
  alter virst dc = setting
  set tag = "$&state"
  foreach amp 1 2
    alter vprobe$amp acmag = 1
    ac dec 20 1k 1g
    wrdata loop_{$tag}_{$amp}_v.txt v(a{$amp}out) v(load{$amp}) i(vprobe$amp)
    alter vprobe$amp acmag = 0
    alter iprobe$amp acmag = 1
    ac dec 20 1k 1g
    wrdata loop_{$tag}_{$amp}_i.txt v(a{$amp}out) v(load{$amp}) i(vprobe$amp)
    alter iprobe$amp acmag = 0
    setplot const
  end
  let state = state + 1
end
* the run's CPU time, for the log
shell $ROOT/tools/ngspice_cpu.sh
.endc
.end
