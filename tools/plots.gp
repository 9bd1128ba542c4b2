# The datasheet's curves. Run by make plots, which passes the tables:
#   response, points, spectrum, trace (files) and folder (where the PNGs go).

set terminal pngcairo size 760,460 font "sans,10"
set grid
set datafile commentschars "#"

# FREQUENCY RESPONSE
set output folder.'/response.png'
set title 'kulna-biquad gain: model (lines) and transistor benches (points)'
set logscale x
set format x '%.0s%c'
set xlabel 'frequency (Hz)'
set ylabel 'gain (dB)'
set xrange [1e3:1e6]
set yrange [-50:3]
set key bottom left
plot response using 1:2 skip 3 with lines lw 2 lc rgb '#1f77b4' title 'model, tt', \
     response using 1:3 skip 3 with lines lw 2 lc rgb '#2ca02c' title 'model, ss\_cold', \
     response using 1:4 skip 3 with lines lw 2 lc rgb '#d62728' title 'model, ff\_hot', \
     points using 1:2 skip 1 with points pt 7 ps 1.2 lc rgb '#1f77b4' title 'transistors, tt', \
     points using 1:3 skip 1 with points pt 5 ps 1.0 lc rgb '#2ca02c' title 'transistors, ss\_cold', \
     points using 1:4 skip 1 with points pt 9 ps 1.2 lc rgb '#d62728' title 'transistors, ff\_hot'
unset logscale x
set format x '%g'

# THD SPECTRUM
set output folder.'/thd_spectrum.png'
set title 'Output spectrum at 0.8 Vpp, 7.8125 kHz, ss\_cold (transistors, extracted array)'
set xlabel 'frequency (kHz)'
set ylabel 'level against the fundamental (dB)'
set xrange [0:1000]
set yrange [-160:5]
set key off
plot spectrum using ($1 / 1000):(-160):(0):($2 + 160) skip 3 with vectors nohead lw 2 lc rgb '#1f77b4'

# TESTER SEQUENCE
# the trace starts 10 ns after BUSY rises
set xrange [*:*]
set yrange [*:*]
stats trace using 1 skip 1 nooutput
start = STATS_min - 0.01
set output folder.'/tester_sequence.png'
set multiplot layout 2,1 title 'One tester sequence on the model: windows 01 and 10 (first 40 clocks)'
set title ''
set xrange [0:20]
set xlabel ''
set ylabel 'volts'
set yrange [0.45:1.25]
set key top right
plot trace using ($1 - start):2 skip 1 with lines lw 2 lc rgb '#7f7f7f' title 'VIN', \
     trace using ($1 - start):3 skip 1 with lines lw 2 lc rgb '#1f77b4' title 'TOUT'
set xlabel 'time from BUSY rising (us)'
set ylabel 'pins'
set yrange [-0.5:7.5]
set ytics ('BUSY' 0.5, 'IRST' 2.5, 'MODE0' 4.5, 'MODE1' 6.5)
set key off
plot trace using ($1 - start):($7 * 0.8) skip 1 with steps lw 2 lc rgb '#d62728', \
     trace using ($1 - start):($6 * 0.8 + 2) skip 1 with steps lw 2 lc rgb '#2ca02c', \
     trace using ($1 - start):($5 * 0.8 + 4) skip 1 with steps lw 2 lc rgb '#9467bd', \
     trace using ($1 - start):($4 * 0.8 + 6) skip 1 with steps lw 2 lc rgb '#1f77b4'
unset multiplot
