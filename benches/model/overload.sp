* kulna-biquad overload: recovery after VOUT is driven to either end of its range

* The whole filter in mode 00 with its ADC and tester loads, from reset. Bench model
* (tcl/model.tcl) runs the model on the same stimulus (benches/model/overload_tb.sv) and reads
* VOUT 2 ns before each rising edge: the clocks to come within 1 mV and 0.2 mV of the level each
* window ends at, after each overload and after an in-range step of the same size.

.include ../supplies.spice
.include ../dut.spice

* STIMULUS
* Clock k rises at 250 ns + k x 500 ns; VIN changes in the middle of P1 of clock k, at
* 375 ns + k x 500 ns, before the P2 that samples it. IRST holds until the middle of P2 of
* clock 1. The swing's amplitude is 0.4 V, so each overload drives VIN 0.8 V from SG.
*   clock   3: VIN at VDD for 20 clocks, then SG (the coarse case: clocks to within 50 mV of SG)
*   clock  60: SG + 0.4 V, an in-range step up                       (80 clocks)
*   clock 140: SG + 0.8 V, VOUT driven to the top of its range       (40 clocks)
*   clock 180: back to SG + 0.4 V, a step down of 0.4 V               (80 clocks)
*   clock 260: SG, an in-range step down of 0.4 V                     (80 clocks)
*   clock 340: SG - 0.8 V, VOUT driven to the bottom of its range    (40 clocks)
*   clock 380: back to SG - 0.4 V, a step up of 0.4 V                 (80 clocks)
vin vin_source 0 pwl(0 0.9 1.875u 0.9 1.876u {vdd} 11.875u {vdd} 11.876u 0.9
+ 30.375u 0.9 30.376u 1.3 70.375u 1.3 70.376u 1.7 90.375u 1.7 90.376u 1.3
+ 130.375u 1.3 130.376u 0.9 170.375u 0.9 170.376u 0.1 190.375u 0.1 190.376u 0.5)
rin vin_source vin 1k
vmode mode_source 0 0
rmode1 mode_source mode1 1k
rmode0 mode_source mode0 1k
virst irst_source 0 pwl(0 {vdd} 1.125u {vdd} 1.126u 0)
rirst irst_source irst 1k

* The last read is 2 ns before the rise of clock 460.
.param maxstep = 40n
.option klu
.tran {maxstep} 230.26u 0 {maxstep}
* Only what the control block writes is kept.
.save v(vout) v(vin_source)
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata overload.txt v(vout) v(vin_source)
* the run's CPU time, for the log
shell $ROOT/tools/ngspice_cpu.sh
.endc
.end
