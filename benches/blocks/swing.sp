* kulna-biquad swing: each op-amp's usable output range closed loop, and an overload

* The whole filter in its test modes, each integrator stepped a clock at a time from its reset
* level to the top of its range and then to the bottom, in its own network with its own loads;
* then the filter in mode 00 with VIN driven to VDD for 20 clocks and back to SG. The model bench
* (tcl/model.tcl) reads each step against the steps around 0.9 V, and the clocks VOUT takes to
* recover after the overload.

.include ../supplies.spice
.include ../dut.spice

* WINDOWS
* Clock k rises at 250 ns + k x 500 ns; each input edge falls in the middle of the phase before
* the one that samples it.
* Integrator 1 (mode 01) from clock 0: reset until the middle of P2 of clock 1; VIN at SG + 200 mV
* (50 mV a clock) to the middle of P1 of clock 30, then SG - 200 mV to clock 71.
* Integrator 2 (mode 10) from the fall of clock 71: reset until the middle of P1 of clock 73; VIN
* at SG + 400 mV (44 mV a clock) to the middle of P2 of clock 103, then SG - 400 mV to clock 148.
* Overload (mode 00) from the fall of clock 148: reset until the middle of P2 of clock 150; VIN at
* VDD from the middle of P1 of clock 151 to that of clock 171, then SG to clock 211.
vin vin_source 0 pwl(0 1.1 15.375u 1.1 15.376u 0.7 35.75u 0.7 35.751u 1.3 52.125u 1.3 52.126u 0.5
+ 74.5u 0.5 74.501u 0.9 75.875u 0.9 75.876u {vdd} 85.875u {vdd} 85.876u 0.9)
rin vin_source vin 1k
vmode1 mode1_source 0 pwl(0 0 35.75u 0 35.751u {vdd} 74.5u {vdd} 74.501u 0)
rmode1 mode1_source mode1 1k
vmode0 mode0_source 0 pwl(0 {vdd} 35.75u {vdd} 35.751u 0)
rmode0 mode0_source mode0 1k
virst irst_source 0 pwl(0 {vdd} 1.125u {vdd} 1.126u 0 35.75u 0 35.751u {vdd} 36.875u {vdd} 36.876u 0
+ 74.5u 0 74.501u {vdd} 75.625u {vdd} 75.626u 0)
rirst irst_source irst 1k

.option klu
.tran 5n 106u 0 5n
* Only what the control block reads and writes is kept: saving every node cost the tone bench about 6 per cent
* of its run at tt.
.save v(xdut.v1) v(vout) v(vin_source)
.control
set num_threads=1
run
meas tran high avg v(vin_source) from=80u to=85u
echo "vin_high = $&high"
set wr_singlescale
set wr_vecnames
wrdata swing.txt v(xdut.v1) v(vout)
* the run's CPU time, for the log
shell $ROOT/tools/ngspice_cpu.sh
.endc
.end
