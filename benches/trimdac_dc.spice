* trimdac_dc: input-referred trim LSB, range and monotonicity: trimdac on vgamp's folding nodes, the
* loop closed through the bench PMIC stage (PWR 1.2 V, VIN - PWR 20 mV: above the trim range, so IN stays under VIN at code 0), V(SNS) - V(PWR) at all 64 codes.
* The bench checks the operating point it means and prints an Error line (which voids the run) when it is not there:
* at code 32, the replica pair's VDS (both sides >= 0.25 V) and its tail's (>= 0.2 V), the replica gate step
* (32 to 46 mV: the 35 to 50 mV window of the 40 mV step, moved to the ratio's 38.1 mV step) and the unit current read at the DAC's pins (20 to 45 nA); at every code, the units on TRP equal the
* code (within half a unit: the code is set) and the loop is closed (feedback current over 0.5 uA, error inside
* +-(VIN - PWR - 2 mV)), so no error figure is taken from a railed loop.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/vgamp.spice
.include ../cells/trimdac.spice
.include ../cells/mirror.spice
.include ../cells/mirror_ref.spice
.include ../cells/bias.spice
.include pmic_stage.spice
.param vdd=1.8 code=32
* KLU, as in vgerr, whose circuit this one shares but for the keep-alive (there: 32 s a sample against 40, figures equal)
.option klu
* pwp: PWR during the run; vinp: VIN - PWR; calp: CAL level (1 = calibrating)
.param pwp=1.2 vinp=20e-3 calp=0
vdd vdd 0 {vdd}
* bench PMIC stage: PWR driven stiffly, VIN sets the sense current
vpwr pwr 0 {pwp}
vin vin 0 {pwp+vinp}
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
* zero-volt ammeters on the DAC's pins: the current each side takes (units on TRP = the code)
vitp trp trpd 0
vitn trn trnd 0
* the trim DAC's replica step is a poly ratio across VREF - VCM: the bench's 1.2 V and 0.4 V through 1 kohm each
vtrefs trefs 0 1.2
rtrefs trefs tref 1k
vtcms tcms 0 0.4
rtcms tcms tcm 1k
xtr d0 d1 d2 d3 d4 d5 cal trpd trnd ib2 vdd 0 tref tcm trimdac
* DEC loaded by a kit inverter (the controller's synchroniser input)
xdl dec 0 0 vdd vdd decl sky130_fd_sc_hd__inv_1
* OUT: zero-volt ammeter, then the data mirror's input (cells/mirror.spice), OA and OB at 0.4 V (the
* integrators' summing nodes). VCN comes from the bias block, run from a reference mirror at IREF 10 uA as in
* the channel; the bias block's IBVG and IBTR outputs feed vgamp's and trimdac's IB pins (2 uA each), its
* other outputs feed diode-connected nfet W/L=2/2 (the other blocks' IB reference devices).
vmeas out outm 0
xmir outm moa vdd 0 0 0 0 0 0 0 0 0 0 vcn vdd 0 mirror
vmoa moa 0 0.4
irf vdd gref 10u
rrf vdd gref 10meg
xref gref roa rob vcnr 0 mirror_ref
vroa roa 0 0.4
vrob rob 0 0.4
xbias gref vcn vcnr ib1 ib2 b3 b4 b5 b6 vdd 0 bias
xl3 b3 b3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl4 b4 b4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl5 b5 b5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl6 b6 b6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.csparam vddc = {vdd}
.control
set num_threads=1
* the code's sources are altered between operating points (no reset: the circuit is not read again)
let vddv = vddc
set vddl = "$&vddv"
set e0 = 0
set e32 = 0
set e63 = 0
set eprev = 0
set nonmono = 0
set dmin = 100
set dmax = -100
set bad = 0
foreach cc 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let lv = $vddl * ($cc - 2*floor($cc/2))
  alter vd0 dc = $&lv
  let lv = $vddl * (floor($cc/2) - 2*floor($cc/4))
  alter vd1 dc = $&lv
  let lv = $vddl * (floor($cc/4) - 2*floor($cc/8))
  alter vd2 dc = $&lv
  let lv = $vddl * (floor($cc/8) - 2*floor($cc/16))
  alter vd3 dc = $&lv
  let lv = $vddl * (floor($cc/16) - 2*floor($cc/32))
  alter vd4 dc = $&lv
  let lv = $vddl * (floor($cc/32) - 2*floor($cc/64))
  alter vd5 dc = $&lv
  op
  let dnow = (v(d0) gt $vddl/2) + 2*(v(d1) gt $vddl/2) + 4*(v(d2) gt $vddl/2) + 8*(v(d3) gt $vddl/2) + 16*(v(d4) gt $vddl/2) + 32*(v(d5) gt $vddl/2)
  if dnow ne $cc
    echo Error: the DAC inputs hold code $&dnow, not code $cc
    set bad = 1
  end
  let e = (v(in) - v(pwr))*1e3
  let itp = i(vitp)*1e9
  let itn = i(vitn)*1e9
  let ifb = i(vmeas)*1e6
  let nu = 64*itp/(itp + itn)
  echo code $cc err_mv $&e trp_na $&itp trn_na $&itn units_trp $&nu ifb_ua $&ifb
  if abs(nu - $cc) gt 0.5
    echo Error: code $cc sets $&nu units on TRP
    set bad = 1
  end
  if ifb lt 0.5
    echo Error: code $cc leaves the loop open, feedback current $&ifb uA
    set bad = 1
  end
  let vinr = (v(vin) - v(pwr))*1e3 - 2
  if abs(e) gt vinr
    echo Error: code $cc error $&e mV at the edge of VIN - PWR, the loop may be railed
    set bad = 1
  end
  if $cc eq 0
    set e0 = "$&e"
  else
    let st = $eprev - e
    if st lt 0
      let nm = $nonmono + 1
      set nonmono = "$&nm"
    end
    let dn = min(st, $dmin)
    let dx = max(st, $dmax)
    set dmin = "$&dn"
    set dmax = "$&dx"
  end
  if $cc eq 32
    set e32 = "$&e"
    let iu = (itp + itn)/64
    let vdsr1 = v(xtr.da) - v(xtr.rt)
    let vdsr2 = v(xtr.db) - v(xtr.rt)
    let vrt = v(xtr.rt)
    let dvr = (v(xtr.g2) - v(xtr.g1))*1e3
    echo op_iu_na = $&iu
    echo op_vds_rep1_v = $&vdsr1
    echo op_vds_rep2_v = $&vdsr2
    echo op_vds_reptail_v = $&vrt
    echo op_dv_rep_mv = $&dvr
    if (iu lt 20) or (iu gt 45)
      echo Error: unit current $&iu nA, outside 20 to 45 nA
      set bad = 1
    end
    if (vdsr1 lt 0.25) or (vdsr2 lt 0.25)
      echo Error: replica VDS $&vdsr1 V and $&vdsr2 V, under 0.25 V
      set bad = 1
    end
    if vrt lt 0.2
      echo Error: replica tail VDS $&vrt V, under 0.2 V
      set bad = 1
    end
    if (dvr lt 32) or (dvr gt 46)
      echo Error: replica gate step $&dvr mV, outside 32 to 46 mV
      set bad = 1
    end
  end
  if $cc eq 63
    set e63 = "$&e"
  end
  set eprev = "$&e"
end
let lsb = ($e0 - $e63)/63
let rp = $e0 - $e32
let rn = $e63 - $e32
let dnlmin = $dmin/lsb - 1
let dnlmax = $dmax/lsb - 1
echo lsb_mv = $&lsb
echo range_pos_mv = $&rp
echo range_neg_mv = $&rn
echo nonmono_steps = $nonmono
echo dnl_min_lsb = $&dnlmin
echo dnl_max_lsb = $&dnlmax
echo op_check_failed = $bad
.endc
.end
