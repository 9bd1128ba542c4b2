* kulna-biquad corner50: gain at 50 kHz, 0.8 Vpp input

.include supplies.spice
.include dut.spice

* SIGNAL
vin vin_source 0 sin(0.9 0.4 50k)
rin vin_source vin 1k
.include mode00.spice

.option klu
.tran 5n 80.5u 0 5n
.control
run
set wr_singlescale
set wr_vecnames
wrdata corner50.txt v(vout) v(vin_source)
.endc
.end
