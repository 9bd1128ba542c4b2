* kulna-biquad step: test-mode step per clock of each integrator, read on TOUT

.include supplies.spice
.include dut.spice

* WINDOWS
* Clock k rises at 250 ns + k x 500 ns. Integrator 1 (mode 01) from clock 0: reset until the
* middle of P2 of clock 3, then four clocks at SG + 200 mV and four at SG - 200 mV.
* Integrator 2 (mode 10) from clock 14: reset until the middle of P1 of clock 18, then the same.
* Input edges fall in the middle of the phase before the one that samples them.
vin vin_source 0 pwl(0 1.1 3.875u 1.1 3.876u 0.7 6.5u 0.7 6.501u 1.1 11.125u 1.1 11.126u 0.7)
rin vin_source vin 1k
vmode1 mode1_source 0 pwl(0 0 6.5u 0 6.501u {vdd})
rmode1 mode1_source mode1 1k
vmode0 mode0_source 0 pwl(0 {vdd} 6.5u {vdd} 6.501u 0)
rmode0 mode0_source mode0 1k
virst irst_source 0 pwl(0 {vdd} 2.125u {vdd} 2.126u 0 6.375u 0 6.376u {vdd} 9.375u {vdd} 9.376u 0)
rirst irst_source irst 1k

.option klu
.tran 5n 13.6u 0 5n
.control
run
set wr_singlescale
set wr_vecnames
wrdata step.txt v(tout) v(xdut.v1) v(vout)
.endc
.end
