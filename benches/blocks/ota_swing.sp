* ota output limits: the output driven open loop to each end by 50 mV at its inputs

vdd vdd 0 {vdd}
xbias vdd 0 iref vbp bias
iref iref 0 10u

vinp inp 0 0.6
vinn inn 0 0.6
xdut vdd 0 inp inn out vbp ota
* larger active-phase load, with the ADC's 2 pF behind it
cload out 0 2.9p

.control
set num_threads=1
set noaskquit
alter vinn dc = 0.55
op
let high = v(out)
echo "out_high = $&high"
alter vinn dc = 0.65
op
let low = v(out)
echo "out_low = $&low"
* the run's CPU time, for the log
shell $ROOT/tools/ngspice_cpu.sh
.endc
.end
