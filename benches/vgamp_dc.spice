* vgamp_dc: vgamp open-loop gain, offset, output swing and clamp, feedback-device leakage, supply
* current, DEC function and decision time (with trimdac on TRP/TRN), and recovery from zero current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/vgamp.spice
.include ../cells/trimdac.spice
.include pmic_stage.spice
.param vdd=1.8
* pwp: PWR; vinp: VIN - PWR; calp: CAL level; olp: 1 = loop open (SNS and FB from the bench);
* vid: SNS - PWR when open; codea/codeb: trim code before/after tstep; vstep: VIN - PWR after tstep
.param pwp=1.2 vinp=0 calp=0 olp=0 vid=0 codea=32 codeb=32 vstep=0 tstep=1u
vdd vdd 0 {vdd}
* vgamp's own supply, so its current is measured alone
vddg vddg 0 {vdd}
vpwr pwr 0 {pwp}
vin vin 0 pwl(0 {pwp+vinp} {tstep} {pwp+vinp} {tstep+1n} {pwp+vstep})
xp vin pwr in pmic_stage
* loop opened by the bench: SNS and FB from stiff sources when olp = 1, else both on IN through 1 ohm
vsnso sno 0 {pwp+vid}
rsno sno sns {1+1e12*(1-olp)}
rsnc in sns {1+1e12*olp}
vfbo fbo 0 {pwp}
rfbo fbo fb {1+1e12*(1-olp)}
rfbc in fb {1+1e12*olp}
* IB of each block: 2 uA into the pin, a current source with 10 Mohm in parallel
iib1 vdd ib1 2u
rib1 vdd ib1 10meg
iib2 vdd ib2 2u
rib2 vdd ib2 10meg
* CAL and the code bits through 1 kohm from sources with 1 ns edges at tstep
vcal cals 0 {vdd*calp}
rcal cals cal 1k
.param c0a={codea-2*floor(codea/2)} c1a={floor(codea/2)-2*floor(codea/4)} c2a={floor(codea/4)-2*floor(codea/8)}
.param c3a={floor(codea/8)-2*floor(codea/16)} c4a={floor(codea/16)-2*floor(codea/32)} c5a={floor(codea/32)-2*floor(codea/64)}
.param c0b={codeb-2*floor(codeb/2)} c1b={floor(codeb/2)-2*floor(codeb/4)} c2b={floor(codeb/4)-2*floor(codeb/8)}
.param c3b={floor(codeb/8)-2*floor(codeb/16)} c4b={floor(codeb/16)-2*floor(codeb/32)} c5b={floor(codeb/32)-2*floor(codeb/64)}
vd0 d0s 0 pwl(0 {vdd*c0a} {tstep} {vdd*c0a} {tstep+1n} {vdd*c0b})
vd1 d1s 0 pwl(0 {vdd*c1a} {tstep} {vdd*c1a} {tstep+1n} {vdd*c1b})
vd2 d2s 0 pwl(0 {vdd*c2a} {tstep} {vdd*c2a} {tstep+1n} {vdd*c2b})
vd3 d3s 0 pwl(0 {vdd*c3a} {tstep} {vdd*c3a} {tstep+1n} {vdd*c3b})
vd4 d4s 0 pwl(0 {vdd*c4a} {tstep} {vdd*c4a} {tstep+1n} {vdd*c4b})
vd5 d5s 0 pwl(0 {vdd*c5a} {tstep} {vdd*c5a} {tstep+1n} {vdd*c5b})
rd0 d0s d0 1k
rd1 d1s d1 1k
rd2 d2s d2 1k
rd3 d3s d3 1k
rd4 d4s d4 1k
rd5 d5s d5 1k
xvg sns fb pwr out cal dec trp trn ib1 vddg 0 vgamp
xtr d0 d1 d2 d3 d4 d5 trp trn ib2 vdd 0 trimdac
* DEC loaded by a kit inverter (the controller's synchroniser input)
xdl dec 0 0 vdd vdd decl sky130_fd_sc_hd__inv_1
* OUT: zero-volt ammeter, then the mirror's input. cells/mirror.spice is not available yet: a
* diode-connected nfet_01v8 W 20 um L 1 um stands in for the mirror input.
vmeas out outm 0
xmir outm outm 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.control
set num_threads=1
* ---- 1. supply current: closed loop, 10 % FS (VIN - PWR 0.43 mV at tt is enough: the figure is the amplifier's own) ----
alterparam vinp = 0.4e-3
reset
op
let idd = -i(vddg)*1e6
echo idd_ua = $&idd
* ---- 2. open loop at PWR 1.2 V: gain, offset, swing (low side) and clamp level ----
alterparam olp = 1
alterparam vinp = 0
reset
dc vsnso 1.197 1.203 50e-6
let vdi = v(sns) - v(pwr)
meas dc vos find vdi when v(xvg.ao)=0.9
meas dc vol min v(xvg.ao)
meas dc vohc max v(xvg.ao)
let vosm = vos*1e3
echo vos_mv = $&vosm
echo vol_v = $&vol
let clampmv = (vohc - 1.2)*1e3
echo clamp_above_fb_mv = $&clampmv
* fine sweep, +-60 uV about the offset, for the gain
let lo = 1.2 + vos - 60e-6
let hi = 1.2 + vos + 60e-6
set los = "$&lo"
set his = "$&hi"
dc vsnso $los $his 1e-6
let g = -deriv(v(xvg.ao))
meas dc a0 max g
let a0db = 20*log10(a0)
echo a0_db = $&a0db
* ---- 3. open loop at PWR = FB = 1.5 V: high side and the feedback device's current there ----
alterparam pwp = 1.5
reset
dc vsnso 1.497 1.503 100e-6
meas dc voh max v(xvg.ao)
let vohd = v(vdd)[0] - voh
let vohdm = vohd*1e3
echo voh_v = $&voh
echo voh_below_vdd_mv = $&vohdm
let ifb = i(vmeas)
meas dc ioff find ifb at=1.4972
let ioffn = ioff*1e9
echo fb_off_na = $&ioffn
* ---- 4. DEC: CAL high, inputs shorted at PWR 1.2 V; find the code where DEC flips ----
alterparam olp = 0
alterparam pwp = 1.2
alterparam calp = 1
set c = 0
foreach b 32 16 8 4 2 1
  let trial = $c + $b
  set cs = "$&trial"
  alterparam codea = $cs
  alterparam codeb = $cs
  reset
  op
  if v(dec) gt v(vdd)/2
    set c = $cs
  end
end
echo dec_code = $c
* DEC = 1 at code c, 0 at c + 1 (residual inside one LSB); decisions from the opposite rail:
* code 63 (output low) -> c, and code 0 (output high) -> c + 1
let cp = $c + 1
set cps = "$&cp"
alterparam codea = 63
alterparam codeb = $c
reset
tran 2n 5u
meas tran tdr when v(dec)=0.9 rise=1
let tdru = (tdr - 1e-6)*1e6
echo dec_rise_us = $&tdru
alterparam codea = 0
alterparam codeb = $cps
reset
tran 2n 5u
meas tran tdf when v(dec)=0.9 fall=1
let tdfu = (tdf - 1e-6)*1e6
echo dec_fall_us = $&tdfu
* DEC must be 0 while CAL is low
alterparam calp = 0
alterparam codea = 0
alterparam codeb = 0
reset
op
let decl = v(dec)
echo dec_cal_low_v = $&decl
* ---- 5. recovery from zero current: 0 % -> 3 % FS at PWR 0.9 V through the sense device ----
* at the calibrated code from part 4 (residual error >= 0: the output rests on the clamp at zero current)
alterparam pwp = 0.9
alterparam codea = $c
alterparam codeb = $c
set itarget = 0.3e-6
set dvs = 0.5e-3
set k = 0
while $k lt 12
  alterparam vinp = $dvs
  reset
  op
  let ifb = i(vmeas)
  let dvn = 2*$dvs + 0.5e-3
  if ifb gt 0.1*$itarget
    let dvn = v(in) - v(pwr) + $itarget*(v(vin) - v(in))/ifb
  end
  set dvs = "$&dvn"
  if abs(ifb/$itarget - 1) lt 0.01
    break
  end
  let kn = $k + 1
  set k = "$&kn"
end
alterparam vinp = 0
alterparam vstep = $dvs
alterparam tstep = 2u
reset
tran 5n 10u
let e = v(in) - v(pwr)
meas tran emax max e from=2u to=10u
meas tran tz when e=0.5e-3 fall=last
let zs = (tz - 2e-6)*1e6
if emax lt 0.5e-3
  let zs = 0
end
echo zero_step_us = $&zs
let ifb = i(vmeas)
meas tran ti when ifb=0.27e-6 rise=1
let zi = (ti - 2e-6)*1e6
echo zero_step_i90_us = $&zi
meas tran aorest find v(xvg.ao) at=1.9u
echo zero_rest_ao_v = $&aorest
let vstepm = $dvs*1e3
echo zero_step_vin_mv = $&vstepm
.endc
.end
