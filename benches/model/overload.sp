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
*   clock  60: SG + 0.4 V, an in-range step up                       (100 clocks)
*   clock 160: SG + 0.8 V, VOUT driven to the top of its range       (40 clocks)
*   clock 200: back to SG + 0.4 V, a step down of 0.4 V               (100 clocks)
*   clock 300: SG, an in-range step down of 0.4 V                     (100 clocks)
*   clock 400: SG - 0.8 V, VOUT driven to the bottom of its range    (40 clocks)
*   clock 440: back to SG - 0.4 V, a step up of 0.4 V                 (100 clocks)
* A window of 100 clocks: the loop's envelope falls as exp(-0.707 x 2 pi x fclk / 40 x t), so a
* 0.4 V step is within about 10 uV at its end; at 80 clocks the last reads of a window still moved
* by 25 uV a clock on the schematic at tt, over the reader's tenth of 0.2 mV.
vin vin_source 0 pwl(0 0.9 1.875u 0.9 1.876u {vdd} 11.875u {vdd} 11.876u 0.9
+ 30.375u 0.9 30.376u 1.3 80.375u 1.3 80.376u 1.7 100.375u 1.7 100.376u 1.3
+ 150.375u 1.3 150.376u 0.9 200.375u 0.9 200.376u 0.1 220.375u 0.1 220.376u 0.5)
rin vin_source vin 1k
vmode mode_source 0 0
rmode1 mode_source mode1 1k
rmode0 mode_source mode0 1k
virst irst_source 0 pwl(0 {vdd} 1.125u {vdd} 1.126u 0)
rirst irst_source irst 1k

* The last read is 2 ns before the rise of clock 540.
.param maxstep = 40n
.option klu
.tran {maxstep} 270.26u 0 {maxstep}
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
