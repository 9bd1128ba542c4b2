* kulna_seq in the loop of a transistor bench, for the tester's sequence

* SEQUENCER
* rtl/kulna_seq.sv runs in Icarus through d_cosim, clocked from the filter's CLK pin and compiled
* into the run folder by the deck's control block before the run. d_cosim takes each vector's most
* significant bit first: {START, RST_N, CLK} in, {BUSY, IRST, MODE0, MODE1} out. The input bridges' 0.5 ns stands in for
* the flip-flops' clock-to-output delay; the outputs switch with 1 ns edges and drive the mode pins
* through 1 kOhm.
.model sequencer d_cosim simulation="ivlng" sim_args=["seq_port.vvp"]
.model logic_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=0.5n fall_delay=0.5n)
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
ainputs [start_source rst_source clk] [start_bit rst_bit clk_bit] logic_in
asequencer [start_bit rst_bit clk_bit] [busy_bit irst_bit mode0_bit mode1_bit] sequencer
aoutputs [busy_bit irst_bit mode0_bit mode1_bit] [busy irst_drive mode0_drive mode1_drive] logic_out
rmode1 mode1_drive mode1 1k
rmode0 mode0_drive mode0 1k
rirst irst_drive irst 1k

* The tester's reset and START: RST_N is held low for the first two clocks and START rises two
* clocks after its release, so BUSY rises with clock 6, which the tester counts as its clock 0.
vrst rst_source 0 pwl(0 0 0.9u 0 0.901u {vdd})
vstart start_source 0 pwl(0 0 1.9u 0 1.901u {vdd})
