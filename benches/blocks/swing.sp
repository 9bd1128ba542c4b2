* kulna-biquad swing: the op-amp's output against the input it needs, over its whole range

* One op-amp with its bias, in a DC loop of two equal bench resistors from its output to its
* inverting input and from there to a swept level, its other input at VB as in the filter. At DC
* the integrators' capacitors carry no current, so this is each op-amp's held network: both are
* the same cell with the same bias. The output sweeps from rail to rail; the input it needs,
* VB less the inverting input, is 1/A of its swing from SG in the middle and grows near each end,
* where the output stage leaves saturation. The model bench (tcl/model.tcl) reads from the table
* the model's compression and each integrator's usable range closed loop. The 1e9 Ohm resistors
* are a bench DC path, like ota_ac's, and draw under 2 nA from the output.

.include ../supplies.spice

xbias vdd 0 iref vbp bias
xdut vdd 0 vb inn out vbp ota
rtop out inn 1e9
rbottom inn level 1e9
vlevel level 0 0.3

.control
set num_threads=1
set noaskquit
* The output is 2 VG - level; the sweep takes it past both rails.
dc vlevel -1.3 1.3 2m
let need = v(vb) - v(inn)
set wr_singlescale
set wr_vecnames
wrdata swing.txt v(out) need
* the run's CPU time, for the log
shell $ROOT/tools/ngspice_cpu.sh
.endc
.end
