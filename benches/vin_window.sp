* kulna-biquad VIN window: the share of a VIN step that C1 takes, by the step's time about CLK's rise

* The whole filter in test mode 01, integrator 1 alone on TOUT. Clock k rises at 250 ns + k x 500 ns
* (the start of CLK's 1 ns edge). IRST until the middle of P2 of clock 1; VIN at SG - 100 mV. In
* block b (b = 0 to 13) VIN steps to SG + 100 mV at the rise of clock 3 + 4b plus the block's
* offset (-160, -80, -40, -20, -10, -5, -3, 0, 2, 4, 6, 8, 10 and 20 ns) and back in the middle
* of P1 of the clock after. V1's step on the block's clock, against the next clock's (the new
* level) and the one after's (the old), is the share of the new level that C1 holds when it
* opens at the end of P2 (tcl/vin_window.tcl). The fourth clock keeps the next block's edge out
* of the old level's clock.
* Run outside CI (make vin-window); the record is kept in doc/records/.

.include supplies.spice
.include dut.spice

vin vin_source 0 pwl(0n 0.8 1590n 0.8 1590.1n 1 2375n 1 2375.1n 0.8 3670n 0.8 3670.1n 1 4375n 1
+ 4375.1n 0.8 5710n 0.8 5710.1n 1 6375n 1 6375.1n 0.8 7730n 0.8 7730.1n 1 8375n 1 8375.1n 0.8
+ 9740n 0.8 9740.1n 1 10375n 1 10375.1n 0.8 11745n 0.8 11745.1n 1 12375n 1 12375.1n 0.8 13747n 0.8
+ 13747.1n 1 14375n 1 14375.1n 0.8 15750n 0.8 15750.1n 1 16375n 1 16375.1n 0.8 17752n 0.8
+ 17752.1n 1 18375n 1 18375.1n 0.8 19754n 0.8 19754.1n 1 20375n 1 20375.1n 0.8 21756n 0.8
+ 21756.1n 1 22375n 1 22375.1n 0.8 23758n 0.8 23758.1n 1 24375n 1 24375.1n 0.8 25760n 0.8
+ 25760.1n 1 26375n 1 26375.1n 0.8 27770n 0.8 27770.1n 1 28375n 1 28375.1n 0.8)
rin vin_source vin 1k
vmode1 mode1_source 0 0
rmode1 mode1_source mode1 1k
vmode0 mode0_source 0 {vdd}
rmode0 mode0_source mode0 1k
virst irst_source 0 pwl(0 {vdd} 1.125u {vdd} 1.126u 0)
rirst irst_source irst 1k

.option klu
.tran 1n 30.25u 0 1n
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata vin_window.txt v(xdut.v1)
* the run's CPU time, for the log
shell $ROOT/tools/ngspice_cpu.sh
.endc
.end
