* The ADC's 2 pF sampling capacitor on VOUT, switched as a sampling ADC switches it: connected
* through a transmission gate from adc_connect after CLK's fall to CLK's rise, where the ADC takes
* its sample, and cleared to VSS while open, so each connection kicks VOUT with the largest step
* an ADC can give it. C3 leaves VOUT 10.1 to 16.2 ns after CLK's fall (bench edges, half swing,
* L1E and L1E_B), and A2 must take back each kick before CLK's rise: the datasheet asks for
* 25 ns after the fall to 175 ns before the rise, and tone runs with adc_connect = 0 and 225 ns are
* the failing cases (make adc-connect).
.param adc_connect = 25n

* SWITCH CONTROLS
* From the ADC's own logic: 1 ns edges through 50 Ohm, each edge timed from the start of one of
* CLK's edges. TRACK is high from adc_connect after CLK's fall to CLK's rise; CLEAR from 1 ns
* after CLK's rise to 1 ns before TRACK rises, so the two never conduct together.
vtrack track_source 0 pulse(0 {vdd} {adc_connect} 1n 1n {period / 2 - adc_connect - 1n} {period})
rtrack track_source track 50
vtrack_b track_b_source 0 pulse({vdd} 0 {adc_connect} 1n 1n {period / 2 - adc_connect - 1n} {period})
rtrack_b track_b_source track_b 50
vclear clear_source 0 pulse(0 {vdd} {period / 2 + 1n} 1n 1n {period / 2 + adc_connect - 3n} {period})
rclear clear_source clear 50

* TRACK SWITCH
* About 100 Ohm over VOUT's 0.5 to 1.3 V: the nfet gives about 120 Ohm at SG and the pfet, twice
* as wide for its lower mobility, carries the upper half of the range. Minimum length, so the
* channel charge that each opening leaves on VOUT is as small as that resistance allows.
xtrack_n vout track sample 0 sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtrack_p vout track_b sample vdd sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* CLEAR SWITCH
* To VSS with the whole of VDD on its gate: well under 100 Ohm, so the capacitor reaches VSS
* within the open time at every clock.
xclear sample clear 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* SAMPLING CAPACITOR
cadc sample 0 2p
