* ota operating point, open-loop gain and input noise at three output levels

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vdd 0 iref vbp bias
iref iref 0 10u

* OP-AMP UNDER TEST
* INN sits on VB and takes the AC and noise input. A bench servo with a time constant of
* 1e12 s moves INP until OUT reaches the target, so the loop is open at every AC point.
.param target=0.9
vinn inn 0 0.6 ac 1
einp inp 0 vol='0.6 + target - v(slow)'
rservo out slow 1e6
cservo slow 0 1e6
xdut vdd 0 inp inn out vbp ota

* larger active-phase load
cload out 0 2.9p

.control
set num_threads=1
set noaskquit

* input noise at the middle of the swing
op
noise v(out) vinn dec 10 1k 10meg
setplot noise1
if abs(frequency[10] - 1e4) < 1 and abs(frequency[30] - 1e6) < 1
  let noise10k = inoise_spectrum[10]*1e9
  let noise1m = inoise_spectrum[30]*1e9
  echo "noise_nv_10k = $&noise10k"
  echo "noise_nv_1m = $&noise1m"
else
  echo "error: noise frequencies off the grid"
end

* operating point and gain at each output level
foreach level 0.5 0.9 1.3
  if $level = 0.5
    set name = "0p5"
  end
  if $level = 0.9
    set name = "0p9"
  end
  if $level = 1.3
    set name = "1p3"
  end
  alterparam target = $level
  reset
  op
  let vout = v(out)
  let vsg = v(xdut.common) - v(inp)
  let vsd = v(vdd) - v(xdut.common)
  let vdsat = @m.xdut.xmt.msky130_fd_pr__pfet_01v8[vdsat]
  let margin = vsd - vdsat
  let offset = (v(inp) - v(inn))*1e3
  let idd = -i(vdd)*1e6
  if abs(vout - $level) > 0.005
    echo "error: servo left the output at $&vout, not $level"
  else
    if vdsat > 0.01
      echo "tail_margin_$name = $&margin"
      if $level = 0.9
        echo "tail_margin = $&margin"
      end
    else
      echo "error: no vdsat for the tail"
    end
    echo "offset_mv_$name = $&offset"
    if $level = 0.9
      echo "pair_vsg = $&vsg"
      echo "idd_ua = $&idd"
    end
    ac dec 10 1 10
    let gain = db(-v(out)/v(inn))
    let gain_dc = gain[0]
    echo "gain_db_$name = $&gain_dc"
  end
end
* the run's CPU time, for the log
shell $ROOT/tools/ngspice_cpu.sh
.endc
.end
