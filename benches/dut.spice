* kulna_biquad with its clock, its ADC load and the tester load on TOUT

.include filter.spice

* ADC LOAD
* The ADC's 2 pF as a fixed capacitor on VOUT. The tone benches switch it as a sampling ADC does
* (adc_sampler.spice), which kicks VOUT each clock.
cadc vout 0 2p
