* vgerr: trim search of vgamp + trimdac with inputs shorted at PWR = vd (CAL high), then the
* virtual-ground error V(SNS) - V(PWR) at PWR 0.9 / 1.2 / 1.5 V and 1 / 10 / 100 % of 10 uA (CAL low)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/vgamp.spice
.include ../cells/trimdac.spice
.include pmic_stage.spice
.param vdd=1.8 vd=1.2 code=32
* pwp: PWR during the run; vinp: VIN - PWR; calp: CAL level (1 = calibrating)
.param pwp={vd} vinp=0 calp=1
vdd vdd 0 {vdd}
* bench PMIC stage: PWR driven stiffly, VIN sets the sense current
vpwr pwr 0 {pwp}
vin vin 0 {pwp+vinp}
xp vin pwr in pmic_stage
* IB of each block: 2 uA into the pin, from a current source with 10 Mohm in parallel
iib1 vdd ib1 2u
rib1 vdd ib1 10meg
iib2 vdd ib2 2u
rib2 vdd ib2 10meg
* CAL and the code through 1 kohm source impedances (static levels in this DC bench)
vcal cals 0 {vdd*calp}
rcal cals cal 1k
vd0 d0s 0 {vdd*(code-2*floor(code/2))}
vd1 d1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vd2 d2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
vd3 d3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
vd4 d4s 0 {vdd*(floor(code/16)-2*floor(code/32))}
vd5 d5s 0 {vdd*(floor(code/32)-2*floor(code/64))}
rd0 d0s d0 1k
rd1 d1s d1 1k
rd2 d2s d2 1k
rd3 d3s d3 1k
rd4 d4s d4 1k
rd5 d5s d5 1k
* the amplifier: SNS and FB both on IN (the sense drain), PWR the power drain's Kelvin
xvg in in pwr out cal dec trp trn ib1 vdd 0 vgamp
xtr d0 d1 d2 d3 d4 d5 trp trn ib2 vdd 0 trimdac
* DEC loaded by a kit inverter (the controller's synchroniser input)
xdl dec 0 0 vdd vdd decl sky130_fd_sc_hd__inv_1
* OUT: zero-volt ammeter, then the mirror's input. cells/mirror.spice is not available yet: a
* diode-connected nfet_01v8 W 20 um L 1 um stands in for the mirror input.
vmeas out outm 0
xmir outm outm 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.control
set num_threads=1
* state is kept in control variables: each op opens a new plot, so vectors do not persist
set gs = 1e-3
* ---- untrimmed offset: code 32, CAL low, 10 % FS at PWR = vd ----
alterparam calp = 0
set itarget = 1e-6
set dvs = 1e-3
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
  if abs(ifb/$itarget - 1) lt 0.005
    break
  end
  let kn = $k + 1
  set k = "$&kn"
end
let os = (v(in) - v(pwr))*1e3
set os_mv = "$&os"
* ---- SAR with inputs shorted at PWR = vd (CAL high); keep the trial bit when DEC = 1 ----
alterparam calp = 1
alterparam vinp = 0
set c = 0
foreach b 32 16 8 4 2 1
  let trial = $c + $b
  set cs = "$&trial"
  alterparam code = $cs
  reset
  op
  echo sar bit $b trial $cs dec $&v(dec) ao $&v(xvg.ao)
  if v(dec) gt v(vdd)/2
    set c = $cs
  end
end
alterparam code = $c
alterparam calp = 0
* ---- error over the span: PWR 0.9 / 1.2 / 1.5 V, 1 / 10 / 100 % of 10 uA ----
set errs = 0
foreach pw 0.9 1.2 1.5
  alterparam pwp = $pw
  foreach fr 0.01 0.1 1
    let it = $fr*10e-6
    set itarget = "$&it"
    let d0 = $itarget/$gs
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
    let e = (v(in) - v(pwr))*1e3
    let ifbu = ifb*1e6
    echo point pwr $pw ifrac $fr err_mv $&e ifb_ua $&ifbu iters $k
    if abs(e) gt abs($errs)
      set errs = "$&e"
    end
  end
end
echo err_mv = $errs
echo os_mv = $os_mv
echo code = $c
.endc
.end
