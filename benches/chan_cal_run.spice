* chan_cal_run: the stimulus and measures of chan_cal, shared by benches/chan_cal.spice (controller in d_cosim)
* and benches/chan_cal_tr.spice (controller as kit-cell transistors). See chan_cal.spice for what it prints.
.include chan_setup.spice

.param vdd=1.8 tr=2n
* nine points of 3 us each, PWR 1.2, 0.9, 1.5 V, each at 1 %, 10 %, 100 % FS, from the first frame that carries
* DRDY (42.25 us): the loop closes from off after DONE (the release from calibration), which takes up to 5.5 us at
* ff_hot with no sense current, inside the frame that has no DRDY
.param ta=42.5u tp=3u
.csparam ta_c = {ta}

* PWR stiff; calibration at 1.2 V, then 1.2, 0.9, 1.5 V
vpwr pwr 0 pwl(0 0 1u 1.2 {ta+3*tp} 1.2 {ta+3*tp+tr} 0.9 {ta+6*tp} 0.9 {ta+6*tp+tr} 1.5)
* target sense current in uA: 0 during calibration, then 1 %, 10 %, 100 % of 10 uA at each PWR
vtgt tgt 0 pwl(0 0 {ta} 0 {ta+tr} 0.1 {ta+tp} 0.1 {ta+tp+tr} 1 {ta+2*tp} 1 {ta+2*tp+tr} 10
+ {ta+3*tp} 10 {ta+3*tp+tr} 0.1 {ta+4*tp} 0.1 {ta+4*tp+tr} 1 {ta+5*tp} 1 {ta+5*tp+tr} 10
+ {ta+6*tp} 10 {ta+6*tp+tr} 0.1 {ta+7*tp} 0.1 {ta+7*tp+tr} 1 {ta+8*tp} 1 {ta+8*tp+tr} 10)

iiref vb iref_s pwl(0 0 1u 10u)
vvref vref_s 0 pwl(0 0 1u 1.2)



.save v(vdd) v(done) v(in) v(pwr) v(vin) v(en) v(tgt) i(vsense) v(xch.xvg.vg) v(xch.trim_0) v(xch.trim_1) v(xch.trim_2) v(xch.trim_3) v(xch.trim_4) v(xch.trim_5)

.control
tran 1n 69.6u 0 20n
* the calibration's waveforms for the datasheet's plot (tools/datasheet_plots.py)
write chan_cal.raw v(en) v(done) v(in) v(pwr) v(xch.xvg.vg) v(xch.trim_0) v(xch.trim_1) v(xch.trim_2) v(xch.trim_3) v(xch.trim_4) v(xch.trim_5)
meas tran t_en when v(en)=0.9 rise=1
meas tran t_done when v(done)=0.9 rise=1
let cal_cycles = ceil((t_done - t_en) / 0.5u)
print cal_cycles
* the trim code after DONE
let half = v(vdd)[length(v(vdd))-1] / 2
let code = 0
let code = code + 1 * (v(xch.trim_0)[length(v(vdd))-1] gt half)
let code = code + 2 * (v(xch.trim_1)[length(v(vdd))-1] gt half)
let code = code + 4 * (v(xch.trim_2)[length(v(vdd))-1] gt half)
let code = code + 8 * (v(xch.trim_3)[length(v(vdd))-1] gt half)
let code = code + 16 * (v(xch.trim_4)[length(v(vdd))-1] gt half)
let code = code + 32 * (v(xch.trim_5)[length(v(vdd))-1] gt half)
print code
* virtual-ground error, copy error and the feedback gate at the end of each 3 us point
let worst = 0
let worstcp = 0
let k = 1
while k < 10
  let tk = ta_c + k * 3u - 20n
  meas tran in_pt find v(in) at=$&tk
  meas tran pwr_pt find v(pwr) at=$&tk
  meas tran is_pt find i(vsense) at=$&tk
  meas tran tg_pt find v(tgt) at=$&tk
  meas tran vg_pt find v(xch.xvg.vg) at=$&tk
  meas tran vin_pt find v(vin) at=$&tk
  let e_pt = in_pt - pwr_pt
  let cp_pt = is_pt * 1e6 * (1 - (vin_pt - pwr_pt) / (vin_pt - in_pt)) * 10
  let isu_pt = is_pt * 1e6
  echo point $&k pwr $&pwr_pt itarget_ua $&tg_pt isense_ua $&isu_pt copy_pct_fs $&cp_pt err_mv $&e_pt vg $&vg_pt
  if vg_pt lt 0.05 or vg_pt gt v(vdd)[length(v(vdd))-1] - 0.05
    echo Error: the loop rests on a rail at point $&k: feedback gate $&vg_pt V
  end
  if abs(e_pt) gt abs(worst)
    let worst = e_pt
  end
  if abs(cp_pt) gt abs(worstcp)
    let worstcp = cp_pt
  end
  let k = k + 1
end
let vg_err_mv = worst * 1000
let copy_pct_fs = worstcp
print vg_err_mv
print copy_pct_fs
.endc
