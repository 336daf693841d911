* vgerr: trim search of vgamp + trimdac with inputs shorted at PWR = vd (CAL high), then the
* virtual-ground error V(SNS) - V(PWR) at PWR 0.9 / 1.2 / 1.5 V and 1 / 10 / 100 % of 10 uA (CAL low)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/vgamp.spice
.include ../cells/trimdac.spice
.include ../cells/mirror.spice
.include ../cells/bias.spice
.include pmic_stage.spice
.param vdd=1.8 vd=1.2 code=32
* pwp: PWR during the run; itg: the sense current in uA; dvp: VIN's shift by the error; calp: CAL level
.param pwp={vd} itg=0 dvp=0 calp=1
vdd vdd 0 {vdd}
* bench PMIC stage: PWR driven stiffly. VIN from vin_program (a replica of the sense device carrying itg uA
* from VINP to PWR), shifted by dvp = V(IN) - V(PWR) found in six passes (1 mV more while the sense current
* is under half the target: the loop then rests on a rail), so that the sense device's drop VIN - IN equals
* the replica's: the sense current is itg uA whatever the error, at every corner
vpwr pwr 0 {pwp}
vtgt tgt 0 {itg}
xvp tgt pwr vinp vin_program
vadj vin vinp {dvp}
xp vin pwr in pmic_stage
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
* OUT: zero-volt ammeter, then the data mirror's input (cells/mirror.spice), OA and OB at 0.4 V (the
* integrators' summing nodes). VCN comes from the bias block, run from a reference mirror at IREF 10 uA as in
* the channel; the bias block's IBVG and IBTR outputs feed vgamp's and trimdac's IB pins (2 uA each), its
* other outputs feed diode-connected nfet W/L=2/2 (the other blocks' IB reference devices).
vmeas out outm 0
xmir outm moa mob vcn 0 mirror
vmoa moa 0 0.4
vmob mob 0 0.4
irf vdd gref 10u
rrf vdd gref 10meg
xref gref roa rob vcn 0 mirror
vroa roa 0 0.4
vrob rob 0 0.4
xbias gref vcn ib1 ib2 b3 b4 b5 b6 vdd 0 bias
xl3 b3 b3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl4 b4 b4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl5 b5 b5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl6 b6 b6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.control
set num_threads=1
* state is kept in control variables: each op opens a new plot, so vectors do not persist
* ---- untrimmed offset: code 32, CAL low, 10 % FS at PWR = vd ----
alterparam calp = 0
alterparam itg = 1
alterparam dvp = 0
reset
op
set dvs = 0
foreach pass 1 2 3 4 5 6
  let dv = v(in) - v(pwr)
  if i(vmeas) lt 0.5e-6
    let dv = $dvs + 1e-3
  end
  set dvs = "$&dv"
  alterparam dvp = $dvs
  reset
  op
end
let os = (v(in) - v(pwr))*1e3
set os_mv = "$&os"
* ---- SAR with inputs shorted at PWR = vd (CAL high, no sense current); keep the trial bit when DEC = 1 ----
alterparam calp = 1
alterparam itg = 0
alterparam dvp = 0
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
  foreach it 0.1 1 10
    alterparam itg = $it
    alterparam dvp = 0
    reset
    op
    set dvs = 0
    foreach pass 1 2 3 4 5 6
      let dv = v(in) - v(pwr)
      if i(vmeas) lt 0.5e-6*$it
        let dv = $dvs + 1e-3
      end
      set dvs = "$&dv"
      alterparam dvp = $dvs
      reset
      op
    end
    let e = (v(in) - v(pwr))*1e3
    let ifbu = i(vmeas)*1e6
    echo point pwr $pw isense_ua $it err_mv $&e ifb_ua $&ifbu vg $&v(xvg.vg)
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
