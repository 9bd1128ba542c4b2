* kulna_biquad with its clock and the tester load on TOUT; dut.spice adds the fixed ADC load on
* VOUT, adc_sampler.spice the ADC's switched sampling capacitor

* CLOCK
* 2 MHz unless a bench sets the period, 1 ns edges, first rising edge half a period in, from a
* 50 Ohm driver.
.param period = 500n
vclk clk_source 0 pulse(0 {vdd} {period / 2} 1n 1n {period / 2 - 1n} {period})
rclk clk_source clk 50

* TESTER LOAD
ctester tout 0 10p

xdut vdd 0 vin vout sg vb iref clk mode1 mode0 irst tout kulna_biquad
.include ../spice/kulna_biquad.spice
