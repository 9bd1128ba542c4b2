* kulna-biquad loop: phase margin of each op-amp in its worst states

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

* WORST STATES
* Each op-amp's worst state and every state within 3 degrees of it at any corner, by index into
* the table above, with the drawn op-amps extracted: A1 in P1 under IRST in modes 00, 01 and 11;
* A2 under IRST in P1 in modes 00 and 11 and in P2 in every mode, and in P2 in mode 01 without it
* (bench loop_states at tt, ss_cold and ff_hot). Bench loop_states runs all sixteen nominally and
* counts any state near the worst that this list leaves out.
compose picks values 4 5 7 4 7 9 12 13 14 15
compose amps values 1 1 1 2 2 2 2 2 2 2
set wr_singlescale
set wr_vecnames
let pair = 0
while pair < length(picks)
  let state = picks[pair]
  let setting = clocks[state] * high
  alter vclk dc = setting
  let setting = modes1[state] * high
  alter vmode1 dc = setting
  let setting = modes0[state] * high
  alter vmode0 dc = setting
  let setting = resets[state] * high
  alter virst dc = setting
  set tag = "$&state"
  let which = amps[pair]
  set amp = "$&which"
  alter vprobe$amp acmag = 1
  ac dec 20 1k 1g
  wrdata loop_{$tag}_{$amp}_v.txt v(a{$amp}out) v(load{$amp}) i(vprobe$amp)
  alter vprobe$amp acmag = 0
  alter iprobe$amp acmag = 1
  ac dec 20 1k 1g
  wrdata loop_{$tag}_{$amp}_i.txt v(a{$amp}out) v(load{$amp}) i(vprobe$amp)
  alter iprobe$amp acmag = 0
  setplot const
  let pair = pair + 1
end
* the run's CPU time, for the log
shell $ROOT/tools/ngspice_cpu.sh
.endc
.end
