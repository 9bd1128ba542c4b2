* kulna-biquad closed_loop: the tester's third window (mode 11, VOUT on TOUT), run by the sequencer

.include supplies.spice
.include dut.spice

* SEQUENCER
.include sequencer.spice

* TESTER
* Clock k rises at 250 ns + k x 500 ns, and BUSY with clock 6, the tester's clock 0; mode 11 runs
* from the tester's clock 32 (19.25 us) for 512 clocks. VIN is SG until then; from clock 32 a
* 7.8125 kHz tone of 0.4 V peak (96 clocks to settle, then one coherent period of 256 clocks read
* from clock 128), and from clock 384 (195.25 us) a 50 kHz tone of 0.4 V peak (80 clocks to settle,
* then two periods of 40 clocks read from clock 464). The tester's generator drives through 1 kOhm.
bvin vin_source 0 v = 0.9 + 0.4 * u(time - 19.25u) * u(195.25u - time) * sin(2 * pi * 7812.5 * (time - 19.25u))
+ + 0.4 * u(time - 195.25u) * sin(2 * pi * 50k * (time - 195.25u))
rin vin_source vin 1k

.option klu
.tran 5n 275.5u 0 5n
.control
set num_threads=1
shell iverilog -g2012 -o seq_port.vvp $ROOT/benches/cosim/seq_port.sv $ROOT/rtl/kulna_seq.sv
run
set wr_singlescale
set wr_vecnames
wrdata closed_loop.txt v(tout) v(vin_source) v(busy)
* the run's CPU time, for the log
shell $ROOT/tools/ngspice_cpu.sh
.endc
.end
