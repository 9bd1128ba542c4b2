* kulna-biquad tone: gain and THD at 7.8125 kHz and 0.8 Vpp output

.include supplies.spice
.include dut.spice

* SIGNAL
* 0.4 V peak on signal ground from the mixer's 1 kOhm.
vin vin_source 0 sin(0.9 0.4 7.8125k)
rin vin_source vin 1k
.include mode00.spice

.option klu
.tran 5n 168.5u 0 5n
.control
run
set wr_singlescale
set wr_vecnames
wrdata tone.txt v(vout) v(vin_source)
.endc
.end
