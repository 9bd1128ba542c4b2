* kulna_biquad with its clock, its ADC load and the tester load on TOUT

* CLOCK
* 2 MHz, 1 ns edges, first rising edge at 250 ns, from a 50 Ohm driver.
vclk clk_source 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
rclk clk_source clk 50

* LOADS
cadc vout 0 2p
ctester tout 0 10p

xdut vdd 0 vin vout sg vb iref clk mode1 mode0 irst tout kulna_biquad
.include ../spice/kulna_biquad.spice
