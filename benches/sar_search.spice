* sar_search: control lines (included inside a bench's .control section) of the trim search that the controller
* makes, as operating points: inputs shorted at the present PWR (CAL high), no sense current, each trial bit kept
* when DEC is high (the RTL's rule). Needs: control variable vddl (the supply in volts); sources vcal (CAL), vtgt
* (target sense current) and vd0 .. vd5 (the code bits, nodes d0 .. d5), all altered here. Leaves the found code in
* the control variable c, the DAC at that code, CAL low and the target at zero. Fails (an Error line) if the DAC
* inputs do not hold the code that was meant.
* ---- SAR with inputs shorted at PWR = vd (CAL high, no sense current); keep the trial bit when DEC = 1 ----
alter vcal dc = $vddl
alter vtgt dc = 0
set c = 0
foreach b 32 16 8 4 2 1
  let trial = $c + $b
  set cs = "$&trial"
  let lv = $vddl * (trial - 2*floor(trial/2))
  alter vd0 dc = $&lv
  let lv = $vddl * (floor(trial/2) - 2*floor(trial/4))
  alter vd1 dc = $&lv
  let lv = $vddl * (floor(trial/4) - 2*floor(trial/8))
  alter vd2 dc = $&lv
  let lv = $vddl * (floor(trial/8) - 2*floor(trial/16))
  alter vd3 dc = $&lv
  let lv = $vddl * (floor(trial/16) - 2*floor(trial/32))
  alter vd4 dc = $&lv
  let lv = $vddl * (floor(trial/32) - 2*floor(trial/64))
  alter vd5 dc = $&lv
  op
  let codenow = (v(d0) gt $vddl/2) + 2*(v(d1) gt $vddl/2) + 4*(v(d2) gt $vddl/2) + 8*(v(d3) gt $vddl/2) + 16*(v(d4) gt $vddl/2) + 32*(v(d5) gt $vddl/2)
  if codenow ne $cs
    echo Error: the DAC inputs hold code $&codenow, not the trial code $cs
  end
  echo sar bit $b trial $cs pwr $&v(pwr) dec $&v(dec) ao $&v(xvg.ao)
  if v(dec) gt v(vdd)/2
    set c = $cs
  end
end
let lv = $vddl * ($c - 2*floor($c/2))
alter vd0 dc = $&lv
let lv = $vddl * (floor($c/2) - 2*floor($c/4))
alter vd1 dc = $&lv
let lv = $vddl * (floor($c/4) - 2*floor($c/8))
alter vd2 dc = $&lv
let lv = $vddl * (floor($c/8) - 2*floor($c/16))
alter vd3 dc = $&lv
let lv = $vddl * (floor($c/16) - 2*floor($c/32))
alter vd4 dc = $&lv
let lv = $vddl * (floor($c/32) - 2*floor($c/64))
alter vd5 dc = $&lv
alter vcal dc = 0
