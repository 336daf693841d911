* vgloop: virtual-ground loop gain of vgamp + the bench PMIC stage, broken between SNS and FB by a
* voltage injection at the SNS gate (exact: SNS drives only gates), at PWR = vd and ifrac x 10 uA
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/vgamp.spice
.include ../cells/trimdac.spice
.include pmic_stage.spice
.param vdd=1.8 vd=1.2 ifrac=1
* vinp: VIN - PWR, found by the .op search below
.param vinp={ifrac*10e-6/1e-3}
vdd vdd 0 {vdd}
* the sense-current fraction as a node, for the .control search
vifr ifr 0 {ifrac}
rifr ifr 0 1meg
vpwr pwr 0 {vd}
vin vin 0 {vd+vinp}
xp vin pwr in pmic_stage
* loop break: T = -v(in)/v(sns); DC 0, so the loop is closed for the operating point
vinj sns in dc 0 ac 1
iib1 vdd ib1 2u
rib1 vdd ib1 10meg
iib2 vdd ib2 2u
rib2 vdd ib2 10meg
* CAL low and code 32 (mid-scale) through 1 kohm
vcal cals 0 0
rcal cals cal 1k
vd5 d5s 0 {vdd}
rd0 0 d0 1k
rd1 0 d1 1k
rd2 0 d2 1k
rd3 0 d3 1k
rd4 0 d4 1k
rd5 d5s d5 1k
xvg sns in pwr out cal dec trp trn ib1 vdd 0 vgamp
xtr d0 d1 d2 d3 d4 d5 trp trn ib2 vdd 0 trimdac
xdl dec 0 0 vdd vdd decl sky130_fd_sc_hd__inv_1
* OUT: zero-volt ammeter, then the mirror's input. cells/mirror.spice is not available yet: a
* diode-connected nfet_01v8 W 20 um L 1 um stands in for the mirror input.
vmeas out outm 0
xmir outm outm 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.control
set num_threads=1
op
let it = v(ifr)*10e-6
set itarget = "$&it"
let d0 = v(vin) - v(pwr)
set dvs = "$&d0"
set k = 0
while $k lt 16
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
let ifbu = ifb*1e6
echo search_iters $k ifb_ua $&ifbu
ac dec 40 10 1g
let t = -v(in)/v(sns)
let mag = abs(t)
let ph = cph(t)*180/pi
let mdb = 20*log10(mag)
meas ac t0db find mdb at=10
echo t0_db = $&t0db
* a loop gain that never reaches 1 (low current at high PWR, where the sense device's conductance
* swamps the feedback device's gm) has no crossing: it is then reported as 180 deg, ugf 0 Hz
if t0db gt 0
  meas ac ugf when mag=1 fall=1
  meas ac phu find ph at=ugf
  let pm = 180 + phu
  echo ugf_hz = $&ugf
  echo pm_deg = $&pm
else
  echo ugf_hz = 0
  echo pm_deg = 180
end
.endc
.end
