* filter mode 00 from the sequencer's 1 kOhm drivers, reset held for the first 2 us
vmode mode_source 0 0
rmode1 mode_source mode1 1k
rmode0 mode_source mode0 1k
virst irst_source 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
rirst irst_source irst 1k
