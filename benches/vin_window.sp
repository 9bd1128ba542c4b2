* kulna-biquad VIN window: the share of a VIN step that C1 takes, by the step's time about CLK's rise

* The whole filter in test mode 01, integrator 1 alone on TOUT. Clock k rises at 250 ns + k x 500 ns.
* IRST until the middle of P2 of clock 1; VIN at SG - 100 mV. In block b (b = 0 to 11) VIN steps
* to SG + 100 mV at the rise of clock 3 + 3b plus the block's offset (-40, -20, -10, -6, -4, -2,
* 0, 2, 4, 6, 10 and 20 ns) and back in the middle of P1 of the clock after. The step V1 takes on
* that clock, against the steps of the next clock (the new level) and the one after (the old),
* is the share of the new level that C1 holds when it opens at the end of P2.
* Run outside CI (make vin-window); the record is kept in doc/records/.

.include supplies.spice
.include dut.spice

vin vin_source 0 pwl(0n 0.8 1710n 0.8 1710.1n 1 2375n 1 2375.1n 0.8 3230n 0.8 3230.1n 1 3875n 1
+ 3875.1n 0.8 4740n 0.8 4740.1n 1 5375n 1 5375.1n 0.8 6244n 0.8 6244.1n 1 6875n 1 6875.1n 0.8
+ 7746n 0.8 7746.1n 1 8375n 1 8375.1n 0.8 9248n 0.8 9248.1n 1 9875n 1 9875.1n 0.8 10750n 0.8
+ 10750.1n 1 11375n 1 11375.1n 0.8 12252n 0.8 12252.1n 1 12875n 1 12875.1n 0.8 13754n 0.8
+ 13754.1n 1 14375n 1 14375.1n 0.8 15256n 0.8 15256.1n 1 15875n 1 15875.1n 0.8 16760n 0.8
+ 16760.1n 1 17375n 1 17375.1n 0.8 18270n 0.8 18270.1n 1 18875n 1 18875.1n 0.8)
rin vin_source vin 1k
vmode1 mode1_source 0 0
rmode1 mode1_source mode1 1k
vmode0 mode0_source 0 {vdd}
rmode0 mode0_source mode0 1k
virst irst_source 0 pwl(0 {vdd} 1.125u {vdd} 1.126u 0)
rirst irst_source irst 1k

.option klu
.tran 1n 20u 0 1n
.control
run
set wr_singlescale
set wr_vecnames
wrdata vin_window.txt v(xdut.v1)
.endc
.end
