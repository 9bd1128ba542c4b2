* ota loop gain in its feedback and load cases, and slew rate

* Loop gain is taken by Tian's double injection at the op-amp output: each case is built twice,
* once with a series AC voltage and once with a shunt AC current at the break, and
* T = (Tv Ti - 1) / (2 + Tv + Ti). Capacitors of the feedback networks are kit MIM units of
* 200 fF; the ADC, wire and tester capacitors are bench loads. The 1e12 Ohm resistors are a
* bench DC path that sets OUT at 0.9 V and are open at every AC point.

.param unit=9.85

vdd vdd 0 {vdd}
vb vb 0 0.6
vlevel level 0 0.3

* FIRST INTEGRATOR IN P1
* feedback CA + C4 = 20 units, input side C1 + C3 = 8 units, load C2 = 4 units
.subckt loop069 vdd vb level out load
xbias vdd 0 iref vbp bias
iref iref 0 10u
xota vdd 0 vb inn out vbp ota
rtop load inn 1e12
rbottom inn level 1e12
xfeedback load inn sky130_fd_pr__cap_mim_m3_1 W={unit} L={unit} MF=20 m=20
xinput inn 0 sky130_fd_pr__cap_mim_m3_1 W={unit} L={unit} MF=8 m=8
cswitches inn 0 0.1p
xnext load 0 sky130_fd_pr__cap_mim_m3_1 W={unit} L={unit} MF=4 m=4
cwire load 0 0.3p
.ends

* SECOND INTEGRATOR IN P2
* feedback CB = 36 units, input side C2 = 4 units, ADC 2 pF
.subckt loop089 vdd vb level out load
xbias vdd 0 iref vbp bias
iref iref 0 10u
xota vdd 0 vb inn out vbp ota
rtop load inn 1e12
rbottom inn level 1e12
xfeedback load inn sky130_fd_pr__cap_mim_m3_1 W={unit} L={unit} MF=36 m=36
xinput inn 0 sky130_fd_pr__cap_mim_m3_1 W={unit} L={unit} MF=4 m=4
cswitches inn 0 0.1p
cadc load 0 2p
cwire load 0 0.1p
.ends

* HOLD PHASE, FOLLOWER INTO 2.4 PF
.subckt loop1 vdd vb level out load
xbias vdd 0 iref vbp bias
iref iref 0 10u
xota vdd 0 vb load out vbp ota
cload load 0 2.4p
.ends

* HOLD PHASE WITH THE TEST MUX AND TESTER
* the mux is modelled by a 2 kOhm kit poly resistor into the 10 pF tester load
.subckt loopmux vdd vb level out load
xbias vdd 0 iref vbp bias
iref iref 0 10u
xota vdd 0 vb load out vbp ota
cload load 0 2.4p
xmux load tout 0 sky130_fd_pr__res_high_po W=1.41 L=9 mult=1 m=1
ctester tout 0 10p
.ends

* INJECTIONS
xv069 vdd vb level a069 b069 loop069
vv069 b069 a069 dc 0 ac 1
xi069 vdd vb level c069 d069 loop069
vi069 d069 c069 dc 0
ii069 0 c069 dc 0 ac 1

xv089 vdd vb level a089 b089 loop089
vv089 b089 a089 dc 0 ac 1
xi089 vdd vb level c089 d089 loop089
vi089 d089 c089 dc 0
ii089 0 c089 dc 0 ac 1

xv1 vdd vb level a1 b1 loop1
vv1 b1 a1 dc 0 ac 1
xi1 vdd vb level c1 d1 loop1
vi1 d1 c1 dc 0
ii1 0 c1 dc 0 ac 1

xvmux vdd vb level amux bmux loopmux
vvmux bmux amux dc 0 ac 1
ximux vdd vb level cmux dmux loopmux
vimux dmux cmux dc 0
iimux 0 cmux dc 0 ac 1

* MUX RESISTANCE
vprobe probe 0 0.1
xprobe probe 0 0 sky130_fd_pr__res_high_po W=1.41 L=9 mult=1 m=1

* SLEW
* inverting gain of one with 10-unit capacitors; the input steps 0.4 V through 1 kOhm with 2 ns edges,
* which kicks INN by about 0.18 V, well outside the pair's linear range. The figure is the
* lower of the peak rising and falling output slopes.
xslewbias vdd 0 slewiref slewvbp bias
islew slewiref 0 10u
xslew vdd 0 vb slewinn slewout slewvbp ota
rslewtop slewout slewinn 1e12
rslewbottom slewinn level 1e12
xslewfeedback slewout slewinn sky130_fd_pr__cap_mim_m3_1 W={unit} L={unit} MF=10 m=10
xslewinput slewdrive slewinn sky130_fd_pr__cap_mim_m3_1 W={unit} L={unit} MF=10 m=10
rsource step slewdrive 1k
vstep step 0 pwl(0 0.9 100n 0.9 102n 0.5 400n 0.5 402n 0.9)
cslewload slewout 0 2.4p

.control
set num_threads=1
set noaskquit

op
let rmux = 0.1/(-i(vprobe))
echo "r_mux_ohm = $&rmux"

ac dec 50 1k 1g

let tv = -v(a069)/v(b069)
let ti = (1 + i(vi069))/(-i(vi069))
let tb069 = (tv*ti - 1)/(2 + tv + ti)
let tv = -v(a089)/v(b089)
let ti = (1 + i(vi089))/(-i(vi089))
let tb089 = (tv*ti - 1)/(2 + tv + ti)
let tv = -v(a1)/v(b1)
let ti = (1 + i(vi1))/(-i(vi1))
let tb1 = (tv*ti - 1)/(2 + tv + ti)
let tv = -v(amux)/v(bmux)
let ti = (1 + i(vimux))/(-i(vimux))
let tmux = (tv*ti - 1)/(2 + tv + ti)

let beta069 = v(xv069.inn)/v(b069)
let beta089 = v(xv089.inn)/v(b089)
let beta069_mid = mag(beta069[100])
let beta089_mid = mag(beta089[100])
echo "beta_069 = $&beta069_mid"
echo "beta_089 = $&beta089_mid"

* the loop is negative at low frequency when T is real and positive there
foreach case b069 b089 b1 mux
  let gain = db(t$case)
  let phase = 180/pi*cph(t$case)
  let gain_low = gain[0]
  let phase_low = phase[0]
  let fu = -1
  let phase_u = -1000
  meas ac fu when gain=0 fall=1
  meas ac phase_u find phase when gain=0 fall=1
  if fu > 0 and phase_u > -360 and abs(phase_low) < 30
    let margin = 180 + phase_u
    let fu_mhz = fu/1e6
    echo "pm_deg_$case = $&margin"
    echo "fu_mhz_$case = $&fu_mhz"
    echo "loop_db_1k_$case = $&gain_low"
  else
    echo "error: no crossover or a positive loop in case $case"
  end
end

tran 0.2n 700n
let slope = deriv(v(slewout))/1e6
let rise = -1
let fall = 1
meas tran rise max slope from=100n to=400n
meas tran fall min slope from=400n to=700n
if rise > 0 and fall < 0
  let slew = rise
  if -fall < rise
    let slew = -fall
  end
  echo "sr_vus = $&slew"
else
  echo "error: the slew step did not move the output"
end
* the run's CPU time, for the log
shell $ROOT/tools/ngspice_cpu.sh
.endc
.end
